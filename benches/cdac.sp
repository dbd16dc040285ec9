estero-subrange CDAC reference dip and top-plate MOS share

.param tclk=12.5n
.param first=100
.include $ROOT/build/netlist/cdac.spice
.include $ROOT/build/netlist/refcap.spice
.include $ROOT/build/netlist/refgen.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/bootswitch.spice
.include $ROOT/build/netlist/calshort.spice
.include $ROOT/build/netlist/comp_fine.spice
.include $ROOT/build/netlist/fine_pair.spice
.include $ROOT/build/netlist/clkgen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Compute the MIM capacitance on one plate in units of Cu, from the drawn sizes
.param perim=40e-18
.param unit={5.72u*5.72u*cap_carea+4*5.72u*perim}
.param half={4.03u*4.03u*cap_carea+4*4.03u*perim}
.param atten={23.6u*23.6u*cap_carea+4*23.6u*perim}
.csparam mim_units={(17*unit+half+atten)/unit}

* Raise the supplies from zero
vdd vdd 0 pwl(0 0 5n {vdd})
vbench vbench 0 pwl(0 0 5n {vdd})

* Run the clock through a kit buffer, gated until the reference has settled
* Start the source two periods before the gate opens, because each edge in the wait costs timepoints.
vclk clk_source 0 pulse(0 {vdd} {(first-2)*tclk} 50p 50p {tclk/2-50p} {tclk})
xbclk clk clk_source vbench 0 sg13g2_buf_2
vclken clken 0 pwl(0 0 {first*tclk} 0 {first*tclk+100p} {vdd})
xclk clk clken phs phc phd phf vdd 0 clkgen

* Hold the inputs at the common mode through 50 ohm
vin in_source 0 0.70
rinp in_source vinp 50
rinn in_source vinn 50
xbootp vinp ap bp cp gp phs vdd vdd 0 bootswitch
xbootn vinn an bn cn gn phs vdd vdd 0 bootswitch
xcp cp 0 cparasitic c=500f
xcn cn 0 cparasitic c=500f

* Step the coarse code through 0, 8 and 15, changing it in the track phase
vq1 q1_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq1 q1 q1_source vbench 0 sg13g2_buf_1
xbqb1 qb1 q1 vbench 0 sg13g2_inv_1
vq2 q2_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq2 q2 q2_source vbench 0 sg13g2_buf_1
xbqb2 qb2 q2 vbench 0 sg13g2_inv_1
vq3 q3_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq3 q3 q3_source vbench 0 sg13g2_buf_1
xbqb3 qb3 q3 vbench 0 sg13g2_inv_1
vq4 q4_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq4 q4 q4_source vbench 0 sg13g2_buf_1
xbqb4 qb4 q4 vbench 0 sg13g2_inv_1
vq5 q5_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq5 q5 q5_source vbench 0 sg13g2_buf_1
xbqb5 qb5 q5 vbench 0 sg13g2_inv_1
vq6 q6_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq6 q6 q6_source vbench 0 sg13g2_buf_1
xbqb6 qb6 q6 vbench 0 sg13g2_inv_1
vq7 q7_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq7 q7 q7_source vbench 0 sg13g2_buf_1
xbqb7 qb7 q7 vbench 0 sg13g2_inv_1
vq8 q8_source 0 pwl(0 0 {(first+8.25)*tclk} 0 {(first+8.25)*tclk+100p} {vdd})
xbq8 q8 q8_source vbench 0 sg13g2_buf_1
xbqb8 qb8 q8 vbench 0 sg13g2_inv_1
vq9 q9_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq9 q9 q9_source vbench 0 sg13g2_buf_1
xbqb9 qb9 q9 vbench 0 sg13g2_inv_1
vq10 q10_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq10 q10 q10_source vbench 0 sg13g2_buf_1
xbqb10 qb10 q10 vbench 0 sg13g2_inv_1
vq11 q11_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq11 q11 q11_source vbench 0 sg13g2_buf_1
xbqb11 qb11 q11 vbench 0 sg13g2_inv_1
vq12 q12_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq12 q12 q12_source vbench 0 sg13g2_buf_1
xbqb12 qb12 q12 vbench 0 sg13g2_inv_1
vq13 q13_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq13 q13 q13_source vbench 0 sg13g2_buf_1
xbqb13 qb13 q13 vbench 0 sg13g2_inv_1
vq14 q14_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq14 q14 q14_source vbench 0 sg13g2_buf_1
xbqb14 qb14 q14 vbench 0 sg13g2_inv_1
vq15 q15_source 0 pwl(0 0 {(first+16.25)*tclk} 0 {(first+16.25)*tclk+100p} {vdd})
xbq15 q15 q15_source vbench 0 sg13g2_buf_1
xbqb15 qb15 q15 vbench 0 sg13g2_inv_1

