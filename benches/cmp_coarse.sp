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

* differential input: +1 mV, -1 mV, then -48 mV to +48 mV over 96 strobes
vsp sp_src 0 pwl(0 0.7005 10n 0.7005 10.5n 0.6995 22.5n 0.6995 23n 0.6758 28n 0.676 1228n 0.724)
vsn sn_src 0 pwl(0 0.6995 10n 0.6995 10.5n 0.7005 22.5n 0.7005 23n 0.7242 28n 0.724 1228n 0.676)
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
save phc outp outn outsplit q sp sn vdd_dut i(vdut)
tran 10p 1230n

* measure decision time at 1 mV overdrive, both signs
meas tran vsup find v(vdd_dut) at=1n
let half = vsup/2
meas tran tpos trig v(phc) val=$&half rise=1 targ v(outsplit) val=$&half rise=1
meas tran tneg trig v(phc) val=$&half rise=2 targ v(outsplit) val=$&half rise=2
meas tran qpos find v(q) at=10n
meas tran qneg find v(q) at=22.5n
let decision_ps = 1e12 * max(tpos, tneg)

* measure energy over one full cycle
meas tran charge integ i(vdut) from=12.5n to=25n
let energy_fj = -1e15 * charge * vsup

* count ones over the ramp and place the transition
let k = 0
let ones = 0
while k < 96
  let tk = (k + 2) * 12.5n + 8.5n
  meas tran vq find v(outp) at=$&tk
  if vq > half
    let ones = ones + 1
  end
  let k = k + 1
end
let offset_mv = 47.5 - ones

echo "decision_ps = $&decision_ps"
echo "energy_fj = $&energy_fj"

* report no offset when the transition lies outside the ramp
if ones > 0 & ones < 96
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = failed"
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
.endc
.end
