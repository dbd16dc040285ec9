v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=LO8}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=LO7}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=LO6}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=LO5}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=LO4}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=LO3}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=LO2}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=LO1}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=HI15}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=HI14}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=HI13}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=HI12}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=HI11}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=HI10}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=HI9}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=UP}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=DN}
C {devices/ipin.sym} -600 -40 0 0 {name=p19 lab=OFF}
C {devices/ipin.sym} -600 -20 0 0 {name=p20 lab=PHD}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=CAL}
C {devices/ipin.sym} -600 10 0 0 {name=p25 lab=EN}
C {devices/iopin.sym} -600 20 0 0 {name=p22 lab=VREFC}
C {devices/iopin.sym} -600 40 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -600 60 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=CALB}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {static, minimum} 30 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=CALB}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=CAL}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {static, minimum} 30 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -270 0 0 {name=l9 lab=GB}
C {devices/lab_pin.sym} 170 -330 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l11 lab=PHD}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l12 lab=VDD}
T {drive-enable NAND} 180 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l13 lab=GB}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=CALB}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDD}
T {drive-enable NAND} 330 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=MNG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l17 lab=GB}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l19 lab=PHD}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l20 lab=VSS}
T {PHD next to the output, fast GB fall} 180 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l23 lab=CALB}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l24 lab=VSS}
T {drive-enable NAND} 330 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=MPG3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -270 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 470 -330 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l27 lab=GB}
C {devices/lab_pin.sym} 470 -300 0 0 {name=l28 lab=VDD}
T {G fans out to nine NAND drivers} 480 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -150 0 0 {name=MNG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l29 lab=G}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l31 lab=GB}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l32 lab=VSS}
T {G fans out to nine NAND drivers} 480 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=CWG model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l33 lab=G}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l34 lab=VSS}
T {enable route along 18 drivers} 620 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 -300 0 0 {name=CWGB model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l35 lab=GB}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l36 lab=VSS}
T {enable route along 18 drivers} 770 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA_LO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l37 lab=XA_LO1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l38 lab=VREFC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l39 lab=LO1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l40 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPB_LO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 0 {name=l41 lab=B_LO1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l42 lab=XA_LO1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l43 lab=GB}
C {devices/lab_pin.sym} 20 150 0 0 {name=l44 lab=VDD}
T {series pull-up} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA_LO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=B_LO1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l47 lab=LO1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=VSS}
T {track state hold} 30 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNB_LO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49 lab=B_LO1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 450 0 0 {name=l51 lab=GB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l52 lab=VSS}
T {track state hold} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CU_LO1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l53 lab=TOP}
C {devices/lab_pin.sym} 0 680 0 0 {name=l54 lab=B_LO1}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 20 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPA_LO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 30 0 0 {name=l55 lab=XA_LO2}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l56 lab=VREFC}
C {devices/lab_pin.sym} 230 0 0 0 {name=l57 lab=LO2}
C {devices/lab_pin.sym} 270 0 0 0 {name=l58 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=MPB_LO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 180 0 0 {name=l59 lab=B_LO2}
C {devices/lab_pin.sym} 270 120 0 0 {name=l60 lab=XA_LO2}
C {devices/lab_pin.sym} 230 150 0 0 {name=l61 lab=GB}
C {devices/lab_pin.sym} 270 150 0 0 {name=l62 lab=VDD}
T {series pull-up} 280 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MNA_LO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l63 lab=B_LO2}
C {devices/lab_pin.sym} 270 330 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 230 300 0 0 {name=l65 lab=LO2}
C {devices/lab_pin.sym} 270 300 0 0 {name=l66 lab=VSS}
T {track state hold} 280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=MNB_LO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 420 0 0 {name=l67 lab=B_LO2}
C {devices/lab_pin.sym} 270 480 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 230 450 0 0 {name=l69 lab=GB}
C {devices/lab_pin.sym} 270 450 0 0 {name=l70 lab=VSS}
T {track state hold} 280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 250 650 0 0 {name=CU_LO2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 620 0 0 {name=l71 lab=TOP}
C {devices/lab_pin.sym} 250 680 0 0 {name=l72 lab=B_LO2}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPA_LO3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l73 lab=XA_LO3}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l74 lab=VREFC}
C {devices/lab_pin.sym} 480 0 0 0 {name=l75 lab=LO3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l76 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MPB_LO3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 180 0 0 {name=l77 lab=B_LO3}
C {devices/lab_pin.sym} 520 120 0 0 {name=l78 lab=XA_LO3}
C {devices/lab_pin.sym} 480 150 0 0 {name=l79 lab=GB}
C {devices/lab_pin.sym} 520 150 0 0 {name=l80 lab=VDD}
T {series pull-up} 530 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNA_LO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l81 lab=B_LO3}
C {devices/lab_pin.sym} 520 330 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l83 lab=LO3}
C {devices/lab_pin.sym} 520 300 0 0 {name=l84 lab=VSS}
T {track state hold} 530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MNB_LO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 0 {name=l85 lab=B_LO3}
C {devices/lab_pin.sym} 520 480 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 480 450 0 0 {name=l87 lab=GB}
C {devices/lab_pin.sym} 520 450 0 0 {name=l88 lab=VSS}
T {track state hold} 530 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 650 0 0 {name=CU_LO3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 620 0 0 {name=l89 lab=TOP}
C {devices/lab_pin.sym} 500 680 0 0 {name=l90 lab=B_LO3}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPA_LO4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 0 {name=l91 lab=XA_LO4}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l92 lab=VREFC}
C {devices/lab_pin.sym} 730 0 0 0 {name=l93 lab=LO4}
C {devices/lab_pin.sym} 770 0 0 0 {name=l94 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=MPB_LO4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 180 0 0 {name=l95 lab=B_LO4}
C {devices/lab_pin.sym} 770 120 0 0 {name=l96 lab=XA_LO4}
C {devices/lab_pin.sym} 730 150 0 0 {name=l97 lab=GB}
C {devices/lab_pin.sym} 770 150 0 0 {name=l98 lab=VDD}
T {series pull-up} 780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MNA_LO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l99 lab=B_LO4}
C {devices/lab_pin.sym} 770 330 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 730 300 0 0 {name=l101 lab=LO4}
C {devices/lab_pin.sym} 770 300 0 0 {name=l102 lab=VSS}
T {track state hold} 780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MNB_LO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 420 0 0 {name=l103 lab=B_LO4}
C {devices/lab_pin.sym} 770 480 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 730 450 0 0 {name=l105 lab=GB}
C {devices/lab_pin.sym} 770 450 0 0 {name=l106 lab=VSS}
T {track state hold} 780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 650 0 0 {name=CU_LO4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 620 0 0 {name=l107 lab=TOP}
C {devices/lab_pin.sym} 750 680 0 0 {name=l108 lab=B_LO4}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPA_LO5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l109 lab=XA_LO5}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l110 lab=VREFC}
C {devices/lab_pin.sym} 980 0 0 0 {name=l111 lab=LO5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l112 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 1030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPB_LO5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l113 lab=B_LO5}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l114 lab=XA_LO5}
C {devices/lab_pin.sym} 980 150 0 0 {name=l115 lab=GB}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l116 lab=VDD}
T {series pull-up} 1030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNA_LO5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l117 lab=B_LO5}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 980 300 0 0 {name=l119 lab=LO5}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l120 lab=VSS}
T {track state hold} 1030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MNB_LO5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l121 lab=B_LO5}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 980 450 0 0 {name=l123 lab=GB}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l124 lab=VSS}
T {track state hold} 1030 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 650 0 0 {name=CU_LO5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l125 lab=TOP}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l126 lab=B_LO5}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 1020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPA_LO6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l127 lab=XA_LO6}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l128 lab=VREFC}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l129 lab=LO6}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l130 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 1280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 150 0 0 {name=MPB_LO6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 180 0 0 {name=l131 lab=B_LO6}
C {devices/lab_pin.sym} 1270 120 0 0 {name=l132 lab=XA_LO6}
C {devices/lab_pin.sym} 1230 150 0 0 {name=l133 lab=GB}
C {devices/lab_pin.sym} 1270 150 0 0 {name=l134 lab=VDD}
T {series pull-up} 1280 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=MNA_LO6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l135 lab=B_LO6}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l137 lab=LO6}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l138 lab=VSS}
T {track state hold} 1280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 450 0 0 {name=MNB_LO6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 420 0 0 {name=l139 lab=B_LO6}
C {devices/lab_pin.sym} 1270 480 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1230 450 0 0 {name=l141 lab=GB}
C {devices/lab_pin.sym} 1270 450 0 0 {name=l142 lab=VSS}
T {track state hold} 1280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1250 650 0 0 {name=CU_LO6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 620 0 0 {name=l143 lab=TOP}
C {devices/lab_pin.sym} 1250 680 0 0 {name=l144 lab=B_LO6}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 1270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPA_LO7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l145 lab=XA_LO7}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l146 lab=VREFC}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l147 lab=LO7}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l148 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 1530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MPB_LO7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l149 lab=B_LO7}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l150 lab=XA_LO7}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l151 lab=GB}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l152 lab=VDD}
T {series pull-up} 1530 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNA_LO7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l153 lab=B_LO7}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l155 lab=LO7}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l156 lab=VSS}
T {track state hold} 1530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MNB_LO7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l157 lab=B_LO7}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l159 lab=GB}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l160 lab=VSS}
T {track state hold} 1530 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 650 0 0 {name=CU_LO7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l161 lab=TOP}
C {devices/lab_pin.sym} 1500 680 0 0 {name=l162 lab=B_LO7}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 1520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPA_LO8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l163 lab=XA_LO8}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l164 lab=VREFC}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l165 lab=LO8}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l166 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 1780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 150 0 0 {name=MPB_LO8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 180 0 0 {name=l167 lab=B_LO8}
C {devices/lab_pin.sym} 1770 120 0 0 {name=l168 lab=XA_LO8}
C {devices/lab_pin.sym} 1730 150 0 0 {name=l169 lab=GB}
C {devices/lab_pin.sym} 1770 150 0 0 {name=l170 lab=VDD}
T {series pull-up} 1780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=MNA_LO8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l171 lab=B_LO8}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l173 lab=LO8}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l174 lab=VSS}
T {track state hold} 1780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 450 0 0 {name=MNB_LO8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 420 0 0 {name=l175 lab=B_LO8}
C {devices/lab_pin.sym} 1770 480 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1730 450 0 0 {name=l177 lab=GB}
C {devices/lab_pin.sym} 1770 450 0 0 {name=l178 lab=VSS}
T {track state hold} 1780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1750 650 0 0 {name=CU_LO8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 620 0 0 {name=l179 lab=TOP}
C {devices/lab_pin.sym} 1750 680 0 0 {name=l180 lab=B_LO8}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 1770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPA_UP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l181 lab=XA_UP}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l182 lab=VREFC}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l183 lab=UP}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l184 lab=VDD}
T {series pull-up, 50 fF bottom plate in 0.2 ns} 2030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MPB_UP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l185 lab=B_UP}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l186 lab=XA_UP}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l187 lab=GB}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l188 lab=VDD}
T {series pull-up} 2030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNA_UP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l189 lab=B_UP}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l191 lab=UP}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l192 lab=VSS}
T {track state hold} 2030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MNB_UP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l193 lab=B_UP}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l195 lab=GB}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l196 lab=VSS}
T {track state hold} 2030 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 650 0 0 {name=CU_UP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l197 lab=TOP}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l198 lab=B_UP}
T {unit Cu, 50 fF: one step is VREFC/36 on the plate} 2020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MPA_HI9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l199 lab=B_HI9}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l200 lab=VH}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l201 lab=HI9}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l202 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 150 0 0 {name=MPB_HI9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 180 0 0 {name=l203 lab=B_HI9}
C {devices/lab_pin.sym} 2270 120 0 0 {name=l204 lab=VH}
C {devices/lab_pin.sym} 2230 150 0 0 {name=l205 lab=G}
C {devices/lab_pin.sym} 2270 150 0 0 {name=l206 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2280 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=MNA_HI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 270 0 0 {name=l207 lab=B_HI9}
C {devices/lab_pin.sym} 2270 330 0 0 {name=l208 lab=XN_HI9}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l209 lab=HI9}
C {devices/lab_pin.sym} 2270 300 0 0 {name=l210 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 2280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 450 0 0 {name=MNB_HI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 420 0 0 {name=l211 lab=XN_HI9}
C {devices/lab_pin.sym} 2270 480 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 2230 450 0 0 {name=l213 lab=G}
C {devices/lab_pin.sym} 2270 450 0 0 {name=l214 lab=VSS}
T {series pull-down} 2280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2250 650 0 0 {name=CU_HI9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 620 0 0 {name=l215 lab=TOP}
C {devices/lab_pin.sym} 2250 680 0 0 {name=l216 lab=B_HI9}
T {unit Cu, 50 fF} 2270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPA_HI10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l217 lab=B_HI10}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l218 lab=VH}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l219 lab=HI10}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l220 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=MPB_HI10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l221 lab=B_HI10}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l222 lab=VH}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l223 lab=G}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l224 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2530 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MNA_HI10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l225 lab=B_HI10}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l226 lab=XN_HI10}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l227 lab=HI10}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l228 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 2530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 450 0 0 {name=MNB_HI10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 420 0 0 {name=l229 lab=XN_HI10}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l231 lab=G}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l232 lab=VSS}
T {series pull-down} 2530 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 650 0 0 {name=CU_HI10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 620 0 0 {name=l233 lab=TOP}
C {devices/lab_pin.sym} 2500 680 0 0 {name=l234 lab=B_HI10}
T {unit Cu, 50 fF} 2520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=MPA_HI11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 30 0 0 {name=l235 lab=B_HI11}
C {devices/lab_pin.sym} 2770 -30 0 0 {name=l236 lab=VH}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l237 lab=HI11}
C {devices/lab_pin.sym} 2770 0 0 0 {name=l238 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 150 0 0 {name=MPB_HI11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 180 0 0 {name=l239 lab=B_HI11}
C {devices/lab_pin.sym} 2770 120 0 0 {name=l240 lab=VH}
C {devices/lab_pin.sym} 2730 150 0 0 {name=l241 lab=G}
C {devices/lab_pin.sym} 2770 150 0 0 {name=l242 lab=VDD}
T {track state hold at VREFC, through the sleep header} 2780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 300 0 0 {name=MNA_HI11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 270 0 0 {name=l243 lab=B_HI11}
C {devices/lab_pin.sym} 2770 330 0 0 {name=l244 lab=XN_HI11}
C {devices/lab_pin.sym} 2730 300 0 0 {name=l245 lab=HI11}
C {devices/lab_pin.sym} 2770 300 0 0 {name=l246 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 2780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 450 0 0 {name=MNB_HI11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 420 0 0 {name=l247 lab=XN_HI11}
C {devices/lab_pin.sym} 2770 480 0 0 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 2730 450 0 0 {name=l249 lab=G}
C {devices/lab_pin.sym} 2770 450 0 0 {name=l250 lab=VSS}
T {series pull-down} 2780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2750 650 0 0 {name=CU_HI11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 620 0 0 {name=l251 lab=TOP}
C {devices/lab_pin.sym} 2750 680 0 0 {name=l252 lab=B_HI11}
T {unit Cu, 50 fF} 2770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPA_HI12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l253 lab=B_HI12}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l254 lab=VH}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l255 lab=HI12}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l256 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 150 0 0 {name=MPB_HI12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l257 lab=B_HI12}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l258 lab=VH}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l259 lab=G}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l260 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNA_HI12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l261 lab=B_HI12}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l262 lab=XN_HI12}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l263 lab=HI12}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l264 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 3030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=MNB_HI12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l265 lab=XN_HI12}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l267 lab=G}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l268 lab=VSS}
T {series pull-down} 3030 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 650 0 0 {name=CU_HI12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 620 0 0 {name=l269 lab=TOP}
C {devices/lab_pin.sym} 3000 680 0 0 {name=l270 lab=B_HI12}
T {unit Cu, 50 fF} 3020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 0 0 0 {name=MPA_HI13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 30 0 0 {name=l271 lab=B_HI13}
C {devices/lab_pin.sym} 3270 -30 0 0 {name=l272 lab=VH}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l273 lab=HI13}
C {devices/lab_pin.sym} 3270 0 0 0 {name=l274 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 150 0 0 {name=MPB_HI13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 180 0 0 {name=l275 lab=B_HI13}
C {devices/lab_pin.sym} 3270 120 0 0 {name=l276 lab=VH}
C {devices/lab_pin.sym} 3230 150 0 0 {name=l277 lab=G}
C {devices/lab_pin.sym} 3270 150 0 0 {name=l278 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3280 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 300 0 0 {name=MNA_HI13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 270 0 0 {name=l279 lab=B_HI13}
C {devices/lab_pin.sym} 3270 330 0 0 {name=l280 lab=XN_HI13}
C {devices/lab_pin.sym} 3230 300 0 0 {name=l281 lab=HI13}
C {devices/lab_pin.sym} 3270 300 0 0 {name=l282 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 3280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 450 0 0 {name=MNB_HI13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 420 0 0 {name=l283 lab=XN_HI13}
C {devices/lab_pin.sym} 3270 480 0 0 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 3230 450 0 0 {name=l285 lab=G}
C {devices/lab_pin.sym} 3270 450 0 0 {name=l286 lab=VSS}
T {series pull-down} 3280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3250 650 0 0 {name=CU_HI13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3250 620 0 0 {name=l287 lab=TOP}
C {devices/lab_pin.sym} 3250 680 0 0 {name=l288 lab=B_HI13}
T {unit Cu, 50 fF} 3270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPA_HI14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l289 lab=B_HI14}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l290 lab=VH}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l291 lab=HI14}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l292 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3530 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 150 0 0 {name=MPB_HI14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 180 0 0 {name=l293 lab=B_HI14}
C {devices/lab_pin.sym} 3520 120 0 0 {name=l294 lab=VH}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l295 lab=G}
C {devices/lab_pin.sym} 3520 150 0 0 {name=l296 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3530 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MNA_HI14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l297 lab=B_HI14}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l298 lab=XN_HI14}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l299 lab=HI14}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l300 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 3530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 450 0 0 {name=MNB_HI14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 420 0 0 {name=l301 lab=XN_HI14}
C {devices/lab_pin.sym} 3520 480 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l303 lab=G}
C {devices/lab_pin.sym} 3520 450 0 0 {name=l304 lab=VSS}
T {series pull-down} 3530 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 650 0 0 {name=CU_HI14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 620 0 0 {name=l305 lab=TOP}
C {devices/lab_pin.sym} 3500 680 0 0 {name=l306 lab=B_HI14}
T {unit Cu, 50 fF} 3520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 0 0 0 {name=MPA_HI15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 30 0 0 {name=l307 lab=B_HI15}
C {devices/lab_pin.sym} 3770 -30 0 0 {name=l308 lab=VH}
C {devices/lab_pin.sym} 3730 0 0 0 {name=l309 lab=HI15}
C {devices/lab_pin.sym} 3770 0 0 0 {name=l310 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 150 0 0 {name=MPB_HI15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 180 0 0 {name=l311 lab=B_HI15}
C {devices/lab_pin.sym} 3770 120 0 0 {name=l312 lab=VH}
C {devices/lab_pin.sym} 3730 150 0 0 {name=l313 lab=G}
C {devices/lab_pin.sym} 3770 150 0 0 {name=l314 lab=VDD}
T {track state hold at VREFC, through the sleep header} 3780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 300 0 0 {name=MNA_HI15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 270 0 0 {name=l315 lab=B_HI15}
C {devices/lab_pin.sym} 3770 330 0 0 {name=l316 lab=XN_HI15}
C {devices/lab_pin.sym} 3730 300 0 0 {name=l317 lab=HI15}
C {devices/lab_pin.sym} 3770 300 0 0 {name=l318 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 3780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 450 0 0 {name=MNB_HI15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 420 0 0 {name=l319 lab=XN_HI15}
C {devices/lab_pin.sym} 3770 480 0 0 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 3730 450 0 0 {name=l321 lab=G}
C {devices/lab_pin.sym} 3770 450 0 0 {name=l322 lab=VSS}
T {series pull-down} 3780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3750 650 0 0 {name=CU_HI15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 620 0 0 {name=l323 lab=TOP}
C {devices/lab_pin.sym} 3750 680 0 0 {name=l324 lab=B_HI15}
T {unit Cu, 50 fF} 3770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPA_DN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l325 lab=B_DN}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l326 lab=VH}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l327 lab=DN}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l328 lab=VDD}
T {track state hold at VREFC, through the sleep header} 4030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 150 0 0 {name=MPB_DN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 180 0 0 {name=l329 lab=B_DN}
C {devices/lab_pin.sym} 4020 120 0 0 {name=l330 lab=VH}
C {devices/lab_pin.sym} 3980 150 0 0 {name=l331 lab=G}
C {devices/lab_pin.sym} 4020 150 0 0 {name=l332 lab=VDD}
T {track state hold at VREFC, through the sleep header} 4030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MNA_DN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 270 0 0 {name=l333 lab=B_DN}
C {devices/lab_pin.sym} 4020 330 0 0 {name=l334 lab=XN_DN}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l335 lab=DN}
C {devices/lab_pin.sym} 4020 300 0 0 {name=l336 lab=VSS}
T {series pull-down, 50 fF in 0.2 ns} 4030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 450 0 0 {name=MNB_DN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 420 0 0 {name=l337 lab=XN_DN}
C {devices/lab_pin.sym} 4020 480 0 0 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 3980 450 0 0 {name=l339 lab=G}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l340 lab=VSS}
T {series pull-down} 4030 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4000 650 0 0 {name=CU_DN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 620 0 0 {name=l341 lab=TOP}
C {devices/lab_pin.sym} 4000 680 0 0 {name=l342 lab=B_DN}
T {unit Cu, 50 fF} 4020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 0 0 0 {name=MPA_OFF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4270 30 0 0 {name=l343 lab=B_OFF}
C {devices/lab_pin.sym} 4270 -30 0 0 {name=l344 lab=VH}
C {devices/lab_pin.sym} 4230 0 0 0 {name=l345 lab=OFF}
C {devices/lab_pin.sym} 4270 0 0 0 {name=l346 lab=VDD}
T {track state hold at VREFC, through the sleep header} 4280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 150 0 0 {name=MPB_OFF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4270 180 0 0 {name=l347 lab=B_OFF}
C {devices/lab_pin.sym} 4270 120 0 0 {name=l348 lab=VH}
C {devices/lab_pin.sym} 4230 150 0 0 {name=l349 lab=G}
C {devices/lab_pin.sym} 4270 150 0 0 {name=l350 lab=VDD}
T {track state hold at VREFC, through the sleep header} 4280 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 300 0 0 {name=MNA_OFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4270 270 0 0 {name=l351 lab=B_OFF}
C {devices/lab_pin.sym} 4270 330 0 0 {name=l352 lab=XN_OFF}
C {devices/lab_pin.sym} 4230 300 0 0 {name=l353 lab=OFF}
C {devices/lab_pin.sym} 4270 300 0 0 {name=l354 lab=VSS}
T {half load, half size} 4280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 450 0 0 {name=MNB_OFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4270 420 0 0 {name=l355 lab=XN_OFF}
C {devices/lab_pin.sym} 4270 480 0 0 {name=l356 lab=VSS}
C {devices/lab_pin.sym} 4230 450 0 0 {name=l357 lab=G}
C {devices/lab_pin.sym} 4270 450 0 0 {name=l358 lab=VSS}
T {half load, half size} 4280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4250 650 0 0 {name=CH model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4250 620 0 0 {name=l359 lab=TOP}
C {devices/lab_pin.sym} 4250 680 0 0 {name=l360 lab=B_OFF}
T {half unit, 25 fF} 4270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4500 650 0 0 {name=CATT model=cap_cmim w=23.6u l=23.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 620 0 0 {name=l361 lab=TOP}
C {devices/lab_pin.sym} 4500 680 0 0 {name=l362 lab=VSS}
T {840 fF: brings the plate to 36 Cu with the 80 fF of gates, junctions and wire} 4520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5250 650 0 0 {name=CWT model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 5250 620 0 0 {name=l369 lab=TOP}
C {devices/lab_pin.sym} 5250 680 0 0 {name=l370 lab=VSS}
T {top-plate route across 19 units} 5270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -300 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -270 0 0 {name=l371 lab=ENBC}
C {devices/lab_pin.sym} 5480 -300 0 0 {name=l372 lab=EN}
C {devices/lab_pin.sym} 5520 -330 0 0 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 5520 -300 0 0 {name=l374 lab=VDD}
T {sleep inverter} 5530 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -150 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -180 0 0 {name=l375 lab=ENBC}
C {devices/lab_pin.sym} 5480 -150 0 0 {name=l376 lab=EN}
C {devices/lab_pin.sym} 5520 -120 0 0 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 5520 -150 0 0 {name=l378 lab=VSS}
T {sleep inverter} 5530 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MPH l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 30 0 0 {name=l379 lab=VH}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l380 lab=ENBC}
C {devices/lab_pin.sym} 5520 -30 0 0 {name=l381 lab=VREFC}
C {devices/lab_pin.sym} 5520 0 0 0 {name=l382 lab=VDD}
T {64/0.13 um sleep header of the step-down units, shared by nine: 70 ohm, so their bottom plates stay at VREFC in track and at PHD; gate 0.4 V above VREFC in sleep} 5530 -10 0 0 0.15 0.15 {}
