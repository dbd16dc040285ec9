* refgen and ladder start-up after enable, after a slow supply ramp and after EN drops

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
xloada vloada ena 0 0 0 vdda 0 refload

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
xloadb vrefcb enb 0 0 0 vddb 0 refload

* glitch case: after the start, EN drops for 50 ns at 6 us and for 300 ns at 10 us
* LADEN falls with EN and returns one clock after it, as a reset of the controller does
vddc sc 0 pwl(0 0 100n {vdd})
rsc sc vddc 1
venc enc0 0 pwl(0 0 2u 0 2.0001u {vdd} 6u {vdd} 6.0001u 0 6.05u 0 6.0501u {vdd} 10u {vdd} 10.0001u 0 10.3u 0 10.3001u {vdd})
renc enc0 enc 200
vladc ladc0 0 pwl(0 0 2.0125u 0 2.0126u {vdd} 6u {vdd} 6.0001u 0 6.0625u 0 6.0626u {vdd} 10u {vdd} 10.0001u 0 10.3125u 0 10.3126u {vdd})
rladc ladc0 ladc 1k
vholdc holdc 0 0
xrefc vrefcc vreflc enc holdc vddc 0 refgen
xladc vreflc t0c t1c t2c t3c t4c ladc 0 ladder
xcapc1 vrefcc 0 refcap
xcapc2 vrefcc 0 refcap
xcapc3 vrefcc 0 refcap
xcapc4 vrefcc 0 refcap
xloadc vrefcc enc 0 0 0 vddc 0 refload

.control
save v(vrefca) v(vrefla) v(vrefcb) v(vreflb) v(vrefcc) v(vreflc) i(vdda) i(vsensea) i(vsenseload)
tran 1n 14u 0 1n

* mark every measure, since a failed one keeps the value it had before
set measures = ( idd_total iladder iload fcc0 flc0 fcc1 flc1 )
foreach name $measures
  let $name = 1e99
end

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

* take the glitch case's values before the first drop and before the second
meas tran fcc0 find v(vrefcc) at=5.99u
meas tran flc0 find v(vreflc) at=5.99u
meas tran fcc1 find v(vrefcc) at=9.99u
meas tran flc1 find v(vreflc) at=9.99u

* stop on a failed measure
foreach name $measures
  if $name = 1e99
    echo "error: measure $name failed"
    quit 1
  end
end
let fcc2 = v(vrefcc)[last]
let flc2 = v(vreflc)[last]

* find the last sample outside the 0.5 % band after EN returns, in each drop's own window
let outc1 = (abs(v(vrefcc) - fcc1) gt 0.005 * fcc1) + (abs(v(vreflc) - flc1) gt 0.005 * flc1) gt 0
let outc2 = (abs(v(vrefcc) - fcc2) gt 0.005 * fcc2) + (abs(v(vreflc) - flc2) gt 0.005 * flc2) gt 0
let badc1 = time * outc1 * (time gt 6.05u) * (time lt 9.99u)
let badc2 = time * outc2 * (time gt 10.3u)
let settle_en50 = max(vecmax(badc1) - 6.05u, 0) * 1e9
let settle_en300 = max(vecmax(badc2) - 10.3u, 0) * 1e9

* give no figure when the reference comes back to another level, because it has not settled
let moved1 = (abs(fcc1 - fcc0) gt 0.005 * fcc0) + (abs(flc1 - flc0) gt 0.005 * flc0)
let moved2 = (abs(fcc2 - fcc0) gt 0.005 * fcc0) + (abs(flc2 - flc0) gt 0.005 * flc0)

echo "settle_ns = $&settle"
echo "settle_enable_ns = $&settle_enable"
echo "settle_ramp_ns = $&settle_ramp"
echo "vrefc_v = $&fca"
echo "vrefl_v = $&fla"
echo "refgen_ua = $&refgen_ua"
if moved1 gt 0
  echo "settle_en50_ns = failed"
else
  echo "settle_en50_ns = $&settle_en50"
end
if moved2 gt 0
  echo "settle_en300_ns = failed"
else
  echo "settle_en300_ns = $&settle_en300"
end
echo "glitch_vrefc_v = $&fcc0"
echo "glitch_vrefc_en50_v = $&fcc1"
echo "glitch_vrefc_en300_v = $&fcc2"
rusage totalcputime
.endc

.end
