v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse comparator} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=SP}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=SN}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=RP1}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=RP2}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=RP3}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=RP4}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=RN1}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=RN2}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=RN3}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=RN4}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=PHC}
C {devices/opin.sym} -300 330 0 0 {name=p12 lab=OUTP}
C {devices/opin.sym} -300 360 0 0 {name=p13 lab=OUTN}
C {devices/iopin.sym} -300 390 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -300 420 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MIP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MIP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MIP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MIP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MIP7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIP8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1060 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l42 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MIN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l49 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 120 430 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MIN6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l53 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MIN7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l57 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l58 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 720 430 0 1 {name=l59 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MIN8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l61 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l63 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {unit gate, 4 units form the 1 um2 signal gate, same L keeps the gm ratio} 1060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=PHC}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {narrow tail stretches integration for first-stage gain} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l69 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 sig_type=std_logic lab=PHC}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {precharge first-stage output in 1 ns at ss} 1660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l73 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 80 600 0 0 {name=l74 sig_type=std_logic lab=PHC}
C {devices/lab_pin.sym} 120 570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {precharge first-stage output in 1 ns at ss} 160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.4 um2: second-stage offset divided by a first-stage gain near 2.5} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MHN l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l82 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 720 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {0.4 um2: second-stage offset divided by a first-stage gain near 2.5} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MLNP l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.32 um2 keeps latch offset at the input near 4 mV} 1060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MLNN l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l90 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {0.32 um2 keeps latch offset at the input near 4 mV} 1360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MLPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l93 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l95 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {0.3 um2 for matching, long L also limits crowbar current} 1660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MLPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l97 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 800 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 770 0 1 {name=l99 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 120 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {0.3 um2 for matching, long L also limits crowbar current} 160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l101 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=PHCB}
C {devices/lab_pin.sym} 420 770 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {second-stage tail, limits crowbar while first stage integrates} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l105 sig_type=std_logic lab=PHCB}
C {devices/lab_pin.sym} 680 800 0 0 {name=l106 sig_type=std_logic lab=PHC}
C {devices/lab_pin.sym} 720 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {local strobe inverter drives second-stage tail} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l109 sig_type=std_logic lab=PHCB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l110 sig_type=std_logic lab=PHC}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {local strobe inverter drives second-stage tail} 1060 845 0 0 0.2 0.2 {}
