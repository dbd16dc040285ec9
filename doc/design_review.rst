Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below gives the failing case, its severity, the fix that the plan carries, and the
test or run in this project that covers it. A run named here is a bench of
``signoff/estero.toml`` (``signoff sim signoff/estero.toml BENCH --corner C`` runs one) or a test
under ``tests/`` (``sh tests/run.sh`` runs them all). Where the covering part is not built yet,
the row of ``signoff/pending`` that keeps it open is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At codes 0 and 15 the four top plates draw about 0.46 pC from VREFC at PHD. On 20 pF
       that dips VREFC by 23 mV and moves both residues 0.8 LSB at the end codes.
     - serious
     - At least 200 pF on VREFC at the drivers, no static load. Each cdac cell carries 25 pF
       of MIM and 25 pF of thick-oxide gate.
     - ``sine`` prints ``vrefc_dip_k0_mv``, ``_k8_`` and ``_k15_`` from its saved VREFC and
       coarse outputs; ``ramp`` and ``sine`` at ff (rows ramp_codes, convert).
   * - R2
     - A threshold scales with the ratio of signal and reference overdrives, so an input
       common mode of 0.675 V moves comparator 1 by about 50 mV.
     - serious
     - coarse_front samples on its own capacitors and resets the comparator side to T2.
     - ``coarse`` bench prints every threshold error at input common modes of 0.675 and
       0.725 V at every corner.
   * - R3
     - Coarse gates on a floating CDAC plate take channel charge at PHC (6 % gain loss) and
       their capacitance moves against the MIM over the corners.
     - serious
     - Coarse comparators on coarse_front, ladder span scaled by the simulated attenuation,
       MOS share of a top plate under 6 %.
     - ``coarse`` bench; ``ramp`` at ss and ff; the MOS share is not measured since the cdac
       bench was removed (``signoff/pending`` row plate_mos_share).
   * - R4
     - Coarse latches released on the controller's sampling edge; at ff a late flop reads
       the track state.
     - serious
     - Coarse latches hold from PHD to PHD, fine latches from PHF to PHF, unit drivers hold
       the track state while PHD is low, the controller counts ones.
     - ``sine`` at ff (row convert); ``tests/tb_estero_ctrl.sv``; flow_hold stays in
       ``signoff/pending`` until the flow script exists.
   * - R5
     - The top plate lags the pin by 0.29 to 0.44 ns, 2 to 3.5 LSB near Nyquist.
     - serious
     - The sine bench fits one pure track-path delay per run and prints it.
     - ``tests/test_delay.tcl``; ``sine`` prints ``delay_ps`` (row convert_tt).
   * - R6
     - After a wake the held VREF cannot carry the 100 uA ladder; the taps charge up at sleep
       entry if only one end opens.
     - serious
     - Separate VREFC and VREFL buffers with held bias, ladder open at both ends, LADEN one
       clock after EN at a wake and one before it at sleep entry.
     - ``wake`` bench: a sleep of 1 ms, ``vrefc_wake_v`` and ``vrefc_drop_mv`` at the first
       valid code, at every corner (row wake).
   * - R7
     - SLEEP during the cold start leaves partial trim codes and flags codes 9 LSB off.
     - serious
     - SLEEP is ignored until VALID has risen once after reset.
     - ``tests/tb_estero_ctrl.sv`` case with SLEEP during calibration.
   * - R8
     - An offset-binary trim with a zero level lets the search stop a full step away.
     - minor
     - Steered binary trim with levels of +/-0.5 to +/-7.5 steps, step sized at ff.
     - ``trim`` bench (row trim_residual); ``tests/tb_estero_ctrl.sv`` cases at plus and
       minus 0.4 steps.
   * - R9
     - If EN gates only the strobes, clkgen's chains toggle in sleep (21 uA at ff).
     - minor
     - CLK gated by EN at the clkgen input.
     - ``wake`` bench runs CLK for 8 clocks inside the sleep and prints
       ``sleep_clocked_ua`` beside ``sleep_stopped_ua`` (row sleep_current at ff).
   * - R10
     - The power table missed the CDAC charge.
     - minor
     - Power table updated.
     - ``sine`` prints ``analog_mw`` (row power at tt).
   * - R11
     - Whole-converter decks estimated at 16 CPU minutes each.
     - minor
     - One clock of the full netlist is timed first, the cold start is kept short.
     - CPU times of every whole-converter run are recorded in ``doc/runs.rst``.

