Coarse comparator decided before its second stage was on (ss)
==============================================================

Seen with the bootstrapped coarse tie at ss (1.08 V, -40 C): the coarse bench found no threshold
for ten comparators at 0.675 V and seven at 0.725 V common mode, comparators 1 to 5 read 1 at
the most negative inputs and 12 to 15 read 0 at the most positive ones. The note on the coarse
tie first put this down to too little overdrive in the first stage. That was wrong.

What the waveforms show
  A hand copy of the quick comparator bench (benches/cmp_coarse.sp with the corner's model
  header) at ss gives the wrong sign at -1 mV (latch Q high after both +1 and -1 mV), and a
  slow ramp of the differential input over +/-0.34 V about 0.70 V, with the ladder taps as
  ideal sources and five comparators (1, 4, 8, 12, 15), gives each comparator a window instead
  of one threshold: comparator 8's decision changes four times along the ramp and is right
  only beyond -0.25 and +0.26 V. The same ramp is clean at tt and ff. Saved nodes at one strobe (comparator 8, +0.10 V in, ss): FP and FN fall
  from VDD to 0.17 and 0.45 V within 100 ps of PHC rising and are both at 0 after 150 ps, while
  the second stage's tail node TOP only reaches 0.90 V at that time and the outputs have not
  moved. When MHP and MHN let go of the outputs, the tail is not yet on, so the first stage's
  difference is gone before the latch starts; the decision then follows the second stage's own
  imbalance and the charge kicked in by the falling F nodes, which depend on the input size. At
  tt the tail comes on while the F nodes are still crossing the NMOS threshold, which is why tt
  worked, with little margin. The first comparator note already met this at ss (the first stage
  emptied in 100 ps) and resized the F-node capacitors and the tail, which mended tt and ff only.

Cause
  The first stage's units (1 um by 0.25 um, W/L 4) empty FP and FN much faster than the
  second stage's tail, switched by a local inverter from the same PHC, can turn on. At ss the
  PMOS tail and latch are the slowest part of the cell.

Fix
  The 16 units of the first stage are 0.5 um by 0.5 um: the same gate area (so the same
  mismatch and the same load on coarse_front) with a quarter of the W/L, so FP and FN fall over
  about 200 ps at ss and the tail is on while they still differ. The precharge energy, set by
  the F-node capacitance, does not change.

  Two other repairs were tried in the same hand benches and rejected on energy (the quick
  bench at tt, 1 mV input): three times the F-node capacitors (224 fJ a decision against 129 fJ)
  and delaying the drain switches by one inverter after the tail (211 fJ, 180 fJ with the
  precharge moved to the same inverter). With 15 comparators at 80 MS/s each extra 10 fJ costs
  12 uW, against 27 uW of headroom under the power row at tt. Units of 0.7 um by 0.36 um (W/L 2)
  still gave the wrong sign at +1 mV at tt; 0.35 um by 0.72 um worked but cost 7 fJ more than
  0.5 by 0.5.

  .. list-table:: Quick comparator bench, hand copies at each corner (schematic)
     :header-rows: 1

     * - Units
       - decision_ps (tt, ss, ff)
       - energy_fj (tt, ss, ff)
       - sign at +/-1 mV
     * - 1 um by 0.25 um (before)
       - 791, 1854, 604
       - 128.6, 95.2, 176.2
       - wrong at -1 mV at ss
     * - 0.5 um by 0.5 um (after)
       - 660, 997, 549
       - 129.9, 92.1, 179.8
       - right at every corner

  In the slow ramp with ideal taps all five comparators then have one threshold at tt, ss and
  ff, each within one 10 mV ramp step of the ideal.
