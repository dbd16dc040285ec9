* Whole-converter fixture

.include $ROOT/build/netlist/bootswitch.spice
.include $ROOT/build/netlist/cdac.spice
.include $ROOT/build/netlist/calshort.spice
.include $ROOT/build/netlist/coarse_front.spice
.include $ROOT/build/netlist/comp_coarse.spice
.include $ROOT/build/netlist/coarse_latch.spice
.include $ROOT/build/netlist/comp_fine.spice
.include $ROOT/build/netlist/fine_pair.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/refgen.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/refload.spice
.include $ROOT/build/netlist/refcap.spice
.include $ROOT/build/rtl/estero_ctrl_logic.spice
.include $ROOT/spice/adc_core.spice
.include $ROOT/spice/estero_adc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Relax reltol and integrate with trap for the 3,300-transistor runs. Against gear at the
* same reltol, trap takes 28 % fewer iterations a converting clock, and KLU 10 % less time each.
.option reltol=1e-3 method=trap klu

* Raise the supplies from zero in 15 ns, so every run starts at power-up. A 5 ns ramp stalled
* the solver at ss with 'Timestep too small'.
vdda vdda 0 pwl(0 0 15n {vdd})
vddd vddd 0 pwl(0 0 15n {vddd})
vbench vbench 0 pwl(0 0 15n {vddd})

* Drive the clock and the controls through kit buffers
xbclk clk clk_source vbench 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+50p} {vddd})
xbrst rst_n rst_source vbench 0 sg13g2_buf_1
xbsleep sleep sleep_source vbench 0 sg13g2_buf_1

* Feed each input pin through 50 ohm
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* Converter under test
xadc vinp vinn clk rst_n sleep dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd 0 estero_adc

* Load each output with its route and one gate
xcdout5 dout5 0 cparasitic c=10f
xcdout4 dout4 0 cparasitic c=10f
xcdout3 dout3 0 cparasitic c=10f
xcdout2 dout2 0 cparasitic c=10f
xcdout1 dout1 0 cparasitic c=10f
xcdout0 dout0 0 cparasitic c=10f
xcvalid valid 0 cparasitic c=10f
