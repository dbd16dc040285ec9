* Coarse comparator quick bench
.include ../build/netlist/comp_coarse.spice
.include ../build/netlist/coarse_latch.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n strobe_dc=0

* supplies, the cell on its own source for the energy figure
vdut vdd_dut 0 {vdd}
vlog vdd 0 {vdd}

* strobe through a kit buffer, 50 ps edges
vclk clk 0 pulse({strobe_dc*vdd} {vdd} 3n 50p 50p 6.2n {period})
xbuf phc clk vdd 0 sg13g2_buf_4
vclkd clkd 0 pulse(0 {vdd} 4.6n 50p 50p 6.2n {period})
xbufd phd clkd vdd 0 sg13g2_buf_4

* differential input, set from the control script between strobes
* voff adds a known offset to SP for the check of the search
vsp sp_set 0 dc 0.7005
voff sp_src sp_set dc 0
vsn sn_src 0 dc 0.6995
xrsp sp_src sp 0 rppd w=0.5u l=2u
xrsn sn_src sn 0 rppd w=0.5u l=2u
xcsp sp 0 cap_cmim w=18u l=18u
xcsn sn 0 cap_cmim w=18u l=18u

* ladder taps at the common mode, threshold at zero
vref ref_src 0 0.7
xrref ref_src ref 0 rppd w=0.5u l=2u
xcref ref 0 cap_cmim w=25u l=25u

xdut sp sn ref ref ref ref ref ref ref ref phc outp outn vdd_dut 0 comp_coarse

* next stage: coarse latch, unit driver inverter and controller buffer
xlat outp outn phd q qb vdd 0 coarse_latch
xdrv drv q vdd 0 sg13g2_inv_1
xctl ctl q vdd 0 sg13g2_buf_1
xdrvb drvb qb vdd 0 sg13g2_inv_1
xctlb ctlb qb vdd 0 sg13g2_buf_1
bsum outsplit 0 v=abs(v(outp)-v(outn))

.control
save phc outp outn outsplit q vdd_dut i(vdut)

* Strobes 0 and 1 take +1 and -1 mV. Strobes 2 to 9 search the threshold over +/-48 mV, one
* halving a strobe, and strobes 10 to 17 search it again with a known offset on SP.
let strobes = 18
let steps = 8
let span = 48m
let known = 8m

* stop 5.5 ns after each strobe, while the comparator still shows its decision
let k = 0
while k < strobes
  let tk = k * 12.5n + 8.5n
  stop when time = $&tk
  let k = k + 1
end
tran 10p 222.5n

let lo = -span
let hi = span
let k = 0
while k < strobes
  let last = length(time) - 1
  let tnow = time[last]
  let tk = k * 12.5n + 8.5n
  if abs(tnow - tk) > 1p
    echo "error: stop for strobe $&k came at $&tnow s"
    quit 1
  end

  * halve the interval on a search strobe's decision
  if k > 1
    let x = (lo + hi) / 2
    if v(outp)[last] > v(vdd_dut)[last] / 2
      let hi = x
    else
      let lo = x
    end
  end

  * close the first search and start the second with the offset towards the middle
  if k = steps + 1
    let lo_found = lo
    let hi_found = hi
    let found = (lo + hi) / 2
    let offset_known = known
    if found < 0
      let offset_known = -known
    end
    alter @voff[dc] = $&offset_known
    let lo = -span
    let hi = span
  end

  * set the next strobe's input
  if k < strobes - 1
    let x = (lo + hi) / 2
    if k = 0
      let x = -1m
    end
    let vp = 0.7 + x / 2
    let vn = 0.7 - x / 2
    alter @vsp[dc] = $&vp
    alter @vsn[dc] = $&vn
  end
  resume
  let k = k + 1
end
delete all

* mark every measure, since a failed one keeps the value it had before
set measures = ( vsup tpos tneg qpos qneg charge )
foreach name $measures
  let $name = 1e99
end

* measure decision time at 1 mV overdrive, both signs
meas tran vsup find v(vdd_dut) at=1n
let half = vsup/2
meas tran tpos trig v(phc) val=$&half rise=1 targ v(outsplit) val=$&half rise=1
meas tran tneg trig v(phc) val=$&half rise=2 targ v(outsplit) val=$&half rise=2
meas tran qpos find v(q) at=10n
meas tran qneg find v(q) at=22.5n

* measure energy over one full cycle
meas tran charge integ i(vdut) from=12.5n to=25n

foreach name $measures
  if $name = 1e99
    echo "error: measure $name failed"
    quit 1
  end
end
let decision_ps = 1e12 * max(tpos, tneg)
let energy_fj = -1e15 * charge * vsup
echo "decision_ps = $&decision_ps"
echo "energy_fj = $&energy_fj"

* The second search must give back the known offset within one final interval
let resolution_mv = 2e3 * span / 2^steps
let offset_mv = 1e3 * found
let check_mv = 1e3 * (found - (lo + hi) / 2 - offset_known)
echo "resolution_mv = $&resolution_mv"
echo "offset_check_mv = $&check_mv"

* report no offset when the threshold lies outside the search span or the check misses
if lo_found = -span | hi_found = span | abs(check_mv) > resolution_mv
  echo "offset_mv = failed"
else
  echo "offset_mv = $&offset_mv"
end
echo "q_after_positive = $&qpos"
echo "q_after_negative = $&qneg"

* count wrong signs at +1 mV (Q must be high) and -1 mV (Q must be low)
let sign_errors = 0
if qpos < half
  let sign_errors = sign_errors + 1
end
if qneg > half
  let sign_errors = sign_errors + 1
end
echo "sign_errors = $&sign_errors"

* measure gate capacitance of SP with the strobe high
alterparam strobe_dc=1
reset
op
let cgate_sp_ff = 1e15 * (@n.xdut.xmip1.nsg13_lv_nmos[cgg] + @n.xdut.xmip2.nsg13_lv_nmos[cgg] + @n.xdut.xmip3.nsg13_lv_nmos[cgg] + @n.xdut.xmip4.nsg13_lv_nmos[cgg])

echo "cgate_sp_ff = $&cgate_sp_ff"
rusage totalcputime
.endc
.end
