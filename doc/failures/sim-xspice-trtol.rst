Whole-converter runs ten times too slow
=======================================

Seen when one clock period of the full netlist was timed: 10 clocks took 11 CPU minutes at tt.

Cause
  ngspice lowers trtol from 7 to 1 as soon as a circuit holds an XSPICE device, here the
  controller's d_cosim instance and its bridges. The time step then followed the truncation
  error seven times more tightly on every analog node.

Fix
  The configuration sets ``set xtrtol=7`` in ngspice's start-up file, which keeps the normal
  trtol. The same 10 clocks took 66 s, with 799 time points in place of 8,115.
