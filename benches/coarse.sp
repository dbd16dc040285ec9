* Coarse thresholds through the sampling path
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/coarse_front.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/refgen.spice
.include ../build/netlist/comp_coarse.spice
.include ../build/netlist/coarse_latch.spice
.include ../build/netlist/clkgen.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n
.param step=20m
.param vstart=-0.40
.param vstop=0.40
.param cm_low=0.675
.param cm_high=0.725
.param settle=4
.param wake=64
.param count={(vstop - vstart) / step}

* Set the ramp instants, with sampling edges at period/2 + k*period
.param ramp1={(wake + settle) * period}
.param end1={ramp1 + count * period}
.param jump={end1 + period / 2 + 0.5n}
.param ramp2={end1 + settle * period}
.param end2={ramp2 + count * period}
.param stop={end2 + 2 * period}
.csparam start={(wake - 1) * period}
.csparam stop={stop}

* Relax reltol to 1e-3 to hold the bench's CPU time down; its convergence has not been compared at 1e-4.
* Solve with KLU and hold the step near 250 ps with the step governor: with Sparse and a 1 ns
* ceiling alone the bench stopped with 'Timestep too small' at every corner
.option reltol=1e-3 klu
.include stepgov.inc

* Raise the supply from zero, with the references enabled
vdd vdd 0 pwl(0 0 5n {vdd})
ven en 0 pwl(0 0 5n {vdd})
vladen laden 0 pwl(0 0 5n {vdd})
vhold hold 0 0

* Hold the phases off until the ladder taps have settled
* From the supply ramp they settle to 0.5 mV in 560 ns at tt and 860 ns at ss, so the few
* conversions at ss that come before that are all below comparator 1.
vclken clken 0 pwl(0 0 {wake * period} 0 {wake * period + 100p} {vdd})

* Clock through a kit buffer, held high in track through the wait. The high level rises with
* the supply; held at the full supply while the buffer's own supply ramped, the ss run stopped
* with 'Timestep too small' on the clock at 1.08 us
vclkup clk_up 0 pwl(0 0 5n {vdd})
vclk clk_source clk_up pulse(0 {-vdd} {(wake + 0.5) * period} 50p 50p {period / 2 - 50p} {period})
xbufclk clk clk_source vdd 0 sg13g2_buf_1

* differential ramp at one common mode, then again at the other
* The second ramp jumps back just after a sampling edge, so the following track phase settles it.
vsourcep vinp_source 0 pwl(0 {cm_low + vstart / 2} {ramp1} {cm_low + vstart / 2} {end1} {cm_low + vstop / 2}
+ {jump} {cm_low + vstop / 2} {jump + 1n} {cm_high + vstart / 2} {ramp2} {cm_high + vstart / 2} {end2} {cm_high + vstop / 2})
vsourcen vinn_source 0 pwl(0 {cm_low - vstart / 2} {ramp1} {cm_low - vstart / 2} {end1} {cm_low - vstop / 2}
+ {jump} {cm_low - vstop / 2} {jump + 1n} {cm_high - vstart / 2} {ramp2} {cm_high - vstart / 2} {end2} {cm_high - vstop / 2})

* 50 ohm source impedance on each pin
xrsourcep vinp_source vinp 0 rppd w=4u l=0.5u b=0 m=1
xrsourcen vinn_source vinn 0 rppd w=4u l=0.5u b=0 m=1

* clock phases and references
xclkgen clk clken phs phc phd phf vdd 0 clkgen
xrefgen vrefc vrefl en hold vdd 0 refgen
xladder vrefl t0 t1 t2 t3 t4 laden 0 ladder

* sampling switches
xbootp vinp ap bp cp gp phs en vdd 0 bootswitch
xbootn vinn an bn cn gn phs en vdd 0 bootswitch

* CDAC top plates as load
* A cap_cmim of the plate's 1.73 pF stands in for each cdac. With CAL high its bottom plates sit
* at VSS, so the cell is a fixed capacitor here, and its 80 driver transistors would add 40 % to the run.
xloadap ap 0 cap_cmim w=34u l=34u m=1
xloadan an 0 cap_cmim w=34u l=34u m=1
xloadbp bp 0 cap_cmim w=34u l=34u m=1
xloadbn bn 0 cap_cmim w=34u l=34u m=1

