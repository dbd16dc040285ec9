Coarse sample taken 2 ns ahead of the CDACs
===========================================

Seen in the internal nodes of the sine deck at tt: at the coarse strobe, SP - SN fitted 0.586
times the input taken 2.00 ns before the sampling edge, while the CDAC plates lagged the pin
by about 210 ps. Near Nyquist that put the coarse decision up to 3.7 coarse steps away from
the CDAC residue, and codes were off by up to 12.

Cause
  The comparator side of the coarse capacitors was held at T2 during track through a
  transmission gate of 2 um and 4 um devices. With T2 at 0.70 V both halves had only 0.5 V of
  gate drive, about 1 kohm together, in series with the 1 pF coarse capacitor. The current
  C dVin/dt through that resistance left the comparator side RC dVin/dt away from T2, so the
  charge frozen at the sampling edge belonged to an earlier input. The same RC high-pass also
  shrank the near-Nyquist gain, which is why the full core showed alpha 0.586 against 0.76 in
  the slow-ramp coarse bench. A slow ramp has no dVin/dt, so no block bench could see it.

Fix
  The T2 switches are now single NMOS devices whose gates hang on the boosted gate of the
  bootstrapped switch of the same input (a new GATE port on bootswitch), so they see about
  1 V of gate drive and open on the same edge as the CDAC switches. The coarse leg of the
  bootswitch was widened from 8 um to 20 um, and the T2 switches are 12 um, so the coarse
  path's time constant matches the CDAC plate's. In a front-end transient at tt (bootswitch,
  coarse_front, ladder, 15 comparators, stand-in plate capacitors, full-scale sine near
  Nyquist) the coarse sample then lagged the source by 252 ps and the plates by 236 ps, a skew
  of 16 ps, with alpha 0.78.

Cost
  The NMOS T2 switch releases its channel charge onto the comparator side when it opens,
  which moves the comparator-side common mode about 20 mV below T2 at tt. It is the same on
  both sides, so it acts as a gain error of the coarse thresholds, which the ladder span takes
  up at tt. How it moves over the corners is measured by the coarse bench.
