* Whole-converter integration setting

* Integrate with trap at reltol 1e-3 and solve with KLU, the one setting under which every
* whole-converter deck has run to its end at every corner. The convergence run (make converge)
* shows its codes equal to those at reltol 1e-4 on the tt ramp cut but not at ss, where 7 of the
* cut's codes are one off. Trap at 3e-4, which gave the converged codes at ss, stopped the tt
* ramp deck with 'Timestep too small', and trap at 1e-3 stops the 10-cycle sine deck at tt.
.option reltol=1e-3 method=trap klu
