estero-subrange VREFC held through a 100 us sleep

.csparam tsleep=100u
.include $ROOT/build/netlist/cdac.spice
.include $ROOT/build/netlist/refgen.spice
.include $ROOT/build/netlist/refload.spice
.include $ROOT/build/netlist/refcap.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Hold the controller lines at their sleep levels: EN, RUN, CAL and LADEN low, HOLD high
ven en_source 0 0
xben en en_source vbench 0 sg13g2_buf_1
vrun run_source 0 0
xbrun run run_source vbench 0 sg13g2_buf_1
vcal cal_source 0 0
xbcal cal cal_source vbench 0 sg13g2_buf_1
vhold hold_source 0 {vdd}
xbhold hold hold_source vbench 0 sg13g2_buf_1

* clkgen leaves PHD low while it is held off
vphd phd_source 0 0
xbphd phd phd_source vbench 0 sg13g2_buf_1

* Keep the coarse code the latches held at sleep entry, k = 7, with each complement from an inverter
vone one 0 {vdd}
vzero zero 0 0
xbq1 q1 one vbench 0 sg13g2_buf_1
xbqb1 qb1 q1 vbench 0 sg13g2_inv_1
xbq2 q2 one vbench 0 sg13g2_buf_1
xbqb2 qb2 q2 vbench 0 sg13g2_inv_1
xbq3 q3 one vbench 0 sg13g2_buf_1
xbqb3 qb3 q3 vbench 0 sg13g2_inv_1
xbq4 q4 one vbench 0 sg13g2_buf_1
xbqb4 qb4 q4 vbench 0 sg13g2_inv_1
xbq5 q5 one vbench 0 sg13g2_buf_1
xbqb5 qb5 q5 vbench 0 sg13g2_inv_1
xbq6 q6 one vbench 0 sg13g2_buf_1
xbqb6 qb6 q6 vbench 0 sg13g2_inv_1
xbq7 q7 one vbench 0 sg13g2_buf_1
xbqb7 qb7 q7 vbench 0 sg13g2_inv_1
xbq8 q8 zero vbench 0 sg13g2_buf_1
xbqb8 qb8 q8 vbench 0 sg13g2_inv_1
xbq9 q9 zero vbench 0 sg13g2_buf_1
xbqb9 qb9 q9 vbench 0 sg13g2_inv_1
xbq10 q10 zero vbench 0 sg13g2_buf_1
xbqb10 qb10 q10 vbench 0 sg13g2_inv_1
xbq11 q11 zero vbench 0 sg13g2_buf_1
xbqb11 qb11 q11 vbench 0 sg13g2_inv_1
xbq12 q12 zero vbench 0 sg13g2_buf_1
xbqb12 qb12 q12 vbench 0 sg13g2_inv_1
xbq13 q13 zero vbench 0 sg13g2_buf_1
xbqb13 qb13 q13 vbench 0 sg13g2_inv_1
xbq14 q14 zero vbench 0 sg13g2_buf_1
xbqb14 qb14 q14 vbench 0 sg13g2_inv_1
xbq15 q15 zero vbench 0 sg13g2_buf_1
xbqb15 qb15 q15 vbench 0 sg13g2_inv_1

* Measure each block's current from VREFC through its own zero-volt probe
vpref vrefc vrefc_ref 0
vpload vrefc vrefc_load 0
vpap vrefc vrefc_ap 0
vpan vrefc vrefc_an 0
vpbp vrefc vrefc_bp 0
vpbn vrefc vrefc_bn 0
vpdap vrefc vrefc_dap 0
vpdan vrefc vrefc_dan 0
vpdbp vrefc vrefc_dbp 0
vpdbn vrefc vrefc_dbn 0

* Place the reference, its reserve and its idle load, all disabled
xref vrefc_ref vrefl en hold vdd 0 refgen
xrefcap1 vrefc 0 refcap
xrefcap2 vrefc 0 refcap
xrefcap3 vrefc 0 refcap
xrefcap4 vrefc 0 refcap
xrefload vrefc_load en run cal vdd 0 refload
xladload vrefl 0 cparasitic c=2p