* coarse flash
xfront cp cn sp sn t2 phs gp gn vdd 0 coarse_front
xcomp1 sp sn t3 t4 t4 t4 t0 t0 t0 t1 phc cp1 cn1 vdd 0 comp_coarse
xcomp2 sp sn t3 t3 t4 t4 t0 t0 t1 t1 phc cp2 cn2 vdd 0 comp_coarse
xcomp3 sp sn t3 t3 t3 t4 t0 t1 t1 t1 phc cp3 cn3 vdd 0 comp_coarse
xcomp4 sp sn t3 t3 t3 t3 t1 t1 t1 t1 phc cp4 cn4 vdd 0 comp_coarse
xcomp5 sp sn t2 t3 t3 t3 t1 t1 t1 t2 phc cp5 cn5 vdd 0 comp_coarse
xcomp6 sp sn t2 t2 t3 t3 t1 t1 t2 t2 phc cp6 cn6 vdd 0 comp_coarse
xcomp7 sp sn t2 t2 t2 t3 t1 t2 t2 t2 phc cp7 cn7 vdd 0 comp_coarse
xcomp8 sp sn t2 t2 t2 t2 t2 t2 t2 t2 phc cp8 cn8 vdd 0 comp_coarse
xcomp9 sp sn t1 t2 t2 t2 t2 t2 t2 t3 phc cp9 cn9 vdd 0 comp_coarse
xcomp10 sp sn t1 t1 t2 t2 t2 t2 t3 t3 phc cp10 cn10 vdd 0 comp_coarse
xcomp11 sp sn t1 t1 t1 t2 t2 t3 t3 t3 phc cp11 cn11 vdd 0 comp_coarse
xcomp12 sp sn t1 t1 t1 t1 t3 t3 t3 t3 phc cp12 cn12 vdd 0 comp_coarse
xcomp13 sp sn t0 t1 t1 t1 t3 t3 t3 t4 phc cp13 cn13 vdd 0 comp_coarse
xcomp14 sp sn t0 t0 t1 t1 t3 t3 t4 t4 phc cp14 cn14 vdd 0 comp_coarse
xcomp15 sp sn t0 t0 t0 t1 t3 t4 t4 t4 phc cp15 cn15 vdd 0 comp_coarse
xlatch1 cp1 cn1 phd q1 qb1 vdd 0 coarse_latch
xlatch2 cp2 cn2 phd q2 qb2 vdd 0 coarse_latch
xlatch3 cp3 cn3 phd q3 qb3 vdd 0 coarse_latch
xlatch4 cp4 cn4 phd q4 qb4 vdd 0 coarse_latch
xlatch5 cp5 cn5 phd q5 qb5 vdd 0 coarse_latch
xlatch6 cp6 cn6 phd q6 qb6 vdd 0 coarse_latch
xlatch7 cp7 cn7 phd q7 qb7 vdd 0 coarse_latch
xlatch8 cp8 cn8 phd q8 qb8 vdd 0 coarse_latch
xlatch9 cp9 cn9 phd q9 qb9 vdd 0 coarse_latch
xlatch10 cp10 cn10 phd q10 qb10 vdd 0 coarse_latch
xlatch11 cp11 cn11 phd q11 qb11 vdd 0 coarse_latch
xlatch12 cp12 cn12 phd q12 qb12 vdd 0 coarse_latch
xlatch13 cp13 cn13 phd q13 qb13 vdd 0 coarse_latch
xlatch14 cp14 cn14 phd q14 qb14 vdd 0 coarse_latch
xlatch15 cp15 cn15 phd q15 qb15 vdd 0 coarse_latch

.control
save vinp vinn phs phc sp sn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.1n $&stop $&start 1n uic

* Write the record on a 0.1 ns grid for the post script
linearize
set wr_singlescale
set wr_vecnames
wrdata coarse_record.txt vinp vinn phs phc sp sn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
