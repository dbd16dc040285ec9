* refgen and ladder start-up after enable and after a slow supply ramp

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/refcap.spice
.include ../build/netlist/refload.spice

* enable case: supply up first, EN rises at 2 us
vdda sa 0 pwl(0 0 100n {vdd})
rsa sa vdda 1
vena ena0 0 pwl(0 0 2u 0 2.0001u {vdd})
rena ena0 ena 200
rlada vdda lada 1k
vholda holda 0 0
xrefa vrefca vrefla ena holda vdda 0 refgen
vsensea vrefla vladtopa 0
xlada vladtopa t0a t1a t2a t3a t4a lada 0 ladder
xcapa1 vrefca 0 refcap
xcapa2 vrefca 0 refcap
xcapa3 vrefca 0 refcap
xcapa4 vrefca 0 refcap

* refload draws its 290 uA through the cold start, since RUN and CAL are low until the search
vsenseload vrefca vloada 0
xloada vloada ena 0 0 vdda 0 refload

* ramp case: supply 0 to full over 10 us with EN tied high
vddb sb 0 pwl(0 0 10u {vdd})
rsb sb vddb 1
renb vddb enb 200
rladb vddb ladb 1k
vholdb holdb 0 0
xrefb vrefcb vreflb enb holdb vddb 0 refgen
xladb vreflb t0b t1b t2b t3b t4b ladb 0 ladder
xcapb1 vrefcb 0 refcap
xcapb2 vrefcb 0 refcap
xcapb3 vrefcb 0 refcap
xcapb4 vrefcb 0 refcap
xloadb vrefcb enb 0 0 vddb 0 refload

.control
tran 1n 14u 0 1n

* take final values at the end of the run
let last = length(time) - 1
let fca = v(vrefca)[last]
let fla = v(vrefla)[last]
let fcb = v(vrefcb)[last]
let flb = v(vreflb)[last]

* find the last sample outside the 0.5 % band
let bada = time * ((abs(v(vrefca) - fca) gt 0.005 * fca) + (abs(v(vrefla) - fla) gt 0.005 * fla) gt 0)
let badb = time * ((abs(v(vrefcb) - fcb) gt 0.005 * fcb) + (abs(v(vreflb) - flb) gt 0.005 * flb) gt 0)
let settle_enable = (vecmax(bada) - 2u) * 1e9
let settle_ramp = (vecmax(badb) - 10u) * 1e9
let settle = max(settle_enable, settle_ramp)

* average supply current after start, ladder and refload apart
meas tran idd_total avg i(vdda) from=12u to=14u
meas tran iladder avg i(vsensea) from=12u to=14u
meas tran iload avg i(vsenseload) from=12u to=14u
let refgen_ua = (-idd_total - iladder - iload) * 1e6

echo "settle_ns = $&settle"
echo "settle_enable_ns = $&settle_enable"
echo "settle_ramp_ns = $&settle_ramp"
echo "vrefc_v = $&fca"
echo "vrefl_v = $&fla"
echo "refgen_ua = $&refgen_ua"
.endc

.end
