* Whole-converter integration setting

* Integrate with trap at reltol 1e-3 and solve with KLU. Against gear at the same reltol, trap
* takes 28 % fewer iterations a converting clock, and KLU 10 % less time each. `make converge`
* compares this setting with gear and trap at reltol 1e-4 on a cut of the ss ramp deck.
.option reltol=1e-3 method=trap klu
