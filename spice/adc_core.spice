* adc_core: estero-subrange analog core

.subckt adc_core VINP VINN CLK EN LADEN HOLD CAL RUN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0
+ COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 COARSE6 COARSE7 COARSE8 COARSE9 COARSE10 COARSE11 COARSE12 COARSE13 COARSE14 COARSE15
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 VDD VSS

* clock phases, held off until the controller starts converting
xclk CLK RUN PHS PHC PHD PHF VDD VSS clkgen

* references
xref VREFC VREFL EN HOLD VDD VSS refgen
xladder VREFL T0 T1 T2 T3 T4 LADEN VSS ladder

* sampling switches, one booster for each input pin
xbootp VINP AP BP CP GP PHS SAMPLE_EN VDD VSS bootswitch
xbootn VINN AN BN CN GN PHS SAMPLE_EN VDD VSS bootswitch

* CDACs; the N plates take the complementary decisions in mirrored order
* CDAC_a: UP on P and DN on N step; CDAC_b: DN on P and UP on N step; the half unit steps on all four
xcdacap AP COARSE8 COARSE7 COARSE6 COARSE5 COARSE4 COARSE3 COARSE2 COARSE1 COARSE15 COARSE14 COARSE13 COARSE12 COARSE11 COARSE10 COARSE9 VSS VSS VDD PHD CAL EN VREFC VDD VSS cdac
xcdacan AN QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VDD VDD PHD CAL EN VREFC VDD VSS cdac
xcdacbp BP COARSE8 COARSE7 COARSE6 COARSE5 COARSE4 COARSE3 COARSE2 COARSE1 COARSE15 COARSE14 COARSE13 COARSE12 COARSE11 COARSE10 COARSE9 VDD VDD VDD PHD CAL EN VREFC VDD VSS cdac
xcdacbn BN QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VSS VSS VDD PHD CAL EN VREFC VDD VSS cdac
xcal AP AN BP BN CAL EN T2 SAMPLE_EN VDD VSS calshort

* complement units: each switches when its CDAC unit does not, so VREFC carries the same charge
* at every code; their top plates sit at VSS
xcdacdap VSS QB8 QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB15 QB14 QB13 QB12 QB11 QB10 QB9 VSS VSS VDD PHD CAL EN VREFC VDD VSS cdac
xcdacdan VSS COARSE8 COARSE9 COARSE10 COARSE11 COARSE12 COARSE13 COARSE14 COARSE15 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 COARSE6 COARSE7 VDD VDD VDD PHD CAL EN VREFC VDD VSS cdac
xcdacdbp VSS QB8 QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB15 QB14 QB13 QB12 QB11 QB10 QB9 VDD VDD VDD PHD CAL EN VREFC VDD VSS cdac
xcdacdbn VSS COARSE8 COARSE9 COARSE10 COARSE11 COARSE12 COARSE13 COARSE14 COARSE15 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 COARSE6 COARSE7 VSS VSS VDD PHD CAL EN VREFC VDD VSS cdac

* VREFC reserve, one part at each CDAC's drivers
xrefcap1 VREFC VSS refcap
xrefcap2 VREFC VSS refcap
xrefcap3 VREFC VSS refcap
xrefcap4 VREFC VSS refcap

* stands in for the CDAC draw on VREFC while no conversion runs: a resistor before the clock
* phases start, and while calibrating two 1.9 pF MIM plates, one charged at each PHD edge
xrefload VREFC EN RUN CAL PHD VDD VSS refload

