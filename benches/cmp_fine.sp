* Fine comparator quick bench
.include ../build/netlist/comp_fine.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n strobe_dc=0
.param code=7

* supplies, the cell on its own source for the energy figure
vdut vdd_dut 0 {vdd}
vlog vdd 0 {vdd}

* strobe through a kit buffer, 50 ps edges
vclk clk 0 pulse({strobe_dc*vdd} {vdd} 3n 50p 50p 6.2n {period})
xbuf phf clk vdd 0 sg13g2_buf_4

* trim code through controller-side buffers, set from the control script between strobes
vt3 t3src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
xb3 trim3 t3src vdd 0 sg13g2_buf_1
xb2 trim2 t2src vdd 0 sg13g2_buf_1
xb1 trim1 t1src vdd 0 sg13g2_buf_1
xb0 trim0 t0src vdd 0 sg13g2_buf_1

* top plates, set from the control script between strobes
* voff adds a known offset to GP for the check of the search
vgp gp_set 0 dc 0.6995
voff gp_src gp_set dc 0
vgn gn_src 0 dc 0.7005
xrgp gp_src gp 0 rppd w=0.5u l=2u
xrgn gn_src gn 0 rppd w=0.5u l=2u
xcgp gp 0 cap_cmim w=35u l=35u
xcgn gn 0 cap_cmim w=35u l=35u

xdut gp gp gp gp gp gp gp gp gn gn gn gn gn gn gn gn trim3 trim2 trim1 trim0 phf q vdd_dut 0 comp_fine
xctl ctl q vdd 0 sg13g2_buf_1
bsplit split 0 v=abs(v(xdut.lp)-v(xdut.ln))

.control
save phf q split vdd vdd_dut i(vdut)

* The operating point leaves the output latch metastable, and at ff the first decision then
* follows it, so strobe 0 takes -1 mV and sets the latch low. Strobes 1 and 2 take +1 and
* -1 mV at trim code 7. Five searches of eight strobes follow, each halving the interval over
* +/-32 mV once a strobe: trim codes 7, 8, 0 and 15, then code 7 again with a known offset on GP.
let steps = 8
let searches = 5
let strobes = 3 + searches * steps
let span = 32m
let known = 8m
compose codes values 7 8 0 15 7
let found = vector(searches)
let lows = vector(searches)
let highs = vector(searches)

* Stop 3 ns after each strobe, once the output latch has decided, and change the input there.
* The plates settle through about 1 kohm and 1.8 pF, so a change 7 ns before the next strobe
* would leave 2.5 % of the step at it.
let k = 0
while k < strobes
  let tk = k * 12.5n + 6n
  stop when time = $&tk
  let k = k + 1
end
tran 20p 532.5n

let lo = -span
let hi = span
let offset_known = 0
let k = 0
while k < strobes
  let last = length(time) - 1
  let tnow = time[last]
  let tk = k * 12.5n + 6n
  if abs(tnow - tk) > 1p
    echo "error: stop for strobe $&k came at $&tnow s"
    quit 1
  end

  * halve the interval on a search strobe's decision, and keep it after the last
  if k > 2
    let search = floor((k - 3) / steps)
    let x = (lo + hi) / 2
    if v(q)[last] > v(vdd)[last] / 2
      let hi = x
    else
      let lo = x
    end
    if k - 3 - search * steps = steps - 1
      let found[search] = (lo + hi) / 2
      let lows[search] = lo
      let highs[search] = hi
    end
  end

  * before each search, set its trim code, and for the last the offset towards the middle
  if (k > 1) & (k < strobes - 1) & (floor((k - 2) / steps) * steps = k - 2)
    let search = (k - 2) / steps
    let code = codes[search]
    let supply = v(vdd)[last]
    let bit3 = supply * (floor(code / 8) - 2 * floor(code / 16))
    let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
    let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let bit0 = supply * (code - 2 * floor(code / 2))
    alter @vt3[dc] = $&bit3
    alter @vt2[dc] = $&bit2
    alter @vt1[dc] = $&bit1
    alter @vt0[dc] = $&bit0
    if search = searches - 1
      let offset_known = known
      if found[0] < 0
        let offset_known = -known
      end
      alter @voff[dc] = $&offset_known
    end
    let lo = -span
    let hi = span
  end

  * set the next strobe's input
  if k < strobes - 1
    let x = (lo + hi) / 2
    if k = 0
      let x = 1m
    end
    if k = 1
      let x = -1m
    end
    let vp = 0.7 + x / 2
    let vn = 0.7 - x / 2
    alter @vgp[dc] = $&vp
    alter @vgn[dc] = $&vn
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

* measure decision time, Q and energy on the +1 and -1 mV strobes
meas tran vsup find v(vdd_dut) at=1n
let half = vsup / 2
meas tran tpos trig v(phf) val=$&half rise=2 targ v(split) val=$&half rise=2
meas tran tneg trig v(phf) val=$&half rise=3 targ v(split) val=$&half rise=3
meas tran qpos find v(q) at=22.5n
meas tran qneg find v(q) at=35n
meas tran charge integ i(vdut) from=25n to=37.5n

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
echo "q_after_positive = $&qpos"
echo "q_after_negative = $&qneg"

* The search with the known offset must give it back within one final interval
let resolution_mv = 2e3 * span / 2^steps
let check_mv = 1e3 * (found[0] - found[4] - offset_known)
let missed = abs(check_mv) gt resolution_mv
echo "resolution_mv = $&resolution_mv"
echo "offset_check_mv = $&check_mv"

* report no offset when the threshold lies outside the search span or the check misses
let outside = vector(searches)
let search = 0
foreach code 7 8 0 15
  let outside[search] = (lows[search] eq -span) + (highs[search] eq span) + missed
  let offset = 1e3 * found[search]
  if outside[search] > 0
    echo "offset_code$code = failed"
  else
    echo "offset_code$code = $&offset"
  end
  let search = search + 1
end

let offset_mv = 1e3 * (found[0] + found[1]) / 2
let step_mv = 1e3 * (found[2] - found[3]) / 15
if outside[0] + outside[1] > 0
  echo "offset_mv = failed"
else
  echo "offset_mv = $&offset_mv"
end
if outside[2] + outside[3] > 0
  echo "step_mv = failed"
else
  echo "step_mv = $&step_mv"
end

* measure one unit gate with the strobe high, at +1 mV
alterparam strobe_dc = 1
reset
alter @vgp[dc] = 0.7005
alter @vgn[dc] = 0.6995
op
let cgate_unit_ff = 1e15 * @n.xdut.xmip1.nsg13_lv_nmos[cgg]
echo "cgate_unit_ff = $&cgate_unit_ff"
rusage totalcputime
.endc
.end