Second reading of the plan
--------------------------

A later reading found four more cases, numbered S1 to S4 here. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - #
     - Case
     - Outcome
     - Test or run
   * - S1
     - The wake row could pass on the VALID flag alone while the first codes after a wake
       are wrong, for example after VREFC has leaked in sleep.
     - Fixed in the bench: near-full-scale inputs of both signs follow the wake, and the
       count runs to the first valid code from which every code is within one code.
       VALID on a wrong code is counted apart.
     - ``wake`` prints ``wake_clocks`` and ``wake_wrong_valid``; the project row wake_wrong_valid bounds
       ``wake_wrong_valid`` at 0 (row wake_wrong_valid).
   * - S2
     - Short wakes never release HOLD, so the band-gap hold node is never refreshed and its
       droop adds up over many sleeps.
     - Fixed in the controller: after a wake, sleep entry waits until HOLD has been released
       and the hold node refreshed (100 clocks).
     - ``tests/tb_estero_ctrl.sv`` case with repeated 40-clock wakes.
   * - S3
     - The trim search ends on the level below the crossing, up to a full step away.
     - Holds, and is still open. The search ends between zero and one full step below the
       crossing. The step is 2.7 mV at ff, so a full step plus an estimated 0.7 mV of noise is
       about 3.4 mV, under the 4 mV limit but not well under it. The trim bench runs the
       controller's algorithm as a Tcl copy, not the RTL itself, and at ss the 4-bit range
       covers only 1.9 sigma of the fine offset.
     - ``trim`` bench (row trim_residual); ``tests/tb_estero_ctrl.sv`` prints the
       residuals at plus and minus 0.4 steps; ``signoff/pending`` row trim_rtl_search.
   * - S4
     - A receiver that stops CLK together with SLEEP leaves EN and LADEN high in sleep.
     - Fixed in the user guide: two rising CLK edges must follow SLEEP before CLK stops.
     - ``wake`` stops CLK after exactly those two edges.

Review of the first whole-converter run
---------------------------------------

