Wake deck: sleep steps, integration and codes after the wake
============================================================

Seen in the rerun of the wake deck under trap (``signoff sim signoff/estero.toml wake`` on
commit 0687813, before the coarse_front repair): 3,006, 2,637 and 3,062 CPU seconds at tt, ss
and ff with 8 to 10 runs sharing the 8 cores, a stop at ss at 101.36 us with 'Timestep too
small', and at ff 10 clocks to the first good code with two valid codes more than one code off.

Time step in the sleep
  Nothing holds the time step down during the sleep. A copy of the tt deck, cut 3.7 us into
  the sleep, was run by hand with every node saved from the sleep entry on. From 25 ns after the clock stops, every step
  was the 50 ns ceiling, and the node that moved most (refgen's SENSE, held above VDD at the
  entry) drifted by 0.12 V in 3.5 us with no ringing. A copy at ss with a 10 us sleep took
  244 steps for the sleep, all at the ceiling.

  The CPU time goes into the clocked parts. At tt the 97 clocks of the cold start took 6,474
  accepted timepoints, 37,561 iterations and 1,087 s of analysis, and at ss the 24 clocks
  after the wake took 2,347 timepoints. At a 50 ns ceiling the 100 us sleep adds about 2,000
  timepoints, a fifth of the run.

Fix
  The step ceiling is now 500 ns. A clock period is 12.5 ns and every edge is a breakpoint,
  so the ceiling only acts in the sleep, which now takes about 250 timepoints. The deck also
  writes wake_nodes.txt with VREFC, VREFL, T2, the plate pairs, the coarse input, the four
  phases and the sequence outputs, so the wake can be read from a signoff run.

  The deck keeps the trap integration of the other whole-converter decks. With the repaired
  coarse_front (commit 4693724) and the 500 ns ceiling, the ss run under trap goes to its end
  and gives 6 clocks with no wrong code. The runs do not show which of the two changes removed
  the stall at 101.36 us.

  Gear was tried for this deck alone and was not kept. A line ``.option method=gear`` after the
  fixture's include does take effect (ngspice's option listing then reads GEAR), and the ss run
  went to its end. But at ss under gear the converter gave valid codes 12 to 16 codes off from
  the cold start on (code 18 for an input at code 2 before the sleep, 49 and 14 against 61 and
  2 after it), where the trap run at the same corner gave codes 1 and 2. VREFC follows the same
  course under both methods. The two methods disagree by that much at reltol 1e-3, so the ss
  figures of the whole-converter decks need a run at a tighter reltol before either method is
  trusted there.

Wrong codes after the wake
  These come from refgen, not from the deck. In the gear run at ff, VREFC falls from 0.904 V
  to 0.879 V during the 100 us sleep. When EN rises, the VREFC loop overshoots to 0.926 V four
  clocks later, which is when the first valid codes come, and takes about 10 more clocks to
  settle near 0.887 V. VREFL restarts from 1.09 V and is still 6 mV above its value before the
  sleep at the first valid code. Codes near positive full scale read 59 and 60 against 61 for
  four conversions and then recover, so one valid code was 2 codes off and wake_clocks is 8.
  The trap run at ff with the 500 ns ceiling follows the same VREFC course to within 2 mV but
  reads 60 where gear read 59, so it counts no wrong code and gives 6 clocks. Whether the ff
  figure passes therefore rests on a fraction of a code.

  The overshoot is larger at tt, where VREFC goes from 0.887 V in the sleep to 0.935 V five
  clocks after the wake. The trap run there read 59 against 61 twice, so the wake row is now
  missed at tt with 10 clocks, and the gear run read 59 once. The run before the change gave
  6 clocks at tt with the same VREFC at the first valid code (vrefc_drop_mv -37.1 against
  -37.9). The step ceiling does not account for the difference: in the first 3.7 us of the
  sleep, VREFC, VREFL and T2 agree within 0.2 mV between the 50 ns hand run and the 500 ns run.
  The other change since then is the coarse_front repair, and the runs do not separate it
  from the margin of a fraction of a code.

  At ss under trap VREFC goes from 0.858 V to 0.890 V seven clocks after the wake and is
  0.870 V four clocks later, with no wrong code. At every corner the wake count of the
  controller ends before the VREFC loop has settled, so the fix belongs in refgen's wake (or
  in a longer wake count), not in the deck.

  Note that vrefc_drop_mv reads VREFC at the first valid code, which is near the top of the
  overshoot. Its negative values in the run records come from the overshoot, and VREFC falls
  during the sleep at ff.

Results
  ``signoff sim signoff/estero.toml wake`` on the deck before the change (commit 0687813), with
  gear (commit f6cf78f) and as it stands. CPU time is the total analysis time of the run log,
  on cores shared with other runs.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Integration, ceiling
       - wake_clocks, wake_wrong_valid
       - sleep_ua
       - vrefc_drop_mv
       - CPU time
     * - tt
       - trap, 50 ns (before)
       - 6, 0
       - 0.062
       - -37.1
       - 3,006 s
     * - ss
       - trap, 50 ns (before)
       - no figure ('Timestep too small' at 101.36 us)
       - none
       - none
       - 2,637 s to the stop
     * - ff
       - trap, 50 ns (before)
       - 10, 2
       - 1.745
       - -13.8
       - 3,062 s
     * - tt
       - gear, 500 ns
       - 8, 1
       - 0.062
       - -37.32
       - 1,931 s
     * - ss
       - gear, 500 ns
       - no figure (no good code after the last wrong one)
       - 0.005
       - -17.31
       - 2,107 s
     * - ff
       - gear, 500 ns
       - 8, 1
       - 1.787
       - -13.39
       - 2,124 s
     * - tt
       - trap, 500 ns
       - 10, 2
       - 0.062
       - -37.92
       - 1,593 s
     * - ss
       - trap, 500 ns
       - 6, 0
       - 0.005
       - -16.97
       - 1,472 s
     * - ff
       - trap, 500 ns
       - 6, 0
       - 1.754
       - -14.27
       - 1,485 s

  Every run stays above the
  20-minute target, because the cold start alone takes about 18 CPU minutes.

Not in the design
  The deck with the 500 ns ceiling ran with the bootstrapped coarse tie, which is not in the
  design, and its tt run then missed the wake row where the earlier deck met it. The deck of
  the design keeps its 50 ns ceiling, and the 500 ns ceiling is on branch wake-deck-ceiling
  until it has been run on the design as it stands.
