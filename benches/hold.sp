* refgen hold node and sleep current over a 100 us sleep

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice

.param tstart=1u tsleep=4u tclk=12.5n twake={tsleep+tclk+100u}

* Ramp the supply with EN low, as after power-on reset
vdd vdd 0 pwl(0 0 100n {vdd})

* Enter sleep as the controller does: HOLD up with LADEN down, EN down one clock later
ven en_source 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tsleep+tclk} {vdd} {tsleep+tclk+100p} 0 {twake} 0 {twake+100p} {vdd})
ren en_source en 200
vhold hold_source 0 pwl(0 0 {tsleep} 0 {tsleep+100p} {vdd})
rhold hold_source hold 200
vladen laden_source 0 pwl(0 0 {tstart+tclk} 0 {tstart+tclk+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0 {twake+tclk} 0 {twake+tclk+100p} {vdd})
rladen laden_source laden 200

xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 laden 0 ladder
cload vrefc 0 200p

.control
save v(xref.hn) v(xref.vbn) v(vrefc) v(vrefl) v(xlad.c2) i(vdd)
tran 10n 107u 0 20n

* Take the held values just before and after sleep entry, and at the wake
meas tran hn_closed find v(xref.hn) at=3.99u
meas tran vrefc_closed find v(vrefc) at=3.99u
meas tran hn_entry find v(xref.hn) at=5u
meas tran hn_wake find v(xref.hn) at=104.01u
meas tran vbn_entry find v(xref.vbn) at=5u
meas tran vbn_wake find v(xref.vbn) at=104.01u
meas tran vrefc_entry find v(vrefc) at=5u
meas tran vrefc_wake find v(vrefc) at=104.01u
meas tran tap_entry find v(xlad.c2) at=5u
meas tran tap_wake find v(xlad.c2) at=104.01u
meas tran vrefc_after find v(vrefc) at=106.5u
meas tran hn_after find v(xref.hn) at=106.5u
meas tran idd_sleep avg i(vdd) from=14u to=104u

let hold_droop_mv = (hn_entry - hn_wake) * 1e3
let hold_step_mv = (hn_entry - hn_closed) * 1e3
let bias_droop_mv = (vbn_entry - vbn_wake) * 1e3
let vrefc_drift_mv = (vrefc_wake - vrefc_entry) * 1e3
let tap_drift_mv = (tap_wake - tap_entry) * 1e3
let wake_error_mv = (vrefc_after - hn_after) * 1e3
let sleep_ua = -idd_sleep * 1e6
let hn_wake_shift_mv = (hn_after - hn_closed) * 1e3
let vrefc_wake_shift_mv = (vrefc_after - vrefc_closed) * 1e3
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_step_mv = $&hold_step_mv"
echo "bias_droop_mv = $&bias_droop_mv"
echo "vrefc_drift_mv = $&vrefc_drift_mv"
echo "tap_drift_mv = $&tap_drift_mv"
echo "wake_error_mv = $&wake_error_mv"
echo "sleep_ua = $&sleep_ua"
echo "hn_wake_shift_mv = $&hn_wake_shift_mv"
echo "vrefc_wake_shift_mv = $&vrefc_wake_shift_mv"
.endc

.end
