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

* Take the integration setting from its own file, which the convergence run replaces
.include integration.inc

* Raise the supplies from zero in 15 ns, so every run starts at power-up. A 5 ns ramp stalled
* the solver at ss with 'Timestep too small'. The ramp is one straight line written with a
* corner every 0.5 ns: each corner is a breakpoint, so the step cannot grow past 0.5 ns while the
* band-gap starts. With a single segment the step grew to 1.5 ns at 4.6 ns and the solver
* stalled on the band-gap's PNP at ff (sine deck with the 0.5 um by 0.5 um coarse units).
vdda vdda 0 pwl(0 0 0.5n {vdd*0.0333} 1n {vdd*0.0667} 1.5n {vdd*0.1000} 2n {vdd*0.1333} 2.5n {vdd*0.1667} 3n {vdd*0.2000} 3.5n {vdd*0.2333} 4n {vdd*0.2667} 4.5n {vdd*0.3000} 5n {vdd*0.3333} 5.5n {vdd*0.3667} 6n {vdd*0.4000} 6.5n {vdd*0.4333} 7n {vdd*0.4667} 7.5n {vdd*0.5000} 8n {vdd*0.5333} 8.5n {vdd*0.5667} 9n {vdd*0.6000} 9.5n {vdd*0.6333} 10n {vdd*0.6667} 10.5n {vdd*0.7000} 11n {vdd*0.7333} 11.5n {vdd*0.7667} 12n {vdd*0.8000} 12.5n {vdd*0.8333} 13n {vdd*0.8667} 13.5n {vdd*0.9000} 14n {vdd*0.9333} 14.5n {vdd*0.9667} 15n {vdd*1.0000})
vddd vddd 0 pwl(0 0 0.5n {vddd*0.0333} 1n {vddd*0.0667} 1.5n {vddd*0.1000} 2n {vddd*0.1333} 2.5n {vddd*0.1667} 3n {vddd*0.2000} 3.5n {vddd*0.2333} 4n {vddd*0.2667} 4.5n {vddd*0.3000} 5n {vddd*0.3333} 5.5n {vddd*0.3667} 6n {vddd*0.4000} 6.5n {vddd*0.4333} 7n {vddd*0.4667} 7.5n {vddd*0.5000} 8n {vddd*0.5333} 8.5n {vddd*0.5667} 9n {vddd*0.6000} 9.5n {vddd*0.6333} 10n {vddd*0.6667} 10.5n {vddd*0.7000} 11n {vddd*0.7333} 11.5n {vddd*0.7667} 12n {vddd*0.8000} 12.5n {vddd*0.8333} 13n {vddd*0.8667} 13.5n {vddd*0.9000} 14n {vddd*0.9333} 14.5n {vddd*0.9667} 15n {vddd*1.0000})
vbench vbench 0 pwl(0 0 0.5n {vddd*0.0333} 1n {vddd*0.0667} 1.5n {vddd*0.1000} 2n {vddd*0.1333} 2.5n {vddd*0.1667} 3n {vddd*0.2000} 3.5n {vddd*0.2333} 4n {vddd*0.2667} 4.5n {vddd*0.3000} 5n {vddd*0.3333} 5.5n {vddd*0.3667} 6n {vddd*0.4000} 6.5n {vddd*0.4333} 7n {vddd*0.4667} 7.5n {vddd*0.5000} 8n {vddd*0.5333} 8.5n {vddd*0.5667} 9n {vddd*0.6000} 9.5n {vddd*0.6333} 10n {vddd*0.6667} 10.5n {vddd*0.7000} 11n {vddd*0.7333} 11.5n {vddd*0.7667} 12n {vddd*0.8000} 12.5n {vddd*0.8333} 13n {vddd*0.8667} 13.5n {vddd*0.9000} 14n {vddd*0.9333} 14.5n {vddd*0.9667} 15n {vddd*1.0000})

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
