Run records
===========

Every figure in the README, the datasheet and ``signoff/pending`` comes from one of the runs
below. All are transistor-level schematic simulations in ngspice 45 with the kit's models;
no layout has been extracted and no model exists yet.

CI run of the phases deck commit, 2026-12-23
--------------------------------------------

``.ci/run`` in a fresh clone of commit 8ab07ae, with an empty HOME and ``../shared`` beside it,
on 8 cores with no other run. It took 2,986 s (49.8 minutes) and ended with exit status 0: 1378
unit tests passed, the lock check passed, and ``signoff run`` ended SIGNOFF OPEN (spec 22 of 43
items passed, every failed item on ``signoff/pending``). The cells are those of 7179efa. The
figures compared with that run (the sine, ramp, wake and coarse post logs, and the printed
hold, refwake, refload and comparator rows) are equal to its figures. The whole-converter decks took less CPU than in that run with
the same cells: ramp 1,832 / 1,795 / 1,820 s and 1,470 s at 100 MS/s, sine 1,330 / 1,283 /
1,332 s, wake 1,314 / 1,278 / 1,273 s at tt / ss / ff. The cause of the difference was not
found. The CI time is therefore not yet known to stay under 60 minutes from run to run.

Phases deck and crossed corners, 2026-12-23
-------------------------------------------

On the cells of commit 9190d9c (the design as it stands), schematic, gear at reltol 1e-3 with
the step governor for the phases deck. ``make phases`` (``signoff sim -j 3 sweeps/phases.toml
phases``), 357 to 365 CPU s a corner, tt / ss / ff: PHC 1.06 / 1.45 / 0.84, PHD 2.30 / 2.87 /
1.98 and PHF 4.43 / 5.30 / 3.96 ns after the sampling edge; fine_margin_ns 1.127 / -0.223 /
1.668, coarse_margin_ns 0.774 / 0.432 / 0.698, cdac_margin_ns 0.459 / 0.108 / 0.768. At ss
the slowest plate settles 2.30 ns after PHD and the last fine decision ends 1.17 ns after PHF.

``make crossed`` (block benches at the six crossings of ``sweeps/crossed.toml``), then the
phases deck at the crossings (314 to 389 CPU s each) and ``make crossed-ramp``: the figures
and what failed are in the page on crossed corners. The ramp deck at ss_hot stopped with
'Timestep too small' at 1.5206 us.

One repair of the fine margin at ss was tried on hand copies of cdac, coarse_latch and
clkgen, with ``signoff sim -j 3 signoff/estero.toml sine`` and ``wake``, and the ramp at ss and
100 MS/s, 14 runs sharing the 8 cores. Its figures are in the note on CDAC units switching on
the previous code: fine_margin_ns 1.847 / 0.652 / 2.374 in the sine deck's post logs, but
analog_mw 1.329 at tt, and the wake deck at tt stopped at 0.998 us. It is not in the design.
The ramp deck at 80 MS/s of that attempt was stopped before it finished when the attempt was
withdrawn. Its convergence cuts under the CI setting finished at tt and ss, but those under
trap at reltol 1e-4 were stopped, so no comparison was made.

CI run of the coarse bench repair, 2026-12-23
---------------------------------------------

``.ci/run`` in a fresh clone of commit 7179efa, with an empty HOME and ``../shared`` beside it,
on 8 cores with no other run. It took 3,922 s (65.4 minutes), over the 60 minutes that CI must
keep to, and ended with exit status 0: 1374 unit tests passed, the lock check passed, and
``signoff run`` ended SIGNOFF OPEN (spec 22 of 43 items passed). Its values table and the sine,
ramp and wake post figures are those of the run below, and the coarse bench ran at every corner: err_max_cm675_mv 10.13 / 20.13 /
20.07 and err_max_cm725_mv 10.13 / 10.12 / 20.07 at tt / ss / ff, so rows coarse_error_cm675
and coarse_error_cm725 passed. CPU per run: ramp 2,332 / 2,298 / 2,340 s, and 1,960 s at
100 MS/s, which started 1,864 s after the first decks and set the run's length; sine 1,679 /
1,648 / 1,666 s; wake 1,649 / 1,624 / 1,687 s; coarse 709 / 729 / 683 s.

CI run of the CI budget change, 2026-12-23
------------------------------------------

``.ci/run`` in a fresh clone of commit f4eed4b, with an empty HOME and ``../shared`` beside it,
on 8 cores that also carried up to three other runs (the tt convergence runs, the wake deck on
the earlier cells, the coarse trials below). It took 3,575 s (59.6 minutes) and ended with
exit status 0: 1374 unit tests passed, the lock check passed, and ``signoff run`` ended
SIGNOFF OPEN (spec 20 of 43 items passed, every failed item on ``signoff/pending``). All
figures are from the schematic; the whole-converter decks ran gear at reltol 1e-3 with the
step governor.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures (tt / ss / ff)
   * - sine
     - code_error_max 1 / no figure / 1 (at ss the post exits with 1: the plate moves 6.45 mV
       in the middle of its hold from 1069.095 to 1069.252 ns); delay_ps 155.4 / none / 167.6;
       analog_mw 1.1653 / 0.9886 / 1.4144; fine_margin_ns 1.049 / -0.434 / 1.706;
       cdac_margin_ns 0.445 / 0.111 / 0.758; coarse_margin_ns 0.719 / 0.617 / 0.745;
       cal_diff_max_uv 734.11 / 15,583.48 / 29.39; first_code_error 1 / 0 / 1; coarse_skew_ps
       -44.25 / -55.74 / -31.35; vrefc_dip_k0_mv 7.73 / 6.14 / 8.96, k8 8.74 / 7.13 / 10.01,
       k15 7.79 / 6.18 / 9.00 (the ss figures from its post log)
   * - ramp
     - code_error_max 1 / 1 / 1; codes_seen 64 / 55 / 64; cold_clocks 86 / 86 / 86;
       cold_wrong_valid 0 / 0 / 0; fine_margin_ns 0.985 / -0.563 / 1.701; at ss and 100 MS/s
       code_error_max 6 over 16 codes seen and no fine or CDAC margin (PHF does not rise
       between 855.134 and 865.134 ns), so the stretch row rate_100 has no figure
   * - wake (1 ms sleep, input alternating at 62.1 and 1.9 LSB)
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; sleep_ua 0.066 / 0.005 / 1.934;
       vrefc_drop_mv 12.73 / 11.51 / 2.57
   * - trim (16 samples at tt)
     - offset_after_mv 2.25 worst (0.25 to 2.25); offset_before_mv 1.75 to 9.75
   * - loop, startup, hold
     - phase_margin_deg 54.04 / 56.97 / 53.54; settle_ns 562.4 / 875.5 / 432.3, after a
       50 ns EN drop 505.3 / 488.7 / 411.6, after 300 ns 413.6 / 696.7 / 305.9; hold_droop_mv
       -2.00 / -1.43 / 10.51, HOLD release steps 0.34 / 0.48 / -0.18 mV (VREFC) and 0.35 /
       0.49 / -0.19 mV (VREFL)
   * - vrefc_load, refwake, refload
     - vrefc_load_mv 2.408 / 2.406 / 2.588; wake_vrefc_error_mv 3.83 / 2.60 / 8.22 and 13.72
       after 1 ms at ff; idle_load_ua 290.3 / 252.0 / 321.1, cal_load_ua 285.4 / 312.9 /
       257.7, plate_low_mv -3.98 / -3.08 / -4.53
   * - coarse
     - no figure: the deck stopped with 'Timestep too small' at 6.0 ns at tt and 1.245 us at
       ss on the clock buffer's inner node, and at 91 ns at ff on the band-gap's PNP
   * - cmp_coarse, cmp_fine, ctrl_smoke
     - sign errors 0, decision 658 / 997 / 547 ps, offset -0.19 mV at each corner; trim step
       2.05 / 1.42 / 2.75 mV; code misses 0

