v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=SP}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=SN}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=RP1}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=RP2}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=RP3}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=RP4}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=RN1}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=RN2}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=RN3}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=RN4}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=PHC}
C {devices/opin.sym} -600 -180 0 0 {name=p12 lab=OUTP}
C {devices/opin.sym} -600 -160 0 0 {name=p13 lab=OUTN}
C {devices/iopin.sym} -600 -140 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -600 -120 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=XP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=SP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=XP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=SP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=XP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=SP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MIP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=XP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 930 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MIP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=XP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=RP1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MIP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=XP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=RP2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MIP7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=XP}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=RP3}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1830 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MIP8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=XP}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l31 lab=RP4}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 2130 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=XN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=SN}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 30 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 320 230 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l39 lab=SN}
C {devices/lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 330 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=XN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 lab=SN}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l45 lab=XN}
C {devices/lab_pin.sym} 920 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l47 lab=SN}
C {devices/lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
T {signal unit 0.5/0.5: four make the 1 um2 signal gate; W/L of 1 slows the first stage so the latch tail is on before FP and FN fall (ss)} 930 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MIN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l49 lab=XN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l51 lab=RN1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1230 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MIN6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l53 lab=XN}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l55 lab=RN2}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1530 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MIN7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l57 lab=XN}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l59 lab=RN3}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 1830 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MIN8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l61 lab=XN}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l63 lab=RN4}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l64 lab=VSS}
T {reference unit, same size as a signal unit (0.5/0.5)} 2130 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=FP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l66 lab=XP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=PHC}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {drain switch: sources stay at VSS, channels formed through reset} 30 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l69 lab=FN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l70 lab=XN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l71 lab=PHC}
C {devices/lab_pin.sym} 320 400 0 0 {name=l72 lab=VSS}
T {drain switch, matched to MSP} 330 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MDP l=0.5u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l73 lab=PHCD}
C {devices/lab_pin.sym} 620 430 0 0 {name=l74 lab=PHCD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l75 lab=SP}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
T {dummy of a third of the signal area, cancels the triode-to-saturation kick} 630 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MDN l=0.5u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l77 lab=PHCD}
C {devices/lab_pin.sym} 920 430 0 0 {name=l78 lab=PHCD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l79 lab=SN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
T {dummy, matched to MDP} 930 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l81 lab=FP}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l83 lab=PHC}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDD}
T {precharge first-stage output and drain switch junction} 1230 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l85 lab=FN}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l87 lab=PHC}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l88 lab=VDD}
T {precharge first-stage output and drain switch junction} 1530 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 20 680 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l91 lab=FP}
C {devices/lab_pin.sym} 20 650 0 0 {name=l92 lab=VSS}
T {0.4 um2: second-stage offset divided by the first-stage gain} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MHN l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 320 680 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 280 650 0 0 {name=l95 lab=FN}
C {devices/lab_pin.sym} 320 650 0 0 {name=l96 lab=VSS}
T {0.4 um2: second-stage offset divided by the first-stage gain} 330 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MLNP l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 620 680 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 580 650 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 620 650 0 0 {name=l100 lab=VSS}
T {0.32 um2 keeps the latch offset at the input near 4 mV} 630 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MLNN l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 0 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 920 680 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 880 650 0 0 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 920 650 0 0 {name=l104 lab=VSS}
T {0.32 um2 keeps the latch offset at the input near 4 mV} 930 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=MLPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l106 lab=TOP}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l108 lab=VDD}
T {0.3 um2 for matching, long L limits crowbar current} 1230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 650 0 0 {name=MLPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l110 lab=TOP}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l111 lab=OUTP}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l112 lab=VDD}
T {0.3 um2 for matching, long L limits crowbar current} 1530 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l113 lab=TOP}
C {devices/lab_pin.sym} 20 870 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l115 lab=PHCB}
C {devices/lab_pin.sym} 20 900 0 0 {name=l116 lab=VDD}
T {second-stage tail, off in reset} 30 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MCKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l117 lab=PHCB}
C {devices/lab_pin.sym} 320 930 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 280 900 0 0 {name=l119 lab=PHC}
C {devices/lab_pin.sym} 320 900 0 0 {name=l120 lab=VSS}
T {local strobe inverter for the tail alone} 330 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MCKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l121 lab=PHCB}
C {devices/lab_pin.sym} 620 870 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l123 lab=PHC}
C {devices/lab_pin.sym} 620 900 0 0 {name=l124 lab=VDD}
T {local strobe inverter for the tail alone, so the tail turns on early} 630 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l125 lab=PHCD}
C {devices/lab_pin.sym} 920 930 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 880 900 0 0 {name=l127 lab=PHC}
C {devices/lab_pin.sym} 920 900 0 0 {name=l128 lab=VSS}
T {separate inverter for the dummies, whose channels load it} 930 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l129 lab=PHCD}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l131 lab=PHC}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l132 lab=VDD}
T {separate inverter for the dummies} 1230 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MFP l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l135 lab=FP}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l136 lab=VSS}
T {20 fF holds FP apart from FN until the second stage has started} 30 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MFN l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l139 lab=FN}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l140 lab=VSS}
T {20 fF, matched to MFP} 330 1140 0 0 0.15 0.15 {}