The first converter was read as netlists and saved internal nodes, and a later reading
recomputed the plan's budgets (B1 to B5). Each finding below names the bench or test that
covers it, or the row of ``signoff/pending`` that keeps it open. The figures are in
``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The coarse path sampled 2 ns ahead of the CDACs, because the comparator side of
       coarse_front reached T2 through about 1 kohm on 1 pF.
     - serious
     - The T2 switches hang on the boosted gate of the bootswitch (new GATE port) and open
       with the CDAC switches; the coarse leg is 20 um wide so both paths lag alike.
     - ``sine`` prints ``coarse_skew_ps`` and ``alpha`` from its own saved nodes at every
       corner, with a row of 30 ps on the skew. The skew bench that it replaced, with
       stand-in plate capacitors, gave 3.68, 8.02 and 4.12 ps at tt, ss and ff; the sine deck
       gives 39.6 ps at tt.
   * - W2
     - The ladder assumed alpha 0.80, the full core had 0.586, and the codes clipped at 6
       and 57.
     - serious
     - With W1 mended alpha is 0.78; the ladder step is 75.5 mV, set from the thresholds
       measured at tt with the full gate load. The thresholds still follow alpha's corner
       shift.
     - ``coarse`` bench (every threshold against 25 mV at two input common modes) and
       ``sine`` (alpha) at every corner; ``signoff/pending`` row coarse_alpha_corners.
   * - W3
     - Calibration followed the input: 16 mV of a full-scale input was left on the plates
       under CAL.
     - serious
     - Under CAL the bootswitches stay off and calshort holds the plates shorted for the
       whole period.
     - ``sine`` prints ``cal_diff_max_uv`` at every PHF under CAL from its own saved plates;
       the sine and ramp decks drive their inputs through the cold start.
   * - W4
     - VREFC fell 3.8 % under the CDAC load, and a second run showed it swing 4.3 % with the
       code pattern of the sine.
     - serious
     - Complement units switch whenever a CDAC unit does not, so VREFC carries the same
       charge at every code, and refload draws that charge while no conversion runs. The
       VREFC reserve moved into refcap, four at the CDAC drivers.
     - ``sine`` saves VREFC in ``sine_nodes.txt``; ``loop`` at the 110 uA load;
       ``signoff/pending`` row vrefc_pattern_bench for the bench with alternating codes 0
       and 63.
   * - W5
     - PHF came 4.3 ns (tt) and 5.2 ns (ss) after CLK fell.
     - serious
     - Not mended. clkgen is unchanged, because PHC must wait for coarse_front's input tie
       and the chain after PHD already matches the CDAC settling time; an earlier PHC broke
       the coarse decision at tt, perhaps through the comparator race found since (note on
       the coarse comparator race); an earlier PHC has not been tried again. At ss the fine
       margin is 0.02 ns; earlier PHD and PHF taps, tried in copies of the timing deck, reach
       0.52 ns only with a cdac margin of 0.098 ns (note on the late fine strobe).
     - ``sine`` prints ``coarse_margin_ns``, ``cdac_margin_ns`` and ``fine_margin_ns`` over
       its converting clocks at every corner, and ``ramp`` at 100 MS/s at ss, with rows of
       0.5 ns on the fine margin.
   * - W6
     - The bootstrap gave 0.80 V of Vgs at ss and a track gain of 0.987.
     - serious
     - Boost capacitor from 0.39 pF to 1.2 pF.
     - ``sine`` prints ``track_gain`` (plate against the source, so it includes the 50 ohm
       pole) at every corner.
   * - W7
     - Coarse offset sigma 10 mV against a 4 mV budget.
     - serious
     - Not mended. On the way, the comparator's first stage was found to empty before its
       second stage was on at ss, so its decisions did not follow the input there; the units
       are now 0.5 um by 0.5 um, with the same gate area (note on the coarse comparator race).
     - ``cmp_coarse`` bench prints decision time, energy and ``sign_errors`` at +/-1 mV at
       every corner (row coarse_comparator_sign, 0). A 16-sample hand run of it at tt gave an offset sigma of
       15.8 mV (``signoff/pending`` row coarse_offset).
   * - W8
     - The 4-bit trim covers 1.9 sigma at ss and its step doubles from ss to ff.
     - serious
     - Not done yet.
     - ``cmp_fine`` bench prints the trim step at every corner (``fine_trim_step``: 1.40,
       2.07 and 2.73 mV at ss, tt and ff); ``signoff/pending`` rows trim_range_ss and
       trim_step_corners.
   * - W9
     - The delay fit counted wrong codes and settled at 960 ps.
     - minor
     - The fit that followed (largest error within 150 ps) still chose its delay, see C3; the
       delay is now read from the plates' held values.
     - ``tests/test_delay.tcl`` and ``tests/test_converter_post.tcl``; ``sine`` prints
       ``delay_ps``, ``plate_delay_ps`` and ``aperture_ps``.
   * - W10
     - The whole converter is too slow, and rejected timepoints voided every ss run
       through d_cosim.
     - serious
     - The controller runs as XSPICE gates made by Yosys from the RTL, which roll back with
       a rejected timepoint; the wake input stays still through the sleep. The decks
       integrate with KLU at reltol 1e-3 (gear since the refgen sleep repair, with the step
       governor) and raise their supplies in 15 ns. The profile and the attempts are in the
       note on the decks' CPU budget.
     - CPU time of every deck in ``doc/runs.rst``; ``signoff/pending`` row deck_cpu_time.
   * - B1
     - The end-code budget needs a top-plate MOS share under 3 %.
     - serious
     - Not measured yet.
     - ``signoff/pending`` row plate_mos_share.
   * - B2
     - Comparators 1 and 15 move 13 to 23 mV with alpha over the corners.
     - serious
     - Not done yet (see W2).
     - ``signoff/pending`` row coarse_alpha_corners.
   * - B3
     - No trim step meets both the range and the residual rule.
     - serious
     - Not done yet (see W8).
     - ``signoff/pending`` row trim_step_corners.
   * - B4
     - The locked decks come to 540 to 620 CPU minutes.
     - serious
     - See W10.
     - ``signoff/pending`` row deck_cpu_time.
   * - B5
     - Unit drivers that drive high in sleep drain the held VREFC.
     - serious
     - In the design since the repair of the VREFC loop's sleep state: the step-down units
       take their pull-up supply through a shared header that is off in sleep (note on VREFC
       in sleep, note on the VREFC loop state lost in sleep).
     - ``refwake`` prints the VREFC drift through the sleep and the error after the wake, at
       every corner and after 1 ms at ff (rows wake_vrefc and wake_vrefc_long).

