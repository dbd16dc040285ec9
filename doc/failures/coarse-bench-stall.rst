Coarse bench stopped at every corner
====================================

Seen in the CI run of commit f4eed4b (run records): the coarse bench stopped with 'Timestep too
small' at 6.0 ns at tt and 1.245 us at ss, both on the inner node of the kit buffer that drives
the clock, and at 91 ns at ff on the band-gap's PNP. No coarse threshold was read at any corner.
Before the refgen sleep repair it had stopped at ss alone.

Cause
  The bench solved with Sparse under a 1 ns ceiling alone, with steps long enough to land just
  before a fast edge, as the whole-converter decks did before their step governor. Its clock
  source sat at the full supply from time zero while the buffer's own supply ramped over 5 ns,
  so the buffer's input stood above its supply through the ramp.

Fix
  The bench solves with KLU, holds its step near 250 ps with the step governor of the
  whole-converter decks (``benches/stepgov.inc``), and its clock's high level rises with the
  supply (a supply ramp in series with the clock pulse). With KLU and the governor but the old
  clock source, the ss run still stopped, on the clock at 1.083 us.

Results
  ``signoff sim`` of copies of the mended deck at each corner (run records): err_max_cm675_mv
  10.13, 20.13 and 20.07 and err_max_cm725_mv 10.13, 10.12 and 20.07 at tt, ss and ff (bound
  25 mV), in about 660 CPU s a corner against about 1,100 before. The 20 mV ramp grid still
  puts +/-10 mV of grid error on the odd comparators (pending row coarse_bench_grid).