* Wire the plates and complement units as adc_core does, with the plates floating on their
* own capacitance
xcdacap ap q8 q7 q6 q5 q4 q3 q2 q1 q15 q14 q13 q12 q11 q10 q9 0 0 vdd phd cal en vrefc_ap vdd 0 cdac
xcdacan an qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd vdd vdd phd cal en vrefc_an vdd 0 cdac
xcdacbp bp q8 q7 q6 q5 q4 q3 q2 q1 q15 q14 q13 q12 q11 q10 q9 vdd vdd vdd phd cal en vrefc_bp vdd 0 cdac
xcdacbn bn qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 0 0 vdd phd cal en vrefc_bn vdd 0 cdac
xcdacdap 0 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb15 qb14 qb13 qb12 qb11 qb10 qb9 0 0 vdd phd cal en vrefc_dap vdd 0 cdac
xcdacdan 0 q8 q9 q10 q11 q12 q13 q14 q15 q1 q2 q3 q4 q5 q6 q7 vdd vdd vdd phd cal en vrefc_dan vdd 0 cdac
xcdacdbp 0 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb15 qb14 qb13 qb12 qb11 qb10 qb9 vdd vdd vdd phd cal en vrefc_dbp vdd 0 cdac
xcdacdbn 0 q8 q9 q10 q11 q12 q13 q14 q15 q1 q2 q3 q4 q5 q6 q7 0 0 vdd phd cal en vrefc_dbn vdd 0 cdac

* Start VREFC, the plates and refgen's held nodes at their levels at sleep entry, because the
* disabled refgen cannot set them. The buffer gate is held about 0.36 V below VDD, as when idle,
* so the pass device ties its source to VREFC.
* Measure from 2 us on, once the drivers and refgen's floating nodes have settled.
.ic v(vrefc)=0.9 v(ap)=0.7 v(an)=0.7 v(bp)=0.7 v(bn)=0.7
.ic v(xref.hn)=0.9 v(xref.vbn)=0.22 v(xref.vbm)=0.22 v(xref.gc)={vdd-0.36} v(xref.zc)={vdd-0.36}
.ic v(xref.srcc)=0.9
.csparam tsettle=2u

* Solve the held operating point by dynamic gmin stepping. At ss and -40 C, with every block
* disabled, the 50-step gmin ladder and source stepping both fail, and the transient fallback
* drops the initial levels.
.option gminsteps=1

.control
save v(vrefc) i(vpref) i(vpload) i(vpap) i(vpan) i(vpbp) i(vpbn) i(vpdap) i(vpdan) i(vpdbp) i(vpdbn)
let tstop = tsettle + tsleep
tran 1u $&tstop 0 2u
rusage time

* Refuse a run whose VREFC did not start near its held level
let first = 0
meas tran first find v(vrefc) at=$&tsettle
if abs(first - 0.9) gt 30m
  echo "error: VREFC started at $&first V, not at the held 0.9 V"
  quit 1
end

* Sum the probe currents out of VREFC, block by block
let into_refgen = i(vpref)
let into_refload = i(vpload)
let into_plates = i(vpap) + i(vpan) + i(vpbp) + i(vpbn)
let into_complements = i(vpdap) + i(vpdan) + i(vpdbp) + i(vpdbn)
let into_all = into_refgen + into_refload + into_plates + into_complements

* Average over the sleep once the start-up of the leakage paths has passed
* Preset each result, because a failed measure keeps its old value
let net_avg = 1
let refgen_avg = 1
let refload_avg = 1
let plates_avg = 1
let complements_avg = 1
meas tran net_avg avg into_all from=$&tsettle to=$&tstop
meas tran refgen_avg avg into_refgen from=$&tsettle to=$&tstop
meas tran refload_avg avg into_refload from=$&tsettle to=$&tstop
meas tran plates_avg avg into_plates from=$&tsettle to=$&tstop
meas tran complements_avg avg into_complements from=$&tsettle to=$&tstop
if net_avg eq 1 or refgen_avg eq 1 or refload_avg eq 1 or plates_avg eq 1 or complements_avg eq 1
  echo "error: a current average failed"
  quit 1
end

let last = v(vrefc)[length(v(vrefc)) - 1]
let vrefc_drift_mv = (last - first) * 1e3
let vrefc_net_na = net_avg * 1e9
let vrefc_refgen_na = refgen_avg * 1e9
let vrefc_refload_na = refload_avg * 1e9
let vrefc_plates_na = plates_avg * 1e9
let vrefc_complements_na = complements_avg * 1e9
echo "vrefc_drift_mv = $&vrefc_drift_mv"
echo "vrefc_net_na = $&vrefc_net_na"
echo "vrefc_refgen_na = $&vrefc_refgen_na"
echo "vrefc_refload_na = $&vrefc_refload_na"
echo "vrefc_plates_na = $&vrefc_plates_na"
echo "vrefc_complements_na = $&vrefc_complements_na"
.endc

.end
