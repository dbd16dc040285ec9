* refgen loop gains, each loop opened at an amplifier gate by a 1 F injection

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/refcap.spice

* give floating nodes of the disabled logic a path to ground so that the operating point converges
.option rshunt=1e12

* allow more Newton iterations; with the default 100 the five copies together miss at tt and the
* solver drops into the transient fallback, which lands in a wrong state
.option itl1=400

* one refgen per loop, with the four parts of the VREFC reserve, a DC load on VREFC and the ladder
.subckt refgen_loaded vrefc vrefl vdd laden iload=0
ren vdd en 1k
vhold hold 0 0
xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 laden 0 ladder
xcap1 vrefc 0 refcap
xcap2 vrefc 0 refcap
xcap3 vrefc 0 refcap
xcap4 vrefc 0 refcap
iload vrefc 0 {iload}
.ends

vdd vdd 0 {vdd}
rladen vdd laden 1k
xcore vrefc1 vrefl1 vdd laden refgen_loaded
xidle vrefc2 vrefl2 vdd laden refgen_loaded iload=0
xfull vrefc3 vrefl3 vdd laden refgen_loaded iload=290u
xladder vrefc4 vrefl4 vdd laden refgen_loaded
xopen vrefc5 vrefl5 vdd 0 refgen_loaded

* start the operating point from the running state, since the start-up and park logic allow others
.nodeset v(xcore.xref.vbg)=0.9 v(xcore.xref.hn)=0.9 v(xcore.xref.pg)={vdd-0.55} v(vrefc1)=0.9 v(vrefl1)=0.9
.nodeset v(xidle.xref.vbg)=0.9 v(xidle.xref.hn)=0.9 v(xidle.xref.pg)={vdd-0.55} v(vrefc2)=0.9 v(vrefl2)=0.9
.nodeset v(xfull.xref.vbg)=0.9 v(xfull.xref.hn)=0.9 v(xfull.xref.pg)={vdd-0.55} v(vrefc3)=0.9 v(vrefl3)=0.9
.nodeset v(xladder.xref.vbg)=0.9 v(xladder.xref.hn)=0.9 v(xladder.xref.pg)={vdd-0.55} v(vrefc4)=0.9 v(vrefl4)=0.9
.nodeset v(xopen.xref.vbg)=0.9 v(xopen.xref.hn)=0.9 v(xopen.xref.pg)={vdd-0.55} v(vrefc5)=0.9 v(vrefl5)=0.9
.nodeset v(xcore.xref.od)={vdd} v(xcore.xref.chg)=0 v(xcore.xref.chgb)={vdd} v(xcore.xref.park)=0 v(xcore.xref.parkb)={vdd} v(xcore.xref.rst)=0
.nodeset v(xidle.xref.od)={vdd} v(xidle.xref.chg)=0 v(xidle.xref.chgb)={vdd} v(xidle.xref.park)=0 v(xidle.xref.parkb)={vdd} v(xidle.xref.rst)=0
.nodeset v(xfull.xref.od)={vdd} v(xfull.xref.chg)=0 v(xfull.xref.chgb)={vdd} v(xfull.xref.park)=0 v(xfull.xref.parkb)={vdd} v(xfull.xref.rst)=0
.nodeset v(xladder.xref.od)={vdd} v(xladder.xref.chg)=0 v(xladder.xref.chgb)={vdd} v(xladder.xref.park)=0 v(xladder.xref.parkb)={vdd} v(xladder.xref.rst)=0
.nodeset v(xopen.xref.od)={vdd} v(xopen.xref.chg)=0 v(xopen.xref.chgb)={vdd} v(xopen.xref.park)=0 v(xopen.xref.parkb)={vdd} v(xopen.xref.rst)=0
.nodeset v(xcore.xref.va)={0.73 - 0.8 * (vdd - 1.2)} v(xcore.xref.vb)={0.737 - 0.8 * (vdd - 1.2)} v(xcore.xref.ta)={0.473 - 0.5 * (vdd - 1.2)} v(xcore.xref.tb)={0.478 - 0.5 * (vdd - 1.2)} v(xcore.xref.vbn)=0.25 v(xcore.xref.gc)={vdd-0.35}
.nodeset v(xidle.xref.va)={0.73 - 0.8 * (vdd - 1.2)} v(xidle.xref.vb)={0.737 - 0.8 * (vdd - 1.2)} v(xidle.xref.ta)={0.473 - 0.5 * (vdd - 1.2)} v(xidle.xref.tb)={0.478 - 0.5 * (vdd - 1.2)} v(xidle.xref.vbn)=0.25 v(xidle.xref.gc)={vdd-0.35}
.nodeset v(xfull.xref.va)={0.73 - 0.8 * (vdd - 1.2)} v(xfull.xref.vb)={0.737 - 0.8 * (vdd - 1.2)} v(xfull.xref.ta)={0.473 - 0.5 * (vdd - 1.2)} v(xfull.xref.tb)={0.478 - 0.5 * (vdd - 1.2)} v(xfull.xref.vbn)=0.25 v(xfull.xref.gc)={vdd-0.5}
.nodeset v(xladder.xref.va)={0.73 - 0.8 * (vdd - 1.2)} v(xladder.xref.vb)={0.737 - 0.8 * (vdd - 1.2)} v(xladder.xref.ta)={0.473 - 0.5 * (vdd - 1.2)} v(xladder.xref.tb)={0.478 - 0.5 * (vdd - 1.2)} v(xladder.xref.vbn)=0.25 v(xladder.xref.gc)={vdd-0.35}
.nodeset v(xopen.xref.va)={0.73 - 0.8 * (vdd - 1.2)} v(xopen.xref.vb)={0.737 - 0.8 * (vdd - 1.2)} v(xopen.xref.ta)={0.473 - 0.5 * (vdd - 1.2)} v(xopen.xref.tb)={0.478 - 0.5 * (vdd - 1.2)} v(xopen.xref.vbn)=0.25 v(xopen.xref.gc)={vdd-0.35}

