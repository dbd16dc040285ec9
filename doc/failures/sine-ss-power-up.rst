Sine deck stops at power-up at ss
=================================

Seen in the full run after the front-end repairs: the sine deck at ss stopped at 2.89 ns with
'Timestep too small', while the supplies were still rising, so that run has no figure.

Cause
  Not isolated. The deck raises VDDA and VDDD from zero in 5 ns while the input sine already
  moves, and at 1.08 V and -40 C the solver gives up during that ramp. The ramp deck, whose
  input is still during the ramp, passes that point at ss, and so did the sine deck with the
  first-cut front end.

Fix
  Copies of the ss deck run by hand to 30 or 40 ns passed in three variants: with the sine held
  until 20 ns, with a 20 ns supply ramp, and with the sine delayed by exactly one of its
  periods, which leaves every later sample as it is. The deck now delays the sine by one period
  and, with the other decks, raises its supplies in 15 ns. In the full run with trap
  integration the ss sine deck ran to its end (code_error_max 10, from the coarse front end's
  fault at ss).
