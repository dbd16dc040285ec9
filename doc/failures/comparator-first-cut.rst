Comparators: first-cut faults
=============================

Each was met while the comparators and their benches were built.

- The coarse decision took 1.2 ns at ss: the first stage emptied in 100 ps and gave almost no
  gain. The first stage's output capacitance and the second stage's tail were resized.
- The smallest MOS capacitor with its switch junctions made a 19 mV fine trim step. Each bit has
  a wide and a narrow capacitor on each output, switched by driving their source and drain, so
  the step is the width difference.
- The trim lines bounced with the first stage and gave 2.5 mV of offset. Both lines of each bit
  are driven by equal inverters.
- The fine offset sigma was 17 mV from the minimum-length second stage. The hold and latch
  devices are 0.3 to 0.4 um2 each (5.5 mV sigma now), at the cost of energy above the budget.
- A 1 mV decision flipped with a 50 ps maximum time step. The trim bench limits it to 20 ps.

Still open, at plan level: the coarse offset is 10 mV sigma with 1 um2 signal gates, against a
12 mV three-sigma budget; the trim step moves by a factor of 1.95 between ss and ff, so the
4-bit range covers only 1.9 sigma of the fine offset at ss.