* start each buffer gate near its running value; with the ladder off the VREFL pass device
* carries only the bleed, and without this hint the operating point fails and the transient
* fallback rails the gate, because the injection capacitor holds FBL at ground
.nodeset v(xcore.xref.fbc)=0.9 v(xcore.xref.fbl)=0.9 v(xcore.xref.gl)={vdd-0.44} v(xcore.xref.zl)={vdd-0.44} v(xcore.xref.ampl)={vdd-0.44}
.nodeset v(xidle.xref.fbc)=0.9 v(xidle.xref.fbl)=0.9 v(xidle.xref.gl)={vdd-0.44} v(xidle.xref.zl)={vdd-0.44} v(xidle.xref.ampl)={vdd-0.44}
.nodeset v(xfull.xref.fbc)=0.9 v(xfull.xref.fbl)=0.9 v(xfull.xref.gl)={vdd-0.44} v(xfull.xref.zl)={vdd-0.44} v(xfull.xref.ampl)={vdd-0.44}
.nodeset v(xladder.xref.fbc)=0.9 v(xladder.xref.fbl)=0.9 v(xladder.xref.gl)={vdd-0.44} v(xladder.xref.zl)={vdd-0.44} v(xladder.xref.ampl)={vdd-0.44}
.nodeset v(xopen.xref.fbc)=0.9 v(xopen.xref.fbl)=0.9 v(xopen.xref.gl)={vdd-0.33} v(xopen.xref.zl)={vdd-0.33} v(xopen.xref.ampl)={vdd-0.33}

.nodeset v(xcore.xref.smc)={vdd} v(xcore.xref.tenc)=0 v(xcore.xref.hdc)={vdd} v(xcore.xref.hqc)=0 v(xcore.xref.enb)=0 v(xcore.xref.ngc)={vdd} v(xcore.xref.pgc)=0 v(xcore.xref.nzc)={vdd} v(xcore.xref.pzc)=0
.nodeset v(xidle.xref.smc)={vdd} v(xidle.xref.tenc)=0 v(xidle.xref.hdc)={vdd} v(xidle.xref.hqc)=0 v(xidle.xref.enb)=0 v(xidle.xref.ngc)={vdd} v(xidle.xref.pgc)=0 v(xidle.xref.nzc)={vdd} v(xidle.xref.pzc)=0
.nodeset v(xfull.xref.smc)={vdd} v(xfull.xref.tenc)=0 v(xfull.xref.hdc)={vdd} v(xfull.xref.hqc)=0 v(xfull.xref.enb)=0 v(xfull.xref.ngc)={vdd} v(xfull.xref.pgc)=0 v(xfull.xref.nzc)={vdd} v(xfull.xref.pzc)=0
.nodeset v(xladder.xref.smc)={vdd} v(xladder.xref.tenc)=0 v(xladder.xref.hdc)={vdd} v(xladder.xref.hqc)=0 v(xladder.xref.enb)=0 v(xladder.xref.ngc)={vdd} v(xladder.xref.pgc)=0 v(xladder.xref.nzc)={vdd} v(xladder.xref.pzc)=0
.nodeset v(xopen.xref.smc)={vdd} v(xopen.xref.tenc)=0 v(xopen.xref.hdc)={vdd} v(xopen.xref.hqc)=0 v(xopen.xref.enb)=0 v(xopen.xref.ngc)={vdd} v(xopen.xref.pgc)=0 v(xopen.xref.nzc)={vdd} v(xopen.xref.pzc)=0

