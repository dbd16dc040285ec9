* Step governor of the ramp, sine and coarse decks
*
* A 350 MHz quadrature pair, each a current into 1 pF on a node of its own, holds the time step
* at 210 to 270 ps through its truncation error (gear at reltol 1e-3), without breakpoints.
* Without a ceiling near that, steps of several ns landed just before a self-timed PHF edge and
* the solver stalled with 'Timestep too small'. A hard ceiling (the tran's maximum step of 1 ns)
* cost the sine deck about 45 % more CPU time at tt. The wake deck carries the same pair, gated
* off through the sleep.
bgovs 0 govs i = 1m*sin(2*3.14159265*350e6*time)
cgovs govs 0 1p
rgovs govs 0 1k
bgovc 0 govc i = 1m*cos(2*3.14159265*350e6*time)
cgovc govc 0 1p
rgovc govc 0 1k
