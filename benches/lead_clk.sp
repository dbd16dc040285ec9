clkgen timing
.include ../build/netlist/clkgen.spice
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
ven en 0 {vdd}
x1 clk en phs phc phd phf vdd 0 clkgen
c1 phc 0 200f
c2 phd 0 200f
c3 phf 0 100f
.tran 5p 25n
.meas tran tphs trig v(clk) val={vdd/2} fall=1 targ v(phs) val={vdd/2} fall=1
.meas tran tphc trig v(clk) val={vdd/2} fall=1 targ v(phc) val={vdd/2} rise=1
.meas tran tphd trig v(clk) val={vdd/2} fall=1 targ v(phd) val={vdd/2} rise=1
.meas tran tphf trig v(clk) val={vdd/2} fall=1 targ v(phf) val={vdd/2} rise=1
.meas tran tfall trig v(clk) val={vdd/2} rise=2 targ v(phf) val={vdd/2} fall=1
.meas tran iavg avg i(vdd) from=12.5n to=25n
.end
