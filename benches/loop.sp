* refgen loop gains, each loop opened at an amplifier gate by a 1 F injection

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice

* one refgen per loop, each with its real load
.subckt refgen_loaded vrefc vrefl vdd
ren vdd en 1k
vhold hold 0 0
xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 en 0 ladder
cload vrefc 0 200p
.ends

vdd vdd 0 {vdd}
xcore vrefc1 vrefl1 vdd refgen_loaded
xbufc vrefc2 vrefl2 vdd refgen_loaded
xbufl vrefc3 vrefl3 vdd refgen_loaded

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

* drive each buffer's feedback gate
cbufc xbufc.xref.fbc injc 1
vinjc injc 0 dc 0 ac 1
cbufl xbufl.xref.fbl injl 1
vinjl injl 0 dc 0 ac 1

.control
op

* take the divider ratios from the closed-loop operating point
let ktap = v(xcore.xref.ta) / v(xcore.xref.va)
let betac = v(xbufc.xref.fbc) / v(vrefc2)
let betal = v(xbufl.xref.fbl) / v(vrefl3)
let vrefc_dc = v(vrefc1)
let vrefl_dc = v(vrefl1)
set ktap = "$&ktap"
set betac = "$&betac"
set betal = "$&betal"
echo "vrefc_v = $&vrefc_dc"
echo "vrefl_v = $&vrefl_dc"

ac dec 20 10 1g

* return ratio of each loop, positive at low frequency
let tcore = -$ktap * (v(xcore.xref.vb) - v(xcore.xref.va)) / (v(xcore.xref.tb) - v(xcore.xref.ta))
let tbufc = -$betac * v(vrefc2) / v(xbufc.xref.fbc)
let tbufl = -$betal * v(vrefl3) / v(xbufl.xref.fbl)
let core_db = db(tcore)
let core_deg = cph(tcore) * 180 / pi
let bufc_db = db(tbufc)
let bufc_deg = cph(tbufc) * 180 / pi
let bufl_db = db(tbufl)
let bufl_deg = cph(tbufl) * 180 / pi
set wr_singlescale
wrdata loop_core.txt core_db core_deg
wrdata loop_vrefc.txt bufc_db bufc_deg
wrdata loop_vrefl.txt bufl_db bufl_deg
.endc

.end
