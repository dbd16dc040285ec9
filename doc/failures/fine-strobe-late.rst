Fine strobe too late for CLK rise
=================================

Seen in the whole converter at tt and in the timing bench at every corner: PHF rose 4.32 ns after
CLK fell at tt and 5.19 ns at ss, so the slowest fine output settled 5.9 ns after the fall at ss,
0.35 ns before CLK rose at 80 MS/s and after it at 100 MS/s.

Cause
  The timing bench showed that the chain after PHD was not the problem. The CDAC plates take
  1.7 ns at tt and 2.2 ns at ss after PHD to settle to 0.1 LSB, and the 12 stages between PHD and
  PHF give 2.1 and 2.4 ns. The time was lost before PHC: E rose through a 2 um series PMOS pair
  under three strobe NANDs, and PHC then waited six more stages, so PHC came 1.43 ns after the
  fall at ss against 0.4 ns in the timing budget.

Fix
  E is driven by 6 um series PMOS and 1 um NMOS, and PHC follows E by two minimum gates. The
  coarse window (6 stages) and the CDAC window (12 stages) are kept. PHC, PHD and PHF now rise
  about 0.7 ns earlier at ss, and the fine outputs settle about 1 ns before CLK rises at 80 MS/s.
  At 100 MS/s the slow corner still misses, because the coarse decisions take 1.2 ns and the
  CDAC 2.2 ns there, against 1.0 and 1.5 ns in the budget.
