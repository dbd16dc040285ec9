* refload alone: the current it draws from a 0.9 V VREFC before the clock starts (the resistor)
* and while calibrating (the two plates on PHD), and what it leaks once conversions run

.include ../build/netlist/refload.spice

.param tclk=12.5n

vdd vdd 0 {vdd}
vref vrefc 0 0.9
ven en 0 {vdd}

* RUN rises at 1 us and CAL falls at 2 us; PHD runs from RUN as clkgen's does, high for half a
* clock, 8 ns after each clock edge
vrun run 0 pwl(0 0 1u 0 {1u+100p} {vdd})
vcal cal 0 pwl(0 {vdd} 2u {vdd} {2u+100p} 0)
vphd phd 0 pulse(0 {vdd} {1u+8n} 100p 100p {tclk/2-100p} {tclk})

xload vrefc en run cal phd vdd 0 refload

.control
tran 10p 2.3u
* whole clocks, after the first 0.5 us of each state
meas tran i_idle avg i(vref) from=0.5u to=0.9u
meas tran i_cal avg i(vref) from=1.5u to=2u
meas tran i_run avg i(vref) from=2.1u to=2.3u
meas tran plate_a max v(xload.platea) from=1.5u to=2u
meas tran plate_b max v(xload.plateb) from=1.5u to=2u
let idle_load_ua = -i_idle * 1e6
let cal_load_ua = -i_cal * 1e6
let run_leak_na = -i_run * 1e9
* each plate must charge to VREFC within its half period, or its draw follows the driver
let plate_low_mv = (0.9 - min(plate_a, plate_b)) * 1e3
echo "idle_load_ua = $&idle_load_ua"
echo "cal_load_ua = $&cal_load_ua"
echo "run_leak_na = $&run_leak_na"
echo "plate_low_mv = $&plate_low_mv"
.endc

.end
