estero-subrange slow ramp after cold start

.param fs_mhz=80
.param tclk={1u/fs_mhz} trelease=20n
.param cold=92 samples=64 span=0.81
.param tramp={trelease+cold*tclk}
.csparam tstop={tramp+(samples+3)*tclk}

.include converter.inc
.include stepgov.inc

* Run the clock from power-up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})

* Hold the input at the bottom of the range, then ramp it across full scale
vinp vinp_source 0 pwl(0 {0.70-span/4} {tramp} {0.70-span/4} {tramp+samples*tclk} {0.70+span/4})
vinn vinn_source 0 pwl(0 {0.70+span/4} {tramp} {0.70+span/4} {tramp+samples*tclk} {0.70-span/4})
vsleep sleep_source 0 0

.control
* Save only the vectors that the records use. Those from v(xadc.xcore.phs) on are written only
* by the convergence decks that scripts/converge_decks.tcl cuts from this deck.
save v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)
+ v(vinn_source) i(vdda) v(rst_n) v(xadc.cal_a) v(xadc.xcore.phc) v(xadc.xcore.phd)
+ v(xadc.xcore.phf) v(xadc.xcore.ap) v(xadc.xcore.an) v(xadc.xcore.bp) v(xadc.xcore.bn)
+ v(xadc.xcore.cp1) v(xadc.xcore.cn1) v(xadc.xcore.cp2) v(xadc.xcore.cn2) v(xadc.xcore.cp3)
+ v(xadc.xcore.cn3) v(xadc.xcore.cp4) v(xadc.xcore.cn4) v(xadc.xcore.cp5) v(xadc.xcore.cn5)
+ v(xadc.xcore.cp6) v(xadc.xcore.cn6) v(xadc.xcore.cp7) v(xadc.xcore.cn7) v(xadc.xcore.cp8)
+ v(xadc.xcore.cn8) v(xadc.xcore.cp9) v(xadc.xcore.cn9) v(xadc.xcore.cp10) v(xadc.xcore.cn10)
+ v(xadc.xcore.cp11) v(xadc.xcore.cn11) v(xadc.xcore.cp12) v(xadc.xcore.cn12) v(xadc.xcore.cp13)
+ v(xadc.xcore.cn13) v(xadc.xcore.cp14) v(xadc.xcore.cn14) v(xadc.xcore.cp15) v(xadc.xcore.cn15)
+ v(xadc.fine1) v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7)
+ v(xadc.xcore.phs) v(xadc.xcore.vrefc) v(xadc.xcore.sp) v(xadc.xcore.sn) v(xadc.coarse1)
+ v(xadc.coarse2) v(xadc.coarse3) v(xadc.coarse4) v(xadc.coarse5) v(xadc.coarse6) v(xadc.coarse7)
+ v(xadc.coarse8) v(xadc.coarse9) v(xadc.coarse10) v(xadc.coarse11) v(xadc.coarse12)
+ v(xadc.coarse13) v(xadc.coarse14) v(xadc.coarse15)
* The step governor (stepgov.inc) holds the step near 250 ps; with a hard 1 ns ceiling instead
* the deck stopped at ff 50 clocks into the ramp with 'Timestep too small'
tran 100p $&tstop 0 2n uic
rusage time
wrdata ramp.txt v(clk) v(valid) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_source)-v(vinn_source) i(vdda) v(rst_n)
* Write the strobes, decisions and plates for the timing margins. Each coarse decision is written
* as the higher of its comparator's two outputs, which both sit low in reset.
wrdata ramp_core.txt v(clk) v(xadc.cal_a) v(xadc.xcore.phc) v(xadc.xcore.phd) v(xadc.xcore.phf)
+ v(xadc.xcore.ap)-v(xadc.xcore.an) v(xadc.xcore.bp)-v(xadc.xcore.bn)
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
+ (v(xadc.xcore.cp15)+v(xadc.xcore.cn15)+abs(v(xadc.xcore.cp15)-v(xadc.xcore.cn15)))/2 v(xadc.fine1)
+ v(xadc.fine2) v(xadc.fine3) v(xadc.fine4) v(xadc.fine5) v(xadc.fine6) v(xadc.fine7)
.endc
