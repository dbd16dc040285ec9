estero-subrange sine near Nyquist

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param samples=32 cycles=15 amplitude=0.396
.param fin={cycles*fs_mhz*1e6/samples}
.param cold=92
.csparam tstop={trelease+(cold+samples+3)*tclk}

.include converter.inc

* Run the clock from power-up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})

* Drive a full-scale sine in antiphase, hold SLEEP low. The sine starts one period late, so the
* pins stay at the common mode through the supply ramp, where a moving input stalled the ss run.
vinp vinp_source 0 sin(0.70 {amplitude/2} {fin} {1/fin})
vinn vinn_source 0 sin(0.70 {-amplitude/2} {fin} {1/fin})
vsleep sleep_source 0 0

.control
tran 100p $&tstop 0 2n uic
rusage time
wrdata sine.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n) v(xadc.xcore.ap)-v(xadc.xcore.an) v(xadc.xcore.bp)-v(xadc.xcore.bn) v(xadc.xcore.phs)
* Save the reference, the coarse input and the strobes for reading the waveforms
wrdata sine_nodes.txt v(xadc.xcore.vrefc) v(xadc.xcore.t2) v(xadc.xcore.sp)-v(xadc.xcore.sn) v(xadc.xcore.phs) v(xadc.xcore.phd) v(xadc.xcore.phf) v(xadc.cal_a)
.endc
