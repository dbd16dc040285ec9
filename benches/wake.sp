estero-subrange wake after a long sleep

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param cold=92 before=4 pause=80000 clocked=8 after=24
.param level=0 swing=0.37625
.param asleep={cold+before+2}
.param awake={asleep+pause}
.csparam tstop={(awake+clocked+after)*tclk}

.include converter.inc

* Stop the clock after the two rising edges that sleep entry needs. The source is stacked on
* vwake with its positive node on clk_source, so that the two pulse trains add.
vclk clk_source clk_run pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk} {asleep+1})

* Restart it while SLEEP is still high, so clkgen's gating is seen in the sleep current
vwake clk_run 0 pulse(0 {vddd} {awake*tclk} 50p 50p {tclk/2-50p} {tclk} {clocked+after+1})

* Hold the time step near 250 ps while the converter is clocked, without breakpoints. A
* 350 MHz quadrature pair, each a current into 1 pF on a node of its own, sets steps of 210 to
* 270 ps by its truncation error under gear at reltol 1e-3, and is gated off through the sleep.
* Without a ceiling the clock's own edges let steps of several ns land just before a self-timed
* PHF edge, after which the solver stalled with 'Timestep too small'; breakpoints every 250 ps
* did hold the step, but each of their 10 ps edges cut the next step to 1 ps.
vgov gov_on 0 pwl(0 1 {(asleep+2)*tclk} 1 {(asleep+2)*tclk+1n} 0 {awake*tclk-1n} 0 {awake*tclk} 1)
bgovs 0 govs i = v(gov_on)*1m*sin(2*3.14159265*350e6*time)
cgovs govs 0 1p
rgovs govs 0 1k
bgovc 0 govc i = v(gov_on)*1m*cos(2*3.14159265*350e6*time)
cgovc govc 0 1p
rgovc govc 0 1k

* Request sleep a quarter period after a rising edge, release it after the clocked part
vsleep sleep_source 0 pwl(0 0 {(asleep-1.75)*tclk} 0 {(asleep-1.75)*tclk+100p} {vddd} {(awake+clocked-0.75)*tclk} {vddd} {(awake+clocked-0.75)*tclk+100p} 0)

* Alternate the input by swing about level from the wake on, changing in the track phase; until
* then it sits at level+swing, near the top of the range, as in the runs that hold it there. The
* input stays still before the wake, because an input edge every clock through the sleep would
* hold the time step near 100 ps for the whole sleep. With swing at zero the input is a DC level.
* (Started at level-swing instead, the ss run stopped with 'Timestep too small' at 0.92 us.)
vinp vinp_source 0 pulse({0.70+level/2+swing/2} {0.70+level/2-swing/2} {awake*tclk+0.2n} 100p 100p {tclk-100p} {2*tclk})
vinn vinn_source 0 pulse({0.70-level/2-swing/2} {0.70-level/2+swing/2} {awake*tclk+0.2n} 100p 100p {tclk-100p} {2*tclk})

* Start with 10 ps steps. With a long ceiling for the sleep, a 100 ps start stalled the ff run
* at 4 ns of the supply ramp with 'Timestep too small'. Every clock edge is a breakpoint, so the
* 500 ns ceiling only acts in the sleep, which a 1 ms sleep then takes in about 2,000 steps.
.control
* Keep only the vectors of the record and of the reference nodes read at the wake
save clk valid dout5 dout4 dout3 dout2 dout1 dout0 vinp_source vinn_source i(vdda) rst_n sleep xadc.xcore.vrefc
save xadc.xcore.vrefl xadc.xcore.t2 xadc.xcore.t4 xadc.xcore.xref.gc xadc.xcore.xref.zc xadc.xcore.xref.loadc xadc.xcore.xref.hn
tran 10p $&tstop 0 500n uic
rusage time
* Print times with 16 digits: after a 100 us sleep the 11 that the runs printed gave two
* timepoints less than 10 fs apart the same time, and the record reader refuses that
set numdgt=15
wrdata wake_nodes.txt v(xadc.xcore.vrefc) v(xadc.xcore.vrefl) v(xadc.xcore.t2) v(xadc.xcore.t4) v(xadc.xcore.xref.gc) v(xadc.xcore.xref.zc) v(xadc.xcore.xref.loadc) v(xadc.xcore.xref.hn) v(valid)
wrdata wake.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n) v(sleep) v(xadc.xcore.vrefc)
.endc
