estero-subrange strobe timing of the analog core

.param fs_mhz=80
.param tclk={1u/fs_mhz}
.param trun=1n
.param vbottom=-0.44 vmid=0.001 vtop=0.44
.param cm=0.70 ramp=100p
.csparam tstop={4*tclk+1n}
.csparam tclk={tclk}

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

* Supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vddd}

* Start the references settled and the phases held off
.nodeset v(xcore.xref.vbg)=0.9 v(xcore.xref.hn)=0.9 v(xcore.xref.pg)={vdd-0.55} v(xcore.vrefc)=0.9 v(xcore.vrefl)=0.9
.nodeset v(xcore.xref.od)={vdd} v(xcore.xref.chg)=0 v(xcore.xref.chgb)={vdd} v(xcore.xref.park)=0 v(xcore.xref.parkb)={vdd}
.nodeset v(xcore.xref.run)={vdd} v(xcore.xref.runb)=0 v(xcore.xref.rst)=0

* Clock through a kit buffer, high first so the run starts in track
vclk clk_source 0 pulse({vddd} 0 {tclk/2} 50p 50p {tclk/2-50p} {tclk})
xbclk clk clk_source vbench 0 sg13g2_buf_2

* Controls and mid-scale trim codes through kit buffers
vhigh high_source 0 {vddd}
vlow low_source 0 0
vrun run_source 0 pwl(0 0 {trun} 0 {trun+50p} {vddd})
xben en high_source vbench 0 sg13g2_buf_1
xbladen laden high_source vbench 0 sg13g2_buf_1
xbhold hold low_source vbench 0 sg13g2_buf_1
xbcal cal low_source vbench 0 sg13g2_buf_1
xbrun run run_source vbench 0 sg13g2_buf_1
xbtrimh trim_high high_source vbench 0 sg13g2_buf_1
xbtriml trim_low low_source vbench 0 sg13g2_buf_1

* Step the input at the start of each track phase: bottom, mid, top, mid
* The ends lie past full scale, so that the redundant fine slices toggle too.
vinp vinp_source 0 pwl(0 {cm+vbottom/2}
+ {tclk} {cm+vbottom/2} {tclk+ramp} {cm+vmid/2}
+ {2*tclk} {cm+vmid/2} {2*tclk+ramp} {cm+vtop/2}
+ {3*tclk} {cm+vtop/2} {3*tclk+ramp} {cm+vmid/2})
vinn vinn_source 0 pwl(0 {cm-vbottom/2}
+ {tclk} {cm-vbottom/2} {tclk+ramp} {cm-vmid/2}
+ {2*tclk} {cm-vmid/2} {2*tclk+ramp} {cm-vtop/2}
+ {3*tclk} {cm-vtop/2} {3*tclk+ramp} {cm-vmid/2})
xrinp vinp_source vinp 0 rppd w=4u l=0.5u b=0 m=1
xrinn vinn_source vinn 0 rppd w=4u l=0.5u b=0 m=1

* Core under test
xcore vinp vinn clk en laden hold cal run
+ trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low
+ coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 adc_core

* Load the decisions with the controller's input buffers
xlc1 coarse1_d coarse1 vbench 0 sg13g2_buf_1
xlc2 coarse2_d coarse2 vbench 0 sg13g2_buf_1
xlc3 coarse3_d coarse3 vbench 0 sg13g2_buf_1
xlc4 coarse4_d coarse4 vbench 0 sg13g2_buf_1
xlc5 coarse5_d coarse5 vbench 0 sg13g2_buf_1
xlc6 coarse6_d coarse6 vbench 0 sg13g2_buf_1
xlc7 coarse7_d coarse7 vbench 0 sg13g2_buf_1
xlc8 coarse8_d coarse8 vbench 0 sg13g2_buf_1
xlc9 coarse9_d coarse9 vbench 0 sg13g2_buf_1
xlc10 coarse10_d coarse10 vbench 0 sg13g2_buf_1
xlc11 coarse11_d coarse11 vbench 0 sg13g2_buf_1
xlc12 coarse12_d coarse12 vbench 0 sg13g2_buf_1
xlc13 coarse13_d coarse13 vbench 0 sg13g2_buf_1
xlc14 coarse14_d coarse14 vbench 0 sg13g2_buf_1
xlc15 coarse15_d coarse15 vbench 0 sg13g2_buf_1
xlf1 fine1_d fine1 vbench 0 sg13g2_buf_1
xlf2 fine2_d fine2 vbench 0 sg13g2_buf_1
xlf3 fine3_d fine3 vbench 0 sg13g2_buf_1
xlf4 fine4_d fine4 vbench 0 sg13g2_buf_1
xlf5 fine5_d fine5 vbench 0 sg13g2_buf_1
xlf6 fine6_d fine6 vbench 0 sg13g2_buf_1
xlf7 fine7_d fine7 vbench 0 sg13g2_buf_1

.control
save clk xcore.phc xcore.phd xcore.phf xcore.ap xcore.an xcore.bp xcore.bn vinp_source vinn_source
+ xcore.cp1 xcore.cn1 coarse1 xcore.cp2 xcore.cn2 coarse2 xcore.cp3 xcore.cn3 coarse3 xcore.cp4 xcore.cn4 coarse4
+ xcore.cp5 xcore.cn5 coarse5 xcore.cp6 xcore.cn6 coarse6 xcore.cp7 xcore.cn7 coarse7 xcore.cp8 xcore.cn8 coarse8
+ xcore.cp9 xcore.cn9 coarse9 xcore.cp10 xcore.cn10 coarse10 xcore.cp11 xcore.cn11 coarse11
+ xcore.cp12 xcore.cn12 coarse12 xcore.cp13 xcore.cn13 coarse13 xcore.cp14 xcore.cn14 coarse14
+ xcore.cp15 xcore.cn15 coarse15 fine1 fine2 fine3 fine4 fine5 fine6 fine7

* Find the operating point by a transient alone, because gmin and source stepping
* fail on the band gap at -40 C and their wasted iterations cost a minute
optran 0 0 0 10n 3u 0
tran 10p $&tstop 0 100p

* Write the record on a 10 ps grid for the post script
linearize
set wr_singlescale
set wr_vecnames
wrdata timing_record.txt clk xcore.phc xcore.phd xcore.phf xcore.ap xcore.an xcore.bp xcore.bn vinp_source vinn_source
+ xcore.cp1 xcore.cn1 coarse1 xcore.cp2 xcore.cn2 coarse2 xcore.cp3 xcore.cn3 coarse3 xcore.cp4 xcore.cn4 coarse4
+ xcore.cp5 xcore.cn5 coarse5 xcore.cp6 xcore.cn6 coarse6 xcore.cp7 xcore.cn7 coarse7 xcore.cp8 xcore.cn8 coarse8
+ xcore.cp9 xcore.cn9 coarse9 xcore.cp10 xcore.cn10 coarse10 xcore.cp11 xcore.cn11 coarse11
+ xcore.cp12 xcore.cn12 coarse12 xcore.cp13 xcore.cn13 coarse13 xcore.cp14 xcore.cn14 coarse14
+ xcore.cp15 xcore.cn15 coarse15 fine1 fine2 fine3 fine4 fine5 fine6 fine7
.endc
.end
