estero-subrange conversion phases over a few clocks

.param fs_mhz=80
.param tclk={1u/fs_mhz} tstart=1.2u fin={fs_mhz*1e6*13/32} amp=0.2
.csparam tstop={tstart+14*tclk}

.include $ROOT/build/netlist/bootswitch.spice
.include $ROOT/build/netlist/cdac.spice
.include $ROOT/build/netlist/calshort.spice
.include $ROOT/build/netlist/coarse_front.spice
.include $ROOT/build/netlist/comp_coarse.spice
.include $ROOT/build/netlist/coarse_latch.spice
.include $ROOT/build/netlist/comp_fine.spice
.include $ROOT/build/netlist/fine_pair.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/refgen.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/refload.spice
.include $ROOT/build/netlist/refcap.spice
.include $ROOT/spice/adc_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include integration.inc
.include stepgov.inc

* Power the core with the controls held, no calibration
* The trim codes sit at mid-scale (8) and the reference starts with the clock stopped, so the
* deck takes about 6 CPU minutes, against 21 to 30 for a whole-converter deck. CAL is
* high while the reference starts and falls once before the clock runs, which marks where the
* conversions that the post script judges begin.
vdda vdda 0 pwl(0 0 15n {vdd})
vddd vddd 0 pwl(0 0 15n {vddd})
ven en 0 pwl(0 0 15n {vdd})
vladen laden 0 pwl(0 0 15n {vdd})
vhold hold 0 0
vcal cal 0 pwl(0 0 15n {vdd} {tstart-10n} {vdd} {tstart-10n+50p} 0)
vrun run_source 0 pwl(0 0 {tstart-2n} 0 {tstart-2n+50p} {vddd})
vtrim3 t3 0 pwl(0 0 15n {vdd})
vtrim0 t0 0 0

* Clock and run through kit buffers
vclk clk_source 0 pulse(0 {vddd} {tstart} 50p 50p {tclk/2-50p} {tclk})
xbclk clk clk_source vddd 0 sg13g2_buf_2
xbrun run run_source vddd 0 sg13g2_buf_1

* Feed a sine at 13/32 of the clock through 50 ohm per pin
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vinp vinp_source 0 sin(0.70 {amp} {fin} {tstart})
vinn vinn_source 0 sin(0.70 {-amp} {fin} {tstart})

xcore vinp vinn clk en laden hold cal run
+ t3 t0 t0 t0 t3 t0 t0 t0 t3 t0 t0 t0 t3 t0 t0 t0 t3 t0 t0 t0 t3 t0 t0 t0 t3 t0 t0 t0
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ f1 f2 f3 f4 f5 f6 f7 vdda 0 adc_core

* Load the decisions with the controller's input buffers
xl1 l1 c1 vddd 0 sg13g2_buf_1
xl2 l2 c2 vddd 0 sg13g2_buf_1
xl3 l3 c3 vddd 0 sg13g2_buf_1
xl4 l4 c4 vddd 0 sg13g2_buf_1
xl5 l5 c5 vddd 0 sg13g2_buf_1
xl6 l6 c6 vddd 0 sg13g2_buf_1
xl7 l7 c7 vddd 0 sg13g2_buf_1
xl8 l8 c8 vddd 0 sg13g2_buf_1
xl9 l9 c9 vddd 0 sg13g2_buf_1
xl10 l10 c10 vddd 0 sg13g2_buf_1
xl11 l11 c11 vddd 0 sg13g2_buf_1
xl12 l12 c12 vddd 0 sg13g2_buf_1
xl13 l13 c13 vddd 0 sg13g2_buf_1
xl14 l14 c14 vddd 0 sg13g2_buf_1
xl15 l15 c15 vddd 0 sg13g2_buf_1
xm1 m1 f1 vddd 0 sg13g2_buf_1
xm2 m2 f2 vddd 0 sg13g2_buf_1
xm3 m3 f3 vddd 0 sg13g2_buf_1
xm4 m4 f4 vddd 0 sg13g2_buf_1
xm5 m5 f5 vddd 0 sg13g2_buf_1
xm6 m6 f6 vddd 0 sg13g2_buf_1
xm7 m7 f7 vddd 0 sg13g2_buf_1

