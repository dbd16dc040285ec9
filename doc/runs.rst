Run records
===========

Every figure in the README, the datasheet and ``signoff/pending`` comes from one of the runs
below. All are transistor-level schematic simulations in ngspice 45 with the kit's models;
no layout has been extracted and no model exists yet.

Full run, 2026-12-20
--------------------

``.ci/run`` in a fresh clone of commit 71ee2cd, which runs ``signoff run signoff/estero.toml``
on 8 cores. The figures below were read from its run folders (``post.log`` and ``run.log`` of
each bench and corner) while it ran. CPU time is that of the ngspice process of each deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU time
   * - sine
     - tt
     - code_error_max 7, delay_ps 960, analog_mw 0.817
     - about 30 min
   * - sine
     - ss
     - void: ngspice's Icarus bridge reported time reversal 65 times
     - about 30 min
   * - sine
     - ff
     - code_error_max 4, delay_ps 565, analog_mw 1.054
     - about 30 min
   * - ramp
     - tt
     - code_error_max 2, cold_clocks 134, cold_wrong_valid 19
     - about 38 min
   * - ramp
     - ss
     - void: time reversal reported 40 times
     - about 38 min
   * - ramp
     - ff
     - code_error_max 1, cold_clocks 86, cold_wrong_valid 0
     - about 38 min
   * - trim
     - tt, 16 samples
     - offset_before_mv 2.88 to 9.12, offset_after_mv 0.94 to 2.94
     - about 5 min a sample
   * - loop
     - tt, ss, ff
     - phase_margin_deg 59.74, 63.19, 54.89
     - under 1 min
   * - startup
     - tt, ss, ff
     - settle_ns 958.1, 878.9, 1026.6
     - under 1 min
   * - cdac
     - tt, ss, ff
     - vrefc_dip_k0_mv 2.30, 1.44, 2.82; vrefc_dip_k15_mv 1.32, 0.31, 2.05; vrefc_dip_k8_mv 0 at
       every corner and mos_share_max_pct 45.0, 45.7, 47.2, both of which the bench measures
       wrongly (listed in signoff/pending)
     - about 12 min
   * - hold
     - tt, ss, ff
     - hold_droop_mv -1.76, -1.44, 12.29; sleep_ua of refgen and ladder 0.0017, 0.0002, 0.103;
       vrefc_drift_mv 0.16, 0.01, 10.28
     - a few minutes
   * - vrefc_load
     - tt, ss, ff
     - vrefc_load_mv 1.03, 0.98, 1.17
     - under 1 min

The wake deck ran into its 60-minute limit at tt and ss and was stopped, so it gave no figure
there. The coarse deck at tt gave alpha 0.761 and err_max_cm675_mv and err_max_cm725_mv of 20.08; its
post script first refused the run because it wanted 100 conversions a ramp where the 20 mV step
gives 42 (mended after the run, and the figures above read with the mended script). At ff the mended
script gives alpha 0.778, err_max_cm675_mv 30.06 and err_max_cm725_mv 20.06. The coarse
deck failed its operating point at ss (refgen's pnpMPA at -40 C; the deck does
not start with ``uic``). The wake at ff, ctrl_smoke and the 100 MS/s
ramp at ss were still running when these figures were read; their figures are in that run's
report, not here. ctrl_smoke was also run alone with ``signoff sim`` at tt, ss and ff:
code_misses 0 at each.

Block runs used for the first cut
---------------------------------

These ran while the blocks were designed, with ``signoff sim`` at one corner, and are not
repeated in CI.

- clkgen alone, with 200 fF on PHC and PHD: PHC, PHD and PHF rose 0.77, 1.94 and 3.85 ns after
  CLK fell at ss (first cut; the chain was lengthened since).
- Comparators (first-cut comparator before its first stage was changed): decision 657, 948 and
  553 ps at 1 mV overdrive at tt, ss and ff; fine trim step 2.07, 1.40 and 2.73 mV; fine offset
  sigma 5.5 mV at tt from 8 slices.
- refgen second pass: vrefc_load_mv 1.03, 0.98 and 1.17 at tt, ss and ff; sleep current of
  refgen and ladder 0.10 uA at ff; hold_droop_mv -2.4, -2.0 and 11.6.
- A debug transient of adc_core at tt with +0.3 V in (not a project bench): coarse attenuation
  0.67, residues 69 and -30 mV against 75 and -25 mV ideal, VREFC dip 3.3 to 4 mV after PHD.
