Whole-converter decks over their CPU budget
===========================================

The full run after the front-end repairs took 3,600 CPU seconds for the sine deck and 5,200 for
the ramp deck at each corner, so CI ran past two hours on 8 cores. Each deck must stay under
20 CPU minutes.

Cause
  Copies of the tt sine deck were cut at 66, 72, 80 and 92 clocks and run by hand with
  ``rusage all`` on a machine shared with four to eight other runs. Device evaluation takes 90 %
  of the time, about 28 ms a Newton iteration for the 3,270 PSP devices of the converter and
  its fixture. An idle clock of the cold start costs about 220 iterations (40 timepoints), a
  converting clock about 1,130 iterations (190 accepted and 60 rejected timepoints), which
  is 30 to 40 s. The timepoints sit where the circuit really moves: the plates settling after
  PHD, the fine comparators after PHF, the sampling edge and the start of tracking.

Attempts
  ========================================  =======================================
  Change (92-clock copy unless stated)      Result
  ========================================  =======================================
  KLU instead of Sparse (72 clocks)         same iterations, 10 % less time
  trap instead of gear, reltol 1e-3         32,411 against 43,669 iterations, 927 against
                                            1,283 s; rejected timepoints 14 % against 22 %
  itl4 = 30 with trap (80 clocks)           no change (rejections come from the
                                            truncation error, not from Newton)
  reltol 2e-3 with trap (80 clocks)         stops at 1.6 ns with 'Timestep too small'
                                            during the 5 ns supply ramp; with a 15 ns
                                            ramp it runs, 7 % fewer iterations; not
                                            adopted for so small a gain
  chgtol 1e-13 (92 clocks)                  stops at 2.0 ns with 'Timestep too small'
  start count 84 to 52 clocks               32 fewer idle clocks in every deck, but
                                            the reworked reference did not settle
                                            under refload in the converter; not
                                            adopted (note on the reference start-up)
  ========================================  =======================================

Fix
  The decks now run trap with KLU at reltol 1e-3 and raise their supplies in 15 ns instead
  of 5. The full sine deck with trap and
  KLU took 2,039, 1,994 and 2,163 CPU seconds at tt, ss and ff with 8 to 10 runs sharing the
  8 cores, against 3,600 before (``signoff sim signoff/estero.toml sine`` at the commit that
  made the change). A converting clock still costs
  about 800 iterations, so the ramp deck with its 64 codes stays over 20 CPU minutes; the
  pending row deck_cpu_time carries the figures of the last full run.

After the move to gear
  Once the refgen sleep repair made trap stop three decks, the decks moved to gear at reltol
  1e-3 (about a third more Newton iterations than trap), with steps capped while clocked. In
  the pre-run of the refload repair (run records) the sine deck took 2,218 to 2,256 CPU s and
  the ramp deck 3,215 and 3,256 s at ss and tt, and the ramp deck at ff stopped with
  'Timestep too small' at 1.798 us under its 1 ns cap. The wake deck took 6,121 and 6,149 s at
  ss and tt, with 81,000 timepoints against the sine deck's 15,600: its step cap is a pulse
  train with 10 ps edges every 250 ps, and after each such breakpoint ngspice restarts with a
  step of a tenth of the 10 ps edge and doubles it back up, so every edge costs several
  timepoints.

  ========================================  =======================================
  Attempt, one corner each                  Result
  ========================================  =======================================
  ramp deck, cap 250 ps instead of 1 ns     runs to its end at every corner in
                                            3,318, 3,214 and 3,739 CPU s at tt, ss
                                            and ff; code error 1, cold start 86;
                                            adopted
  wake deck, the pulse train as a           stops with 'Timestep too small' at
  triangle (250 ps edges, breakpoints       0.87 us at ss (on the band-gap's PNP)
  every 250 ps)                             and 0.99 us at ff (on the clock
                                            buffer), in the cold start
  ========================================  =======================================

  So the triangle that would have cut the wake deck's timepoints does not run, and the wake
  deck keeps its sharp pulse train. The whole set of decks now needs about 70,000 CPU s, so
  ``.ci/run`` cannot finish within 60 minutes on 8 cores (pending row deck_cpu_time).

The step governor
  A breakpoint train holds the step by force: ngspice cuts the step to a tenth of the gap after
  every breakpoint. A hard ceiling did not stall, but under it the sine deck took 45 % more CPU
  time than under the governor below. A 350 MHz sine and cosine, each a current into 1 pF on a node of its
  own, set the step through their truncation error instead: 210 to 270 ps in a deck of those
  sources alone, with no breakpoints and no cut of the integration order (``benches/stepgov.inc``;
  the wake deck gates its pair off through the sleep with a PWL of four corners).

  ========================================  =======================================
  Attempt                                   Result (run records, runs of the CI budget
                                            change)
  ========================================  =======================================
  wake deck, governor instead of the        1,388 to 1,552 CPU s a run with a 1 ms
  pulse train                               sleep, against 6,121 to 6,364 with a
                                            100 us sleep; the first cut, with the
                                            input sitting at 1.9 LSB before the
                                            wake, stopped at ss at 0.92 us with
                                            'Timestep too small'; sitting at 62.1
                                            LSB, as the held-input runs that passed,
                                            it runs at every corner
  sine deck, governor and a 2 ns ceiling     1,564, 1,744 and 1,817 CPU s at tt, ss
  instead of the 1 ns ceiling               and ff, against 2,254, 2,218 and 2,256;
                                            the same figures as before
  ramp deck, governor and a 2 ns ceiling     2,193, 2,403 and 2,462 CPU s, and 2,100
  instead of the 250 ps ceiling             at 100 MS/s, against 3,318, 3,214, 3,739
                                            and 3,080; code error 1 at every corner
  ========================================  =======================================

  Every whole-converter deck now takes under or about 40 CPU minutes, the ramp deck at ss and
  ff just over it with 8 runs sharing 8 cores. The 10 whole-converter runs that CI now makes
  take about 19,000 CPU s; before, CI made 14, seven of them wake runs, in about 64,000. The
  wake runs with the input held near the top moved to ``make wake-sweep``. ``.ci/run`` then
  took 59.6 and 65.4 minutes (run records): signoff starts the 100 MS/s ramp only after the
  first eight whole-converter runs, so CI is still at or over its 60 minutes (pending row
  deck_cpu_time).
