Calibration followed the input
==============================

Seen in the sine and ramp decks at tt: during the trim search AP-AN and BP-BN held up to 16 mV
of a full-scale input at PHF, every fine slice decided with the input's sign, and the trim codes
followed the input rather than the offsets.

Cause
  The bootstrapped switches kept sampling under CAL, and calshort closed its 2/4 um short only in
  the hold phase, so each conversion started from a fresh sample of the input that the short had
  to remove before PHF.

Fix
  calshort now gives the boosters their enable (SAMPLE_EN, EN and not CAL), so no sample is taken
  under CAL, and it shorts each plate pair and ties all four plates to the ladder tap T2 for the
  whole of CAL. The plates then sit at the input common mode with no input on them. The
  calibration bench reads 7.6 uV at tt and 2.3 uV at ss at PHF with a full-scale sine near
  Nyquist on the pins, and the plate common mode within 1.2 mV (tt) and 6.9 mV (ss) of the
  input's.

A booster with EN low still sees PHS: its gate pull-down and the PMOS that joins the boosted
plate to the gate are then both on, which draws about 150 uA a booster during each track phase
of the calibration at ss and leaves the boosted plate at 0.83 V. The switch gates stay within
20 mV of ground, so no input reaches the plates. Gating the booster's PGC pull-down with EN
would remove the fight. The first sample after CAL falls lands 14.8 mV under the input peak at
ss, against 6.3 mV at tt; the weaker boost is the likely cause, which has not been isolated.
