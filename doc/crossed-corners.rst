Crossed corners
===============

The locked corners pair slow transistors with the low supply, the cold end and worst-case
passives (ss), and fast transistors with the high supply, the hot end and best-case passives
(ff). The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to
85 C, and the kit's passives vary independently of the transistors, so the block benches are
also run at crossings of those ranges. These runs are not part of CI and gate nothing. The
locked corners and their limits stay as they are.

Running the crossings
---------------------

The crossings have their own configuration, ``sweeps/crossed.toml``, with the same cells,
simulator settings and block benches as the sign-off configuration and no rows. You run every
block bench at every crossing with::

    make crossed

or one bench at chosen crossings with::

    signoff sim -j 3 sweeps/crossed.toml cmp_fine --corner ss_hot,ff_hot_lowv

The figures are printed as the runs finish and the run folders are left in
``build/signoff/crossed.sim.BENCH/``. The phases deck (``benches/phases.sp``) converts a sine
for 14 clocks with the analog core alone, the trim codes at mid-scale, and prints the three
timing margins that the sine and ramp decks print, in about 6 CPU minutes a corner. Of the
whole-converter decks only the ramp is in the configuration, for one run at ss_hot::

    make crossed-ramp

The timing, calib, skew and cdac benches of the first crossed runs (last section) have since
been removed: their figures now come from the whole-converter decks and the phases deck.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - res, cap, hbt
   * - ss_cold_highv
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_lowv
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold_highv
     - ff
     - 1.32
     - -40
     - bcs

Slow and cold at 1.08 V with worst-case passives is the locked ss corner itself, so the slow and
cold crossing is taken at the high supply (ss_cold_highv). VDDD follows the supply at every
corner.

Runs on the design as it stands, 2026-12-23
-------------------------------------------

