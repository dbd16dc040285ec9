* estero_adc: analog core, controller and its boundary cells

.subckt estero_adc VINP VINN CLK RST_N SLEEP DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDA VDDD VSS

* analog core on VDDA
xcore VINP VINN CLK EN_A LADEN_A HOLD_A CAL_A RUN_A
+ TRIM1_3_A TRIM1_2_A TRIM1_1_A TRIM1_0_A TRIM2_3_A TRIM2_2_A TRIM2_1_A TRIM2_0_A TRIM3_3_A TRIM3_2_A TRIM3_1_A TRIM3_0_A TRIM4_3_A TRIM4_2_A TRIM4_1_A TRIM4_0_A TRIM5_3_A TRIM5_2_A TRIM5_1_A TRIM5_0_A TRIM6_3_A TRIM6_2_A TRIM6_1_A TRIM6_0_A TRIM7_3_A TRIM7_2_A TRIM7_1_A TRIM7_0_A
+ COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 COARSE6 COARSE7 COARSE8 COARSE9 COARSE10 COARSE11 COARSE12 COARSE13 COARSE14 COARSE15
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 VDDA VSS adc_core

* controller on VDDD, every input and output through a kit buffer
xbclk CLK_D CLK VDDD VSS sg13g2_buf_1
xbrst RST_N_D RST_N VDDD VSS sg13g2_buf_1
xbsleep SLEEP_D SLEEP VDDD VSS sg13g2_buf_1
xbcoarse1 COARSE1_D COARSE1 VDDD VSS sg13g2_buf_1
xbcoarse2 COARSE2_D COARSE2 VDDD VSS sg13g2_buf_1
xbcoarse3 COARSE3_D COARSE3 VDDD VSS sg13g2_buf_1
xbcoarse4 COARSE4_D COARSE4 VDDD VSS sg13g2_buf_1
xbcoarse5 COARSE5_D COARSE5 VDDD VSS sg13g2_buf_1
xbcoarse6 COARSE6_D COARSE6 VDDD VSS sg13g2_buf_1
xbcoarse7 COARSE7_D COARSE7 VDDD VSS sg13g2_buf_1
xbcoarse8 COARSE8_D COARSE8 VDDD VSS sg13g2_buf_1
xbcoarse9 COARSE9_D COARSE9 VDDD VSS sg13g2_buf_1
xbcoarse10 COARSE10_D COARSE10 VDDD VSS sg13g2_buf_1
xbcoarse11 COARSE11_D COARSE11 VDDD VSS sg13g2_buf_1
xbcoarse12 COARSE12_D COARSE12 VDDD VSS sg13g2_buf_1
xbcoarse13 COARSE13_D COARSE13 VDDD VSS sg13g2_buf_1
xbcoarse14 COARSE14_D COARSE14 VDDD VSS sg13g2_buf_1
xbcoarse15 COARSE15_D COARSE15 VDDD VSS sg13g2_buf_1
xbfine1 FINE1_D FINE1 VDDD VSS sg13g2_buf_1
xbfine2 FINE2_D FINE2 VDDD VSS sg13g2_buf_1
xbfine3 FINE3_D FINE3 VDDD VSS sg13g2_buf_1
xbfine4 FINE4_D FINE4 VDDD VSS sg13g2_buf_1
xbfine5 FINE5_D FINE5 VDDD VSS sg13g2_buf_1
xbfine6 FINE6_D FINE6 VDDD VSS sg13g2_buf_1
xbfine7 FINE7_D FINE7 VDDD VSS sg13g2_buf_1
xbtrim1_3 TRIM1_3_A TRIM1_3_R VDDD VSS sg13g2_buf_1
xbtrim1_2 TRIM1_2_A TRIM1_2_R VDDD VSS sg13g2_buf_1
xbtrim1_1 TRIM1_1_A TRIM1_1_R VDDD VSS sg13g2_buf_1
xbtrim1_0 TRIM1_0_A TRIM1_0_R VDDD VSS sg13g2_buf_1
xbtrim2_3 TRIM2_3_A TRIM2_3_R VDDD VSS sg13g2_buf_1
xbtrim2_2 TRIM2_2_A TRIM2_2_R VDDD VSS sg13g2_buf_1
xbtrim2_1 TRIM2_1_A TRIM2_1_R VDDD VSS sg13g2_buf_1
xbtrim2_0 TRIM2_0_A TRIM2_0_R VDDD VSS sg13g2_buf_1
xbtrim3_3 TRIM3_3_A TRIM3_3_R VDDD VSS sg13g2_buf_1
xbtrim3_2 TRIM3_2_A TRIM3_2_R VDDD VSS sg13g2_buf_1
xbtrim3_1 TRIM3_1_A TRIM3_1_R VDDD VSS sg13g2_buf_1
xbtrim3_0 TRIM3_0_A TRIM3_0_R VDDD VSS sg13g2_buf_1
xbtrim4_3 TRIM4_3_A TRIM4_3_R VDDD VSS sg13g2_buf_1
xbtrim4_2 TRIM4_2_A TRIM4_2_R VDDD VSS sg13g2_buf_1
xbtrim4_1 TRIM4_1_A TRIM4_1_R VDDD VSS sg13g2_buf_1
xbtrim4_0 TRIM4_0_A TRIM4_0_R VDDD VSS sg13g2_buf_1
xbtrim5_3 TRIM5_3_A TRIM5_3_R VDDD VSS sg13g2_buf_1
xbtrim5_2 TRIM5_2_A TRIM5_2_R VDDD VSS sg13g2_buf_1
xbtrim5_1 TRIM5_1_A TRIM5_1_R VDDD VSS sg13g2_buf_1
xbtrim5_0 TRIM5_0_A TRIM5_0_R VDDD VSS sg13g2_buf_1
xbtrim6_3 TRIM6_3_A TRIM6_3_R VDDD VSS sg13g2_buf_1
xbtrim6_2 TRIM6_2_A TRIM6_2_R VDDD VSS sg13g2_buf_1
xbtrim6_1 TRIM6_1_A TRIM6_1_R VDDD VSS sg13g2_buf_1
xbtrim6_0 TRIM6_0_A TRIM6_0_R VDDD VSS sg13g2_buf_1
xbtrim7_3 TRIM7_3_A TRIM7_3_R VDDD VSS sg13g2_buf_1
xbtrim7_2 TRIM7_2_A TRIM7_2_R VDDD VSS sg13g2_buf_1
xbtrim7_1 TRIM7_1_A TRIM7_1_R VDDD VSS sg13g2_buf_1
xbtrim7_0 TRIM7_0_A TRIM7_0_R VDDD VSS sg13g2_buf_1
xbcal CAL_A CAL_R VDDD VSS sg13g2_buf_1
xben EN_A EN_R VDDD VSS sg13g2_buf_1
xbladen LADEN_A LADEN_R VDDD VSS sg13g2_buf_1
xbhold HOLD_A HOLD_R VDDD VSS sg13g2_buf_1
xbrun RUN_A RUN_R VDDD VSS sg13g2_buf_1
xbdout5 DOUT5 DOUT5_R VDDD VSS sg13g2_buf_1
xbdout4 DOUT4 DOUT4_R VDDD VSS sg13g2_buf_1
xbdout3 DOUT3 DOUT3_R VDDD VSS sg13g2_buf_1
xbdout2 DOUT2 DOUT2_R VDDD VSS sg13g2_buf_1
xbdout1 DOUT1 DOUT1_R VDDD VSS sg13g2_buf_1
xbdout0 DOUT0 DOUT0_R VDDD VSS sg13g2_buf_1
xbvalid VALID VALID_R VDDD VSS sg13g2_buf_1
xctrl CLK_D RST_N_D SLEEP_D COARSE1_D COARSE2_D COARSE3_D COARSE4_D COARSE5_D COARSE6_D COARSE7_D COARSE8_D COARSE9_D COARSE10_D COARSE11_D COARSE12_D COARSE13_D COARSE14_D COARSE15_D FINE1_D FINE2_D FINE3_D FINE4_D FINE5_D FINE6_D FINE7_D
+ TRIM1_3_R TRIM1_2_R TRIM1_1_R TRIM1_0_R TRIM2_3_R TRIM2_2_R TRIM2_1_R TRIM2_0_R TRIM3_3_R TRIM3_2_R TRIM3_1_R TRIM3_0_R TRIM4_3_R TRIM4_2_R TRIM4_1_R TRIM4_0_R TRIM5_3_R TRIM5_2_R TRIM5_1_R TRIM5_0_R TRIM6_3_R TRIM6_2_R TRIM6_1_R TRIM6_0_R TRIM7_3_R TRIM7_2_R TRIM7_1_R TRIM7_0_R CAL_R EN_R LADEN_R HOLD_R RUN_R DOUT5_R DOUT4_R DOUT3_R DOUT2_R DOUT1_R DOUT0_R VALID_R VDDD VSS estero_ctrl_logic
.ends estero_adc
