v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -800 -400 0 0 {name=p1 lab=VREFC}
C {devices/opin.sym} -800 -380 0 0 {name=p2 lab=VREFL}
C {devices/ipin.sym} -800 -360 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -800 -340 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -800 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -800 -300 0 0 {name=p6 lab=VSS}
T {Band-gap core} -700 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 30 0 0 {name=l1 lab=VA}
C {devices/lab_pin.sym} -620 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -580 0 0 0 {name=l4 lab=VDD}
T {4/2 um: mirror unit, 3 uA, VSD 0.24 V at ss} -570 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 30 0 0 {name=l5 lab=VB}
C {devices/lab_pin.sym} -360 0 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -320 0 0 0 {name=l8 lab=VDD}
T {mirror unit, matched to MP1} -310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 0 0 0 {name=MP3A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 30 0 0 {name=l9 lab=VBG}
C {devices/lab_pin.sym} -100 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -60 0 0 0 {name=l12 lab=VDD}
T {output unit 1 of 5} -50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=MP3B l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l13 lab=VBG}
C {devices/lab_pin.sym} 160 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 200 0 0 0 {name=l16 lab=VDD}
T {output unit 2 of 5} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MP3C l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 230 0 0 {name=l17 lab=VBG}
C {devices/lab_pin.sym} -620 200 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} -580 170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -580 200 0 0 {name=l20 lab=VDD}
T {output unit 3 of 5} -570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 200 0 0 {name=MP3D l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 230 0 0 {name=l21 lab=VBG}
C {devices/lab_pin.sym} -360 200 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} -320 170 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -320 200 0 0 {name=l24 lab=VDD}
T {output unit 4 of 5} -310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 200 0 0 {name=MP3E l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 230 0 0 {name=l25 lab=VBG}
C {devices/lab_pin.sym} -100 200 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} -60 170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -60 200 0 0 {name=l28 lab=VDD}
T {output unit 5 of 5} -50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 200 0 0 {name=MP4A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 0 {name=l29 lab=VBNC}
C {devices/lab_pin.sym} 160 200 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 200 170 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 200 200 0 0 {name=l32 lab=VDD}
T {bias unit 1 of 2} 210 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MP4B l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 430 0 0 {name=l33 lab=VBNC}
C {devices/lab_pin.sym} -620 400 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} -580 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -580 400 0 0 {name=l36 lab=VDD}
T {bias unit 2 of 2} -570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 400 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 430 0 0 {name=l37 lab=SENSE}
C {devices/lab_pin.sym} -360 400 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} -320 370 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -320 400 0 0 {name=l40 lab=VDD}
T {start-up sense, one unit} -310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -80 400 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -60 430 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -100 400 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -60 370 0 0 {name=l43 lab=VA}
T {4 um2: unit emitter} -50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 180 400 0 0 {name=Q2A model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 160 400 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 200 370 0 0 {name=l46 lab=VQ}
T {unit 1 of 8} 210 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -600 600 0 0 {name=Q2B model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -580 630 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -620 600 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -580 570 0 0 {name=l49 lab=VQ}
T {unit 2 of 8} -570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -340 600 0 0 {name=Q2C model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -320 630 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -360 600 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -320 570 0 0 {name=l52 lab=VQ}
T {unit 3 of 8} -310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -80 600 0 0 {name=Q2D model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -60 630 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} -100 600 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -60 570 0 0 {name=l55 lab=VQ}
T {unit 4 of 8} -50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 180 600 0 0 {name=Q2E model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 160 600 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 200 570 0 0 {name=l58 lab=VQ}
T {unit 5 of 8} 210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -600 800 0 0 {name=Q2F model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -580 830 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -620 800 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -580 770 0 0 {name=l61 lab=VQ}
T {unit 6 of 8} -570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -340 800 0 0 {name=Q2G model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -320 830 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -360 800 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -320 770 0 0 {name=l64 lab=VQ}
T {unit 7 of 8} -310 840 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -80 800 0 0 {name=Q2H model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -60 830 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -100 800 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -60 770 0 0 {name=l67 lab=VQ}
T {unit 8 of 8} -50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 800 0 0 {name=R1 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=2 m=1}
C {devices/lab_pin.sym} 180 770 0 0 {name=l68 lab=VB}
C {devices/lab_pin.sym} 180 830 0 0 {name=l69 lab=VQ}
T {VT ln8 over R1: 1.1 uA PTAT, least VBG spread over the corners} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 1000 0 0 {name=R2AT w=0.5u l=38.342u model=rppd body=VSS spiceprefix=X b=6 m=1}
C {devices/lab_pin.sym} -600 970 0 0 {name=l70 lab=VA}
C {devices/lab_pin.sym} -600 1030 0 0 {name=l71 lab=TA}
T {upper part of R2, CTAT current} -570 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 1000 0 0 {name=R2AB w=0.5u l=38.296u model=rppd body=VSS spiceprefix=X b=12 m=1}
C {devices/lab_pin.sym} -340 970 0 0 {name=l72 lab=TA}
C {devices/lab_pin.sym} -340 1030 0 0 {name=l73 lab=VSS}
T {tap at 0.65 VEB keeps the pair in saturation at ss} -310 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 1000 0 0 {name=R2BT w=0.5u l=38.342u model=rppd body=VSS spiceprefix=X b=6 m=1}
C {devices/lab_pin.sym} -80 970 0 0 {name=l74 lab=VB}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l75 lab=TB}
T {matched to R2AT} -50 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 1000 0 0 {name=R2BB w=0.5u l=38.296u model=rppd body=VSS spiceprefix=X b=12 m=1}
C {devices/lab_pin.sym} 180 970 0 0 {name=l76 lab=TB}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l77 lab=VSS}
T {matched to R2AB} 210 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 1200 0 0 {name=R3 w=0.5u l=28.145u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} -600 1170 0 0 {name=l78 lab=VBG}
C {devices/lab_pin.sym} -600 1230 0 0 {name=l79 lab=VSS}
T {59 kohm: 0.90 V from five units, 45 ns with the hold node} -570 1240 0 0 0.2 0.2 {}
T {Core amplifier and bias} -700 1550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1610 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1580 0 0 {name=l80 lab=DL}
C {devices/lab_pin.sym} -620 1610 0 0 {name=l81 lab=TB}
C {devices/lab_pin.sym} -580 1640 0 0 {name=l82 lab=TL}
C {devices/lab_pin.sym} -580 1610 0 0 {name=l83 lab=VSS}
T {4/2 um: weak inversion, small source cap} -570 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1610 0 0 {name=MN2 l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 1580 0 0 {name=l84 lab=PG}
C {devices/lab_pin.sym} -360 1610 0 0 {name=l85 lab=TA}
C {devices/lab_pin.sym} -320 1640 0 0 {name=l86 lab=TL}
C {devices/lab_pin.sym} -320 1610 0 0 {name=l87 lab=VSS}
T {4.5/2 um: 12 % wider, a PTAT offset that pulls the core off its zero-current line} -310 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1610 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 1640 0 0 {name=l88 lab=DL}
C {devices/lab_pin.sym} -100 1610 0 0 {name=l89 lab=DL}
C {devices/lab_pin.sym} -60 1580 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -60 1610 0 0 {name=l91 lab=VDD}
T {2/2 um: mirror current density, so DL sits at PG} -50 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1610 0 0 {name=MP7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 1640 0 0 {name=l92 lab=PG}
C {devices/lab_pin.sym} 160 1610 0 0 {name=l93 lab=DL}
C {devices/lab_pin.sym} 200 1580 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 200 1610 0 0 {name=l95 lab=VDD}
T {matched to MP6} 210 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 1810 0 0 {name=RTL w=0.5u l=35.445u model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} -600 1780 0 0 {name=l96 lab=TL}
C {devices/lab_pin.sym} -600 1840 0 0 {name=l97 lab=TLE}
T {resistor tail, 1.5 uA: a mirrored tail would close a local positive loop through the core current} -570 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1810 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 1780 0 0 {name=l98 lab=TLE}
C {devices/lab_pin.sym} -360 1810 0 0 {name=l99 lab=EN}
C {devices/lab_pin.sym} -320 1840 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} -320 1810 0 0 {name=l101 lab=VSS}
T {tail enable} -310 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1810 0 0 {name=MN4 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 1780 0 0 {name=l102 lab=VBNC}
C {devices/lab_pin.sym} -100 1810 0 0 {name=l103 lab=VBNC}
C {devices/lab_pin.sym} -60 1840 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -60 1810 0 0 {name=l105 lab=VSS}
T {16/1 um: 6 uA bias diode, weak inversion keeps VBN near 0.3 V for the thick-oxide switches} -50 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 1810 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1780 0 0 {name=l106 lab=PG}
C {devices/lab_pin.sym} 180 1840 0 0 {name=l107 lab=VDD}
T {0.6 pF: dominant pole of the core loop} 210 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 2010 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2040 0 0 {name=l108 lab=PG}
C {devices/lab_pin.sym} -620 2010 0 0 {name=l109 lab=EN}
C {devices/lab_pin.sym} -580 1980 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} -580 2010 0 0 {name=l111 lab=VDD}
T {minimum: pulls the mirror off in sleep} -570 2050 0 0 0.2 0.2 {}
T {Start-up} -700 2360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2420 0 0 {name=MN5 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2390 0 0 {name=l112 lab=SENSE}
C {devices/lab_pin.sym} -620 2420 0 0 {name=l113 lab=EN}
C {devices/lab_pin.sym} -580 2450 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} -580 2420 0 0 {name=l115 lab=VSS}
T {0.15/12 um: weak pull-down, kick lasts until the diodes conduct at ss} -570 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2420 0 0 {name=MP9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2450 0 0 {name=l116 lab=SN1}
C {devices/lab_pin.sym} -360 2420 0 0 {name=l117 lab=SENSE}
C {devices/lab_pin.sym} -320 2390 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} -320 2420 0 0 {name=l119 lab=VDD}
T {NOR of SENSE and ENB} -310 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 2420 0 0 {name=MP10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2450 0 0 {name=l120 lab=KICK}
C {devices/lab_pin.sym} -100 2420 0 0 {name=l121 lab=ENB}
C {devices/lab_pin.sym} -60 2390 0 0 {name=l122 lab=SN1}
C {devices/lab_pin.sym} -60 2420 0 0 {name=l123 lab=VDD}
T {NOR of SENSE and ENB} -50 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2420 0 0 {name=MN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2390 0 0 {name=l124 lab=KICK}
C {devices/lab_pin.sym} 160 2420 0 0 {name=l125 lab=SENSE}
C {devices/lab_pin.sym} 200 2450 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 200 2420 0 0 {name=l127 lab=VSS}
T {NOR pull-down} 210 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2620 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2590 0 0 {name=l128 lab=KICK}
C {devices/lab_pin.sym} -620 2620 0 0 {name=l129 lab=ENB}
C {devices/lab_pin.sym} -580 2650 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} -580 2620 0 0 {name=l131 lab=VSS}
T {NOR pull-down} -570 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 2620 0 0 {name=MN8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2590 0 0 {name=l132 lab=PG}
C {devices/lab_pin.sym} -360 2620 0 0 {name=l133 lab=KICK}
C {devices/lab_pin.sym} -320 2650 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} -320 2620 0 0 {name=l135 lab=VSS}
T {0.15/2 um: gentle kick, ends before PG overshoots} -310 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 2620 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2650 0 0 {name=l136 lab=ENB}
C {devices/lab_pin.sym} -100 2620 0 0 {name=l137 lab=EN}
C {devices/lab_pin.sym} -60 2590 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} -60 2620 0 0 {name=l139 lab=VDD}
T {enable inverter} -50 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2620 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2590 0 0 {name=l140 lab=ENB}
C {devices/lab_pin.sym} 160 2620 0 0 {name=l141 lab=EN}
C {devices/lab_pin.sym} 200 2650 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 200 2620 0 0 {name=l143 lab=VSS}
T {enable inverter} 210 2660 0 0 0.2 0.2 {}
T {Hold switches} -700 2970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3030 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3060 0 0 {name=l144 lab=CLOSEP}
C {devices/lab_pin.sym} -620 3030 0 0 {name=l145 lab=HOLD}
C {devices/lab_pin.sym} -580 3000 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} -580 3030 0 0 {name=l147 lab=VDD}
T {NOR of HOLD and ENB} -570 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 3030 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3060 0 0 {name=l148 lab=CLOSE}
C {devices/lab_pin.sym} -360 3030 0 0 {name=l149 lab=ENB}
C {devices/lab_pin.sym} -320 3000 0 0 {name=l150 lab=CLOSEP}
C {devices/lab_pin.sym} -320 3030 0 0 {name=l151 lab=VDD}
T {NOR of HOLD and ENB} -310 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 3030 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3000 0 0 {name=l152 lab=CLOSE}
C {devices/lab_pin.sym} -100 3030 0 0 {name=l153 lab=HOLD}
C {devices/lab_pin.sym} -60 3060 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} -60 3030 0 0 {name=l155 lab=VSS}
T {NOR pull-down} -50 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3030 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 3000 0 0 {name=l156 lab=CLOSE}
C {devices/lab_pin.sym} 160 3030 0 0 {name=l157 lab=ENB}
C {devices/lab_pin.sym} 200 3060 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 200 3030 0 0 {name=l159 lab=VSS}
T {NOR pull-down} 210 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3230 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3260 0 0 {name=l160 lab=OPEN}
C {devices/lab_pin.sym} -620 3230 0 0 {name=l161 lab=CLOSE}
C {devices/lab_pin.sym} -580 3200 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} -580 3230 0 0 {name=l163 lab=VDD}
T {inverter} -570 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 3230 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3200 0 0 {name=l164 lab=OPEN}
C {devices/lab_pin.sym} -360 3230 0 0 {name=l165 lab=CLOSE}
C {devices/lab_pin.sym} -320 3260 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} -320 3230 0 0 {name=l167 lab=VSS}
T {inverter} -310 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 3230 0 0 {name=MP15 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3260 0 0 {name=l168 lab=HN}
C {devices/lab_pin.sym} -100 3230 0 0 {name=l169 lab=OPEN}
C {devices/lab_pin.sym} -60 3200 0 0 {name=l170 lab=VBG}
C {devices/lab_pin.sym} -60 3230 0 0 {name=l171 lab=VDD}
T {10/0.45 um thick oxide: passes 0.9 V at ss, fA of leakage with its gate at VDD} -50 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 3230 0 0 {name=MP18 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 3260 0 0 {name=l172 lab=HN}
C {devices/lab_pin.sym} 160 3230 0 0 {name=l173 lab=CLOSE}
C {devices/lab_pin.sym} 200 3200 0 0 {name=l174 lab=HN}
C {devices/lab_pin.sym} 200 3230 0 0 {name=l175 lab=VDD}
T {half of MP15: takes back part of the switch charge} 210 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 3430 0 0 {name=CHN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 3400 0 0 {name=l176 lab=HN}
C {devices/lab_pin.sym} -600 3460 0 0 {name=l177 lab=VSS}
T {0.5 pF: 45 ns with R3, under 1 mV of shift over a 100 us sleep} -570 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 3430 0 0 {name=MN13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3400 0 0 {name=l178 lab=VBM}
C {devices/lab_pin.sym} -360 3430 0 0 {name=l179 lab=CLOSE}
C {devices/lab_pin.sym} -320 3460 0 0 {name=l180 lab=VBNC}
C {devices/lab_pin.sym} -320 3430 0 0 {name=l181 lab=VSS}
T {thick oxide: no channel leakage from the held bias} -310 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 3430 0 0 {name=MN14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3400 0 0 {name=l182 lab=VBN}
C {devices/lab_pin.sym} -100 3430 0 0 {name=l183 lab=CLOSE}
C {devices/lab_pin.sym} -60 3460 0 0 {name=l184 lab=VBM}
C {devices/lab_pin.sym} -60 3430 0 0 {name=l185 lab=VSS}
T {guard: sees only the drift of VBM in sleep} -50 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 3430 0 0 {name=CBM model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l186 lab=VBM}
C {devices/lab_pin.sym} 180 3460 0 0 {name=l187 lab=VSS}
T {0.3 pF: guard node between the bias switches} 210 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 3630 0 0 {name=CBN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 3600 0 0 {name=l188 lab=VBN}
C {devices/lab_pin.sym} -600 3660 0 0 {name=l189 lab=VSS}
T {2 pF: held buffer bias} -570 3670 0 0 0.2 0.2 {}
T {VREFC buffer} -700 3980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 4040 0 0 {name=MN20C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4010 0 0 {name=l190 lab=LOADC}
C {devices/lab_pin.sym} -620 4040 0 0 {name=l191 lab=FBC}
C {devices/lab_pin.sym} -580 4070 0 0 {name=l192 lab=TAILC}
C {devices/lab_pin.sym} -580 4040 0 0 {name=l193 lab=VSS}
T {20/1 um thick oxide: no gate leakage on HN, wide for tail headroom at ss} -570 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 4040 0 0 {name=MN21C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4010 0 0 {name=l194 lab=AMPC}
C {devices/lab_pin.sym} -360 4040 0 0 {name=l195 lab=HN}
C {devices/lab_pin.sym} -320 4070 0 0 {name=l196 lab=TAILC}
C {devices/lab_pin.sym} -320 4040 0 0 {name=l197 lab=VSS}
T {matched to MN20C} -310 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 4040 0 0 {name=MP20C l=3u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 4070 0 0 {name=l198 lab=LOADC}
C {devices/lab_pin.sym} -100 4040 0 0 {name=l199 lab=LOADC}
C {devices/lab_pin.sym} -60 4010 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} -60 4040 0 0 {name=l201 lab=VDD}
T {24/3 um: low saturation voltage for the gate at ff and light load} -50 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4040 0 0 {name=MP21C l=3u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 4070 0 0 {name=l202 lab=AMPC}
C {devices/lab_pin.sym} 160 4040 0 0 {name=l203 lab=LOADC}
C {devices/lab_pin.sym} 200 4010 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 200 4040 0 0 {name=l205 lab=VDD}
T {matched load} 210 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 4240 0 0 {name=MN22C l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4210 0 0 {name=l206 lab=TAILC}
C {devices/lab_pin.sym} -620 4240 0 0 {name=l207 lab=VBN}
C {devices/lab_pin.sym} -580 4270 0 0 {name=l208 lab=TENC}
C {devices/lab_pin.sym} -580 4240 0 0 {name=l209 lab=VSS}
T {16/1 um: 6 uA tail, weak inversion below the thick-oxide pair} -570 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 4240 0 0 {name=MN23C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4210 0 0 {name=l210 lab=TENC}
C {devices/lab_pin.sym} -360 4240 0 0 {name=l211 lab=EN}
C {devices/lab_pin.sym} -320 4270 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} -320 4240 0 0 {name=l213 lab=VSS}
T {tail enable} -310 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 4240 0 0 {name=MN24C l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 4210 0 0 {name=l214 lab=GC}
C {devices/lab_pin.sym} -100 4240 0 0 {name=l215 lab=RUN}
C {devices/lab_pin.sym} -60 4270 0 0 {name=l216 lab=AMPC}
C {devices/lab_pin.sym} -60 4240 0 0 {name=l217 lab=VSS}
T {isolates the pass gate in sleep} -50 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4240 0 0 {name=MP24C l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 4270 0 0 {name=l218 lab=GC}
C {devices/lab_pin.sym} 160 4240 0 0 {name=l219 lab=RUNB}
C {devices/lab_pin.sym} 200 4210 0 0 {name=l220 lab=AMPC}
C {devices/lab_pin.sym} 200 4240 0 0 {name=l221 lab=VDD}
T {PMOS half of the gate switch} 210 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 4440 0 0 {name=MP25C l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4470 0 0 {name=l222 lab=SRCC}
C {devices/lab_pin.sym} -620 4440 0 0 {name=l223 lab=ENB}
C {devices/lab_pin.sym} -580 4410 0 0 {name=l224 lab=VDD}
C {devices/lab_pin.sym} -580 4440 0 0 {name=l225 lab=VDD}
T {40/0.2 um: header, 3 mV at 70 uA, cuts the pass in sleep} -570 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 4440 0 0 {name=MP26C l=0.3u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4470 0 0 {name=l226 lab=VREFC}
C {devices/lab_pin.sym} -360 4440 0 0 {name=l227 lab=GC}
C {devices/lab_pin.sym} -320 4410 0 0 {name=l228 lab=SRCC}
C {devices/lab_pin.sym} -320 4440 0 0 {name=l229 lab=VDD}
T {80/0.3 um: weak inversion at light load, small gate swing over 0 to 70 uA} -310 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 4440 0 0 {name=RFC w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 4410 0 0 {name=l230 lab=VREFC}
C {devices/lab_pin.sym} -80 4470 0 0 {name=l231 lab=FBC}
T {5 kohm: loop-break point for the loop bench, no DC current} -50 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 4440 0 0 {name=RZC w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=2 m=1}
C {devices/lab_pin.sym} 180 4410 0 0 {name=l232 lab=GC}
C {devices/lab_pin.sym} 180 4470 0 0 {name=l233 lab=ZC}
T {48 kohm: loop gain above the zero, crossover 0.7 to 2.6 MHz} 210 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 4640 0 0 {name=CCC model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 4610 0 0 {name=l234 lab=ZC}
C {devices/lab_pin.sym} -600 4670 0 0 {name=l235 lab=VDD}
T {7 pF to VDD: zero near 0.5 MHz, and the charger ramp does not couple into the gate} -570 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 4640 0 0 {name=MN27C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4610 0 0 {name=l236 lab=VREFC}
C {devices/lab_pin.sym} -360 4640 0 0 {name=l237 lab=EN}
C {devices/lab_pin.sym} -320 4670 0 0 {name=l238 lab=KC}
C {devices/lab_pin.sym} -320 4640 0 0 {name=l239 lab=VSS}
T {bleed enable on the drain side, so no VBN gate sees VREF in sleep} -310 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 4640 0 0 {name=MN26C l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 4610 0 0 {name=l240 lab=KC}
C {devices/lab_pin.sym} -100 4640 0 0 {name=l241 lab=VBN}
C {devices/lab_pin.sym} -60 4670 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} -60 4640 0 0 {name=l243 lab=VSS}
T {24/1 um: 9 uA bleed keeps the pass gm up with no CDAC load} -50 4680 0 0 0.2 0.2 {}
T {Fast charge} -700 4990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 5050 0 0 {name=MN40 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 5020 0 0 {name=l244 lab=DD}
C {devices/lab_pin.sym} -620 5050 0 0 {name=l245 lab=FBC}
C {devices/lab_pin.sym} -580 5080 0 0 {name=l246 lab=TD}
C {devices/lab_pin.sym} -580 5050 0 0 {name=l247 lab=VSS}
T {1.5/1 um against 1/1 um: trips 15 to 25 mV below VBG} -570 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 5050 0 0 {name=MN41 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 5020 0 0 {name=l248 lab=OD}
C {devices/lab_pin.sym} -360 5050 0 0 {name=l249 lab=VBG}
C {devices/lab_pin.sym} -320 5080 0 0 {name=l250 lab=TD}
C {devices/lab_pin.sym} -320 5050 0 0 {name=l251 lab=VSS}
T {comparator pair, VBG side} -310 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 5050 0 0 {name=MN39 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 5020 0 0 {name=l252 lab=DD}
C {devices/lab_pin.sym} -100 5050 0 0 {name=l253 lab=FBC}
C {devices/lab_pin.sym} -60 5080 0 0 {name=l254 lab=TH}
C {devices/lab_pin.sym} -60 5050 0 0 {name=l255 lab=VSS}
T {8/1 um: switched in once charged, so a restart needs 60 mV of droop} -50 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 5050 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 5020 0 0 {name=l256 lab=TH}
C {devices/lab_pin.sym} 160 5050 0 0 {name=l257 lab=CHGB}
C {devices/lab_pin.sym} 200 5080 0 0 {name=l258 lab=TD}
C {devices/lab_pin.sym} 200 5050 0 0 {name=l259 lab=VSS}
T {hysteresis switch} 210 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 5250 0 0 {name=MP40 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 5280 0 0 {name=l260 lab=DD}
C {devices/lab_pin.sym} -620 5250 0 0 {name=l261 lab=DD}
C {devices/lab_pin.sym} -580 5220 0 0 {name=l262 lab=VDD}
C {devices/lab_pin.sym} -580 5250 0 0 {name=l263 lab=VDD}
T {load} -570 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 5250 0 0 {name=MP41 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 5280 0 0 {name=l264 lab=OD}
C {devices/lab_pin.sym} -360 5250 0 0 {name=l265 lab=DD}
C {devices/lab_pin.sym} -320 5220 0 0 {name=l266 lab=VDD}
C {devices/lab_pin.sym} -320 5250 0 0 {name=l267 lab=VDD}
T {load} -310 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 5250 0 0 {name=MN42 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 5220 0 0 {name=l268 lab=TD}
C {devices/lab_pin.sym} -100 5250 0 0 {name=l269 lab=VBN}
C {devices/lab_pin.sym} -60 5280 0 0 {name=l270 lab=ED}
C {devices/lab_pin.sym} -60 5250 0 0 {name=l271 lab=VSS}
T {4/1 um: 1.5 uA tail} -50 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 5250 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 5220 0 0 {name=l272 lab=ED}
C {devices/lab_pin.sym} 160 5250 0 0 {name=l273 lab=CLOSE}
C {devices/lab_pin.sym} 200 5280 0 0 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 200 5250 0 0 {name=l275 lab=VSS}
T {runs only with CLOSE, never at a wake} 210 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 5450 0 0 {name=MP42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 5480 0 0 {name=l276 lab=OD}
C {devices/lab_pin.sym} -620 5450 0 0 {name=l277 lab=CLOSE}
C {devices/lab_pin.sym} -580 5420 0 0 {name=l278 lab=VDD}
C {devices/lab_pin.sym} -580 5450 0 0 {name=l279 lab=VDD}
T {keeps the charger off unless the core drives the hold node} -570 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 5450 0 0 {name=MP33 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 5480 0 0 {name=l280 lab=VREFC}
C {devices/lab_pin.sym} -360 5450 0 0 {name=l281 lab=CHGB}
C {devices/lab_pin.sym} -320 5420 0 0 {name=l282 lab=VDD}
C {devices/lab_pin.sym} -320 5450 0 0 {name=l283 lab=VDD}
T {8/0.3 um: about 1 mA, 0.9 V in 200 ns} -310 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 5450 0 0 {name=MP43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 5480 0 0 {name=l284 lab=CHG}
C {devices/lab_pin.sym} -100 5450 0 0 {name=l285 lab=OD}
C {devices/lab_pin.sym} -60 5420 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} -60 5450 0 0 {name=l287 lab=VDD}
T {charge flag} -50 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 5450 0 0 {name=MN44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 5420 0 0 {name=l288 lab=CHG}
C {devices/lab_pin.sym} 160 5450 0 0 {name=l289 lab=OD}
C {devices/lab_pin.sym} 200 5480 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 200 5450 0 0 {name=l291 lab=VSS}
T {charge flag} 210 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 5650 0 0 {name=MP51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 5680 0 0 {name=l292 lab=CHGB}
C {devices/lab_pin.sym} -620 5650 0 0 {name=l293 lab=CHG}
C {devices/lab_pin.sym} -580 5620 0 0 {name=l294 lab=VDD}
C {devices/lab_pin.sym} -580 5650 0 0 {name=l295 lab=VDD}
T {inverter} -570 5690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 5650 0 0 {name=MN51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 5620 0 0 {name=l296 lab=CHGB}
C {devices/lab_pin.sym} -360 5650 0 0 {name=l297 lab=CHG}
C {devices/lab_pin.sym} -320 5680 0 0 {name=l298 lab=VSS}
C {devices/lab_pin.sym} -320 5650 0 0 {name=l299 lab=VSS}
T {inverter} -310 5690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 5650 0 0 {name=MP45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 5680 0 0 {name=l300 lab=RUNP}
C {devices/lab_pin.sym} -100 5650 0 0 {name=l301 lab=CHG}
C {devices/lab_pin.sym} -60 5620 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} -60 5650 0 0 {name=l303 lab=VDD}
T {NOR of CHG and ENB} -50 5690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 5650 0 0 {name=MP46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 5680 0 0 {name=l304 lab=RUN}
C {devices/lab_pin.sym} 160 5650 0 0 {name=l305 lab=ENB}
C {devices/lab_pin.sym} 200 5620 0 0 {name=l306 lab=RUNP}
C {devices/lab_pin.sym} 200 5650 0 0 {name=l307 lab=VDD}
T {NOR of CHG and ENB} 210 5690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 5850 0 0 {name=MN45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 5820 0 0 {name=l308 lab=RUN}
C {devices/lab_pin.sym} -620 5850 0 0 {name=l309 lab=CHG}
C {devices/lab_pin.sym} -580 5880 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} -580 5850 0 0 {name=l311 lab=VSS}
T {NOR pull-down} -570 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 5850 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 5820 0 0 {name=l312 lab=RUN}
C {devices/lab_pin.sym} -360 5850 0 0 {name=l313 lab=ENB}
C {devices/lab_pin.sym} -320 5880 0 0 {name=l314 lab=VSS}
C {devices/lab_pin.sym} -320 5850 0 0 {name=l315 lab=VSS}
T {NOR pull-down} -310 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 5850 0 0 {name=MP47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 5880 0 0 {name=l316 lab=RUNB}
C {devices/lab_pin.sym} -100 5850 0 0 {name=l317 lab=RUN}
C {devices/lab_pin.sym} -60 5820 0 0 {name=l318 lab=VDD}
C {devices/lab_pin.sym} -60 5850 0 0 {name=l319 lab=VDD}
T {inverter} -50 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 5850 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 5820 0 0 {name=l320 lab=RUNB}
C {devices/lab_pin.sym} 160 5850 0 0 {name=l321 lab=RUN}
C {devices/lab_pin.sym} 200 5880 0 0 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 200 5850 0 0 {name=l323 lab=VSS}
T {inverter} 210 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 6050 0 0 {name=MP53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 6080 0 0 {name=l324 lab=RSTP}
C {devices/lab_pin.sym} -620 6050 0 0 {name=l325 lab=EN}
C {devices/lab_pin.sym} -580 6020 0 0 {name=l326 lab=VDD}
C {devices/lab_pin.sym} -580 6050 0 0 {name=l327 lab=VDD}
T {NOR of EN and HOLD} -570 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 6050 0 0 {name=MP54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 6080 0 0 {name=l328 lab=RST}
C {devices/lab_pin.sym} -360 6050 0 0 {name=l329 lab=HOLD}
C {devices/lab_pin.sym} -320 6020 0 0 {name=l330 lab=RSTP}
C {devices/lab_pin.sym} -320 6050 0 0 {name=l331 lab=VDD}
T {NOR of EN and HOLD} -310 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 6050 0 0 {name=MN53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 6020 0 0 {name=l332 lab=RST}
C {devices/lab_pin.sym} -100 6050 0 0 {name=l333 lab=EN}
C {devices/lab_pin.sym} -60 6080 0 0 {name=l334 lab=VSS}
C {devices/lab_pin.sym} -60 6050 0 0 {name=l335 lab=VSS}
T {NOR pull-down} -50 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 6050 0 0 {name=MN54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 6020 0 0 {name=l336 lab=RST}
C {devices/lab_pin.sym} 160 6050 0 0 {name=l337 lab=HOLD}
C {devices/lab_pin.sym} 200 6080 0 0 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 200 6050 0 0 {name=l339 lab=VSS}
T {NOR pull-down} 210 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 6250 0 0 {name=MP55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 6280 0 0 {name=l340 lab=PARKP}
C {devices/lab_pin.sym} -620 6250 0 0 {name=l341 lab=RST}
C {devices/lab_pin.sym} -580 6220 0 0 {name=l342 lab=VDD}
C {devices/lab_pin.sym} -580 6250 0 0 {name=l343 lab=VDD}
T {NOR of RST and CHG} -570 6290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 6250 0 0 {name=MP56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 6280 0 0 {name=l344 lab=PARKB}
C {devices/lab_pin.sym} -360 6250 0 0 {name=l345 lab=CHG}
C {devices/lab_pin.sym} -320 6220 0 0 {name=l346 lab=PARKP}
C {devices/lab_pin.sym} -320 6250 0 0 {name=l347 lab=VDD}
T {NOR of RST and CHG} -310 6290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 6250 0 0 {name=MN55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 6220 0 0 {name=l348 lab=PARKB}
C {devices/lab_pin.sym} -100 6250 0 0 {name=l349 lab=RST}
C {devices/lab_pin.sym} -60 6280 0 0 {name=l350 lab=VSS}
C {devices/lab_pin.sym} -60 6250 0 0 {name=l351 lab=VSS}
T {NOR pull-down} -50 6290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 6250 0 0 {name=MN56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 6220 0 0 {name=l352 lab=PARKB}
C {devices/lab_pin.sym} 160 6250 0 0 {name=l353 lab=CHG}
C {devices/lab_pin.sym} 200 6280 0 0 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 200 6250 0 0 {name=l355 lab=VSS}
T {NOR pull-down} 210 6290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 6450 0 0 {name=MP57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 6480 0 0 {name=l356 lab=PARK}
C {devices/lab_pin.sym} -620 6450 0 0 {name=l357 lab=PARKB}
C {devices/lab_pin.sym} -580 6420 0 0 {name=l358 lab=VDD}
C {devices/lab_pin.sym} -580 6450 0 0 {name=l359 lab=VDD}
T {inverter} -570 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 6450 0 0 {name=MN57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 6420 0 0 {name=l360 lab=PARK}
C {devices/lab_pin.sym} -360 6450 0 0 {name=l361 lab=PARKB}
C {devices/lab_pin.sym} -320 6480 0 0 {name=l362 lab=VSS}
C {devices/lab_pin.sym} -320 6450 0 0 {name=l363 lab=VSS}
T {inverter} -310 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 6450 0 0 {name=MN59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 6420 0 0 {name=l364 lab=VREFC}
C {devices/lab_pin.sym} -100 6450 0 0 {name=l365 lab=RST}
C {devices/lab_pin.sym} -60 6480 0 0 {name=l366 lab=VSS}
C {devices/lab_pin.sym} -60 6450 0 0 {name=l367 lab=VSS}
T {discharges VREFC in reset, else leakage lifts it towards VDD} -50 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 6450 0 0 {name=MN60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 6420 0 0 {name=l368 lab=VREFL}
C {devices/lab_pin.sym} 160 6450 0 0 {name=l369 lab=RST}
C {devices/lab_pin.sym} 200 6480 0 0 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 200 6450 0 0 {name=l371 lab=VSS}
T {discharges VREFL in reset} 210 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 6650 0 0 {name=MP48 l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 6680 0 0 {name=l372 lab=RP}
C {devices/lab_pin.sym} -620 6650 0 0 {name=l373 lab=RP}
C {devices/lab_pin.sym} -580 6620 0 0 {name=l374 lab=VDD}
C {devices/lab_pin.sym} -580 6650 0 0 {name=l375 lab=VDD}
T {240/0.3 um: three passes wide, parks the gate at the bleed current} -570 6690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 6650 0 0 {name=RRP w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=6 m=1}
C {devices/lab_pin.sym} -340 6620 0 0 {name=l376 lab=RP}
C {devices/lab_pin.sym} -340 6680 0 0 {name=l377 lab=RPE}
T {140 kohm: places the park level before the first start, while VBN is still low} -310 6690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 6650 0 0 {name=MN49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 6620 0 0 {name=l378 lab=RPE}
C {devices/lab_pin.sym} -100 6650 0 0 {name=l379 lab=RST}
C {devices/lab_pin.sym} -60 6680 0 0 {name=l380 lab=VSS}
C {devices/lab_pin.sym} -60 6650 0 0 {name=l381 lab=VSS}
T {RRP enable, only before the first start} -50 6690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 6650 0 0 {name=MN58 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 6620 0 0 {name=l382 lab=RP}
C {devices/lab_pin.sym} 160 6650 0 0 {name=l383 lab=CHG}
C {devices/lab_pin.sym} 200 6680 0 0 {name=l384 lab=RPN}
C {devices/lab_pin.sym} 200 6650 0 0 {name=l385 lab=VSS}
T {replica enable while charging} 210 6690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 6850 0 0 {name=MN48 l=1u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 6820 0 0 {name=l386 lab=RPN}
C {devices/lab_pin.sym} -620 6850 0 0 {name=l387 lab=VBN}
C {devices/lab_pin.sym} -580 6880 0 0 {name=l388 lab=VSS}
C {devices/lab_pin.sym} -580 6850 0 0 {name=l389 lab=VSS}
T {64/1 um: 24 uA, moves the 7 pF compensation cap within the charge time} -570 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 6850 0 0 {name=MN50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 6820 0 0 {name=l390 lab=GC}
C {devices/lab_pin.sym} -360 6850 0 0 {name=l391 lab=PARK}
C {devices/lab_pin.sym} -320 6880 0 0 {name=l392 lab=RP}
C {devices/lab_pin.sym} -320 6850 0 0 {name=l393 lab=VSS}
T {parks the pass gate while charging} -310 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 6850 0 0 {name=MP50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 6880 0 0 {name=l394 lab=GC}
C {devices/lab_pin.sym} -100 6850 0 0 {name=l395 lab=PARKB}
C {devices/lab_pin.sym} -60 6820 0 0 {name=l396 lab=RP}
C {devices/lab_pin.sym} -60 6850 0 0 {name=l397 lab=VDD}
T {PMOS half of the park switch} -50 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 6850 0 0 {name=MN52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 6820 0 0 {name=l398 lab=ZC}
C {devices/lab_pin.sym} 160 6850 0 0 {name=l399 lab=PARK}
C {devices/lab_pin.sym} 200 6880 0 0 {name=l400 lab=RP}
C {devices/lab_pin.sym} 200 6850 0 0 {name=l401 lab=VSS}
T {parks the compensation cap as well, so the gate does not jump back through RZC} 210 6890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 7050 0 0 {name=MP52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 7080 0 0 {name=l402 lab=ZC}
C {devices/lab_pin.sym} -620 7050 0 0 {name=l403 lab=PARKB}
C {devices/lab_pin.sym} -580 7020 0 0 {name=l404 lab=RP}
C {devices/lab_pin.sym} -580 7050 0 0 {name=l405 lab=VDD}
T {PMOS half of the park switch} -570 7090 0 0 0.2 0.2 {}
T {VREFL buffer} -700 7400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 7460 0 0 {name=MN20L l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 7430 0 0 {name=l406 lab=LOADL}
C {devices/lab_pin.sym} -620 7460 0 0 {name=l407 lab=FBL}
C {devices/lab_pin.sym} -580 7490 0 0 {name=l408 lab=TAILL}
C {devices/lab_pin.sym} -580 7460 0 0 {name=l409 lab=VSS}
T {20/1 um thick oxide, matched to the VREFC buffer} -570 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 7460 0 0 {name=MN21L l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 7430 0 0 {name=l410 lab=AMPL}
C {devices/lab_pin.sym} -360 7460 0 0 {name=l411 lab=HN}
C {devices/lab_pin.sym} -320 7490 0 0 {name=l412 lab=TAILL}
C {devices/lab_pin.sym} -320 7460 0 0 {name=l413 lab=VSS}
T {matched to MN20L} -310 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 7460 0 0 {name=MP20L l=3u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 7490 0 0 {name=l414 lab=LOADL}
C {devices/lab_pin.sym} -100 7460 0 0 {name=l415 lab=LOADL}
C {devices/lab_pin.sym} -60 7430 0 0 {name=l416 lab=VDD}
C {devices/lab_pin.sym} -60 7460 0 0 {name=l417 lab=VDD}
T {24/3 um: low saturation voltage for the gate at ff and light load} -50 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 7460 0 0 {name=MP21L l=3u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 7490 0 0 {name=l418 lab=AMPL}
C {devices/lab_pin.sym} 160 7460 0 0 {name=l419 lab=LOADL}
C {devices/lab_pin.sym} 200 7430 0 0 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 200 7460 0 0 {name=l421 lab=VDD}
T {matched load} 210 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 7660 0 0 {name=MN22L l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 7630 0 0 {name=l422 lab=TAILL}
C {devices/lab_pin.sym} -620 7660 0 0 {name=l423 lab=VBN}
C {devices/lab_pin.sym} -580 7690 0 0 {name=l424 lab=TENL}
C {devices/lab_pin.sym} -580 7660 0 0 {name=l425 lab=VSS}
T {24/1 um: 9 uA tail, slews the gate within the start time} -570 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 7660 0 0 {name=MN23L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 7630 0 0 {name=l426 lab=TENL}
C {devices/lab_pin.sym} -360 7660 0 0 {name=l427 lab=EN}
C {devices/lab_pin.sym} -320 7690 0 0 {name=l428 lab=VSS}
C {devices/lab_pin.sym} -320 7660 0 0 {name=l429 lab=VSS}
T {tail enable} -310 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 7660 0 0 {name=MN24L l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 7630 0 0 {name=l430 lab=GL}
C {devices/lab_pin.sym} -100 7660 0 0 {name=l431 lab=EN}
C {devices/lab_pin.sym} -60 7690 0 0 {name=l432 lab=AMPL}
C {devices/lab_pin.sym} -60 7660 0 0 {name=l433 lab=VSS}
T {isolates the pass gate in sleep} -50 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 7660 0 0 {name=MP24L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 7690 0 0 {name=l434 lab=GL}
C {devices/lab_pin.sym} 160 7660 0 0 {name=l435 lab=ENB}
C {devices/lab_pin.sym} 200 7630 0 0 {name=l436 lab=AMPL}
C {devices/lab_pin.sym} 200 7660 0 0 {name=l437 lab=VDD}
T {PMOS half of the gate switch} 210 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 7860 0 0 {name=MP25L l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 7890 0 0 {name=l438 lab=SRCL}
C {devices/lab_pin.sym} -620 7860 0 0 {name=l439 lab=ENB}
C {devices/lab_pin.sym} -580 7830 0 0 {name=l440 lab=VDD}
C {devices/lab_pin.sym} -580 7860 0 0 {name=l441 lab=VDD}
T {60/0.2 um: header, 5 mV at 100 uA at ss} -570 7900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 7860 0 0 {name=MP26L l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 7890 0 0 {name=l442 lab=VREFL}
C {devices/lab_pin.sym} -360 7860 0 0 {name=l443 lab=GL}
C {devices/lab_pin.sym} -320 7830 0 0 {name=l444 lab=SRCL}
C {devices/lab_pin.sym} -320 7860 0 0 {name=l445 lab=VDD}
T {120/0.2 um: pass, 100 uA at VSD 0.15 V at ss} -310 7900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 7860 0 0 {name=RFL w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 7830 0 0 {name=l446 lab=VREFL}
C {devices/lab_pin.sym} -80 7890 0 0 {name=l447 lab=FBL}
T {5 kohm: loop-break point for the loop bench, no DC current} -50 7900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 7860 0 0 {name=RZL w=0.5u l=38.462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 7830 0 0 {name=l448 lab=GL}
C {devices/lab_pin.sym} 180 7890 0 0 {name=l449 lab=ZL}
T {20 kohm: zero for the ladder load} 210 7900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 8060 0 0 {name=CCL model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 8030 0 0 {name=l450 lab=ZL}
C {devices/lab_pin.sym} -600 8090 0 0 {name=l451 lab=VREFL}
T {2 pF: Miller, PM above 60 deg with the ladder open or closed} -570 8100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 8060 0 0 {name=MN27L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 8030 0 0 {name=l452 lab=VREFL}
C {devices/lab_pin.sym} -360 8060 0 0 {name=l453 lab=EN}
C {devices/lab_pin.sym} -320 8090 0 0 {name=l454 lab=KL}
C {devices/lab_pin.sym} -320 8060 0 0 {name=l455 lab=VSS}
T {bleed enable on the drain side, so no VBN gate sees VREF in sleep} -310 8100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 8060 0 0 {name=MN26L l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 8030 0 0 {name=l456 lab=KL}
C {devices/lab_pin.sym} -100 8060 0 0 {name=l457 lab=VBN}
C {devices/lab_pin.sym} -60 8090 0 0 {name=l458 lab=VSS}
C {devices/lab_pin.sym} -60 8060 0 0 {name=l459 lab=VSS}
T {16/1 um: 6 uA keeps the loop stable while the ladder is open} -50 8100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 8060 0 0 {name=MP16L l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 8090 0 0 {name=l460 lab=RL}
C {devices/lab_pin.sym} 160 8060 0 0 {name=l461 lab=HOLD}
C {devices/lab_pin.sym} 200 8030 0 0 {name=l462 lab=VDD}
C {devices/lab_pin.sym} 200 8060 0 0 {name=l463 lab=VDD}
T {pass gate reset when EN and HOLD are both low} 210 8100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 8260 0 0 {name=MP17L l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 8290 0 0 {name=l464 lab=GL}
C {devices/lab_pin.sym} -620 8260 0 0 {name=l465 lab=EN}
C {devices/lab_pin.sym} -580 8230 0 0 {name=l466 lab=RL}
C {devices/lab_pin.sym} -580 8260 0 0 {name=l467 lab=VDD}
T {pass gate reset, EN side} -570 8300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -340 8260 0 0 {name=CDL model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 8230 0 0 {name=l468 lab=VREFL}
C {devices/lab_pin.sym} -340 8290 0 0 {name=l469 lab=VSS}
T {5 pF: local decoupling, holds VREFL in sleep} -310 8300 0 0 0.2 0.2 {}
