estero-subrange wake after a long sleep

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param cold=92 before=4 pause=8000 clocked=8 after=16
.param swing=0.3675
.param asleep={cold+before+2}
.param awake={asleep+pause}
.csparam tstop={(awake+clocked+after)*tclk}

.include converter.inc

* Stop the clock after the two rising edges that sleep entry needs. The source is stacked on
* vwake with its positive node on clk_source, so that the two pulse trains add.
vclk clk_source clk_run pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk} {asleep+1})

* Restart it while SLEEP is still high, so clkgen's gating is seen in the sleep current
vwake clk_run 0 pulse(0 {vddd} {awake*tclk} 50p 50p {tclk/2-50p} {tclk} {clocked+after+1})

* Request sleep a quarter period after a rising edge, release it after the clocked part
vsleep sleep_source 0 pwl(0 0 {(asleep-1.75)*tclk} 0 {(asleep-1.75)*tclk+100p} {vddd} {(awake+clocked-0.75)*tclk} {vddd} {(awake+clocked-0.75)*tclk+100p} 0)

* Alternate near-full-scale inputs of both signs from the wake on, changing in the track phase.
* The input stays still before that, because an input edge every clock through the sleep
* would hold the time step near 100 ps for the whole 100 us.
vinp vinp_source 0 pulse({0.70-swing/2} {0.70+swing/2} {awake*tclk+0.2n} 100p 100p {tclk-100p} {2*tclk})
vinn vinn_source 0 pulse({0.70+swing/2} {0.70-swing/2} {awake*tclk+0.2n} 100p 100p {tclk-100p} {2*tclk})

* Start with 10 ps steps. With the 50 ns ceiling that the sleep needs, a 100 ps start stalled
* the ff run at 4 ns of the supply ramp with 'Timestep too small'.
.control
* Keep only the vectors of the record
save clk valid dout5 dout4 dout3 dout2 dout1 dout0 vinp_source vinn_source i(vdda) rst_n sleep xadc.xcore.vrefc
tran 10p $&tstop 0 50n uic
rusage time
wrdata wake.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n) v(sleep) v(xadc.xcore.vrefc)
.endc