* tie the disabled ladder's floating nodes to ground through 1 G, since leakage alone leaves
* the operating point singular; 1 nA at most is far below the bleed
rleak_ntop xopen.xlad.ntop 0 1g
rleak_nbot xopen.xlad.nbot 0 1g
rleak_t0 xopen.t0 0 1g
rleak_t1 xopen.t1 0 1g
rleak_t2 xopen.t2 0 1g
rleak_t3 xopen.t3 0 1g
rleak_t4 xopen.t4 0 1g
rleak_c0 xopen.xlad.c0 0 1g
rleak_c1 xopen.xlad.c1 0 1g
rleak_c2 xopen.xlad.c2 0 1g
rleak_c3 xopen.xlad.c3 0 1g
rleak_c4 xopen.xlad.c4 0 1g

* drive the core amplifier taps differentially
ccoreb xcore.xref.tb injb 1
ccorea xcore.xref.ta inja 1
vinjb injb 0 dc 0 ac 0.5
vinja inja 0 dc 0 ac 0.5 180

* return the current that the forced taps push through the upper R2 halves
.param ktap = 0.65
.param rtop = {141.75k * rsh_rppd / 260}
bcorea 0 xcore.xref.va i = (ktap * v(xcore.xref.va) - v(xcore.xref.ta)) / (rtop * (1 + 170u * (temper - 27)))
bcoreb 0 xcore.xref.vb i = (ktap * v(xcore.xref.vb) - v(xcore.xref.tb)) / (rtop * (1 + 170u * (temper - 27)))

* drive each buffer's feedback gate; the buffers follow HN at unity gain
cidle xidle.xref.fbc inj 1
cfull xfull.xref.fbc inj 1
cladder xladder.xref.fbl inj 1
copen xopen.xref.fbl inj 1
vinj inj 0 dc 0 ac 1

.control
op

* take the tap ratio from the closed-loop operating point
let ktap = v(xcore.xref.ta) / v(xcore.xref.va)
set ktap = "$&ktap"
let vrefc_dc = v(vrefc1)
let vrefl_dc = v(vrefl1)
let vrefc_full = v(vrefc3)
echo "vrefc_v = $&vrefc_dc"
echo "vrefl_v = $&vrefl_dc"
echo "vrefc_full_v = $&vrefc_full"

* check that every copy reached the running state, each output within 20 mV of its hold node
let worst = 0
foreach copy core idle full ladder open
  let hold = v(x{$copy}.xref.hn)
  let worst = max(worst, abs(v(x{$copy}.xref.fbc) - hold))
  let worst = max(worst, abs(v(x{$copy}.xref.fbl) - hold))
end
let worst_mv = worst * 1e3
echo "op_offset_mv = $&worst_mv"
if worst > 0.02
  echo "loop: wrong operating point, no loop data written"
  quit 1
end

ac dec 20 10 1g

* return ratio of each loop, positive at low frequency
let tcore = -$ktap * (v(xcore.xref.vb) - v(xcore.xref.va)) / (v(xcore.xref.tb) - v(xcore.xref.ta))
let tidle = -v(vrefc2) / v(xidle.xref.fbc)
let tfull = -v(vrefc3) / v(xfull.xref.fbc)
let tladder = -v(vrefl4) / v(xladder.xref.fbl)
let topen = -v(vrefl5) / v(xopen.xref.fbl)
let core_db = db(tcore)
let core_deg = cph(tcore) * 180 / pi
let idle_db = db(tidle)
let idle_deg = cph(tidle) * 180 / pi
let full_db = db(tfull)
let full_deg = cph(tfull) * 180 / pi
let ladder_db = db(tladder)
let ladder_deg = cph(tladder) * 180 / pi
let open_db = db(topen)
let open_deg = cph(topen) * 180 / pi
set wr_singlescale
wrdata loop_core.txt core_db core_deg
wrdata loop_vrefc_idle.txt idle_db idle_deg
wrdata loop_vrefc_full.txt full_db full_deg
wrdata loop_vrefl.txt ladder_db ladder_deg
wrdata loop_vrefl_open.txt open_db open_deg
.endc

.end
