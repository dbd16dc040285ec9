* refgen hold node, sleep current and HOLD release after a wake

.include ../build/netlist/refgen.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/refcap.spice
.include ../build/netlist/refload.spice

.param tstart=1u tsleep=4u tclk=12.5n twake={tsleep+tclk+100u} trelease={twake+79*tclk}

* Ramp the supply with EN low, as after power-on reset
vdd vdd 0 pwl(0 0 100n {vdd})

* Enter sleep as the controller does: HOLD up with LADEN down, EN down one clock later
* The controller releases HOLD on the 80th rising edge of the wake, counting the one that raises EN
ven en_source 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tsleep+tclk} {vdd} {tsleep+tclk+100p} 0 {twake} 0 {twake+100p} {vdd})
ren en_source en 200
vhold hold_source 0 pwl(0 0 {tsleep} 0 {tsleep+100p} {vdd} {trelease} {vdd} {trelease+100p} 0)
rhold hold_source hold 200
vladen laden_source 0 pwl(0 0 {tstart+tclk} 0 {tstart+tclk+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0 {twake+tclk} 0 {twake+tclk+100p} {vdd})
rladen laden_source laden 200

xref vrefc vrefl en hold vdd 0 refgen
xlad vrefl t0 t1 t2 t3 t4 laden 0 ladder

* VREFC reserve and load as in the converter
* RUN is held low, so refload keeps drawing the 290 uA that the converting CDACs take after a wake
xcap1 vrefc 0 refcap
xcap2 vrefc 0 refcap
xcap3 vrefc 0 refcap
xcap4 vrefc 0 refcap
xload vrefc en 0 0 0 vdd 0 refload

.control
save v(xref.hn) v(xref.vbn) v(vrefc) v(vrefl) v(xlad.c2) i(vdd)
tran 10n 108u 0 20n

* Mark every measure, since a failed one keeps the value it had before
set measures = ( hn_closed vrefc_closed hn_entry hn_wake vbn_entry vbn_wake vrefc_entry vrefc_wake tap_entry tap_wake vrefc_after hn_after idd_sleep vrefl_before vrefc_settled vrefl_settled vrefc_high vrefc_low vrefl_high vrefl_low vrefc_late vrefl_late )
foreach name $measures
  let $name = 1e99
end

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
meas tran vrefc_after find v(vrefc) at=104.99u
meas tran hn_after find v(xref.hn) at=104.99u
meas tran idd_sleep avg i(vdd) from=14u to=104u

* Take the references just before HOLD falls at 105 us, settled after it, and their range between
meas tran vrefl_before find v(vrefl) at=104.99u
meas tran vrefc_settled avg v(vrefc) from=107.5u to=108u
meas tran vrefl_settled avg v(vrefl) from=107.5u to=108u
meas tran vrefc_high max v(vrefc) from=105u to=108u
meas tran vrefc_low min v(vrefc) from=105u to=108u
meas tran vrefl_high max v(vrefl) from=105u to=108u
meas tran vrefl_low min v(vrefl) from=105u to=108u
meas tran vrefc_late find v(vrefc) at=107u
meas tran vrefl_late find v(vrefl) at=107u

* Stop on a failed measure
foreach name $measures
  if $name = 1e99
    echo "error: measure $name failed"
    quit 1
  end
end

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

* Step and excursion at HOLD's fall
let vrefc_hold_step_mv = (vrefc_settled - vrefc_after) * 1e3
let vrefl_hold_step_mv = (vrefl_settled - vrefl_before) * 1e3
let vrefc_hold_step_abs_mv = abs(vrefc_hold_step_mv)
let vrefl_hold_step_abs_mv = abs(vrefl_hold_step_mv)
let vrefc_hold_excursion_mv = max(vrefc_high - vrefc_after, vrefc_after - vrefc_low) * 1e3
let vrefl_hold_excursion_mv = max(vrefl_high - vrefl_before, vrefl_before - vrefl_low) * 1e3
let hold_tail_mv = max(abs(vrefc_settled - vrefc_late), abs(vrefl_settled - vrefl_late)) * 1e3
echo "hold_tail_mv = $&hold_tail_mv"

* Give no step when either reference still moves 2 us after the release
if hold_tail_mv gt 0.1
  echo "vrefc_hold_step_mv = failed"
  echo "vrefl_hold_step_mv = failed"
  echo "vrefc_hold_step_abs_mv = failed"
  echo "vrefl_hold_step_abs_mv = failed"
else
  echo "vrefc_hold_step_mv = $&vrefc_hold_step_mv"
  echo "vrefl_hold_step_mv = $&vrefl_hold_step_mv"
  echo "vrefc_hold_step_abs_mv = $&vrefc_hold_step_abs_mv"
  echo "vrefl_hold_step_abs_mv = $&vrefl_hold_step_abs_mv"
end
echo "vrefc_hold_excursion_mv = $&vrefc_hold_excursion_mv"
echo "vrefl_hold_excursion_mv = $&vrefl_hold_excursion_mv"
rusage totalcputime
.endc

.end
