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

* trim code through controller-side buffers
vt3 t3src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
xb3 trim3 t3src vdd 0 sg13g2_buf_1
xb2 trim2 t2src vdd 0 sg13g2_buf_1
xb1 trim1 t1src vdd 0 sg13g2_buf_1
xb0 trim0 t0src vdd 0 sg13g2_buf_1

* top plates: +1 mV, -1 mV, then -32 mV to +32 mV over 64 strobes
vgp gp_src 0 pwl(0 0.7005 10n 0.7005 10.5n 0.6995 22.5n 0.6995 23n 0.6838 28n 0.684 828n 0.716)
vgn gn_src 0 pwl(0 0.6995 10n 0.6995 10.5n 0.7005 22.5n 0.7005 23n 0.7162 28n 0.716 828n 0.684)
xrgp gp_src gp 0 rppd w=0.5u l=2u
xrgn gn_src gn 0 rppd w=0.5u l=2u
xcgp gp 0 cap_cmim w=35u l=35u
xcgn gn 0 cap_cmim w=35u l=35u

xdut gp gp gp gp gp gp gp gp gn gn gn gn gn gn gn gn trim3 trim2 trim1 trim0 phf q vdd_dut 0 comp_fine
xctl ctl q vdd 0 sg13g2_buf_1
bsplit split 0 v=abs(v(xdut.lp)-v(xdut.ln))

.control
save phf q split vdd_dut i(vdut)
foreach code 7 8 0 15
  alterparam code = $code
  let codev = $code
  reset
  tran 20p 830n

  meas tran vsup find v(vdd_dut) at=1n
  let half = vsup / 2

  * measure decision time, Q and energy on the first two strobes
  if codev = 7
    meas tran tpos trig v(phf) val=$&half rise=1 targ v(split) val=$&half rise=1
    meas tran tneg trig v(phf) val=$&half rise=2 targ v(split) val=$&half rise=2
    meas tran qpos find v(q) at=10n
    meas tran qneg find v(q) at=22.5n
    meas tran charge integ i(vdut) from=12.5n to=25n
    let decision_ps = 1e12 * max(tpos, tneg)
    let energy_fj = -1e15 * charge * vsup
    echo "decision_ps = $&decision_ps"
    echo "energy_fj = $&energy_fj"
    echo "q_after_positive = $&qpos"
    echo "q_after_negative = $&qneg"
  end

  * count ones over the ramp and place the transition
  let k = 0
  let ones = 0
  while k < 64
    let tk = (k + 2) * 12.5n + 8.5n
    meas tran vq find v(q) at=$&tk
    if vq > half
      let ones = ones + 1
    end
    let k = k + 1
  end
  let offset = 31.5 - ones
  if ones = 0 | ones = 64
    echo "offset_code$code = failed"
  else
    echo "offset_code$code = $&offset"
  end
  set offset$code = "$&offset"
end

let offset_mv = ($offset7 + $offset8) / 2
let step_mv = ($offset0 - $offset15) / 15
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"

* measure one unit gate with the strobe high
alterparam strobe_dc = 1
reset
op
let cgate_unit_ff = 1e15 * @n.xdut.xmip1.nsg13_lv_nmos[cgg]
echo "cgate_unit_ff = $&cgate_unit_ff"
.endc
.end