Review of the corners work
--------------------------

The landed design after the corners work was read as netlists, benches, post scripts, run
records and waveforms (C1 to C11). The figures of each run named here are in
``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The ramp row took the first 64 VALID codes, 6 to 11 of them sampled on the held bottom
       input before the ramp, so the top codes were never judged.
     - serious
     - The ramp is found in the record's input, and only the conversions sampled on it are
       judged; fewer than 64 give no figure (note on the code rows that judged the wrong
       conversions).
     - ``ramp`` bench at every corner prints ``ramp_conversions``, ``codes_seen`` and
       ``code_error_max``; ``tests/test_ramp.tcl`` (VALID before the ramp, too few
       conversions, an input that does not ramp).
   * - C2
     - A wrong VALID code restarted the wake count, and ``wake_wrong_valid`` had no bound.
     - serious
     - ``wake_wrong_valid`` is bounded at 0 by a binding project row, as ``cold_wrong_valid`` is.
     - ``wake`` bench, row wake_wrong_valid of ``signoff/estero.toml``.
   * - C3
     - The sine's delay search within 150 ps could absorb 1.1 LSB near the zero crossings.
     - serious
     - The delay is read from the plates' held values after PHS falls, and the codes are
       judged within 15 ps of it.
     - ``sine`` bench prints ``delay_ps``, ``delay_samples`` and ``delay_spread_ps``;
       ``tests/test_delay.tcl`` and ``tests/test_converter_post.tcl`` (a pair of codes one
       off near a crossing, a 3 % gain error, codes later than the plates).
   * - C4
     - At ss the whole-converter codes depended on the integration setting.
     - serious
     - Recorded, not mended. ``make converge`` runs a cut of the ramp deck (cold start and 24
       ramp codes) under several settings and compares their codes. At ss gear and trap at
       reltol 1e-4 give the same 119 codes; trap and gear at 1e-3 put 7 VALID codes one off,
       trap at 2e-4 two, trap at 3e-4 none. At tt trap and gear at 1e-3 gave the converged codes,
       and on the design of the CI budget change gear at 1e-3 with the step governor gives the
       same VALID codes as trap at 1e-4.
       Trap at 3e-4 stopped the tt ramp deck in CI, and trap at 1e-3 stopped three decks after
       the refgen sleep repair, so the decks run gear at 1e-3 with the step held near 250 ps
       (``benches/integration.inc``, named in ``signoff/estero.toml``), and the ss code figures
       do not stand.
     - Convergence run in ``doc/runs.rst``; ``tests/test_agreement.tcl``;
       ``signoff/pending`` row ss_convergence.
   * - C5
     - HOLD's release 80 clocks after a wake was never simulated.
     - serious
     - The hold bench releases HOLD at that clock under refcap and refload and prints the
       VREFC and VREFL steps and excursions, bounded at 4.5 mV (0.5 % of VREFC, 0.16 LSB at
       the end codes).
     - ``hold`` bench, rows hold_release_vrefc, hold_release_vrefl and their excursions.
   * - C6
     - No bench started from an EN drop after the reference had settled.
     - moderate
     - The startup bench drops EN for 50 ns and for 300 ns after settling, with LADEN
       following, and times the settling after each under the 0.5 % rule. The reset in the
       middle of the trim search is left to the logic bench, which is not built yet.
     - ``startup`` bench, rows startup_en50 and startup_en300;
       ``signoff/pending`` row logic_bench.
   * - C7
     - One coarse comparator's offset sigma is 15.8 mV against the 4 mV budget.
     - serious
     - Not mended here.
     - ``cmp_coarse`` prints ``offset_mv`` by bisection; ``signoff/pending`` row
       coarse_offset.
   * - C8
     - The strobes are timed open loop, and at ss the fine decisions race CLK rise.
     - serious
     - Not mended here. The convergence run shows the race: where two settings part at ss,
       the fine outputs change within 0.3 ns of CLK rise and PHF's edge moves by up to
       0.29 ns between settings. The phases deck showed the CDAC units switching first on the
       previous conversion's code. One repair (enable after the latches, wider drivers and
       latches, a shorter chain) met the fine margin at ss but raised the power at tt to
       1.329 mW, so it was withdrawn (note on CDAC units switching on the previous code).
     - ``ramp`` and ``sine`` print ``fine_margin_ns``, ``coarse_margin_ns`` and
       ``cdac_margin_ns`` from their own saved nodes, and ``make phases`` and ``make
       crossed`` from the phases deck at the locked and crossed corners; ``signoff/pending``
       rows fine_margin, cdac_before_phf and crossed_ss_hot_clkgen.
   * - C9
     - The reference starts and wakes too slowly.
     - serious
     - The park replica parks the VREFC buffer's gate at its level under refload (note on the
       reference start-up under refload). Settling after EN is 562, 876 and 432 ns at tt, ss
       and ff (limit 1000 ns).
     - ``startup`` bench, rows startup, startup_en50 and startup_en300; ``refwake`` bench for
       the wake.
   * - C10
     - CI had no room for the rest of the specification.
     - serious
     - The timing, calib, skew and cdac block benches are gone, and their figures come from
       the sine deck's saved nodes (``scripts/core_post.tcl``); cmp_coarse, cmp_fine and trim
       find their offsets by bisection on the input. The coarse bench still ramps in 20 mV
       steps. The step governor brought the whole-converter decks to about 40 CPU minutes or
       less, and the held-input wake runs moved to ``make wake-sweep``.
     - CPU per bench in ``doc/runs.rst``; ``signoff/pending`` rows deck_cpu_time and
       coarse_bench_grid.
   * - C11
     - The sine deck at tt stopped with 'Timestep too small' on a change of input frequency.
     - serious
     - Traced, not mended: the trapezoidal rule rings while the fine latches regenerate on a PHF
       edge (PHF 59 mV over the supply at the last points), and the step collapses there. The
       decks now run gear at 1e-3, about a third more Newton iterations, with the step held
       near 250 ps while clocked by a step governor (``benches/stepgov.inc``); with a hard 1 ns
       ceiling instead gear stopped the ramp deck at ff (note on the sine deck's stall under the
       trapezoidal rule; note on the decks' CPU budget).
     - The 10-cycle sine deck of ``make converge``, outside CI; ``signoff/pending`` row
       sine_stall_trap.

Findings after the corners work
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - After a wake VREFC was off by tens of millivolts: the loop's amplifier and gate drifted
       in sleep, and refload's resistor, handing over at CAL's fall, drew about 20 % more than the
       converting CDACs at ff, so the held level was high.
     - serious
     - refgen holds the loop's state through sleep; refload draws while calibrating with MIM
       plates on PHD (note on the VREFC loop state lost in sleep).
     - ``wake``, which sleeps 1 ms at every corner with the input alternating at 62.1 and
       1.9 LSB (rows wake and wake_wrong_valid); ``make wake-sweep`` with the input held at 62.1
       LSB after 100 us at every corner and 1 ms at ff; ``refwake``; ``refload``.
   * - D2
     - The coarse bench stopped with 'Timestep too small' at every corner, so no coarse
       threshold was read.
     - serious
     - KLU, the step governor, and a clock source that rises with the supply (note on the
       coarse bench's stops).
     - ``coarse`` bench, rows coarse_error_cm675 and coarse_error_cm725.
   * - D3
     - At ss, 1.32 V, -40 C with 0.725 V common mode, coarse thresholds move 45.10 mV and the
       slow ramp reads codes more than one off.
     - serious
     - Not mended; the datasheet states it.
     - ``make crossed`` coarse bench; row crossed_coarse.
