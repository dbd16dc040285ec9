Controller logic smoke test

.include $ROOT/build/rtl/estero_ctrl_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=12.5n trelease=24n first_edge=30n
* Clocks from reset release to VALID, as the controller counts them
.param cold=86
.param tchange={first_edge+(cold+7)*tclk-tclk/2}
.param tstop={first_edge+(cold+14)*tclk}

* Supplies. The decisions come from comparators on the analog supply
vddd vddd 0 {vddd}
vdda vdda 0 {vdd}
vss vss 0 0

* Clock and reset through kit resistors and buffers
vclk clk_source 0 pulse(0 {vddd} 5n 50p 50p {tclk/2-50p} {tclk})
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+50p} {vddd})
xrclk clk_source clk_gate vss rppd w=2u l=0.5u b=0 m=1
xrrst rst_source rst_gate vss rppd w=2u l=0.5u b=0 m=1
xbclk clk clk_gate vddd vss sg13g2_buf_1
xbrst rst_n rst_gate vddd vss sg13g2_buf_1

* Static levels from the rails
xrhigh vdda level_high vss rppd w=0.5u l=5u b=0 m=1
xrlow level_low vss vss rppd w=0.5u l=5u b=0 m=1

* Change the decisions seven edges after VALID through kit resistors and buffers
vfall fall_source 0 pwl(0 {vdd} {tchange} {vdd} {tchange+50p} 0)
vrise rise_source 0 pwl(0 0 {tchange} 0 {tchange+50p} {vdd})
xrfall fall_source fall_gate vss rppd w=2u l=0.5u b=0 m=1
xrrise rise_source rise_gate vss rppd w=2u l=0.5u b=0 m=1
xbfall level_fall fall_gate vddd vss sg13g2_buf_1
xbrise level_rise rise_gate vddd vss sg13g2_buf_1

* Controller, nine coarse and three fine decisions set (code 37), then six coarse
* and four fine (code 26), so that every output bit changes
xctrl clk rst_n level_low
+ level_high level_high level_high level_high level_high level_high level_fall level_fall
+ level_fall level_low level_low level_low level_low level_low level_low
+ level_high level_high level_high level_rise level_low level_low level_low
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0
+ cal en laden hold run dout5 dout4 dout3 dout2 dout1 dout0 valid vddd vss estero_ctrl_logic

* Output buffers and their loads
xben en_b en vddd vss sg13g2_buf_1
xcen en_b vss cparasitic c=5f
xbladen laden_b laden vddd vss sg13g2_buf_1
xcladen laden_b vss cparasitic c=5f
xbcal cal_b cal vddd vss sg13g2_buf_1
xccal cal_b vss cparasitic c=5f
xbvalid valid_b valid vddd vss sg13g2_buf_1
xcvalid valid_b vss cparasitic c=5f
xbdout5 dout5_b dout5 vddd vss sg13g2_buf_1
xcdout5 dout5_b vss cparasitic c=5f
xbdout4 dout4_b dout4 vddd vss sg13g2_buf_1
xcdout4 dout4_b vss cparasitic c=5f
xbdout3 dout3_b dout3 vddd vss sg13g2_buf_1
xcdout3 dout3_b vss cparasitic c=5f
xbdout2 dout2_b dout2 vddd vss sg13g2_buf_1
xcdout2 dout2_b vss cparasitic c=5f
xbdout1 dout1_b dout1 vddd vss sg13g2_buf_1
xcdout1 dout1_b vss cparasitic c=5f
xbdout0 dout0_b dout0 vddd vss sg13g2_buf_1
xcdout0 dout0_b vss cparasitic c=5f

.tran 100p {tstop}

* Check the reset state
.meas tran en_reset find v(en_b) at={trelease-2n}
.meas tran valid_reset find v(valid_b) at={trelease-2n}

