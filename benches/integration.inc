* Whole-converter integration setting

* Integrate with trap at reltol 3e-4 and solve with KLU. In the convergence run (make converge)
* this is the loosest setting whose codes on the ss ramp cut equal those of gear and trap at
* 1e-4; at 1e-3 both methods put 7 of those codes one off, and trap at 1e-3 stopped the 10-cycle
* sine deck at tt with 'Timestep too small'.
.option reltol=3e-4 method=trap klu
