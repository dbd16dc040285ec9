v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=AP}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=AN}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=BP}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=CAL}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=T2}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=SAMPLE_EN}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CALB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {CAL complement for 10 um of PMOS tie gates} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=CALB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=CAL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {CAL complement} 230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=SAMPLE_ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {sampling-enable NAND} 430 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=SAMPLE_ENB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=CALB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {sampling-enable NAND} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=SAMPLE_ENB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=MID}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {sampling-enable NAND} 830 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=MID}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=CALB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {sampling-enable NAND} 1030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=SAMPLE_EN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=SAMPLE_ENB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {drives the EN gates of both boosters, 10 um} 1230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=SAMPLE_EN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=SAMPLE_ENB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {drives the EN gates of both boosters} 1430 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=AP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l34 lab=AN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=CAL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {shorts the A plates for the whole of CAL} 30 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MSAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=AP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l38 lab=AN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l39 lab=CALB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VDD}
T {PMOS half, carries most of it at 0.7 V} 230 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=BP}
C {devices/lab_pin.sym} 420 230 0 0 {name=l42 lab=BN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l43 lab=CAL}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
T {same as the A pair} 430 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=BP}
C {devices/lab_pin.sym} 620 230 0 0 {name=l46 lab=BN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l47 lab=CALB}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=VDD}
T {same as the A pair} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MTAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=AP}
C {devices/lab_pin.sym} 820 230 0 0 {name=l50 lab=T2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l51 lab=CAL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=VSS}
T {common mode from T2, closed for all of CAL, so small} 830 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MTAPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l53 lab=AP}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l54 lab=T2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l55 lab=CALB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 lab=VDD}
T {PMOS half of the T2 tie} 1030 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MTAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=AN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l58 lab=T2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l59 lab=CAL}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSS}
T {common mode from T2, closed for all of CAL, so small} 1230 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MTANP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=AN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l62 lab=T2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l63 lab=CALB}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=VDD}
T {PMOS half of the T2 tie} 1430 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=BP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l66 lab=T2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=CAL}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {common mode from T2, closed for all of CAL, so small} 30 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MTBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 lab=BP}
C {devices/lab_pin.sym} 220 430 0 0 {name=l70 lab=T2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=CALB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 lab=VDD}
T {PMOS half of the T2 tie} 230 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=BN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l74 lab=T2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l75 lab=CAL}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
T {common mode from T2, closed for all of CAL, so small} 430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MTBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l77 lab=BN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l78 lab=T2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l79 lab=CALB}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 lab=VDD}
T {PMOS half of the T2 tie} 630 390 0 0 0.15 0.15 {}