* Count the start sequence in clocks
.meas tran t_en when v(en_b)={vddd/2} rise=1
.meas tran t_laden when v(laden_b)={vddd/2} rise=1
.meas tran t_cal when v(cal_b)={vddd/2} rise=1
.meas tran t_cal_end when v(cal_b)={vddd/2} fall=1
.meas tran t_valid when v(valid_b)={vddd/2} rise=1
.meas tran en_clocks param='floor((t_en-trelease)/tclk)+1'
.meas tran laden_clocks param='floor((t_laden-trelease)/tclk)+1'
.meas tran search_clocks param='floor((t_cal_end-t_cal)/tclk+0.5)'
.meas tran valid_clocks param='floor((t_valid-trelease)/tclk)+1'

* Read three codes after VALID, 3 ns after the second, fourth and sixth edge
.meas tran c1_0 find v(dout0_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran c1_1 find v(dout1_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran c1_2 find v(dout2_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran c1_3 find v(dout3_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran c1_4 find v(dout4_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran c1_5 find v(dout5_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran code1 param='(c1_0>vddd/2)*1+(c1_1>vddd/2)*2+(c1_2>vddd/2)*4+(c1_3>vddd/2)*8+(c1_4>vddd/2)*16+(c1_5>vddd/2)*32'
.meas tran c2_0 find v(dout0_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran c2_1 find v(dout1_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran c2_2 find v(dout2_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran c2_3 find v(dout3_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran c2_4 find v(dout4_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran c2_5 find v(dout5_b) at={first_edge+(cold+3)*tclk+3n}
.meas tran code2 param='(c2_0>vddd/2)*1+(c2_1>vddd/2)*2+(c2_2>vddd/2)*4+(c2_3>vddd/2)*8+(c2_4>vddd/2)*16+(c2_5>vddd/2)*32'
.meas tran c3_0 find v(dout0_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran c3_1 find v(dout1_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran c3_2 find v(dout2_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran c3_3 find v(dout3_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran c3_4 find v(dout4_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran c3_5 find v(dout5_b) at={first_edge+(cold+5)*tclk+3n}
.meas tran code3 param='(c3_0>vddd/2)*1+(c3_1>vddd/2)*2+(c3_2>vddd/2)*4+(c3_3>vddd/2)*8+(c3_4>vddd/2)*16+(c3_5>vddd/2)*32'

* Read two codes of the second set, 3 ns after the tenth and twelfth edge
.meas tran c4_0 find v(dout0_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran c4_1 find v(dout1_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran c4_2 find v(dout2_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran c4_3 find v(dout3_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran c4_4 find v(dout4_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran c4_5 find v(dout5_b) at={first_edge+(cold+9)*tclk+3n}
.meas tran code4 param='(c4_0>vddd/2)*1+(c4_1>vddd/2)*2+(c4_2>vddd/2)*4+(c4_3>vddd/2)*8+(c4_4>vddd/2)*16+(c4_5>vddd/2)*32'
.meas tran c5_0 find v(dout0_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran c5_1 find v(dout1_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran c5_2 find v(dout2_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran c5_3 find v(dout3_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran c5_4 find v(dout4_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran c5_5 find v(dout5_b) at={first_edge+(cold+11)*tclk+3n}
.meas tran code5 param='(c5_0>vddd/2)*1+(c5_1>vddd/2)*2+(c5_2>vddd/2)*4+(c5_3>vddd/2)*8+(c5_4>vddd/2)*16+(c5_5>vddd/2)*32'

* Check VALID at the first and last reads
.meas tran valid_first find v(valid_b) at={first_edge+(cold+1)*tclk+3n}
.meas tran valid_last find v(valid_b) at={first_edge+(cold+11)*tclk+3n}

* Count a wrong code, a read without VALID and a first VALID on any other edge as misses
.meas tran code_misses param='(code1!=37)+(code2!=37)+(code3!=37)+(code4!=26)+(code5!=26)+(valid_first<vddd/2)+(valid_last<vddd/2)+(valid_clocks!=cold)'
.meas tran reset_high param='(en_reset>0.1*vddd)+(valid_reset>0.1*vddd)'

.end
