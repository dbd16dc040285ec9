estero-subrange slow ramp after cold start

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param cold=92 samples=64 span=0.81
.param tramp={trelease+cold*tclk}
.csparam tstop={tramp+(samples+3)*tclk}

.include converter.inc

* Run the clock from power-up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})

* Hold the input at the bottom of the range, then ramp it across full scale
vinp vinp_source 0 pwl(0 {0.70-span/4} {tramp} {0.70-span/4} {tramp+samples*tclk} {0.70+span/4})
vinn vinn_source 0 pwl(0 {0.70+span/4} {tramp} {0.70+span/4} {tramp+samples*tclk} {0.70-span/4})
vsleep sleep_source 0 0

.control
tran 100p $&tstop 0 2n uic
rusage time
wrdata ramp.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n)
.endc
