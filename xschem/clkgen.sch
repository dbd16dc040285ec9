v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=PHS}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=PHC}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=PHD}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=PHF}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=NCK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input NAND} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=NCK}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {input NAND} 230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=NCK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=MID1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {stacked pair, fast PHS fall} 430 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=MID1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {stacked pair} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=PHS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=NCK}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {PHS drives two boosters and the front end} 830 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=PHS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=NCK}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {PHS fall sets the aperture} 1030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {static enable, minimum size} 1230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {static enable, minimum size} 1430 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l34 lab=MID2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=CLK}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {series NOR pull-up, E carries three strobe NANDs} 30 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=MID2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l38 lab=E}
C {devices/lab_pin.sym} 180 200 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VDD}
T {series NOR pull-up} 230 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=E}
C {devices/lab_pin.sym} 420 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
T {fast strobe reset at CLK rise} 430 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=E}
C {devices/lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {holds the strobes low in sleep} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 820 230 0 0 {name=l50 lab=D1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l51 lab=E}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=VDD}
T {minimum stage, PHC follows E by two gates} 830 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l53 lab=D1}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l55 lab=E}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
T {minimum stage, PHC follows E by two gates} 1030 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l58 lab=D2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l59 lab=D1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=VDD}
T {minimum stage, PHC follows E by two gates} 1230 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=D2}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l63 lab=D1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
T {minimum stage, PHC follows E by two gates} 1430 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l66 lab=D3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=D2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 30 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MND3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 lab=D3}
C {devices/lab_pin.sym} 220 430 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=D2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 230 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPD4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 0 {name=l74 lab=D4}
C {devices/lab_pin.sym} 380 400 0 0 {name=l75 lab=D3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MND4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l77 lab=D4}
C {devices/lab_pin.sym} 620 430 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l79 lab=D3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 630 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPD5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 820 430 0 0 {name=l82 lab=D5}
C {devices/lab_pin.sym} 780 400 0 0 {name=l83 lab=D4}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 830 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MND5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l85 lab=D5}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 0 {name=l87 lab=D4}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l88 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 1030 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPD6 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l90 lab=D6}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l91 lab=D5}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l92 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 1230 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MND6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l93 lab=D6}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l95 lab=D5}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l96 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 1430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l98 lab=D7}
C {devices/lab_pin.sym} -20 600 0 0 {name=l99 lab=D6}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 30 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MND7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l101 lab=D7}
C {devices/lab_pin.sym} 220 630 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l103 lab=D6}
C {devices/lab_pin.sym} 220 600 0 0 {name=l104 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 230 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPD8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 420 630 0 0 {name=l106 lab=D8}
C {devices/lab_pin.sym} 380 600 0 0 {name=l107 lab=D7}
C {devices/lab_pin.sym} 420 600 0 0 {name=l108 lab=VDD}
T {long L, coarse window of 1.4 ns at ss} 430 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l109 lab=D8}
C {devices/lab_pin.sym} 620 630 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l111 lab=D7}
C {devices/lab_pin.sym} 620 600 0 0 {name=l112 lab=VSS}
T {long L, coarse window of 1.4 ns at ss} 630 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPD9 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 0 {name=l114 lab=D9}
C {devices/lab_pin.sym} 780 600 0 0 {name=l115 lab=D8}
C {devices/lab_pin.sym} 820 600 0 0 {name=l116 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 830 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MND9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 lab=D9}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 0 {name=l119 lab=D8}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1030 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPD10 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l122 lab=D10}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l123 lab=D9}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l124 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 1230 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MND10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l125 lab=D10}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l127 lab=D9}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l128 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1430 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD11 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l130 lab=D11}
C {devices/lab_pin.sym} -20 800 0 0 {name=l131 lab=D10}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 30 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MND11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l133 lab=D11}
C {devices/lab_pin.sym} 220 830 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l135 lab=D10}
C {devices/lab_pin.sym} 220 800 0 0 {name=l136 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 230 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPD12 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 420 830 0 0 {name=l138 lab=D12}
C {devices/lab_pin.sym} 380 800 0 0 {name=l139 lab=D11}
C {devices/lab_pin.sym} 420 800 0 0 {name=l140 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 430 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MND12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l141 lab=D12}
C {devices/lab_pin.sym} 620 830 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l143 lab=D11}
C {devices/lab_pin.sym} 620 800 0 0 {name=l144 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 630 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPD13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l146 lab=D13}
C {devices/lab_pin.sym} 780 800 0 0 {name=l147 lab=D12}
C {devices/lab_pin.sym} 820 800 0 0 {name=l148 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 830 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MND13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l149 lab=D13}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 980 800 0 0 {name=l151 lab=D12}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1030 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPD14 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l154 lab=D14}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l155 lab=D13}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 1230 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MND14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l157 lab=D14}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l159 lab=D13}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l160 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1430 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD15 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l162 lab=D15}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l163 lab=D14}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 30 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MND15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l165 lab=D15}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l167 lab=D14}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l168 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 230 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPD16 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l170 lab=D16}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l171 lab=D15}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l172 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 430 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MND16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l173 lab=D16}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l175 lab=D15}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l176 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 630 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPD17 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l178 lab=D17}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l179 lab=D16}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l180 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 830 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MND17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l181 lab=D17}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l183 lab=D16}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l184 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1030 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPD18 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l186 lab=D18}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l187 lab=D17}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l188 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 1230 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MND18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l189 lab=D18}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l191 lab=D17}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l192 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 1430 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD19 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l194 lab=D19}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l195 lab=D18}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 30 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MND19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l197 lab=D19}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l199 lab=D18}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l200 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 230 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPD20 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l202 lab=D20}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l203 lab=D19}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l204 lab=VDD}
T {long L, CDAC settling of 2.2 ns at ss} 430 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MND20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l205 lab=D20}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l207 lab=D19}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l208 lab=VSS}
T {long L, CDAC settling of 2.2 ns at ss} 630 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPAPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l210 lab=NBPHC}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l211 lab=E}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l212 lab=VDD}
T {strobe NAND, drives the 24 um driver} 830 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPBPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l214 lab=NBPHC}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l215 lab=D2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l216 lab=VDD}
T {strobe NAND} 1030 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNAPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l217 lab=NBPHC}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l218 lab=XAPHC}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l219 lab=E}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l220 lab=VSS}
T {E next to the output for a fast reset} 1230 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNBPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l221 lab=XAPHC}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l223 lab=D2}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l224 lab=VSS}
T {strobe NAND} 1430 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPOPHC l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l226 lab=PHC}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l227 lab=NBPHC}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l228 lab=VDD}
T {strobe driver, 15 comparators on PHC} 30 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNOPHC l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l229 lab=PHC}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l231 lab=NBPHC}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l232 lab=VSS}
T {strobe driver} 230 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPAPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l234 lab=NBPHD}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l235 lab=E}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l236 lab=VDD}
T {strobe NAND, drives the 24 um driver} 430 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPBPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l238 lab=NBPHD}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l239 lab=D8}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l240 lab=VDD}
T {strobe NAND} 630 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNAPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l241 lab=NBPHD}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l242 lab=XAPHD}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l243 lab=E}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l244 lab=VSS}
T {E next to the output for a fast reset} 830 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNBPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l245 lab=XAPHD}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l247 lab=D8}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l248 lab=VSS}
T {strobe NAND} 1030 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPOPHD l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l250 lab=PHD}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l251 lab=NBPHD}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l252 lab=VDD}
T {strobe driver, 15 latches and 4 CDACs on PHD} 1230 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNOPHD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l253 lab=PHD}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l255 lab=NBPHD}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l256 lab=VSS}
T {strobe driver} 1430 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPAPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l258 lab=NBPHF}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l259 lab=E}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l260 lab=VDD}
T {strobe NAND, drives the 24 um driver} 30 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MPBPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l262 lab=NBPHF}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l263 lab=D20}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l264 lab=VDD}
T {strobe NAND} 230 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNAPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l265 lab=NBPHF}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l266 lab=XAPHF}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l267 lab=E}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l268 lab=VSS}
T {E next to the output for a fast reset} 430 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNBPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l269 lab=XAPHF}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l271 lab=D20}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l272 lab=VSS}
T {strobe NAND} 630 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPOPHF l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l274 lab=PHF}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l275 lab=NBPHF}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l276 lab=VDD}
T {strobe driver, 7 fine slices on PHF} 830 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNOPHF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l277 lab=PHF}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l279 lab=NBPHF}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l280 lab=VSS}
T {strobe driver} 1030 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l281 lab=PHC}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l282 lab=VSS}
T {PHC route to 15 comparators} 1230 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l283 lab=PHD}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l284 lab=VSS}
T {PHD route to 15 latches and 4 CDACs} 1430 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l285 lab=PHF}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l286 lab=VSS}
T {PHF route to 7 fine slices} 30 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l287 lab=PHS}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l288 lab=VSS}
T {PHS route to the boosters} 230 1790 0 0 0.15 0.15 {}