``make crossed`` and ``make crossed-ramp`` ran on the cells of commit 9190d9c, which are the
cells of the design as it stands, with the phases deck run afterwards by
``signoff sim -j 5 sweeps/crossed.toml phases``. Every figure is from the schematic. The
locked column gives the tt, ss and ff figures of the run records (the CI runs of f4eed4b and
7179efa, and ``make phases`` on the same cells).

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 10 10 10 10 10 10

   * - Bench
     - Figure
     - Locked tt, ss, ff
     - ss_cold_highv
     - ff_hot_lowv
     - ff_wcs
     - ss_bcs
     - ss_hot
     - ff_cold_highv
   * - ctrl_smoke
     - code_misses
     - 0, 0, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ctrl_smoke
     - VALID clock
     - 86, 86, 86
     - 86
     - 86
     - 86
     - 86
     - 86
     - 86
   * - cmp_coarse
     - decision_ps
     - 658, 997, 547
     - 569.3
     - 764.5
     - 546.6
     - 996.9
     - 1082.1
     - 419.7
   * - cmp_coarse
     - sign_errors
     - 0, 0, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmp_fine
     - decision_ps
     - not recorded
     - 698.6
     - 777.9
     - 671.6
     - 978.5
     - 1115.2
     - 502.5
   * - cmp_fine
     - step_mv
     - 2.05, 1.42, 2.75
     - 1.82
     - 2.22
     - 2.73
     - 1.42
     - 1.78
     - 2.22
   * - loop
     - phase_margin_deg
     - 54.04, 56.97, 53.54
     - no figure (operating point)
     - 53.22
     - 53.05
     - 57.78
     - no figure (operating point)
     - no figure (operating point)
   * - vrefc_load
     - vrefc_load_mv (bound 2)
     - 2.41, 2.41, 2.59
     - 1.90
     - 3.14
     - 2.59
     - 2.44
     - 3.18
     - 1.95
   * - vrefc_load
     - VREFC (V)
     - not recorded
     - 0.908
     - 0.874
     - 0.905
     - 0.894
     - 0.869
     - 0.914
   * - startup
     - settle_ns (limit 1000)
     - 562, 876, 432
     - 607.8
     - 557.1
     - 693.5
     - 690.5
     - 1050.6
     - 312.7
   * - startup
     - after a 50 / 300 ns EN drop
     - 505 / 414, 489 / 697, 412 / 306
     - 484 / 466
     - 553 / 677
     - 689 / 580
     - 387 / 575
     - 893 / 873
     - 319 / 322
   * - hold
     - hold_droop_mv
     - -2.00, -1.43, 10.51
     - -1.45
     - 9.16
     - 7.48
     - -1.65
     - stopped
     - -1.77
   * - hold
     - VREFC / VREFL step at HOLD release (mV)
     - 0.34 / 0.35, 0.48 / 0.49, -0.18 / -0.19
     - 0.49 / 0.52
     - -0.12 / -0.20
     - -0.02 / -0.09
     - 0.56 / 0.57
     - stopped
     - 0.19 / 0.23
   * - refwake
     - wake_vrefc_error_mv
     - 3.83, 2.60, 8.22
     - 3.41
     - 7.48
     - 7.47
     - 3.08
     - 2.00
     - 5.45
   * - refload
     - idle_load_ua, cal_load_ua
     - 290 / 285, 252 / 313, 321 / 258
     - 274 / 313
     - 307 / 257
     - 268 / 314
     - 291 / 257
     - 239 / 313
     - 336 / 258
   * - trim
     - offset after trim, one sample (mV)
     - 2.25 worst of 16 at tt
     - 0.75
     - 0.75
     - 0.75
     - 0.75
     - 0.75
     - 0.75
   * - coarse
     - err_max_cm675_mv, err_max_cm725_mv (bound 25)
     - 10.13 / 10.13, 20.13 / 10.12, 20.07 / 20.07
     - 20.20 / 45.10
     - 20.07 / 30.07
     - 10.19 / 20.19
     - 10.25 / 19.75
     - 39.87 / 30.13
     - 20.08 / 30.08
   * - phases
     - PHC, PHD, PHF (ns)
     - 1.06, 2.30, 4.43; 1.45, 2.87, 5.30; 0.84, 1.98, 3.96
     - 0.94, 1.95, 3.70
     - 1.12, 2.56, 5.05
     - 0.84, 1.98, 3.96
     - 1.44, 2.87, 5.29
     - 1.61, 3.45, none
     - 0.71, 1.55, 3.00
   * - phases
     - fine_margin_ns (bound 0.5)
     - 1.127, -0.223, 1.668
     - 1.802
     - 0.491
     - 1.735
     - -0.109
     - no figure (no PHF)
     - 2.754
   * - phases
     - coarse_margin_ns (bound 0.1)
     - 0.774, 0.432, 0.698
     - 0.611
     - 0.849
     - 0.673
     - 0.452
     - 0.876
     - 0.529
   * - phases
     - cdac_margin_ns (bound 0.1)
     - 0.459, 0.108, 0.768
     - 0.036
     - 1.136
     - 0.582
     - 0.313
     - no figure (no PHF)
     - 0.301
   * - ramp
     - code_error_max
     - 1, 1, 1
     - fails at 0.725 V common mode, codes more than 1 off near both ends (a run outside
       this project's decks); this deck not run at 0.70 or 0.725 V
     - not run
     - not run
     - not run
     - stopped at 1.5206 us
     - not run

What failed at the crossings
----------------------------

- **clkgen at ss_hot.** PHD comes 3.45 ns after the sampling edge, against 2.87 ns at ss, and
  PHF does not rise before CLK does, so no fine comparator decides. The delay chain is slower
  hot than cold at 1.08 V. The ramp deck at ss_hot stopped with 'Timestep too small' at
  1.5206 us, about 28 clocks after its ramp starts; its nodes around the stop were not
  saved.
- **Fine margin.** Besides ss itself (-0.223 ns in the phases deck), the fine decision ends
  0.109 ns after CLK rises at ss_bcs, and 0.491 ns before it at ff_hot_lowv, under the 0.5 ns
  bound.
- **CDAC margin at ss_cold_highv.** 0.036 ns, under the 0.1 ns bound: at 1.32 V the chain
  brings PHF forward more than the plates speed up, as in the first crossed runs (0.038 ns).
- **Reference start-up at ss_hot.** 1050.6 ns against the 1000 ns limit. The other crossings
  settle in 313 to 694 ns, including the three ff crossings that were over the limit in the
  first runs, on earlier cells and without refload in the bench.
- **Coarse thresholds.** err_max is over 25 mV at ss_cold_highv (45.10 mV at 0.725 V),
  ss_hot (39.87 mV at 0.675 V), ff_hot_lowv and ff_cold_highv (30.07 and 30.08 mV), read on
  the bench's 20 mV grid.
- **Slow ramp at ss_cold_highv, 0.725 V common mode.** The whole converter's slow ramp fails
  the code row there, with codes more than one off near both ends of the range, because the
  coarse thresholds move by up to 45.10 mV, beyond the 25 mV that the fine range absorbs. The
  project's ramp deck has not run at this crossing.
- **Loop deck.** No operating point at ss_cold_highv, ss_hot and ff_cold_highv, as before.
- **Hold deck at ss_hot.** Stopped with 'Timestep too small' at 1.392 us on the band-gap's
  PNP, so hold_droop has no figure there.
- **VREFC at 1.08 V and 85 C.** VREFC is 0.869 V at ss_hot and 0.874 V at ff_hot_lowv, and
  vrefc_load_mv is 3.18 and 3.14 mV there.

Each failure is a row of ``signoff/pending`` (keys starting with crossed_, and the open
rows of the locked corners that they extend). The sine and wake decks have not run at any
crossing. The trim bench drew no mismatch, so it shows only that the search converges at
every crossing.

First crossed runs, cells of commit 4693724
-------------------------------------------

Every figure below is from a transistor-level schematic simulation (no layout is extracted).
Each was made by ``signoff sim`` with ``sweeps/crossed.toml`` on commit 8c32e7c, whose cells
are those of commit 4693724. That commit carried the bootstrapped coarse tie, which is not in
the design as it stands (note on the coarse tie at ss), so the benches that contain coarse_front
(timing, skew, calib, coarse) must be run again on the design before their crossed figures
apply to it. The locked column repeats the tt, ss and ff figures of the run
records for comparison. The timing bench was also rerun at ss on the same commit with
``signoff sim signoff/estero.toml timing --corner ss --at fs_mhz=80``, because coarse_front has
changed since the recorded run.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 10 10 10 10 10 10

   * - Bench
     - Figure
     - Locked tt, ss, ff
     - ss_cold_highv
     - ff_hot_lowv
     - ff_wcs
     - ss_bcs
     - ss_hot
     - ff_cold_highv
   * - ctrl_smoke
     - code_misses
     - 0, 0, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ctrl_smoke
     - VALID clock
     - 86, 86, 86
     - 86
     - 86
     - 86
     - 86
     - 86
     - 86
   * - loop
     - phase_margin_deg
     - 53.69, 56.37, 53.34
     - no figure (operating point)
     - 55.77
     - 52.69
     - 57.33
     - no figure (operating point)
     - no figure (operating point)
   * - vrefc_load
     - vrefc_load_mv
     - 2.43, 2.44, 2.61
     - 1.91
     - 3.19
     - 2.62
     - 2.48
     - 3.23
     - 1.96
   * - vrefc_load
     - VREFC (V)
     - not recorded
     - 0.908
     - 0.874
     - 0.905
     - 0.894
     - 0.869
     - 0.914
   * - startup
     - settle_ns (limit 1000)
     - 1048.2, 870.1, 967.9
     - 607.6
     - 1155.5
     - 1120.7
     - 819.5
     - 1909.1
     - 1334.3
   * - hold
     - hold_droop_mv
     - -1.76, -1.44, 12.29
     - -1.44
     - 10.20
     - 9.05
     - -1.70
     - -2.04
     - -1.71
   * - hold
     - sleep_ua
     - 0.0017, 0.0002, 0.103
     - 0.0004
     - 0.096
     - 0.102
     - 0.0002
     - 0.0044
     - 0.0013
   * - timing
     - PHC, PHD, PHF (ns)
     - 1.046, 2.263, 4.328; 1.433, 2.839, 5.195 (rerun); 0.830, 1.943, 3.854
     - 0.927, 1.926, 3.627
     - 1.112, 2.519, 4.914
     - 0.831, 1.944, 3.856
     - 1.429, 2.834, 5.190
     - about 1.6, 3.4, none
     - 0.703, 1.533, 2.935
   * - timing
     - coarse_margin_ns
     - 0.608, 0.232 (rerun), 0.613
     - 0.467
     - 0.709
     - 0.611
     - 0.206
     - no figure
     - 0.453
   * - timing
     - cdac_margin_ns
     - 0.420, 0.131 (rerun), 0.630
     - 0.038
     - 0.963
     - 0.501
     - 0.125
     - no figure
     - 0.279
   * - timing
     - fine_margin_ns
     - 1.209, -0.048 (rerun), 1.814
     - 1.951
     - 0.578
     - 1.812
     - -0.043
     - no figure
     - 2.826
   * - timing
     - code_error_max
     - 18 at ss (rerun)
     - 0
     - 0
     - 0
     - 18
     - no figure
     - 0
   * - trim
     - offset_after_mv, codes A and B
     - 0.5 to 2.5 over 16 samples at tt
     - 0.50, 0111, 0111
     - 0.50, 0111, 0111
     - 0.50, 0111, 0111
     - 0.50, 0111, 0111
     - 0.50, 0111, 0111
     - 0.50, 0111, 0111
   * - skew
     - coarse_skew_ps
     - 4.0, 8.8, 4.5 (bootstrapped tie)
     - 2.63
     - 2.61
     - 3.70
     - 11.79
     - -8.27
     - 4.49
   * - skew
     - alpha
     - 0.7838, 0.4872, 0.7741 (before the bootstrapped tie)
     - 0.8154
     - 0.7794
     - 0.8030
     - 0.7905
     - 0.8179
     - 0.7744
   * - calib
     - cal_diff_max_uv
     - 7.75, 27.43, 4.13
     - not run
     - 4.86
     - 5.34
     - 2.52
     - not run
     - not run
   * - calib
     - first_code_error
     - 0, 0, 0
     - not run
     - 0
     - 0
     - 18
     - not run
     - not run
   * - calib
     - cal_cm_error_mv
     - 1.01, 6.77, 7.25
     - not run
     - 27.25
     - 4.27
     - 14.58
     - not run
     - not run
   * - coarse
     - err_max_cm675_mv, err_max_cm725_mv
     - 20.13, 140.12, 10.07; 10.13, 160.12, 10.07 (before the bootstrapped tie)
     - not run
     - 30.07, 30.07
     - 10.19, 10.19
     - no figure (thresholds not found)
     - not run
     - not run
   * - cdac
     - vrefc_dip_k0_mv, vrefc_dip_k15_mv
     - 2.33, 1.46, 2.86; 1.35, 0.33, 2.09
     - not run
     - 2.85, 1.64
     - stopped
     - not run
     - not run
     - not run

The trim runs draw no mismatch, because the crossed configuration has no sampled rows, so they
show only that the search converges at each crossing (offset before trim 0 mV). The cdac dips
at ff_hot_lowv lie within the locked corners' spread, and the bench's code-8 dip and MOS share
are left out here for the reason given in its open row. Runs marked "not run" did not fit in
the time that was set for this pass, because the calib, coarse and cdac benches take 15 to 25
CPU minutes a corner on a shared machine. The cdac run at ff_wcs was stopped at the end of that
time, before it had printed a figure.

What failed or looked wrong in the first runs
---------------------------------------------

The waveforms named below come from the benches' own records or from copies of their decks run
by hand with more nodes saved, at the same corner and on the same commit.

- **clkgen at ss_hot.** PHF never reaches half the supply before CLK rises: it peaks at
  0.53 V just as the strobes are reset, so no fine comparator decides and the timing post
  script stops. PHC and PHD come about 1.6 and 3.4 ns after the sampling edge, against 1.43
  and 2.84 ns at ss. The long-L delay stages are slower at 85 C than at -40 C at 1.08 V, so the
  locked ss corner is not the slowest corner for clkgen, and the converter will not convert at
  ss, 1.08 V and 85 C.
- **Coarse comparators at 1.08 V and -40 C.** The timing bench gives code 45 for a +0.44 V
  input (code_error_max 18) at ss_bcs and, rerun on the same commit, at the locked ss corner
  too, so this is no crossing effect. The saved waveforms at ss show a correct coarse sample
  (SP - SN is +0.362 V when PHC rises, alpha 0.82) with SP at 0.817 V and SN at 0.454 V.
  Comparator 8 decides high, and comparators 9 to 15 all decide low. T2 dips from 0.688 V at
  the start of hold and is back to only 0.650 V at PHC, so the held common mode is 0.635 V.
  The comparators' inner nodes were not saved. A likely cause is that the signal units on the
  SN side, with their sources at VSS, are near threshold at 0.454 V at ss and -40 C, so the
  square-law weighting that places the thresholds no longer holds for the upper comparators.
  fine_margin_ns is -0.04 ns at both corners. The calib bench at ss_bcs shows the same fault:
  its first conversion after CAL reads 45 where 63 is ideal (first_code_error 18). The coarse
  bench at ss_bcs finds no single threshold for 11 comparators at 0.675 V common mode and for
  6 at 0.725 V (comparators 2 to 6 and 10 to 15 give 3 to 9 decisions that disagree), so it
  prints no err_max. The fault grows as the common mode falls, which fits the cause above.
- **Reference start-up.** settle_ns is over the 1000 ns limit at ss_hot (1909), ff_cold_highv
  (1334), ff_hot_lowv (1156) and ff_wcs (1121). At ss_hot the waveforms show VBG reaching its
  final value only about 1 us after EN. The fast charger compares VREFC with the still-rising
  VBG and stops at 0.73 V, 0.4 us after EN. The VREFC buffer then slews to 0.877 V, and the
  bleed brings VREFC into the 0.5 % band only 1.9 us after EN. At ff_cold_highv the fault runs
  the other way. VBG overshoots to 0.952 V (final 0.913 V) about 0.1 us after EN, the charger
  follows it and leaves VREFC at 0.966 V, and the buffer, which can only pull down through its
  bleed, lets VREFC fall to 0.893 V before it returns into the band 1.33 us after EN. The two ff
  crossings at 85 C were not examined.
- **VREFC at 1.08 V and 85 C.** VREFC is 0.869 V at ss_hot and 0.874 V at ff_hot_lowv,
  against 0.905 V at ff_wcs (1.32 V, 85 C) and 0.894 to 0.914 V at the other crossings. The
  band-gap output follows the supply at the hot end. VREFL comes from the same hold node, so the
  ladder and the CDACs keep their ratio and only the full scale moves, by about 3.5 %.
  vrefc_load_mv is also highest at these two corners (3.19 and 3.23 mV).
- **Coarse thresholds at ff_hot_lowv.** err_max is 30.07 mV at both common modes, over the
  25 mV project bound. The errors run from +10 mV at comparator 1 to -30 mV at comparator 15
  (each known to +/-10 mV on the bench's 20 mV grid), so the thresholds are compressed by about
  3 %. That matches the low VREFL at this corner, because the ladder span follows VREFL while
  the bench's input ramp does not. The CDACs scale with VREFC in the same way, so the error
  against the converter's own full scale is smaller than the figure says.
- **Loop bench operating point.** At ss_cold_highv, ss_hot and ff_cold_highv, gmin and source
  stepping fail and the transient fallback leaves the core copy with VREFC at 1.03, 0.53 and
  1.01 V, so the bench stops as designed and gives no phase margin. The start-up and vrefc_load
  benches show refgen running normally at those corners, so the fault is in the deck's
  operating point. A copy of the deck without the starting values of the band-gap core nodes
  landed in the same state at ss_hot.
- **Calibration common mode at ff_hot_lowv.** cal_cm_error_mv is 27.25, against 1.01 to 7.25
  at the locked corners. Under CAL the plates sit at 0.673 V at the fine strobes, while the
  first conversion after CAL has them at 0.690 V with the input at 0.700 V, so the fine
  comparators are trimmed 17 mV below their operating common mode. The first code after CAL is
  still right (first_code_error 0).
- **CDAC margin at ss_cold_highv.** cdac_margin_ns is 0.038 ns, below the 0.1 ns project bound
  and the locked corners' 0.131 to 0.630 ns. PHF moves earlier with the higher supply (3.63 ns)
  while the plates settle at 3.59 ns.
- **Hold droop.** The droop is 9 to 10 mV at ff_hot_lowv and ff_wcs, like the 12.3 mV at ff,
  and is part of the hold_droop row that is already open.

Single comparators on the present cells, 2026-12-21
---------------------------------------------------

``signoff sim -j 1 sweeps/crossed.toml cmp_coarse`` (and ``cmp_fine``) ran on commit b1a49e3, at a
low priority while CI ran, with comp_coarse's 0.5 um by 0.5 um units. Each run's time-out is 30
minutes of wall time, which the loaded machine made short.

.. list-table:: cmp_coarse at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - decision_ps
     - energy_fj
     - sign_errors
   * - ss_cold_highv
     - 569.4
     - 152.8
     - 0
   * - ss_bcs
     - 996.9
     - 92.1
     - 0
   * - ss_hot
     - 1082.1
     - 98.4
     - 0
   * - ff_cold_highv
     - 419.7
     - 168.2
     - 0
   * - ff_hot_lowv
     - no figure (timed out at 30 minutes of wall time)
     -
     -
   * - ff_wcs
     - no figure (timed out at 30 minutes of wall time)
     -
     -

The coarse comparator decides with the right sign at +/-1 mV at every crossing that finished;
the slowest decision is at ss_hot.

``cmp_fine`` ran after CI had finished, on the same commit. Its trim step stays between 1.40 mV
(ss_bcs) and 2.73 mV (ff_wcs), the span of the locked corners; its slowest decision is at
ss_hot.

.. list-table:: cmp_fine at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - decision_ps
     - step_mv
   * - ss_cold_highv
     - 747.5
     - 1.80
   * - ff_hot_lowv
     - 844.8
     - 2.20
   * - ff_wcs
     - 786.8
     - 2.73
   * - ss_bcs
     - 1042.2
     - 1.40
   * - ss_hot
     - 1209.8
     - 1.80
   * - ff_cold_highv
     - not finished when this page was written
     - 
