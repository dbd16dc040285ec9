Operating point failed at -40 C
===============================

Seen with clkgen alone at ss (1.08 V, -40 C), and with the whole core at tt.

Cause
  Newton's method did not converge on the operating point of long inverter chains and of
  several hundred latches, which have more than one solution.

Fix
  Every configuration passes ``rshunt=1e12 gminsteps=50`` to ngspice; 1 Tohm to ground moves no
  figure of this design. The whole-converter decks do not ask for an operating point: their
  supplies rise from zero in 5 ns and the transient starts with ``uic``, as the chip powers up.
