Core operating point failed at ss
=================================

Seen in the timing and calibration benches, which start the analog core from an operating point
with the references settled instead of powering it up: at ss (-40 C) gmin stepping, source
stepping and then the transient operating point failed, the last on refgen's pnpMPA devices.

Cause
  ngspice spends its transient operating point on a circuit already left far off by the failed
  stepping runs. At tt the same sequence converged, after about 3,500 iterations (80 s).

Fix
  The benches call ``optran 0 0 0 10n 3u 0`` before ``tran``, which skips the direct iteration and
  both stepping methods and runs the transient operating point for 3 us in 10 ns steps, with the
  band gap nodes set by ``.nodeset`` as in the loop bench. It converges at tt, ss and ff and costs
  about 60 s at tt.
