estero-subrange sine near Nyquist

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param samples=32 cycles=15 amplitude=0.396
.param fin={cycles*fs_mhz*1e6/samples}
.param cold=92
.csparam tstop={trelease+(cold+samples+3)*tclk}

.include converter.inc
.include stepgov.inc

* Run the clock from power-up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})

* Drive a full-scale sine in antiphase, hold SLEEP low. The sine starts one period late, so the
* pins stay at the common mode through the supply ramp, where a moving input stalled the ss run.
vinp vinp_source 0 sin(0.70 {amplitude/2} {fin} {1/fin})
vinn vinn_source 0 sin(0.70 {-amplitude/2} {fin} {1/fin})
vsleep sleep_source 0 0

.control
* Save only the vectors that the records use
save v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)
+ v(vinn_source) i(vdda) v(rst_n) v(xadc.cal_a) v(xadc.xcore.phs) v(xadc.xcore.phc)
+ v(xadc.xcore.phd) v(xadc.xcore.phf) v(xadc.xcore.ap) v(xadc.xcore.an) v(xadc.xcore.bp)
+ v(xadc.xcore.bn) v(xadc.xcore.sp) v(xadc.xcore.sn) v(xadc.xcore.vrefc) v(xadc.xcore.t2)
+ v(xadc.xcore.cp1) v(xadc.xcore.cn1) v(xadc.xcore.cp2) v(xadc.xcore.cn2) v(xadc.xcore.cp3)
+ v(xadc.xcore.cn3) v(xadc.xcore.cp4) v(xadc.xcore.cn4) v(xadc.xcore.cp5) v(xadc.xcore.cn5)
+ v(xadc.xcore.cp6) v(xadc.xcore.cn6) v(xadc.xcore.cp7) v(xadc.xcore.cn7) v(xadc.xcore.cp8)
+ v(xadc.xcore.cn8) v(xadc.xcore.cp9) v(xadc.xcore.cn9) v(xadc.xcore.cp10) v(xadc.xcore.cn10)
+ v(xadc.xcore.cp11) v(xadc.xcore.cn11) v(xadc.xcore.cp12) v(xadc.xcore.cn12) v(xadc.xcore.cp13)
+ v(xadc.xcore.cn13) v(xadc.xcore.cp14) v(xadc.xcore.cn14) v(xadc.xcore.cp15) v(xadc.xcore.cn15)
+ v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5) v(xadc.coarse6)
+ v(xadc.coarse7) v(xadc.coarse8) v(xadc.coarse9) v(xadc.coarse10) v(xadc.coarse11) v(xadc.coarse12)
+ v(xadc.coarse13) v(xadc.coarse14) v(xadc.coarse15) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3)
+ v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7)
* The step governor (stepgov.inc) holds the step near 250 ps; with a 2 ns ceiling alone a step
* landed just before a self-timed PHF edge and the solver stalled with 'Timestep too small'
tran 100p $&tstop 0 2n uic
rusage time
wrdata sine.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n) v(xadc.xcore.ap)-v(xadc.xcore.an) v(xadc.xcore.bp)-v(xadc.xcore.bn) v(xadc.xcore.phs)
* Save the reference, the coarse input and the strobes for reading the waveforms
wrdata sine_nodes.txt v(xadc.xcore.vrefc) v(xadc.xcore.t2) v(xadc.xcore.sp)-v(xadc.xcore.sn) v(xadc.xcore.phs) v(xadc.xcore.phd) v(xadc.xcore.phf) v(xadc.cal_a)
* Write the strobes, decisions, plates and VREFC for the whole-core figures. Each coarse
* decision is written as the higher of its comparator's two outputs, which both sit low in reset.
wrdata sine_core.txt v(clk) v(xadc.cal_a) v(vinp_source)-v(vinn_source) v(xadc.xcore.phs)
+ v(xadc.xcore.phc) v(xadc.xcore.phd) v(xadc.xcore.phf) v(xadc.xcore.ap)-v(xadc.xcore.an)
+ v(xadc.xcore.bp)-v(xadc.xcore.bn) v(xadc.xcore.sp)-v(xadc.xcore.sn) v(xadc.xcore.vrefc)
+ (v(xadc.xcore.cp1)+v(xadc.xcore.cn1)+abs(v(xadc.xcore.cp1)-v(xadc.xcore.cn1)))/2
+ (v(xadc.xcore.cp2)+v(xadc.xcore.cn2)+abs(v(xadc.xcore.cp2)-v(xadc.xcore.cn2)))/2
+ (v(xadc.xcore.cp3)+v(xadc.xcore.cn3)+abs(v(xadc.xcore.cp3)-v(xadc.xcore.cn3)))/2
+ (v(xadc.xcore.cp4)+v(xadc.xcore.cn4)+abs(v(xadc.xcore.cp4)-v(xadc.xcore.cn4)))/2
+ (v(xadc.xcore.cp5)+v(xadc.xcore.cn5)+abs(v(xadc.xcore.cp5)-v(xadc.xcore.cn5)))/2
+ (v(xadc.xcore.cp6)+v(xadc.xcore.cn6)+abs(v(xadc.xcore.cp6)-v(xadc.xcore.cn6)))/2
+ (v(xadc.xcore.cp7)+v(xadc.xcore.cn7)+abs(v(xadc.xcore.cp7)-v(xadc.xcore.cn7)))/2
+ (v(xadc.xcore.cp8)+v(xadc.xcore.cn8)+abs(v(xadc.xcore.cp8)-v(xadc.xcore.cn8)))/2
+ (v(xadc.xcore.cp9)+v(xadc.xcore.cn9)+abs(v(xadc.xcore.cp9)-v(xadc.xcore.cn9)))/2
+ (v(xadc.xcore.cp10)+v(xadc.xcore.cn10)+abs(v(xadc.xcore.cp10)-v(xadc.xcore.cn10)))/2
+ (v(xadc.xcore.cp11)+v(xadc.xcore.cn11)+abs(v(xadc.xcore.cp11)-v(xadc.xcore.cn11)))/2
+ (v(xadc.xcore.cp12)+v(xadc.xcore.cn12)+abs(v(xadc.xcore.cp12)-v(xadc.xcore.cn12)))/2
+ (v(xadc.xcore.cp13)+v(xadc.xcore.cn13)+abs(v(xadc.xcore.cp13)-v(xadc.xcore.cn13)))/2
+ (v(xadc.xcore.cp14)+v(xadc.xcore.cn14)+abs(v(xadc.xcore.cp14)-v(xadc.xcore.cn14)))/2
+ (v(xadc.xcore.cp15)+v(xadc.xcore.cn15)+abs(v(xadc.xcore.cp15)-v(xadc.xcore.cn15)))/2
+ v(xadc.coarse1) v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5) v(xadc.coarse6)
+ v(xadc.coarse7) v(xadc.coarse8) v(xadc.coarse9) v(xadc.coarse10) v(xadc.coarse11) v(xadc.coarse12)
+ v(xadc.coarse13) v(xadc.coarse14) v(xadc.coarse15) v(xadc.fine1) v(xadc.fine2) v(xadc.fine3)
+ v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7)
.endc