* Four plates wired as in the core, with the reference from refgen
xcdacap ap q8 q7 q6 q5 q4 q3 q2 q1 q15 q14 q13 q12 q11 q10 q9 0 0 vdd phd 0 vrefc vdd 0 cdac
xcdacan an qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd vdd vdd phd 0 vrefc vdd 0 cdac
xcdacbp bp q8 q7 q6 q5 q4 q3 q2 q1 q15 q14 q13 q12 q11 q10 q9 vdd vdd vdd phd 0 vrefc vdd 0 cdac
xcdacbn bn qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 0 0 vdd phd 0 vrefc vdd 0 cdac
xref vrefc vrefl vdd 0 vdd 0 refgen
xrefcap1 vrefc 0 refcap
xrefcap2 vrefc 0 refcap
xrefcap3 vrefc 0 refcap
xrefcap4 vrefc 0 refcap
xladder vrefl t0 t1 t2 t3 t4 vdd 0 ladder
xcal ap an bp bn 0 vdd t2 sample_en vdd 0 calshort

* Load the plates with the seven fine slices
xfine1 ap ap ap ap ap ap ap bp an an an an an an an bn 0 vdd vdd vdd phf f1 vdd 0 comp_fine
xfine2 ap ap ap ap ap ap bp bp an an an an an an bn bn 0 vdd vdd vdd phf f2 vdd 0 comp_fine
xfine5 ap ap ap bp bp bp bp bp an an an bn bn bn bn bn 0 vdd vdd vdd phf f5 vdd 0 comp_fine
xfine6 ap ap bp bp bp bp bp bp an an bn bn bn bn bn bn 0 vdd vdd vdd phf f6 vdd 0 comp_fine
xfine7 ap bp bp bp bp bp bp bp an bn bn bn bn bn bn bn 0 vdd vdd vdd phf f7 vdd 0 comp_fine
xfine34 ap an bp bn 0 vdd vdd vdd 0 vdd vdd vdd phf f3 f4 vdd 0 fine_pair

.control
tran 50p 1.54u 0 1n uic
let ck = 12.5e-9
let first = 100

* Measure the dip after PHD against VREFC just before it, one conversion a code
let start = (first + 6.5)*ck
let stop = start + 0.5*ck
meas tran before0 find v(vrefc) at=$&start
meas tran lowest0 min v(vrefc) from=$&start to=$&stop
let dip = (before0 - lowest0)*1e3
echo "vrefc_dip_k0_mv = $&dip"
let start = (first + 14.5)*ck
let stop = start + 0.5*ck
meas tran before8 find v(vrefc) at=$&start
meas tran lowest8 min v(vrefc) from=$&start to=$&stop
let dip = (before8 - lowest8)*1e3
echo "vrefc_dip_k8_mv = $&dip"
let start = (first + 22.5)*ck
let stop = start + 0.5*ck
meas tran before15 find v(vrefc) at=$&start
meas tran lowest15 min v(vrefc) from=$&start to=$&stop
let dip = (before15 - lowest15)*1e3
echo "vrefc_dip_k15_mv = $&dip"

* Find each plate's capacitance from its step at code 0, in units of Cu
let t_track = (first + 6.56)*ck
let t_held = (first + 6.9)*ck
meas tran vref find v(vrefc) at=$&t_held
meas tran ap0 find v(ap) at=$&t_track
meas tran ap1 find v(ap) at=$&t_held
let total = 8.5*vref/(ap1 - ap0)
let share = 100*(1 - mim_units/total)
let worst = share
echo "mos_share_ap_pct = $&share"
meas tran an0 find v(an) at=$&t_track
meas tran an1 find v(an) at=$&t_held
let total = -8.5*vref/(an1 - an0)
let share = 100*(1 - mim_units/total)
echo "mos_share_an_pct = $&share"
if share > worst
  let worst = share
end
meas tran bp0 find v(bp) at=$&t_track
meas tran bp1 find v(bp) at=$&t_held
let total = 6.5*vref/(bp1 - bp0)
let share = 100*(1 - mim_units/total)
echo "mos_share_bp_pct = $&share"
if share > worst
  let worst = share
end
meas tran bn0 find v(bn) at=$&t_track
meas tran bn1 find v(bn) at=$&t_held
let total = -6.5*vref/(bn1 - bn0)
let share = 100*(1 - mim_units/total)
echo "mos_share_bn_pct = $&share"
if share > worst
  let worst = share
end
echo "mos_share_max_pct = $&worst"
.endc
