v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse decision latch} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=PHD}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MG1PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {series pair, equal load on both comparator outputs} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MG1PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PHD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {series pair, equal load on both comparator outputs} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MG1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {series pair, equal load on both comparator outputs} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MG1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=PHD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {series pair, equal load on both comparator outputs} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MG2PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {series pair, equal load on both comparator outputs} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MG2PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=PHD}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {series pair, equal load on both comparator outputs} 1660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MG2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {series pair, equal load on both comparator outputs} 160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MG2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=PHD}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {series pair, equal load on both comparator outputs} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MS1PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l33 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 720 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {set-reset core, overridden by the gated NAND in under 100 ps} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MS1PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l37 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {set-reset core, overridden by the gated NAND in under 100 ps} 1060 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MS1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l42 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l43 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {set-reset core, overridden by the gated NAND in under 100 ps} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MS1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {set-reset core, overridden by the gated NAND in under 100 ps} 1660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MS2PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l49 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 120 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {set-reset core, overridden by the gated NAND in under 100 ps} 160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MS2PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l53 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 420 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {set-reset core, overridden by the gated NAND in under 100 ps} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MS2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l57 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 680 400 0 0 {name=l58 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 720 430 0 1 {name=l59 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 720 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {set-reset core, overridden by the gated NAND in under 100 ps} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MS2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l61 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {set-reset core, overridden by the gated NAND in under 100 ps} 1060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {drives unit driver inverter and controller buffer} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives unit driver inverter and controller buffer} 1660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MQBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l73 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 600 0 0 {name=l74 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 120 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {drives unit driver inverter and controller buffer} 160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MQBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l77 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 420 570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {drives unit driver inverter and controller buffer} 460 645 0 0 0.2 0.2 {}
