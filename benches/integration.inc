* Whole-converter integration setting

* Integrate with gear at reltol 1e-3 and solve with KLU. Trap at the same reltol gives the same
* codes on the convergence run's cuts (equal to reltol 1e-4 at tt, 7 of 119 codes one off at ss
* for both), but with the refgen sleep repair it stopped the sine deck at tt, the ramp deck at ss
* and the wake deck at ff with 'Timestep too small'. Gear stopped too, in the sine deck at ff and
* the wake deck at ss, after steps of up to 2 ns landed just before a self-timed PHF edge, so each
* deck also holds its step near 250 ps while the converter is clocked (stepgov.inc).
.option reltol=1e-3 method=gear klu
