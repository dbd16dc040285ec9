Sine deck stall under the trapezoidal rule
==========================================

The sine deck at tt, with only its input changed to 10 cycles in 32 samples (a full-scale sine
at 0.3125 fs), stopped with 'Timestep too small' at 1.0987 us, at the fourth conversion after
the trim search. The deck with its own input (15 cycles) runs. A deck that stops on a change of
input is no bench for the code rows.

Cause
  A copy of the deck that saved every node up to the stop (all 8,996 vectors) shows where the
  last accepted points sit. PHF is rising: 0.149, 1.093, 1.259 and 1.153 V at the last four
  points, 59 mV over the 1.2 V supply and swinging back, and PHFB inside the comparators swings
  -0.048, +0.050 V. Slices 3, 4 and 5 have near-balanced inputs (AP-AN 54 mV, BP-BN -44 mV,
  5 mV at slice 4), and their first-stage outputs FN and FP fall at 3.2 V/ns while their latch
  nodes leave ground. The same record shows point-to-point ringing on the internal gate nodes
  of the PSP devices (``#gp``) of the coarse output buffers xbcoarse10 to xbcoarse14 (12 mV,
  sign changing at every point, decaying) and on the CDAC unit drivers' inputs. The ngspice
  log gives no node ('cause unrecorded'): Newton failed at one timepoint while the fine
  latches regenerated on a PHF edge that the trapezoidal rule carried with an overshoot.
  This is the trapezoidal rule's ringing on nodes whose time constant is far below the step,
  and no node of the circuit is undriven.

Attempts
  =======================================  =============================================
  Setting of the 10-cycle deck at tt       Result
  =======================================  =============================================
  trap, reltol 1e-3 (the decks' setting)   stops at 1.0987 us, 1,163 CPU s
  trap damped with xmu 0.3, reltol 1e-3    stops earlier, at 0.8461 us, 385 CPU s
  gear, reltol 1e-3                        runs to its end, 2,725 CPU s; code_error_max 1
  trap, reltol 1e-4                        runs to its end, 4,569 CPU s; code_error_max 1
  =======================================  =============================================

  Trap at reltol 3e-4, the loosest setting that gave the converged codes on the ss ramp cut,
  was put into every whole-converter deck and run through ``.ci/run``; the ramp deck at tt, with
  its own input, then stopped with 'Timestep too small' at 1.0237 us (its nodes were not saved or
  read), and the run was stopped by hand.

Fix
  Not mended. Gear at reltol 1e-3 runs the deck, but its codes at ss are no closer to the
  converged ones than trap's, and trap at 1e-4 costs twice the CPU time of trap at 1e-3, which
  CI cannot carry at every corner. The decks stay on trap at reltol 1e-3, the one setting under
  which each of them has run to its end at every corner, and the 10-cycle deck is kept in
  ``make converge`` (``signoff/pending`` row sine_stall_trap). The stall sits where the fine
  latches regenerate within a few hundred ps of a strobe edge, the same timing that leaves the
  ss codes unconverged (review finding C8). Strobes that leave the latches more time may remove
  both; that has not been tried.
