* VREFC after a wake, refgen with its real VREFC load

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/refcap.spice
.include ../build/netlist/refload.spice
.include ../build/netlist/cdac.spice

* Enter sleep 1.18 us after EN, as the wake deck does after its cold start
.param tclk=12.5n tstart=1u tsleep=2.18u sleep=100u
.param twake={tsleep+tclk+sleep} trelease={twake+79*tclk} tend={twake+40*tclk}
.csparam tclk={tclk} tsleep={tsleep} twake={twake} tend={tend}

vdd vdd 0 pwl(0 0 100n {vdd})

* Sequence EN, HOLD and LADEN as the controller does; HOLD stays high past the end
ven en_source 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tsleep+tclk} {vdd} {tsleep+tclk+100p} 0 {twake} 0 {twake+100p} {vdd})
ren en_source en 200
vhold hold_source 0 pwl(0 0 {tsleep} 0 {tsleep+100p} {vdd} {trelease} {vdd} {trelease+100p} 0)
rhold hold_source hold 200
vladen laden_source 0 pwl(0 0 {tstart+tclk} 0 {tstart+tclk+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0 {twake+tclk} 0 {twake+tclk+100p} {vdd})
rladen laden_source laden 200

xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 laden 0 ladder
xcap1 vrefc 0 refcap
xcap2 vrefc 0 refcap
xcap3 vrefc 0 refcap
xcap4 vrefc 0 refcap

* refload draws the 290 uA of the converting CDACs whenever EN is high
xload vrefc en 0 0 0 vdd 0 refload

* Hold the eight CDACs still with the decisions of a top-of-range code, PHD low, so that their
* drivers leak in sleep and their bottom plates recharge at the wake as in the converter
xcdacap top1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 vdd 0 0 en vrefc vdd 0 cdac
xcdacan top2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 en vrefc vdd 0 cdac
xcdacbp top3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 en vrefc vdd 0 cdac
xcdacbn top4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 en vrefc vdd 0 cdac
xcdacdap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 en vrefc vdd 0 cdac
xcdacdan 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 en vrefc vdd 0 cdac
xcdacdbp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 en vrefc vdd 0 cdac
xcdacdbn 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 vdd 0 0 en vrefc vdd 0 cdac

* Load each top plate with the input side it sees in sleep
ctop1 top1 0 2p
ctop2 top2 0 2p
ctop3 top3 0 2p
ctop4 top4 0 2p

.control
save v(vrefc) v(xref.gc) v(xref.zc) v(xref.loadc)
tran 10n $&tend 0 50n
wrdata refwake.txt v(vrefc) v(xref.gc) v(xref.zc) v(xref.loadc)

* Mark every measure, since a failed one keeps the value it had before
set measures = ( vrefc_before vrefc_entry vrefc_end zc_entry zc_end vrefc_high vrefc_low )
foreach name $measures
  let $name = 1e99
end

* Take VREFC just before HOLD rises, in sleep, and over clocks 3 to 40 after EN
let t_last = tsleep - 1n
let t_entry = tsleep + tclk + 1u
let t_end = twake - 10n
let t_first = twake + 3 * tclk
meas tran vrefc_before find v(vrefc) at=$&t_last
meas tran vrefc_entry find v(vrefc) at=$&t_entry
meas tran vrefc_end find v(vrefc) at=$&t_end
meas tran zc_entry find v(xref.zc) at=$&t_entry
meas tran zc_end find v(xref.zc) at=$&t_end
meas tran vrefc_high max v(vrefc) from=$&t_first to=$&tend
meas tran vrefc_low min v(vrefc) from=$&t_first to=$&tend

* Stop on a failed measure
foreach name $measures
  if $name = 1e99
    echo "error: measure $name failed"
    quit 1
  end
end

let entry_step_mv = (vrefc_entry - vrefc_before) * 1e3
let sleep_drift_mv = (vrefc_end - vrefc_entry) * 1e3
let zc_drift_mv = (zc_end - zc_entry) * 1e3
let wake_high_mv = (vrefc_high - vrefc_before) * 1e3
let wake_low_mv = (vrefc_low - vrefc_before) * 1e3
let wake_error_mv = max(abs(wake_high_mv), abs(wake_low_mv))
echo "entry_step_mv = $&entry_step_mv"
echo "sleep_drift_mv = $&sleep_drift_mv"
echo "zc_drift_mv = $&zc_drift_mv"
echo "wake_high_mv = $&wake_high_mv"
echo "wake_low_mv = $&wake_low_mv"
echo "wake_vrefc_error_mv = $&wake_error_mv"
rusage totalcputime
.endc

.end