CPU per run (ngspice's total analysis time for the whole-converter decks, run folder times
for the rest): ramp 2,327 / 2,293 / 2,319 s and 1,614 s at 100 MS/s; sine 1,720 / 1,678 /
1,686 s; wake 1,703 / 1,706 / 1,403 s; trim 38 to 57 s a sample; refload about 100 s,
refwake 41 to 46 s and 210 s for the 1 ms sleep, startup 128 to 138 s, the other blocks
under 35 s each; coarse 13, 266 and 18 s to its stops. About 21,000 CPU s in all.

The coarse deck was then mended (KLU, the step governor, and a clock source whose high level
rises with the supply) and run with ``signoff sim`` of a scratch configuration at each corner
on copies of the deck as committed after this run: err_max_cm675_mv 10.13 / 20.13 / 20.07 and
err_max_cm725_mv 10.13 / 10.12 / 20.07 (bound 25 mV), alpha 0.8068 / 0.8249 / 0.7877, in 659
/ 673 / 651 s. With KLU and the governor but the clock source held at the full supply from
the start, the ss run stopped with 'Timestep too small' on the clock at 1.083 us.

Runs of the CI budget change, 2026-12-23
----------------------------------------

The wake deck now holds its step near 250 ps while the converter is clocked with a 350 MHz
quadrature pair on nodes of its own (a current into 1 pF each), whose truncation error sets
steps of 210 to 270 ps, instead of a pulse train with 10 ps edges every 250 ps; it sleeps 1 ms,
runs 24 clocks after the wake, and alternates its input at 62.1 and 1.9 LSB from the wake on,
sitting at 62.1 LSB before it. The ramp and sine decks hold their step with the same pair, always on, under a
2 ns ceiling. The runs below are ``signoff sim`` of those decks on the design of the refload
repair, schematic, gear at reltol 1e-3 with KLU, 6 to 9 runs sharing the 8 cores; CPU is
ngspice's total analysis time.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures (tt / ss / ff)
   * - wake as CI runs it (``signoff sim`` of a scratch configuration with the bench's entry
       and the sign-off corners)
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; sleep_ua 0.066 / 0.005 / 1.934;
       vrefc_drop_mv 12.73 / 11.51 / 2.57. The codes read from the record after the wake are 62
       and 1 at tt and 62 and 2 at ss (ideal 62 and 1). CPU 1,552 / 1,549 / 1,542 s
   * - ``make wake-sweep`` (``signoff run sweeps/wake.toml``): input held at 62.1 LSB, 100 us
       sleep at every corner and 1 ms at ff with 40 clocks after the wake
     - SIGNOFF PASS, 4 of 4 rows. 100 us: wake_clocks 6 / 6 / 6, wake_wrong_valid 0 / 0 / 0,
       CPU 1,236 / 1,226 / 1,237 s. 1 ms at ff: 6 clocks, 0 wrong codes, codes 61 and 62 after
       the wake (one 57 before VALID rises), sleep_ua 1.933, CPU 1,833 s
   * - the deck with the input held at 62.1 LSB and a 1 ms sleep at every corner, from a
       ``signoff sim signoff/estero.toml wake`` started while the configuration still held the
       held-input rows (24 clocks after the wake)
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; vrefc_drop_mv 9.66 / 8.54 / 0.49.
       CPU 1,499 / 1,551 / 1,552 s. The same start gave its ff run with 40 clocks after the
       wake, which was stopped before its end as a repeat of the sweep's run
   * - sine with the step governor (``benches/stepgov.inc``) and a 2 ns ceiling instead of the
       1 ns ceiling, copies of the deck as committed after these runs, one ``signoff sim`` a
       corner
     - code_error_max 1 / no figure / 1 (at ss the post exits with 1 as before: the plate moves
       6.45 mV in the middle of its hold from 1069.095 to 1069.252 ns); delay_ps 155.4 / none /
       167.6; analog_mw 1.1653 / 0.9886 / 1.4144; from the post logs fine_margin_ns 1.049 /
       -0.434 / 1.706, cdac_margin_ns 0.445 / 0.111 / 0.758, coarse_margin_ns 0.719 / 0.617 /
       0.745, cal_diff_max_uv 734.11 / 15,583.48 / 29.39, coarse_skew_ps -44.25 / -55.74 /
       -31.35, vrefc_dip_k0_mv none kept / 6.14 / 8.96 (the tt run's folder was emptied by the
       next run of the same bench before its other figures were read). CPU 1,564 / 1,744 /
       1,817 s, against 2,254 / 2,218 / 2,256 s under the 1 ns ceiling
   * - ramp with the step governor and a 2 ns ceiling instead of the 250 ps ceiling, as above
     - code_error_max 1 / 1 / 1; codes_seen 64 / 55 / 64; cold_clocks 86 / 86 / 86;
       cold_wrong_valid 0 / 0 / 0; fine_margin_ns 0.985 / -0.563 / 1.701; cdac_margin_ns
       0.494 / 0.167 / 0.811. At ss and 100 MS/s: code_error_max 6 over 16 codes seen, no fine
       margin, as before. CPU 2,193 / 2,403 / 2,462 s and 2,100 s at 100 MS/s, against 3,318 /
       3,214 / 3,739 and 3,080 s under the ceilings. Under the 250 ps ceiling the tt run saw 58
       codes, under the governor 64: codes at bin edges move with the integration
   * - the wake deck as CI runs it, at tt, on the cells of commit 3270430 (before the repair
       of the VREFC loop's sleep state and refload's plates), in a work tree of that commit
       with this wake deck and integration file
     - wake_clocks 10 (limit 8), wake_wrong_valid 1, VREFC 26.8 mV above its level before the
       sleep at the first valid code; 1,353 CPU s. The CI deck thus fails the design before
       the repair
   * - convergence at tt (``tclsh scripts/converge_decks.tcl build/converge 24``, then
       ``signoff sim sweeps/converge.toml ramp_SETTING --corner tt`` for ci, trap4 and gear4,
       and ``scripts/converge_compare.tcl`` against trap4): the cut of the ramp deck (cold start
       and 24 ramp codes) with the step governor in every setting
     - ci (gear at reltol 1e-3, the decks' setting) against trap at reltol 1e-4: 118
       conversions, 4 codes differ (largest 5), all before VALID rises (first at 906.35 ns),
       0 VALID codes differ. gear at reltol 1e-4 against trap at reltol 1e-4: all 118 codes
       the same. CPU 1,646 s (ci), 2,725 s (trap4) and 3,663 s (gear4)
   * - the first cut, input alternating and sitting at 1.9 LSB before the wake
     - tt and ff 6 clocks, no wrong code (1,417 and 1,388 CPU s); at ss the deck stopped with
       'Timestep too small' at 0.92 us, in the cold start ('cause unrecorded'). Sitting at 62.1
       LSB before the wake, the cold start is the one that the held-input runs passed at every
       corner

Pre-run of the refload repair, 2026-12-22
-----------------------------------------

``signoff sim signoff/estero.toml ramp wake sine refwake startup hold -j 8`` on the design of
the refload repair (refload's two MIM plates on PHD while calibrating), before its commit, on
8 cores with up to three other runs; then ``signoff sim`` of loop, vrefc_load and refload at
every corner and of coarse at ss. The whole-converter decks ran gear at reltol 1e-3 with KLU,
the ramp and sine decks with steps capped at 1 ns and the wake deck with breakpoints every
250 ps while clocked (``benches/integration.inc``); the ramp deck ran again with a 250 ps cap.
The wake deck's gentler breakpoint trial is in the note on the decks' CPU budget. All figures
are from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures (tt / ss / ff)
   * - sine
     - code_error_max 1 / no figure / 1; delay_ps 156.4 / none / 168.3; analog_mw 1.1653 /
       0.9886 / 1.4146; track_gain 0.99391 / 0.97021 / 0.99639. At ss the post exits with 1:
       the plates move 6.44 mV in the middle of their hold at 1069.10 to 1069.25 ns, so signoff
       takes no figure of that run. Its post log reads fine_margin_ns 1.026 / -0.434 / 1.658,
       cdac_margin_ns 0.444 / 0.113 / 0.758, coarse_margin_ns 0.718 / 0.618 / 0.745,
       cal_diff_max_uv 724.34 / 15,584.92 / 29.44, first_code_error 1 / 0 / 1,
       coarse_skew_ps -44.50 / -55.68 / -31.38, alpha 0.8034 / 0.8190 / 0.7832,
       vrefc_dip_k0_mv 7.73 / 6.14 / 8.96, k8 8.74 / 7.14 / 10.01, k15 7.79 / 6.18 / 9.00.
       CPU 2,254 / 2,218 / 2,256 s (15,581 / 15,147 / 15,693 timepoints)
   * - ramp
     - code_error_max 1 / 1 / no figure; codes_seen 59 / 55 / none; cold_clocks 86 / 86 / none;
       cold_wrong_valid 0 / 0 / none; fine_margin_ns 0.969 / -0.520 / none; cdac_margin_ns
       0.494 / 0.164 / none. At ff the deck stopped with 'Timestep too small' at 1.798 us,
       50 clocks into the ramp ('cause unrecorded'), after 18,572 timepoints. CPU 3,256 / 3,215 /
       2,691 s to the stop. At ss and 100 MS/s: code_error_max 6 over 16 codes seen, no fine
       margin (PHF does not rise between the sampling edges), 3,080 s
   * - ramp, steps capped at 250 ps (copies of the deck as committed after this run, one
       ``signoff sim`` a corner)
     - code_error_max 1 / 1 / 1; codes_seen 58 / 54 / 64; cold_clocks 86 / 86 / 86;
       cold_wrong_valid 0 / 0 / 0; fine_margin_ns 0.972 / -0.520 / 1.701; coarse_margin_ns
       0.683 / 0.451 / 0.658; cdac_margin_ns 0.493 / 0.167 / 0.811. CPU 3,318 / 3,214 / 3,739 s
       (24,153 / 23,173 / 24,598 timepoints). The 100 MS/s run was not repeated with this cap
   * - wake, input alternating at 61.4 and 2.6 LSB, 100 us sleep
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; sleep_ua 0.066 / 0.006 / 1.911;
       vrefc_drop_mv 4.64 / 5.39 / 0.64. CPU 6,149 / 6,121 / 6,360 s (81,990 / 81,026 /
       82,199 timepoints: the 250 ps breakpoints, each edge 10 ps long, cost five times the
       timepoints of the sine deck)
   * - wake, input held at 62.1 LSB, 100 us sleep
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; codes 61 / 62 / 61 before and after
       the sleep; vrefc_drop_mv 1.79 / 2.53 / -1.57. CPU 6,319 / 6,364 / 6,216 s. At tt the
       post exited with 1: two timepoints after the sleep were printed with the same time
       (1.0140051e-4 s); the figures at tt are the post script's reading of a copy of the
       record with the 7 repeated times dropped (``SIGNOFF_DIR`` pointed at the copy)
   * - wake, input held at 62.1 LSB, 1 ms sleep, ff
     - no figure: ngspice had not finished after the bench's 120 minutes, and signoff stopped
       it. A second ``signoff sim`` of the deck at ff (before its 16-digit print), with a
       200-minute time-out in a
       scratch configuration, gave wake_clocks 6 and wake_wrong_valid 0, codes 61 before the sleep and 61 and 62 after it,
       in 7,106 CPU s
   * - refwake
     - wake_vrefc_error_mv 3.83 / 2.60 / 8.22 after 100 us, 13.72 after 1 ms at ff;
       entry_step_mv 4.04 / 3.48 / 4.60; sleep_drift_mv -0.15 / -0.05 / +0.85, +8.08 after
       1 ms at ff; zc_drift_mv 0.04 / -0.11 / 3.00, 34.5 after 1 ms
   * - startup
     - settle_ns 562.4 / 875.5 / 432.3; settle_en50_ns 505.3 / 488.7 / 411.6; settle_en300_ns
       413.6 / 696.7 / 305.9; vrefc_v 0.8971 / 0.8907 / 0.9045
   * - hold
     - hold_droop_mv -2.00 / -1.43 / 10.51; vrefc_hold_step_mv 0.341 / 0.482 / -0.177;
       vrefl_hold_step_mv 0.349 / 0.492 / -0.191; sleep_ua 0.0043 / 0.0004 / 0.218
   * - loop
     - phase_margin_deg 54.04 / 56.97 / 53.54
   * - vrefc_load
     - vrefc_load_mv 2.408 / 2.406 / 2.588
   * - refload
     - idle_load_ua 290.3 / 252.0 / 321.1 (the resistor); cal_load_ua 285.4 / 312.9 / 257.7
       (the plates on PHD); run_leak_na 0.038 at ff; plate_low_mv below zero at every corner
       (each plate reaches VREFC)
   * - coarse, ss only
     - stopped at 1.245 us with 'Timestep too small' on xbufclk.net1, during the ramp at
       0.675 V; no figure

Runs of the refload repair's first cut, on one corner each (refload alone on an ideal 0.9 V
VREFC, 80 MHz PHD): one 51 x 51 um plate behind a 16 um pull-up drew 280.4, 282.7 and
256.3 uA at tt, ss and ff, reaching 0.889, 0.816 and 0.901 V; with a 32 um pull-up on the
NAND 251.6, 167.3 and 257.0 uA (0.48 V at ss), and with a buffer before it 255.5, 172.7 and
257.3 uA. Two plates on the two PHD edges gave the figures of the refload row.

Runs of the VREFC loop repair, 2026-12-22
-----------------------------------------

``signoff sim`` runs of the design of commits 7a2ff90 to 68ba0d1 (refgen holding the loop's
state through sleep, the cdac header), before refload's plates; schematic, gear at reltol
1e-3. Their folders were not kept, so only these figures remain.

- refwake, commit ef03b34: wake_vrefc_error_mv 3.8 / 2.6 / 8.2 at tt / ss / ff and 13.6 after
  1 ms at ff; with the previous refgen and cdac netlists in the same bench 45.9 / 31.2 / 22.0.
- The full set of whole-converter decks with steps capped at 2 ns: ramp code_error_max
  1 / 1 / 1, cold_clocks 86 at each corner, cold_wrong_valid 0; sine at tt code_error_max 1,
  analog_mw 1.1659, delay_ps 156.2, cal_diff_max_uv 726; the ss sine post exited with 1 on the
  plates' flatness; the ff sine deck and the ss wake deck stopped with 'Timestep too small' at
  1.036 and 1.037 us. Wake with the input alternating: 6 clocks and no wrong code at tt and ff.
  Input held at 62.1 LSB: 6 and 0 at tt and ss, 9 clocks and 3 wrong codes at ff; after 1 ms
  at ff 6 and 0; sleep_ua at ff 1.88.
- The ff sine deck with steps capped at 1 ns ran to its end, and the ss wake deck with
  breakpoints every 250 ps gave 6 clocks and no wrong code; both settings went into commit
  68ba0d1.

CI run of the review's repairs, 2026-12-21
------------------------------------------

``.ci/run`` in a fresh clone of commit aadc138 with an empty HOME, with /work/shared beside it,
on 8 cores that also ran up to three coarse-bench runs of another change at low priority. It
took 71 minutes 22 s of wall time and 25,221 s of user CPU time (420 min), and ended
SIGNOFF FAIL: the spec check was OPEN (every failed row listed), and the goals check ERROR,
because eleven goals bounded stretch rows that had no figure at one corner (the sine deck's
post exits with an error at ss, the coarse deck stops at ss, and the ramp at 100 MS/s gives no
fine margin). The commit after it (4e43284) turns every project row that had a goal into a
binding row of the spec check, where a missing figure fails and can be listed, and changes
``signoff/pending`` to those keys. That commit has not been run through ``.ci/run``.

All figures are from the schematic. The whole-converter decks ran trap at reltol 1e-3.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures (tt / ss / ff)
   * - sine
     - code_error_max 1 / no figure / 1; delay_ps 154.0 / none / 167.5; analog_mw 1.1754 /
       0.9837 / 1.4283; track_gain 0.99431 / 0.97043 / 0.99650. At ss the post exits with 1:
       the plates move 6.70 mV in the middle of their hold at 1069.09 to 1069.26 ns, beyond the
       3.125 mV that the sampling-delay read asks, so signoff takes no figure of that run. Its
       post log reads fine_margin_ns 1.005 / -0.326 / 1.609, cdac_margin_ns 0.324 / 0.053 /
       0.644, coarse_margin_ns 0.737 / 0.554 / 0.706, cal_diff_max_uv 710.84 / 16,578 / 32.91,
       first_code_error 0 / 0 / 1, coarse_skew_ps -39.63 / -52.06 / -27.54, alpha 0.8023 /
       0.8205 / 0.7855, vrefc_dip_k0_mv 7.69 / 5.58 / 8.58, k8 8.38 / 6.35 / 9.54, k15 7.73 /
       5.52 / 8.58
   * - ramp
     - ramp_conversions 64 at each corner; code_error_max 1 / 2 / 1; codes_seen 61 / 54 / 60;
       cold_clocks 86 / 128 / 86; cold_wrong_valid 0 / 1 / 0; fine_margin_ns 0.845 / -0.298 /
       1.664; cdac_margin_ns 0.444 / 0.078 / 0.664. At ss and 100 MS/s: code_error_max 5,
       codes_seen 16, no fine margin (PHF does not rise in the first conversion after
       calibration), so the post exits with 1
   * - wake
     - wake_clocks 6 / 6 / 6; wake_wrong_valid 0 / 0 / 0; sleep_ua 0.062 / 0.005 / 1.757;
       vrefc_wake_v 0.93163 / 0.88223 / 0.92501
   * - trim (16 samples, tt)
     - offset_after_mv 0.25 to 2.25; offset_before_mv 1.75 to 9.75
   * - startup
     - settle_ns 1329.9 / 1827.3 / 1103.5; settle_en50_ns 1214.1 / 1282.5 / 975.5;
       settle_en300_ns 1300.5 / 1668.2 / 1035.4
   * - hold
     - vrefc_hold_step_mv 0.368 / 0.471 / 0.696; vrefl 0.347 / 0.487 / -0.184; excursions
       within 2.25 mV; hold_droop_mv -1.76 / -1.44 / 12.52
   * - loop, vrefc_load
     - phase_margin_deg 53.69 / 56.37 / 53.34; vrefc_load_mv 2.430 / 2.445 / 2.613
   * - cmp_coarse, cmp_fine
     - sign_errors 0; offset_mv -0.19 at each corner; decision_ps 658 / 997 / 547; step_mv
       2.05 / 1.42 / 2.75
   * - coarse
     - err_max 10.1 mV at tt and 20.1 mV at ff at both common modes; at ss the deck stops at
       1.433 us with 'Timestep too small' on xrefgen.xq1, as before
   * - ctrl_smoke
     - code_misses 0 at each corner

Run time of each bench (one core each, from the run folder's first and last file times; for
the whole-converter decks this equals ngspice's total analysis time within 1 %):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - ramp
     - 2,562 s
     - 2,483 s, and 2,072 s at 100 MS/s
     - 2,630 s
   * - sine
     - 1,719 s
     - 1,709 s
     - 1,821 s
   * - wake
     - 1,578 s
     - 1,507 s
     - 1,622 s
   * - trim
     - 1,585 s for 16 samples (72 to 123 s a sample)
     -
     -
   * - coarse
     - 1,218 s
     - 726 s (stopped)
     - 1,130 s
   * - startup
     - 230 s
     - 231 s
     - 221 s
   * - cmp_fine, cmp_coarse
     - 68 s, 40 s
     - 63 s, 39 s
     - 66 s, 43 s
   * - ctrl_smoke, hold, loop, vrefc_load
     - 27, 24, 12, 5 s
     - 21, 25, 11, 5 s
     - 24, 20, 8, 4 s

The whole-converter decks took 19,703 s and the block benches 5,846 s, about 25,550 s in all.
Of the whole-converter decks only the ramp is over the 40-minute bound (2,483 to 2,630 s);
the sine and wake decks are under it, and the block benches are within their 6,000 s. CI took
71 minutes, over the 60-minute target.

CI attempt with trap at reltol 3e-4, 2026-12-21
-----------------------------------------------

After the convergence run, every whole-converter deck was set to trap at reltol 3e-4 (commit
d0ce7c1) and ``.ci/run`` started in a fresh clone with an empty HOME. The ramp deck at tt stopped
after 1,554 CPU s with 'Timestep too small' at 1.0237 us; its nodes were not saved. The run was
stopped by hand after 36 minutes, before any other deck had finished, and the decks were set back
to trap at reltol 1e-3 (commit aadc138), the setting of the CI run above.

Convergence run, 2026-12-21
---------------------------

``make converge`` runs a cut of the ramp deck (power-up, the cold start and the first 24 ramp
codes, 119 conversions on the same ramp as the full deck) under several integration settings and
compares their codes conversion by conversion (``scripts/converge_compare.tcl``). The runs below
were made with ``signoff sim sweeps/converge.toml BENCH --corner C`` on the cells of commit
df0b768 (unchanged since), one run a setting, on 8 cores shared with up to 11 other runs; CPU is the deck's total
analysis time. Every setting uses KLU. At the time of these runs the sign-off setting (``ci``)
was trap at reltol 1e-3.

.. list-table:: Ramp cut at ss, against trap at reltol 1e-4
   :header-rows: 1

   * - Setting
     - CPU
     - Codes that differ (of 119)
   * - gear, reltol 1e-4
     - 5,453 s
     - none
   * - trap, reltol 1e-4 (reference)
     - 4,001 s
     -
   * - trap, reltol 2e-4
     - 3,291 s
     - 2, each by one (10 for 11 at 1318.9 ns, 24 for 25 at 1481.4 ns)
   * - trap, reltol 3e-4
     - 2,824 s
     - none
   * - trap, reltol 1e-3
     - 2,005 s
     - 7, each by one, all VALID, the first at 1243.9 ns
   * - gear, reltol 1e-3
     - 2,548 s
     - 7 VALID codes by one, and 2 codes under calibration (not VALID)
   * - trap damped with xmu 0.3, reltol 1e-3
     - stopped by hand
     - not compared, because the same setting stopped the sine deck (below)

Gear and trap at reltol 1e-4 give the same 119 codes, so these are taken as the converged codes
at ss. Of the looser settings only trap at 3e-4 gives all of them, and it is no margin: trap at
2e-4, a tighter setting, puts two codes one off. Trap at 3e-4 then stopped the tt ramp deck in
CI (section above), so the decks stay on trap at 1e-3 (``benches/integration.inc``), and their
ss codes are not the converged ones. In the converged cut every ramp code at ss is within
one code of ideal, and the first valid code comes 86 clocks after reset.

Where the settings part, the saved nodes (``ramp_nodes.txt``) show the race of the review's
finding C8. For the sample at 1243.9 ns, PHF rises 1.09 ns (trap at 1e-3), 1.04 ns (trap at
1e-4) and 0.92 ns (gear at 1e-3) before CLK, and fine output 3 changes 79 ps after CLK rises
under trap at 1e-4, while under trap at 1e-3 it does not change and fine output 2 changes
248 ps before CLK rises. For the sample at 1281.4 ns the coarse decision itself differs
(AP-AN 23.4 mV against 71.7 mV at CLK rise) and fine output 6 changes 521 ps after CLK rises.
The codes at ss are decided by fine outputs that settle within a few hundred ps of CLK rise,
on a PHF edge whose timing moves by up to 0.29 ns with the integration error.

.. list-table:: Ramp cut at tt, against trap at reltol 1e-4
   :header-rows: 1

   * - Setting
     - CPU
     - Codes that differ (of 119)
   * - trap, reltol 1e-4 (reference)
     - 3,952 s
     -
   * - trap, reltol 1e-3
     - 1,897 s
     - none
   * - gear, reltol 1e-3
     - 2,608 s
     - no VALID code; 14 codes under calibration (0 for 5 and 5 for 0)

At tt, where the fine decisions end about 1 ns before CLK rises, trap at reltol 1e-3 already
gives the converged codes on the ramp cut. The CI setting (trap at 3e-4) has not itself been
compared at tt.

The sine deck at tt with 10 cycles in 32 samples instead of 15 (the second input of the review's
finding C11) was run from a copy of its sign-off deck under each setting:

.. list-table:: Sine deck, 10 cycles in 32 samples, tt
   :header-rows: 1

   * - Setting
     - CPU
     - Result
   * - trap, reltol 1e-3
     - 1,163 s
     - stops with 'Timestep too small' at 1.0987 us
   * - trap damped with xmu 0.3, reltol 1e-3
     - 385 s
     - stops at 0.8461 us
   * - gear, reltol 1e-3
     - 2,725 s
     - runs; code_error_max 1 at a delay of 153.0 ps
   * - trap, reltol 1e-4
     - 4,569 s
     - runs; code_error_max 1 at 157.8 ps; 3 of its 32 valid codes differ by one from gear at
       1e-3 (0 for 1 twice, 62 for 63)
   * - trap, reltol 3e-4
     - 2,711 s when stopped
     - stopped by hand before its end, to free the cores for CI, with no record written

The note on the sine deck's stall under the trapezoidal rule gives the node readings at the stop.

CI run of the coarse tie and comparator repair, 2026-12-21
----------------------------------------------------------

``.ci/run`` in a fresh clone of commit b1a49e3 with an empty HOME, on 8 cores that also ran, at
a lower priority, the timing-deck copies of the note on the late fine strobe, the crossed runs
of cmp_coarse and a 16-sample run of cmp_coarse. It took 6,334 s of wall time (43,048 s of user
CPU time) and ended SIGNOFF OPEN, exit 0: every failed item is on ``signoff/pending``. Its figures
(schematic) equal those of the runs in the next section wherever both ran, except analog_mw at
tt, 1.1754 mW here against 1.1755 there (that sine run did not have the supply-ramp
breakpoints), and add these:

- timing: fine_margin_ns 1.209, 0.02, 1.816; coarse_margin_ns 0.455, 0.508, 0.546;
  cdac_margin_ns 0.419, 0.141, 0.639 at tt, ss and ff;
- calib: cal_diff_max_uv 7.65, 4.42, 4.31; first_code_error 0 at each corner;
- cdac, loop, startup, vrefc_load, hold, trim and ctrl_smoke: the same figures as the full run
  with trap integration below (vrefc_dip_k0_mv 2.3319, 1.4603, 2.8575; phase margin 53.69,
  56.37, 53.34 deg; settle_ns 1330.36, 1826.9, 1103.31; trim offset after 2.5 mV worst of 16,
  before 10 mV worst; hold_droop_mv -1.7611, -1.437, 12.3927; vrefc_load_mv 2.42985, 2.44482,
  2.61257);
- the ramp at 100 MS/s at ss gives no output events, and the coarse bench at ss stops at
  1.433 us as in the next section.

After the CI run, ``signoff sim signoff/estero.toml cmp_coarse --corner tt --samples 16`` on the
same commit gave offset_mv 32.5, -19.5, 15.5, -18.5, -2.5, 9.5, 7.5, -8.5, 13.5, 12.5, 19.5,
-4.5, -4.5, 30.5, -10.5 and 10.5 for samples 1 to 16: mean 5.2 mV, sigma 15.8 mV. The same run
in a copy with the former comp_coarse (1 um by 0.25 um units) gave no figure for samples 1 to 3
(each read the same along the whole +/-48 mV ramp) and 5.5 and 2.5 mV for samples 4 and 5; the rest of
that run was not waited for.

Coarse tie and comparator repair, 2026-12-21
--------------------------------------------

The design now carries the bootstrapped coarse tie (note on the coarse tie at ss) and comp_coarse
with 0.5 um by 0.5 um first-stage units (note on the coarse comparator race); the supply ramp of
the whole-converter decks has a breakpoint every 0.5 ns (benches/converter.inc). Every other
cell is as in the full run with trap integration below. The runs are ``signoff sim
signoff/estero.toml BENCH --corner C`` in one clone per run of commit e3b287c (cells) or of
the commit after it (560324f), which adds only the supply-ramp breakpoints (sine at ff, ramp at tt and
ff, wake, timing, calib). Up to 21 runs shared the 8 cores, so the wall times read high; the
CPU times are the runs' user time. The 100 MS/s ramps at tt and ff and the first wake run at tt
were stopped to free cores; wake at tt was run again on its own afterwards.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Figures (schematic)
     - CPU per corner
   * - sine
     - tt, ss, ff
     - code_error_max 1, no figure (delay fit, see below), 1; analog_mw 1.1755, 0.9837,
       1.4283; track_gain 0.99431, 0.97043, 0.9965; delay_ps 129.1, none, 194.0
     - 1,911, 1,889, 2,039 s
   * - ramp
     - tt, ss, ff
     - code_error_max 1, 2, 1; cold_clocks 86, 128, 86; cold_wrong_valid 0, 1, 0
     - 2,813 and 2,887 s at tt and ff (each with about 160 s of the stopped 100 MS/s
       deck); 4,972 s for the two decks at ss
   * - ramp at 100 MS/s
     - ss
     - no figure: no output events (PHF after CLK rises, see fine_margin_100)
     - about 2,500 s (half of the 4,972 s of both ss decks)
   * - wake
     - tt, ss, ff
     - wake_clocks 6, 6, 6; wake_wrong_valid 0, 0, 0; sleep_ua 0.062 at tt and 1.757 at ff;
       vrefc_wake_v 0.93163, 0.88223, 0.92501
     - 1,719, 1,806, 1,866 s
   * - coarse
     - tt, ss, ff
     - err_max 10.13 mV at tt and 20.07 at ff at both common modes; at ss the deck stopped at
       1.433 us with 'Timestep too small' on the band-gap's PNP (xrefgen.xq1), after the
       0.675 V ramp, in which every comparator flipped once and in order
     -
   * - skew
     - tt, ss, ff
     - coarse_skew_ps 3.68, 8.02, 4.12; alpha 0.8039, 0.8192, 0.7852
     -
   * - timing
     - ss
     - phc 1.432, phd 2.84, phf 5.198, coarse 2.326, fine 6.223 ns; coarse_margin 0.508,
       cdac_margin 0.141, fine_margin 0.02 ns; at 100 MS/s no figure (PHF after CLK rises)
     -
   * - calib
     - ss
     - cal_diff_max_uv 4.42, cal_cm_error_mv 12.43, first_code_error 0 (a first run timed out
       at 30 minutes of wall time on the loaded machine)
     -
   * - cmp_coarse
     - tt, ss, ff
     - decision_ps 657.9, 996.7, 546.9; energy_fj 129.7, 92.1, 179.6; sign_errors 0, 0, 0;
       cgate_sp_ff 10.22, 9.91, 10.60
     -
   * - cmp_fine
     - tt, ss, ff
     - step_mv 2.07, 1.40, 2.73; decision_ps 861.8, 1041.9, 661.3
     -

The sine deck at ss gives no code error because its delay fit finds the best delay at the
lower end of its window (159 to 459 ps). A hand run of the same post script with a 450 ps span
on that run's record gave code_error_max 1 at 149.3 ps; that figure is not a row's. At ss the
ramp's one 2 LSB code (34 for 32 at +11.5 mV) makes it a wrong valid code at clock 126, so
cold_clocks counts from after it; the first valid code comes 84 clocks after reset.

The trim, cdac, loop, startup, vrefc_load, hold and ctrl_smoke benches were not rerun for this
state, because they hold neither coarse_front nor comp_coarse; timing and calib ran at ss only.

Run of the merged repairs, 2026-12-21
-------------------------------------

Three repairs were merged and run together: the bootstrapped coarse tie (note on the coarse tie
at ss), the sleep repair of cdac and refgen (note on VREFC in sleep) and refgen's loaded park
(note on the reference start-up under refload), with the loop deck's dynamic gmin stepping.
``.ci/run`` ran in a fresh clone of that state (commit dfd77bd, kept as branch merged-repairs)
with an empty HOME on 8 cores that also ran two helpers' runs and the copies below. Because its
whole-converter decks failed at tt, none of the three repairs is in the design. The run took
6,076 s and ended SIGNOFF FAIL, with no figure at tt for convert_tt, power, convert, ramp_codes
and cold_start. Figures read from the run folders (CPU time is the total analysis time of each
run log):

.. list-table::
   :header-rows: 1
   :widths: 15 28 28 29

   * - Bench
     - tt
     - ss
     - ff
   * - sine
     - stopped at 1.061 us, 'Timestep too small' (1,077 s)
     - code_error_max 9, delay_ps 447.4, track_gain 0.96694, analog_mw 0.9851 (2,288 s)
     - code_error_max 1, delay_ps 194.2, track_gain 0.99630, analog_mw 1.4397 (2,392 s)
   * - ramp
     - stopped at 1.561 us, 'Timestep too small' (2,263 s)
     - code_error_max 18, cold_clocks 139, cold_wrong_valid 10 (3,120 s)
     - code_error_max 2, cold_clocks 158, cold_wrong_valid 24 (3,309 s)
   * - wake
     - wake_clocks 10, wake_wrong_valid 3, sleep_ua 0.065, vrefc_wake_v 0.940 (2,022 s)
     - wake_clocks 7, wake_wrong_valid 1, sleep_ua 0.006, vrefc_wake_v 0.907 (1,932 s)
     - wake_clocks 9, wake_wrong_valid 2, sleep_ua 1.822, vrefc_wake_v 0.938 (1,827 s)

The block benches of the same run gave: coarse err_max_cm675_mv and err_max_cm725_mv 20.13 and
20.13 at tt, 10.07 and 10.07 at ff, and no figure at ss (10 and 8 comparators without a single
threshold, alpha 0.8223); skew coarse_skew_ps 4.38, 8.98 and 5.41 with alpha 0.7978, 0.8153 and
0.7766; cdac vrefc_dip_k0_mv 3.01, 2.03 and 3.11 and vrefc_dip_k15_mv 1.11, 0.29 and 1.90;
timing fine_margin_ns 1.209, -0.060 and 1.815.

Before the full run, ``signoff sim`` on the same state gave: loop phase_margin_deg 53.70, 56.38
and 53.35; hold_droop_mv -1.76, -1.44 and 12.49; timing at ss fine_margin_ns -0.06 and no
100 MS/s figure (PHF after CLK rises); calib at ss cal_diff_max_uv 8.59 and first_code_error 14
(the first sample after CAL is on the positive peak, where the outer coarse comparators decide
low).

Copies of the tt sine deck, each with one repair taken back out, locate the stall:

- the coarse tie alone (commit 4693724, ``signoff sim`` in a second clone): code_error_max 1,
  delay_ps 199.2, track_gain 0.99433, analog_mw 1.1729, 1,921 s; the same commit at ss gave no
  delay fit (codes fit best at the end of the search range), track_gain 0.97046, 2,104 s;
- the merged state with the previous cdac (sleep stacks and loaded park in refgen, coarse tie):
  stopped at 0.899 us with 'Timestep too small';
- the merged state with the previous refgen (sleep repair of cdac, coarse tie): stopped at
  1.274 us with 'Timestep too small', the log naming the node inside the kit buffer that drives
  CLK (xbclk.net1);
- the merged state with the previous coarse tie (sleep repair and loaded park): stopped at
  1.596 us, in the deck's last clock, with 'Timestep too small';
- the merged state with ``xmu=0.49`` (damped trapezoidal rule): stopped at 1.261 us with
  'Timestep too small'.

Just before the stall at 1.061 us, the saved nodes alternate from one time point to the next
(sp - sn between 0.1930 and 0.1937 V, PHD around 1.2 V by up to 40 mV), the ringing of the
trapezoidal rule on a stiff node, while CAL is high and PHF rises. Every copy with two of the
three repairs stopped, while the tie alone ran to the end, so the stall is not traced to one
change. The coarse bench with the tie had also stopped at ss on the node inside its clock
buffer.

Full run with trap integration, 2026-12-20
------------------------------------------

``.ci/run`` in a fresh clone of commit 1cb07e7 with an empty HOME, on 8 cores that also ran
the wake rerun below and a helper's block runs, so every deck shared its core and its analysis
time reads high. The run was stopped at the end of the session, after the sine, ramp, trim,
loop and startup benches had finished and before the cdac, coarse, skew, timing, calib, hold,
vrefc_load and ctrl_smoke benches and the 100 MS/s ramp had. Those benches and their cells are
unchanged since the full run after the repairs below (the cdac bench's shorter run gave the
same figures in a helper's runs at every corner), so their figures are those of that run. The
wake deck of that commit stopped at ff at 4 ns of the supply ramp and at ss at 1.19 us with
'Timestep too small', so the wake figures come from ``signoff sim signoff/estero.toml wake`` on
commit 0687813, which starts that deck with 10 ps steps and changes nothing else.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Analysis time
   * - sine
     - tt, ss, ff
     - code_error_max 1, 10, 1; analog_mw 1.1668, 0.9775, 1.4283; track_gain 0.9943, 0.9740,
       0.9965
     - 3,067 s, 2,911 s, 3,318 s
   * - ramp
     - tt, ss, ff
     - code_error_max 1, 10, 1; cold_clocks 86, no figure (no first good code at ss), 86;
       cold_wrong_valid 0, no figure, 0
     - 4,555 s, 4,399 s, 4,672 s
   * - wake (rerun)
     - tt, ss, ff
     - wake_clocks 6, no figure ('Timestep too small' at 101.36 us, just after the wake), 10;
       wake_wrong_valid 0, none, 2; sleep_ua 0.062, none, 1.745; vrefc_drop_mv -37.1, none,
       -13.8 (read at the first valid code, near the top of the VREFC overshoot after the wake, so not the drift in sleep; see the note on the wake deck)
     - 3,006 s, 2,637 s to the stop, 3,062 s
   * - trim
     - tt, 16 samples
     - offset_before_mv 2.0 to 10.0, offset_after_mv 0.5 to 2.5 (inputs now read at each
       strobe, ramps before trim over +/-24 mV in 2 mV steps)
     - about 350 s a sample
   * - startup
     - tt, ss, ff
     - settle_ns 1048.2, 870.1, 967.9 with the refcap load
     - about 2 min
   * - loop
     - tt, ss, ff
     - phase_margin_deg 53.69, 56.37, 53.34 with the refcap load
     - under 30 s
   * - ctrl_smoke
     - tt
     - code_misses 0, VALID on edge 86 (``signoff sim`` at tt, on the commit before the run)
     - seconds

The sine deck's CPU time with trap and KLU was 2,039, 1,994 and 2,163 s at tt, ss and ff
when it ran with the block runs of three helpers beside it (``signoff sim`` on commit 248b715),
against 3,584 and 3,629 s at tt and ff with gear in the full run after the repairs. The
profile behind the change is in the note on the decks' CPU budget.

Full run after the repairs, 2026-12-20
--------------------------------------

``.ci/run`` in a fresh clone of commit 68fb4b2 with an empty HOME, on 8 cores that also ran
the wake rerun below and a helper's block runs, so every deck shared its core for part of the
run and its CPU time reads high. The figures were read from the run folders. The wake deck of
that commit never ran its clock through the cold start (its two clock sources were stacked
with opposite signs), so its wake figures come from ``signoff sim signoff/estero.toml wake``
on the next commit, which mends only that deck, run beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Analysis time
   * - sine
     - tt
     - code_error_max 1, analog_mw 1.1574, delay_ps 124.0, plate_delay_ps 369.0,
       aperture_ps 135.0, track_gain 0.99426
     - 3,584 s
   * - sine
     - ss
     - no figure: 'Timestep too small' at 2.89 ns, during the supply ramp
     - 47 s
   * - sine
     - ff
     - code_error_max 1, analog_mw 1.4097, delay_ps 193.3, plate_delay_ps 320.6,
       aperture_ps 97.4, track_gain 0.99647
     - 3,629 s
   * - ramp
     - tt, ss, ff
     - code_error_max 1, 10, 1; cold_clocks 86, 159, 86; cold_wrong_valid 0, 44, 0
     - 5,199 s, 5,174 s, 5,106 s
   * - wake (rerun)
     - tt, ss, ff
     - wake_clocks 6, 15, 6; wake_wrong_valid 0, 2, 0; sleep_ua 0.062, 0.005, 1.770;
       vrefc_drop_mv -37.3, -15.9, -13.5 (read at the first valid code, near the top of the VREFC overshoot after the wake)
     - 3,284 s, 3,242 s, 3,308 s
   * - trim
     - tt, 16 samples
     - offset_before_mv 2.88 to 9.12, offset_after_mv 0.94 to 2.94
     - a few minutes a sample
   * - loop
     - tt, ss, ff
     - phase_margin_deg 54.85, 57.05, 54.80 (the VREFC loop at 290 uA)
     - under 1 min
   * - startup
     - tt, ss, ff
     - settle_ns 958.1, 878.9, 1026.6
     - under 1 min
   * - vrefc_load
     - tt, ss, ff
     - vrefc_load_mv 2.43, 2.44, 2.61 (no load to 290 uA)
     - under 1 min
   * - cdac
     - tt, ss, ff
     - vrefc_dip_k0_mv 2.33, 1.46, 2.86; vrefc_dip_k15_mv 1.35, 0.33, 2.09; the code-8 dip
       and the MOS share are still measured wrongly (``signoff/pending`` row cdac_bench)
     - about 20 min
   * - skew
     - tt, ss, ff
     - coarse_skew_ps 8.56, 160.08, 7.41; alpha 0.7838, 0.4872, 0.7741; plate_delay_ps
       237.9, 295.0, 209.6
     - about 7 min
   * - coarse
     - tt, ss, ff
     - alpha 0.7876, 0.4780, 0.7830; err_max_cm675_mv 20.13, 140.12, 10.07;
       err_max_cm725_mv 10.13, 160.12, 10.07 (20 mV steps, so each threshold error is known to
       +/-10 mV)
     - about 14 to 22 min
   * - timing
     - tt, ss, ff at 80 MS/s
     - PHC 1.046, 1.434, 0.830 ns; PHD 2.263, 2.841, 1.943 ns; PHF 4.328, 5.198, 3.854 ns;
       coarse_margin_ns 0.608, 0.128, 0.613; cdac_margin_ns 0.420, 0.131, 0.630;
       fine_margin_ns 1.209, 0.031, 1.814
     - about 5 min
   * - timing
     - tt, ss, ff at 100 MS/s
     - fine_margin_ns -0.044, no figure (PHF after CLK rises), 0.565
     - about 5 min
   * - calib
     - tt, ss, ff
     - cal_diff_max_uv 7.75, 27.43, 4.13; first_code_error 0, 0, 0; cal_cm_error_mv 1.01,
       6.77, 7.25
     - about 12 min
   * - ctrl_smoke
     - tt, ss, ff
     - not run in the full run; ``signoff sim`` gave code_misses 0 at each corner
     -
   * - ramp at 100 MS/s (rate_100, stretch)
     - ss
     - still running when these figures were read
     - over 55 min

First full run, 2026-12-20
--------------------------

This run judged the first cut, before the repairs below. Its figures describe that design only.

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

Runs used for the repairs
-------------------------

These ran while the front end, the reference load and the controller's form were repaired,
each with ``signoff sim`` or by hand at one corner, and are not repeated in CI.

- Front end by hand (bootswitch x2, coarse_front, ladder from a 0.9 V source, 15 comp_coarse,
  cap_cmim stand-ins for the plates, full-scale sine near Nyquist, tt, 350 ns). With the
  first-cut T2 transmission gates replaced by boosted 8 um NMOS and an 8 um coarse leg: coarse
  sample 368 ps and plates 234 ps behind the source, skew 134 ps, alpha 0.781. With 16 um and
  12 um: skew +20 ps; with 24 um and 16 um: skew -30 ps. The design takes 20 um and 12 um.
  Track gain of the plates against the pin 0.99957 with the 1.2 pF boost capacitor.
- The same front end with a staircase of 20 mV steps, run four times with 5 mV offsets: the
  coarse thresholds came out 1.05 to 1.075 times their ideal values with the 80 mV ladder
  step, so the step became 75.5 mV.
- sine at tt with the new front end and the first-cut VREFC load: code_error_max 3, VREFC
  swinging between 0.862 and 0.900 V with the code pattern (``sine_nodes.txt``).
- sine at tt with the complement units and a 110 uA refload: code_error_max 1 (convert_tt
  met), analog_mw 1.145, track_gain 0.99405 against the source, plate_delay_ps 367.8,
  aperture_ps 135.8, delay_ps 127; VREFC fell 11.6 mV in the second clock after CAL fell,
  which set refload to 290 uA. 14,876 timepoints, about 43 minutes on a loaded machine.
- loop at 290 uA: pm_vrefc_full_deg 54.85, 57.05 and 54.8 at tt, ss and ff; vrefc_load_mv
  2.43 at tt from no load to 290 uA.
- sine at tt and ss with the controller as XSPICE gates and the first-cut analog core:
  the same figures at tt as the d_cosim form (7 LSB, 960 ps, 0.817 mW), and the ss run not
  void (26 LSB). Stopped at 1 us side by side, the two forms took 877 s and 895 s with 6,737
  and 6,764 timepoints.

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
