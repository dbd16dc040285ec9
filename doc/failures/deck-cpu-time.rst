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
