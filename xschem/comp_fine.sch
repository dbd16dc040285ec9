v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine comparator with trim} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=GP1}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=GP2}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=GP3}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=GP4}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=GP5}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=GP6}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=GP7}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=GP8}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=GN1}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=GN2}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=GN3}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=GN4}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=GN5}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=GN6}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=GN7}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=GN8}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=TRIM3}
C {devices/ipin.sym} -300 510 0 0 {name=p18 lab=TRIM2}
C {devices/ipin.sym} -300 540 0 0 {name=p19 lab=TRIM1}
C {devices/ipin.sym} -300 570 0 0 {name=p20 lab=TRIM0}
C {devices/ipin.sym} -300 600 0 0 {name=p21 lab=PHF}
C {devices/opin.sym} -300 630 0 0 {name=p22 lab=Q}
C {devices/iopin.sym} -300 660 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -300 690 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MIP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MIP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=GP3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MIP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=GP4}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MIP5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=GP5}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIP6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=GP6}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MIP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=GP7}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=GP8}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MIN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MIN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1060 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MIN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l42 sig_type=std_logic lab=GN3}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MIN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 sig_type=std_logic lab=GN4}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MIN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l49 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=GN5}
C {devices/lab_pin.sym} 120 430 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MIN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l53 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=GN6}
C {devices/lab_pin.sym} 420 430 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MIN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l57 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l58 sig_type=std_logic lab=GN7}
C {devices/lab_pin.sym} 720 430 0 1 {name=l59 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MIN8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l61 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 sig_type=std_logic lab=GN8}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l63 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {0.15 um2 unit gate stays near 1.5 fF, CDAC plate MOS share below 6 %} 1060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {narrow tail stretches integration for first-stage gain} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l69 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {precharge first-stage output in 1 ns at ss} 1660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l73 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 80 600 0 0 {name=l74 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 120 570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {precharge first-stage output in 1 ns at ss} 160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MHP l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l77 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.32 um2: second-stage offset divided by a first-stage gain near 2.5} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MHN l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l81 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l82 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 720 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {0.32 um2: second-stage offset divided by a first-stage gain near 2.5} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MLNP l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l85 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.32 um2 keeps latch offset at the input near 4 mV} 1060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MLNN l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l89 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l90 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {0.32 um2 keeps latch offset at the input near 4 mV} 1360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MLPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l93 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l95 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {0.3 um2 for matching, long L also limits crowbar current} 1660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MLPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l97 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 80 800 0 0 {name=l98 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 120 770 0 1 {name=l99 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 120 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {0.3 um2 for matching, long L also limits crowbar current} 160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l101 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=PHFB}
C {devices/lab_pin.sym} 420 770 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {second-stage tail, limits crowbar while first stage integrates} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l105 sig_type=std_logic lab=PHFB}
C {devices/lab_pin.sym} 680 800 0 0 {name=l106 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 720 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {local strobe inverter drives second-stage tail} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l109 sig_type=std_logic lab=PHFB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l110 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {local strobe inverter drives second-stage tail} 1060 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l113 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l114 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holds capacitor line against first-stage swing} 1360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MTP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l117 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l118 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {holds capacitor line against first-stage swing} 1660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MTDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 1 {name=l121 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l122 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same drive as the inverted line} 160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MTDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l125 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {same drive as the inverted line} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MCWN0 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l129 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l130 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l131 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 1 of the trim step} 760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MCNN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l133 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l134 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l135 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1060 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MCWP0 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l137 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l138 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l139 sig_type=std_logic lab=TRIMD0}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 1 of the trim step} 1360 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MCNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l141 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l142 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l143 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1660 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l145 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l146 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {holds capacitor line against first-stage swing} 160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l149 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {holds capacitor line against first-stage swing} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MTDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l153 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l154 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {same drive as the inverted line} 760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MTDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l157 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l158 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {same drive as the inverted line} 1060 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MCWN1 l=0.13u w=0.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l161 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l162 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l163 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 2 of the trim step} 1360 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MCNN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l165 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l166 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l167 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MCWP1 l=0.13u w=0.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l169 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l170 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l171 sig_type=std_logic lab=TRIMD1}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 2 of the trim step} 160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MCNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l173 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l175 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 460 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l177 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l178 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {holds capacitor line against first-stage swing} 760 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l181 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l182 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {holds capacitor line against first-stage swing} 1060 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MTDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l185 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l186 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {same drive as the inverted line} 1360 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MTDP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l189 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l190 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {same drive as the inverted line} 1660 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MCWN2 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l193 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l194 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l195 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 4 of the trim step} 160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MCNN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l197 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l198 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l199 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MCWP2 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l201 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l202 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l203 sig_type=std_logic lab=TRIMD2}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 4 of the trim step} 760 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MCNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l205 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l206 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l207 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1060 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l209 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l210 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {holds capacitor line against first-stage swing} 1360 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MTP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l213 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l214 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {holds capacitor line against first-stage swing} 1660 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=MTDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l217 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l218 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {same drive as the inverted line} 160 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MTDP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l221 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l222 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {same drive as the inverted line} 460 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MCWN3 l=0.13u w=1.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l225 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l226 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l227 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 8 of the trim step} 760 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MCNN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l229 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l230 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l231 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1060 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MCWP3 l=0.13u w=1.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l233 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l234 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l235 sig_type=std_logic lab=TRIMD3}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {width over the narrow one sets weight 8 of the trim step} 1360 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MCNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l237 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l238 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l239 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {minimum width, pairs with the wide capacitor} 1660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MSA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l241 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l242 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {set-reset latch gate, light load on the comparator} 160 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MSA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l245 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l246 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l247 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {set-reset latch gate, light load on the comparator} 460 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MSA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l249 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l250 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {set-reset latch gate, light load on the comparator} 760 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MSA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l253 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l254 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {set-reset latch gate, light load on the comparator} 1060 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MSB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l257 sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l258 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {set-reset latch gate, light load on the comparator} 1360 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MSB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l261 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l262 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l263 sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {set-reset latch gate, light load on the comparator} 1660 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=MSB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l265 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l266 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 120 2230 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {set-reset latch gate, light load on the comparator} 160 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MSB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l269 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l270 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {set-reset latch gate, light load on the comparator} 460 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l273 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l274 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {output drive for controller buffer} 760 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l277 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l278 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {output drive for controller buffer} 1060 2245 0 0 0.2 0.2 {}
