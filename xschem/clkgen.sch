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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=NCK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input NAND} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l5 lab=NCK}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 130 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 170 0 0 0 {name=l8 lab=VDD}
T {input NAND} 180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l9 lab=NCK}
C {devices/lab_pin.sym} 20 180 0 0 {name=l10 lab=MID1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
T {stacked pair, fast PHS fall} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l13 lab=MID1}
C {devices/lab_pin.sym} 170 180 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 130 150 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 170 150 0 0 {name=l16 lab=VSS}
T {stacked pair} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=PHS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 lab=NCK}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
T {PHS drives two boosters and the front ends} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l21 lab=PHS}
C {devices/lab_pin.sym} 320 180 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l23 lab=NCK}
C {devices/lab_pin.sym} 320 150 0 0 {name=l24 lab=VSS}
T {PHS fall sets the aperture} 330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 470 0 0 0 {name=l28 lab=VDD}
T {static enable, minimum size} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 470 180 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 430 150 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 470 150 0 0 {name=l32 lab=VSS}
T {static enable, minimum size} 480 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 lab=MID2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=CLK}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
T {series NOR pull-up} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 0 {name=l37 lab=E}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l38 lab=MID2}
C {devices/lab_pin.sym} 730 0 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 770 0 0 0 {name=l40 lab=VDD}
T {series NOR pull-up} 780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l41 lab=E}
C {devices/lab_pin.sym} 620 180 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 620 150 0 0 {name=l44 lab=VSS}
T {fast strobe reset at CLK rise} 630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 0 {name=l45 lab=E}
C {devices/lab_pin.sym} 770 180 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 730 150 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 770 150 0 0 {name=l48 lab=VSS}
T {holds the strobes low in sleep} 780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=D1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=E}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {PHC waits for the coarse input tie} 30 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MND1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l53 lab=D1}
C {devices/lab_pin.sym} 20 580 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -20 550 0 0 {name=l55 lab=E}
C {devices/lab_pin.sym} 20 550 0 0 {name=l56 lab=VSS}
T {PHC waits for the coarse input tie} 30 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MPD2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 430 0 0 {name=l57 lab=D2}
C {devices/lab_pin.sym} 170 370 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 130 400 0 0 {name=l59 lab=D1}
C {devices/lab_pin.sym} 170 400 0 0 {name=l60 lab=VDD}
T {PHC waits for the coarse input tie} 180 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 550 0 0 {name=MND2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 520 0 0 {name=l61 lab=D2}
C {devices/lab_pin.sym} 170 580 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 130 550 0 0 {name=l63 lab=D1}
C {devices/lab_pin.sym} 170 550 0 0 {name=l64 lab=VSS}
T {PHC waits for the coarse input tie} 180 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPD3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l65 lab=D3}
C {devices/lab_pin.sym} 320 370 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l67 lab=D2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l68 lab=VDD}
T {PHC waits for the coarse input tie} 330 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MND3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 0 {name=l69 lab=D3}
C {devices/lab_pin.sym} 320 580 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 280 550 0 0 {name=l71 lab=D2}
C {devices/lab_pin.sym} 320 550 0 0 {name=l72 lab=VSS}
T {PHC waits for the coarse input tie} 330 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 400 0 0 {name=MPD4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 430 0 0 {name=l73 lab=D4}
C {devices/lab_pin.sym} 470 370 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 430 400 0 0 {name=l75 lab=D3}
C {devices/lab_pin.sym} 470 400 0 0 {name=l76 lab=VDD}
T {PHC waits for the coarse input tie} 480 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 550 0 0 {name=MND4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 520 0 0 {name=l77 lab=D4}
C {devices/lab_pin.sym} 470 580 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 430 550 0 0 {name=l79 lab=D3}
C {devices/lab_pin.sym} 470 550 0 0 {name=l80 lab=VSS}
T {PHC waits for the coarse input tie} 480 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPD5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l81 lab=D5}
C {devices/lab_pin.sym} 620 370 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l83 lab=D4}
C {devices/lab_pin.sym} 620 400 0 0 {name=l84 lab=VDD}
T {PHC waits for the coarse input tie} 630 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MND5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l85 lab=D5}
C {devices/lab_pin.sym} 620 580 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 580 550 0 0 {name=l87 lab=D4}
C {devices/lab_pin.sym} 620 550 0 0 {name=l88 lab=VSS}
T {PHC waits for the coarse input tie} 630 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MPD6 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 430 0 0 {name=l89 lab=D6}
C {devices/lab_pin.sym} 770 370 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 730 400 0 0 {name=l91 lab=D5}
C {devices/lab_pin.sym} 770 400 0 0 {name=l92 lab=VDD}
T {PHC waits for the coarse input tie} 780 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=MND6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 520 0 0 {name=l93 lab=D6}
C {devices/lab_pin.sym} 770 580 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 730 550 0 0 {name=l95 lab=D5}
C {devices/lab_pin.sym} 770 550 0 0 {name=l96 lab=VSS}
T {PHC waits for the coarse input tie} 780 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPD7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l97 lab=D7}
C {devices/lab_pin.sym} 920 370 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l99 lab=D6}
C {devices/lab_pin.sym} 920 400 0 0 {name=l100 lab=VDD}
T {long L sets the stage delay} 930 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MND7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 0 {name=l101 lab=D7}
C {devices/lab_pin.sym} 920 580 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 880 550 0 0 {name=l103 lab=D6}
C {devices/lab_pin.sym} 920 550 0 0 {name=l104 lab=VSS}
T {long L sets the stage delay} 930 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 400 0 0 {name=MPD8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 430 0 0 {name=l105 lab=D8}
C {devices/lab_pin.sym} 1070 370 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1030 400 0 0 {name=l107 lab=D7}
C {devices/lab_pin.sym} 1070 400 0 0 {name=l108 lab=VDD}
T {long L sets the stage delay} 1080 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 550 0 0 {name=MND8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 520 0 0 {name=l109 lab=D8}
C {devices/lab_pin.sym} 1070 580 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1030 550 0 0 {name=l111 lab=D7}
C {devices/lab_pin.sym} 1070 550 0 0 {name=l112 lab=VSS}
T {long L sets the stage delay} 1080 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPD9 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l113 lab=D9}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l115 lab=D8}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l116 lab=VDD}
T {long L sets the stage delay} 1230 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MND9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l117 lab=D9}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l119 lab=D8}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l120 lab=VSS}
T {long L sets the stage delay} 1230 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 400 0 0 {name=MPD10 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l121 lab=D10}
C {devices/lab_pin.sym} 1370 370 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l123 lab=D9}
C {devices/lab_pin.sym} 1370 400 0 0 {name=l124 lab=VDD}
T {long L sets the stage delay} 1380 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 550 0 0 {name=MND10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 520 0 0 {name=l125 lab=D10}
C {devices/lab_pin.sym} 1370 580 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1330 550 0 0 {name=l127 lab=D9}
C {devices/lab_pin.sym} 1370 550 0 0 {name=l128 lab=VSS}
T {long L sets the stage delay} 1380 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPD11 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l129 lab=D11}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l131 lab=D10}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l132 lab=VDD}
T {long L sets the stage delay} 1530 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 550 0 0 {name=MND11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l133 lab=D11}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l135 lab=D10}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l136 lab=VSS}
T {long L sets the stage delay} 1530 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 400 0 0 {name=MPD12 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 430 0 0 {name=l137 lab=D12}
C {devices/lab_pin.sym} 1670 370 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l139 lab=D11}
C {devices/lab_pin.sym} 1670 400 0 0 {name=l140 lab=VDD}
T {long L sets the stage delay} 1680 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 550 0 0 {name=MND12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 520 0 0 {name=l141 lab=D12}
C {devices/lab_pin.sym} 1670 580 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l143 lab=D11}
C {devices/lab_pin.sym} 1670 550 0 0 {name=l144 lab=VSS}
T {long L sets the stage delay} 1680 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPD13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l145 lab=D13}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l147 lab=D12}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l148 lab=VDD}
T {long L sets the stage delay} 1830 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=MND13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l149 lab=D13}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l151 lab=D12}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l152 lab=VSS}
T {long L sets the stage delay} 1830 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=MPD14 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 430 0 0 {name=l153 lab=D14}
C {devices/lab_pin.sym} 1970 370 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l155 lab=D13}
C {devices/lab_pin.sym} 1970 400 0 0 {name=l156 lab=VDD}
T {long L sets the stage delay} 1980 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 550 0 0 {name=MND14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 520 0 0 {name=l157 lab=D14}
C {devices/lab_pin.sym} 1970 580 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1930 550 0 0 {name=l159 lab=D13}
C {devices/lab_pin.sym} 1970 550 0 0 {name=l160 lab=VSS}
T {long L sets the stage delay} 1980 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPD15 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l161 lab=D15}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l163 lab=D14}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l164 lab=VDD}
T {long L sets the stage delay} 2130 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=MND15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l165 lab=D15}
C {devices/lab_pin.sym} 2120 580 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l167 lab=D14}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l168 lab=VSS}
T {long L sets the stage delay} 2130 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=MPD16 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 430 0 0 {name=l169 lab=D16}
C {devices/lab_pin.sym} 2270 370 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l171 lab=D15}
C {devices/lab_pin.sym} 2270 400 0 0 {name=l172 lab=VDD}
T {long L sets the stage delay} 2280 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 550 0 0 {name=MND16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 520 0 0 {name=l173 lab=D16}
C {devices/lab_pin.sym} 2270 580 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 2230 550 0 0 {name=l175 lab=D15}
C {devices/lab_pin.sym} 2270 550 0 0 {name=l176 lab=VSS}
T {long L sets the stage delay} 2280 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPD17 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l177 lab=D17}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l179 lab=D16}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l180 lab=VDD}
T {long L sets the stage delay} 2430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=MND17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l181 lab=D17}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l183 lab=D16}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l184 lab=VSS}
T {long L sets the stage delay} 2430 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 400 0 0 {name=MPD18 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 430 0 0 {name=l185 lab=D18}
C {devices/lab_pin.sym} 2570 370 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 2530 400 0 0 {name=l187 lab=D17}
C {devices/lab_pin.sym} 2570 400 0 0 {name=l188 lab=VDD}
T {long L sets the stage delay} 2580 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 550 0 0 {name=MND18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 520 0 0 {name=l189 lab=D18}
C {devices/lab_pin.sym} 2570 580 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 2530 550 0 0 {name=l191 lab=D17}
C {devices/lab_pin.sym} 2570 550 0 0 {name=l192 lab=VSS}
T {long L sets the stage delay} 2580 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MPD19 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l193 lab=D19}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l195 lab=D18}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l196 lab=VDD}
T {long L sets the stage delay} 2730 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 550 0 0 {name=MND19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 520 0 0 {name=l197 lab=D19}
C {devices/lab_pin.sym} 2720 580 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2680 550 0 0 {name=l199 lab=D18}
C {devices/lab_pin.sym} 2720 550 0 0 {name=l200 lab=VSS}
T {long L sets the stage delay} 2730 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 400 0 0 {name=MPD20 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 430 0 0 {name=l201 lab=D20}
C {devices/lab_pin.sym} 2870 370 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 2830 400 0 0 {name=l203 lab=D19}
C {devices/lab_pin.sym} 2870 400 0 0 {name=l204 lab=VDD}
T {long L sets the stage delay} 2880 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 550 0 0 {name=MND20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 520 0 0 {name=l205 lab=D20}
C {devices/lab_pin.sym} 2870 580 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2830 550 0 0 {name=l207 lab=D19}
C {devices/lab_pin.sym} 2870 550 0 0 {name=l208 lab=VSS}
T {long L sets the stage delay} 2880 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPD21 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l209 lab=D21}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l211 lab=D20}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l212 lab=VDD}
T {long L sets the stage delay} 3030 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 550 0 0 {name=MND21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l213 lab=D21}
C {devices/lab_pin.sym} 3020 580 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l215 lab=D20}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l216 lab=VSS}
T {long L sets the stage delay} 3030 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 400 0 0 {name=MPD22 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 430 0 0 {name=l217 lab=D22}
C {devices/lab_pin.sym} 3170 370 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 3130 400 0 0 {name=l219 lab=D21}
C {devices/lab_pin.sym} 3170 400 0 0 {name=l220 lab=VDD}
T {long L sets the stage delay} 3180 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 550 0 0 {name=MND22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 520 0 0 {name=l221 lab=D22}
C {devices/lab_pin.sym} 3170 580 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 3130 550 0 0 {name=l223 lab=D21}
C {devices/lab_pin.sym} 3170 550 0 0 {name=l224 lab=VSS}
T {long L sets the stage delay} 3180 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=MPD23 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l225 lab=D23}
C {devices/lab_pin.sym} 3320 370 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l227 lab=D22}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l228 lab=VDD}
T {long L sets the stage delay} 3330 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 550 0 0 {name=MND23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 520 0 0 {name=l229 lab=D23}
C {devices/lab_pin.sym} 3320 580 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 3280 550 0 0 {name=l231 lab=D22}
C {devices/lab_pin.sym} 3320 550 0 0 {name=l232 lab=VSS}
T {long L sets the stage delay} 3330 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 400 0 0 {name=MPD24 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 430 0 0 {name=l233 lab=D24}
C {devices/lab_pin.sym} 3470 370 0 0 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 3430 400 0 0 {name=l235 lab=D23}
C {devices/lab_pin.sym} 3470 400 0 0 {name=l236 lab=VDD}
T {long L sets the stage delay} 3480 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 550 0 0 {name=MND24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 520 0 0 {name=l237 lab=D24}
C {devices/lab_pin.sym} 3470 580 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 3430 550 0 0 {name=l239 lab=D23}
C {devices/lab_pin.sym} 3470 550 0 0 {name=l240 lab=VSS}
T {long L sets the stage delay} 3480 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPAPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l241 lab=NBPHC}
C {devices/lab_pin.sym} 20 770 0 0 {name=l242 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l243 lab=E}
C {devices/lab_pin.sym} 20 800 0 0 {name=l244 lab=VDD}
T {strobe NAND, drives the 24 um driver} 30 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 800 0 0 {name=MPBPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 830 0 0 {name=l245 lab=NBPHC}
C {devices/lab_pin.sym} 170 770 0 0 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 130 800 0 0 {name=l247 lab=D6}
C {devices/lab_pin.sym} 170 800 0 0 {name=l248 lab=VDD}
T {strobe NAND} 180 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MNAPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l249 lab=NBPHC}
C {devices/lab_pin.sym} 20 980 0 0 {name=l250 lab=XAPHC}
C {devices/lab_pin.sym} -20 950 0 0 {name=l251 lab=E}
C {devices/lab_pin.sym} 20 950 0 0 {name=l252 lab=VSS}
T {E next to the output for a fast reset} 30 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 950 0 0 {name=MNBPHC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 920 0 0 {name=l253 lab=XAPHC}
C {devices/lab_pin.sym} 170 980 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 130 950 0 0 {name=l255 lab=D6}
C {devices/lab_pin.sym} 170 950 0 0 {name=l256 lab=VSS}
T {strobe NAND} 180 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPOPHC l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l257 lab=PHC}
C {devices/lab_pin.sym} 320 770 0 0 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l259 lab=NBPHC}
C {devices/lab_pin.sym} 320 800 0 0 {name=l260 lab=VDD}
T {strobe driver, 15 comparators on PHC} 330 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=MNOPHC l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 0 {name=l261 lab=PHC}
C {devices/lab_pin.sym} 320 980 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 280 950 0 0 {name=l263 lab=NBPHC}
C {devices/lab_pin.sym} 320 950 0 0 {name=l264 lab=VSS}
T {strobe driver} 330 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPAPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l265 lab=NBPHD}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l266 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l267 lab=E}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l268 lab=VDD}
T {strobe NAND, drives the 24 um driver} 30 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1200 0 0 {name=MPBPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1230 0 0 {name=l269 lab=NBPHD}
C {devices/lab_pin.sym} 170 1170 0 0 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 130 1200 0 0 {name=l271 lab=D12}
C {devices/lab_pin.sym} 170 1200 0 0 {name=l272 lab=VDD}
T {strobe NAND} 180 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MNAPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l273 lab=NBPHD}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l274 lab=XAPHD}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l275 lab=E}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l276 lab=VSS}
T {E next to the output for a fast reset} 30 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1350 0 0 {name=MNBPHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1320 0 0 {name=l277 lab=XAPHD}
C {devices/lab_pin.sym} 170 1380 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 130 1350 0 0 {name=l279 lab=D12}
C {devices/lab_pin.sym} 170 1350 0 0 {name=l280 lab=VSS}
T {strobe NAND} 180 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPOPHD l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l281 lab=PHD}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l283 lab=NBPHD}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l284 lab=VDD}
T {strobe driver, 15 comparators on PHC} 330 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MNOPHD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l285 lab=PHD}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l287 lab=NBPHD}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l288 lab=VSS}
T {strobe driver} 330 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPAPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l289 lab=NBPHF}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l290 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l291 lab=E}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l292 lab=VDD}
T {strobe NAND, drives the 24 um driver} 30 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1600 0 0 {name=MPBPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1630 0 0 {name=l293 lab=NBPHF}
C {devices/lab_pin.sym} 170 1570 0 0 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 130 1600 0 0 {name=l295 lab=D24}
C {devices/lab_pin.sym} 170 1600 0 0 {name=l296 lab=VDD}
T {strobe NAND} 180 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MNAPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l297 lab=NBPHF}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l298 lab=XAPHF}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l299 lab=E}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l300 lab=VSS}
T {E next to the output for a fast reset} 30 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1750 0 0 {name=MNBPHF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1720 0 0 {name=l301 lab=XAPHF}
C {devices/lab_pin.sym} 170 1780 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 130 1750 0 0 {name=l303 lab=D24}
C {devices/lab_pin.sym} 170 1750 0 0 {name=l304 lab=VSS}
T {strobe NAND} 180 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPOPHF l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l305 lab=PHF}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l307 lab=NBPHF}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l308 lab=VDD}
T {strobe driver, 15 comparators on PHC} 330 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1750 0 0 {name=MNOPHF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l309 lab=PHF}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l311 lab=NBPHF}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l312 lab=VSS}
T {strobe driver} 330 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l313 lab=PHC}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l314 lab=VSS}
T {PHC route to 15 comparators} 1020 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1150 800 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1150 770 0 0 {name=l315 lab=PHD}
C {devices/lab_pin.sym} 1150 830 0 0 {name=l316 lab=VSS}
T {PHD route to 15 latches and 4 CDACs} 1170 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l317 lab=PHF}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l318 lab=VSS}
T {PHF route to 7 fine slices} 1320 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 800 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1450 770 0 0 {name=l319 lab=PHS}
C {devices/lab_pin.sym} 1450 830 0 0 {name=l320 lab=VSS}
T {PHS route to the boosters} 1470 790 0 0 0.15 0.15 {}