.control
save i(vdda) v(clk) v(cal) v(xcore.phs) v(xcore.phc) v(xcore.phd) v(xcore.phf) v(xcore.ap) v(xcore.an)
+ v(xcore.bp) v(xcore.bn) v(xcore.vrefc) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
+ v(xcore.cp1) v(xcore.cn1) v(xcore.cp2) v(xcore.cn2) v(xcore.cp3) v(xcore.cn3) v(xcore.cp4)
+ v(xcore.cn4) v(xcore.cp5) v(xcore.cn5) v(xcore.cp6) v(xcore.cn6) v(xcore.cp7) v(xcore.cn7)
+ v(xcore.cp8) v(xcore.cn8) v(xcore.cp9) v(xcore.cn9) v(xcore.cp10) v(xcore.cn10) v(xcore.cp11)
+ v(xcore.cn11) v(xcore.cp12) v(xcore.cn12) v(xcore.cp13) v(xcore.cn13) v(xcore.cp14)
+ v(xcore.cn14) v(xcore.cp15) v(xcore.cn15) v(vinp_source) v(vinn_source)
+ v(xcore.xcdacap.gb) v(xcore.xcdacap.b_lo1) v(xcore.xcdacap.b_hi9)
tran 20p $&tstop 0 200p uic
rusage time

* Write the record that scripts/core_post.tcl reads, each coarse decision as the higher output
wrdata phases_core.txt v(clk) v(cal) v(xcore.phc) v(xcore.phd) v(xcore.phf)
+ v(xcore.ap)-v(xcore.an) v(xcore.bp)-v(xcore.bn)
+ (v(xcore.cp1)+v(xcore.cn1)+abs(v(xcore.cp1)-v(xcore.cn1)))/2
+ (v(xcore.cp2)+v(xcore.cn2)+abs(v(xcore.cp2)-v(xcore.cn2)))/2
+ (v(xcore.cp3)+v(xcore.cn3)+abs(v(xcore.cp3)-v(xcore.cn3)))/2
+ (v(xcore.cp4)+v(xcore.cn4)+abs(v(xcore.cp4)-v(xcore.cn4)))/2
+ (v(xcore.cp5)+v(xcore.cn5)+abs(v(xcore.cp5)-v(xcore.cn5)))/2
+ (v(xcore.cp6)+v(xcore.cn6)+abs(v(xcore.cp6)-v(xcore.cn6)))/2
+ (v(xcore.cp7)+v(xcore.cn7)+abs(v(xcore.cp7)-v(xcore.cn7)))/2
+ (v(xcore.cp8)+v(xcore.cn8)+abs(v(xcore.cp8)-v(xcore.cn8)))/2
+ (v(xcore.cp9)+v(xcore.cn9)+abs(v(xcore.cp9)-v(xcore.cn9)))/2
+ (v(xcore.cp10)+v(xcore.cn10)+abs(v(xcore.cp10)-v(xcore.cn10)))/2
+ (v(xcore.cp11)+v(xcore.cn11)+abs(v(xcore.cp11)-v(xcore.cn11)))/2
+ (v(xcore.cp12)+v(xcore.cn12)+abs(v(xcore.cp12)-v(xcore.cn12)))/2
+ (v(xcore.cp13)+v(xcore.cn13)+abs(v(xcore.cp13)-v(xcore.cn13)))/2
+ (v(xcore.cp14)+v(xcore.cn14)+abs(v(xcore.cp14)-v(xcore.cn14)))/2
+ (v(xcore.cp15)+v(xcore.cn15)+abs(v(xcore.cp15)-v(xcore.cn15)))/2
+ v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)

* Write the nodes read by hand: sampling, VREFC, one CDAC's enable and two bottom plates, supply
wrdata phases_nodes.txt v(xcore.phs) v(xcore.vrefc) v(xcore.xcdacap.gb) v(xcore.xcdacap.b_lo1)
+ v(xcore.xcdacap.b_hi9) v(vinp_source)-v(vinn_source) i(vdda)
.endc
.end