* coarse flash
xfront CP CN SP SN T2 PHS GP GN VDD VSS coarse_front
xcomp1 SP SN T3 T4 T4 T4 T0 T0 T0 T1 PHC CP1 CN1 VDD VSS comp_coarse
xcomp2 SP SN T3 T3 T4 T4 T0 T0 T1 T1 PHC CP2 CN2 VDD VSS comp_coarse
xcomp3 SP SN T3 T3 T3 T4 T0 T1 T1 T1 PHC CP3 CN3 VDD VSS comp_coarse
xcomp4 SP SN T3 T3 T3 T3 T1 T1 T1 T1 PHC CP4 CN4 VDD VSS comp_coarse
xcomp5 SP SN T2 T3 T3 T3 T1 T1 T1 T2 PHC CP5 CN5 VDD VSS comp_coarse
xcomp6 SP SN T2 T2 T3 T3 T1 T1 T2 T2 PHC CP6 CN6 VDD VSS comp_coarse
xcomp7 SP SN T2 T2 T2 T3 T1 T2 T2 T2 PHC CP7 CN7 VDD VSS comp_coarse
xcomp8 SP SN T2 T2 T2 T2 T2 T2 T2 T2 PHC CP8 CN8 VDD VSS comp_coarse
xcomp9 SP SN T1 T2 T2 T2 T2 T2 T2 T3 PHC CP9 CN9 VDD VSS comp_coarse
xcomp10 SP SN T1 T1 T2 T2 T2 T2 T3 T3 PHC CP10 CN10 VDD VSS comp_coarse
xcomp11 SP SN T1 T1 T1 T2 T2 T3 T3 T3 PHC CP11 CN11 VDD VSS comp_coarse
xcomp12 SP SN T1 T1 T1 T1 T3 T3 T3 T3 PHC CP12 CN12 VDD VSS comp_coarse
xcomp13 SP SN T0 T1 T1 T1 T3 T3 T3 T4 PHC CP13 CN13 VDD VSS comp_coarse
xcomp14 SP SN T0 T0 T1 T1 T3 T3 T4 T4 PHC CP14 CN14 VDD VSS comp_coarse
xcomp15 SP SN T0 T0 T0 T1 T3 T4 T4 T4 PHC CP15 CN15 VDD VSS comp_coarse
xlatch1 CP1 CN1 PHD COARSE1 QB1 VDD VSS coarse_latch
xlatch2 CP2 CN2 PHD COARSE2 QB2 VDD VSS coarse_latch
xlatch3 CP3 CN3 PHD COARSE3 QB3 VDD VSS coarse_latch
xlatch4 CP4 CN4 PHD COARSE4 QB4 VDD VSS coarse_latch
xlatch5 CP5 CN5 PHD COARSE5 QB5 VDD VSS coarse_latch
xlatch6 CP6 CN6 PHD COARSE6 QB6 VDD VSS coarse_latch
xlatch7 CP7 CN7 PHD COARSE7 QB7 VDD VSS coarse_latch
xlatch8 CP8 CN8 PHD COARSE8 QB8 VDD VSS coarse_latch
xlatch9 CP9 CN9 PHD COARSE9 QB9 VDD VSS coarse_latch
xlatch10 CP10 CN10 PHD COARSE10 QB10 VDD VSS coarse_latch
xlatch11 CP11 CN11 PHD COARSE11 QB11 VDD VSS coarse_latch
xlatch12 CP12 CN12 PHD COARSE12 QB12 VDD VSS coarse_latch
xlatch13 CP13 CN13 PHD COARSE13 QB13 VDD VSS coarse_latch
xlatch14 CP14 CN14 PHD COARSE14 QB14 VDD VSS coarse_latch
xlatch15 CP15 CN15 PHD COARSE15 QB15 VDD VSS coarse_latch

* fine slices; slice i has 8-i unit gates on CDAC_a and i on CDAC_b in each branch
xfine1 AP AP AP AP AP AP AP BP AN AN AN AN AN AN AN BN TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PHF FINE1 VDD VSS comp_fine
xfine2 AP AP AP AP AP AP BP BP AN AN AN AN AN AN BN BN TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 PHF FINE2 VDD VSS comp_fine
xfine5 AP AP AP BP BP BP BP BP AN AN AN BN BN BN BN BN TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 PHF FINE5 VDD VSS comp_fine
xfine6 AP AP BP BP BP BP BP BP AN AN BN BN BN BN BN BN TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 PHF FINE6 VDD VSS comp_fine
xfine7 AP BP BP BP BP BP BP BP AN BN BN BN BN BN BN BN TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 PHF FINE7 VDD VSS comp_fine
xfine34 AP AN BP BN TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 PHF FINE3 FINE4 VDD VSS fine_pair
.ends adc_core
