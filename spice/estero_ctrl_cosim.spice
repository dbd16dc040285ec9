* Controller co-simulation wrapper

.subckt estero_ctrl_cosim CLK RST_N SLEEP
+ COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 COARSE6 COARSE7 COARSE8
+ COARSE9 COARSE10 COARSE11 COARSE12 COARSE13 COARSE14 COARSE15 FINE1
+ FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 TRIM1_3 TRIM1_2
+ TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_3 TRIM3_2
+ TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_3 TRIM5_2
+ TRIM5_1 TRIM5_0 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_3 TRIM7_2
+ TRIM7_1 TRIM7_0 CAL EN LADEN HOLD RUN DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDD VSS

* Set every bridge and model delay to 10 ps. The XSPICE default of 1 ns each would put
* 3 ns between a CLK edge and the outputs, which the real logic does not have. The
* 50 ps output edge only feeds the kit buffer that follows each output.
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/estero_ctrl.vvp"] delay=10p

* Inputs in module order, vectors MSB first
ain [
+ %vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP VSS) %vd(COARSE15 VSS)
+ %vd(COARSE14 VSS) %vd(COARSE13 VSS) %vd(COARSE12 VSS) %vd(COARSE11 VSS)
+ %vd(COARSE10 VSS) %vd(COARSE9 VSS) %vd(COARSE8 VSS) %vd(COARSE7 VSS)
+ %vd(COARSE6 VSS) %vd(COARSE5 VSS) %vd(COARSE4 VSS) %vd(COARSE3 VSS)
+ %vd(COARSE2 VSS) %vd(COARSE1 VSS) %vd(FINE7 VSS) %vd(FINE6 VSS)
+ %vd(FINE5 VSS) %vd(FINE4 VSS) %vd(FINE3 VSS) %vd(FINE2 VSS)
+ %vd(FINE1 VSS)
+ ] [
+ d_CLK d_RST_N d_SLEEP d_COARSE15 d_COARSE14 d_COARSE13
+ d_COARSE12 d_COARSE11 d_COARSE10 d_COARSE9 d_COARSE8 d_COARSE7
+ d_COARSE6 d_COARSE5 d_COARSE4 d_COARSE3 d_COARSE2 d_COARSE1
+ d_FINE7 d_FINE6 d_FINE5 d_FINE4 d_FINE3 d_FINE2
+ d_FINE1
+ ] ctrl_in

* Controller RTL
artl [
+ d_CLK d_RST_N d_SLEEP d_COARSE15 d_COARSE14 d_COARSE13
+ d_COARSE12 d_COARSE11 d_COARSE10 d_COARSE9 d_COARSE8 d_COARSE7
+ d_COARSE6 d_COARSE5 d_COARSE4 d_COARSE3 d_COARSE2 d_COARSE1
+ d_FINE7 d_FINE6 d_FINE5 d_FINE4 d_FINE3 d_FINE2
+ d_FINE1
+ ] [
+ d_TRIM1_3 d_TRIM1_2 d_TRIM1_1 d_TRIM1_0 d_TRIM2_3 d_TRIM2_2
+ d_TRIM2_1 d_TRIM2_0 d_TRIM3_3 d_TRIM3_2 d_TRIM3_1 d_TRIM3_0
+ d_TRIM4_3 d_TRIM4_2 d_TRIM4_1 d_TRIM4_0 d_TRIM5_3 d_TRIM5_2
+ d_TRIM5_1 d_TRIM5_0 d_TRIM6_3 d_TRIM6_2 d_TRIM6_1 d_TRIM6_0
+ d_TRIM7_3 d_TRIM7_2 d_TRIM7_1 d_TRIM7_0 d_CAL d_EN
+ d_LADEN d_HOLD d_RUN d_DOUT5 d_DOUT4 d_DOUT3 d_DOUT2
+ d_DOUT1 d_DOUT0 d_VALID
+ ] ctrl_rtl

* Outputs in module order
aout [
+ d_TRIM1_3 d_TRIM1_2 d_TRIM1_1 d_TRIM1_0 d_TRIM2_3 d_TRIM2_2
+ d_TRIM2_1 d_TRIM2_0 d_TRIM3_3 d_TRIM3_2 d_TRIM3_1 d_TRIM3_0
+ d_TRIM4_3 d_TRIM4_2 d_TRIM4_1 d_TRIM4_0 d_TRIM5_3 d_TRIM5_2
+ d_TRIM5_1 d_TRIM5_0 d_TRIM6_3 d_TRIM6_2 d_TRIM6_1 d_TRIM6_0
+ d_TRIM7_3 d_TRIM7_2 d_TRIM7_1 d_TRIM7_0 d_CAL d_EN
+ d_LADEN d_HOLD d_RUN d_DOUT5 d_DOUT4 d_DOUT3 d_DOUT2
+ d_DOUT1 d_DOUT0 d_VALID
+ ] [
+ %vd(TRIM1_3 VSS) %vd(TRIM1_2 VSS) %vd(TRIM1_1 VSS) %vd(TRIM1_0 VSS)
+ %vd(TRIM2_3 VSS) %vd(TRIM2_2 VSS) %vd(TRIM2_1 VSS) %vd(TRIM2_0 VSS)
+ %vd(TRIM3_3 VSS) %vd(TRIM3_2 VSS) %vd(TRIM3_1 VSS) %vd(TRIM3_0 VSS)
+ %vd(TRIM4_3 VSS) %vd(TRIM4_2 VSS) %vd(TRIM4_1 VSS) %vd(TRIM4_0 VSS)
+ %vd(TRIM5_3 VSS) %vd(TRIM5_2 VSS) %vd(TRIM5_1 VSS) %vd(TRIM5_0 VSS)
+ %vd(TRIM6_3 VSS) %vd(TRIM6_2 VSS) %vd(TRIM6_1 VSS) %vd(TRIM6_0 VSS)
+ %vd(TRIM7_3 VSS) %vd(TRIM7_2 VSS) %vd(TRIM7_1 VSS) %vd(TRIM7_0 VSS)
+ %vd(CAL VSS) %vd(EN VSS) %vd(LADEN VSS) %vd(HOLD VSS) %vd(RUN VSS)
+ %vd(DOUT5 VSS) %vd(DOUT4 VSS) %vd(DOUT3 VSS) %vd(DOUT2 VSS)
+ %vd(DOUT1 VSS) %vd(DOUT0 VSS) %vd(VALID VSS)
+ ] ctrl_out

* Levels follow .param vddd. VDDD carries no current here, because the logic's own
* supply current is not modelled.
.ends estero_ctrl_cosim
