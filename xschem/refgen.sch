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
T {output branch unit 1 of 3} -50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=MP3B l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l13 lab=VBG}
C {devices/lab_pin.sym} 160 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 200 0 0 0 {name=l16 lab=VDD}
T {output branch unit 2 of 3} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP3C l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 0 {name=l17 lab=VBG}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l20 lab=VDD}
T {output branch unit 3 of 3} 470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 lab=VBNC}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VDD}
T {bias unit for the amplifiers} 730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 230 0 0 {name=l25 lab=SENSE}
C {devices/lab_pin.sym} -620 200 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} -580 170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -580 200 0 0 {name=l28 lab=VDD}
T {start-up sense, one unit} -570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -340 200 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -320 230 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -360 200 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -320 170 0 0 {name=l31 lab=VA}
T {4 um2: unit emitter} -310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -80 200 0 0 {name=Q2A model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -60 230 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -100 200 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -60 170 0 0 {name=l34 lab=VQ}
T {unit 1 of 8} -50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 180 200 0 0 {name=Q2B model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 200 170 0 0 {name=l37 lab=VQ}
T {unit 2 of 8} 210 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 440 200 0 0 {name=Q2C model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 460 230 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 460 170 0 0 {name=l40 lab=VQ}
T {unit 3 of 8} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 700 200 0 0 {name=Q2D model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 720 170 0 0 {name=l43 lab=VQ}
T {unit 4 of 8} 730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -600 400 0 0 {name=Q2E model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -580 430 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -620 400 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -580 370 0 0 {name=l46 lab=VQ}
T {unit 5 of 8} -570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -340 400 0 0 {name=Q2F model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -320 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -360 400 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -320 370 0 0 {name=l49 lab=VQ}
T {unit 6 of 8} -310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -80 400 0 0 {name=Q2G model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} -60 430 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -100 400 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -60 370 0 0 {name=l52 lab=VQ}
T {unit 7 of 8} -50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 180 400 0 0 {name=Q2H model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 160 400 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 200 370 0 0 {name=l55 lab=VQ}
T {unit 8 of 8} 210 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 400 0 0 {name=R1 w=0.5u l=30.046u model=rppd body=VSS spiceprefix=X b=2 m=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l56 lab=VB}
C {devices/lab_pin.sym} 440 430 0 0 {name=l57 lab=VQ}
T {VT ln8 over R1: 1.2 uA PTAT} 470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=R2AT w=0.5u l=38.342u model=rppd body=VSS spiceprefix=X b=6 m=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l58 lab=VA}
C {devices/lab_pin.sym} 700 430 0 0 {name=l59 lab=TA}
T {upper part of R2, CTAT current} 730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 600 0 0 {name=R2AB w=0.5u l=38.296u model=rppd body=VSS spiceprefix=X b=12 m=1}
C {devices/lab_pin.sym} -600 570 0 0 {name=l60 lab=TA}
C {devices/lab_pin.sym} -600 630 0 0 {name=l61 lab=VSS}
T {tap at 0.65 VEB keeps the pair in saturation at ss} -570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 600 0 0 {name=R2BT w=0.5u l=38.342u model=rppd body=VSS spiceprefix=X b=6 m=1}
C {devices/lab_pin.sym} -340 570 0 0 {name=l62 lab=VB}
C {devices/lab_pin.sym} -340 630 0 0 {name=l63 lab=TB}
T {matched to R2AT} -310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 600 0 0 {name=R2BB w=0.5u l=38.296u model=rppd body=VSS spiceprefix=X b=12 m=1}
C {devices/lab_pin.sym} -80 570 0 0 {name=l64 lab=TB}
C {devices/lab_pin.sym} -80 630 0 0 {name=l65 lab=VSS}
T {matched to R2AB} -50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 600 0 0 {name=R3 w=0.5u l=29.499u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 180 570 0 0 {name=l66 lab=VBG}
C {devices/lab_pin.sym} 180 630 0 0 {name=l67 lab=VSS}
T {sets 0.6 V from 3 units, 67 ns with the hold cap} 210 640 0 0 0.2 0.2 {}
T {Core amplifier and bias} -700 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 950 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 920 0 0 {name=l68 lab=DL}
C {devices/lab_pin.sym} -620 950 0 0 {name=l69 lab=TB}
C {devices/lab_pin.sym} -580 980 0 0 {name=l70 lab=TL}
C {devices/lab_pin.sym} -580 950 0 0 {name=l71 lab=VSS}
T {4/2 um: weak inversion, small source cap} -570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 950 0 0 {name=MN2 l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 920 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} -360 950 0 0 {name=l73 lab=TA}
C {devices/lab_pin.sym} -320 980 0 0 {name=l74 lab=TL}
C {devices/lab_pin.sym} -320 950 0 0 {name=l75 lab=VSS}
T {4.5/2 um: 12 % wider, a PTAT offset that pulls the core off its zero-current line} -310 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 950 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 980 0 0 {name=l76 lab=DL}
C {devices/lab_pin.sym} -100 950 0 0 {name=l77 lab=DL}
C {devices/lab_pin.sym} -60 920 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} -60 950 0 0 {name=l79 lab=VDD}
T {2/2 um: mirror current density, so DL sits at PG} -50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 950 0 0 {name=MP7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 980 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 160 950 0 0 {name=l81 lab=DL}
C {devices/lab_pin.sym} 200 920 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 200 950 0 0 {name=l83 lab=VDD}
T {matched to MP6} 210 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 950 0 0 {name=RTL w=0.5u l=35.445u model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 440 920 0 0 {name=l84 lab=TL}
C {devices/lab_pin.sym} 440 980 0 0 {name=l85 lab=TLE}
T {resistor tail, 1.5 uA: a mirrored tail would close a local positive loop through the core current} 470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 920 0 0 {name=l86 lab=TLE}
C {devices/lab_pin.sym} 680 950 0 0 {name=l87 lab=EN}
C {devices/lab_pin.sym} 720 980 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 720 950 0 0 {name=l89 lab=VSS}
T {tail enable} 730 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1150 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1120 0 0 {name=l90 lab=VBNC}
C {devices/lab_pin.sym} -620 1150 0 0 {name=l91 lab=VBNC}
C {devices/lab_pin.sym} -580 1180 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} -580 1150 0 0 {name=l93 lab=VSS}
T {2/2 um: bias diode, 3 uA} -570 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -340 1150 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 1120 0 0 {name=l94 lab=PG}
C {devices/lab_pin.sym} -340 1180 0 0 {name=l95 lab=VDD}
T {0.6 pF: dominant pole of the core loop} -310 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1150 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l96 lab=PG}
C {devices/lab_pin.sym} -100 1150 0 0 {name=l97 lab=EN}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} -60 1150 0 0 {name=l99 lab=VDD}
T {minimum: pulls the mirror off in sleep} -50 1190 0 0 0.2 0.2 {}
T {Start-up} -700 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1500 0 0 {name=MN5 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1470 0 0 {name=l100 lab=SENSE}
C {devices/lab_pin.sym} -620 1500 0 0 {name=l101 lab=EN}
C {devices/lab_pin.sym} -580 1530 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -580 1500 0 0 {name=l103 lab=VSS}
T {0.15/12 um: weak pull-down, kick lasts until the diodes conduct at ss} -570 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1500 0 0 {name=MP9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 1530 0 0 {name=l104 lab=SN1}
C {devices/lab_pin.sym} -360 1500 0 0 {name=l105 lab=SENSE}
C {devices/lab_pin.sym} -320 1470 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -320 1500 0 0 {name=l107 lab=VDD}
T {NOR of SENSE and ENB} -310 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1500 0 0 {name=MP10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 1530 0 0 {name=l108 lab=KICK}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l109 lab=ENB}
C {devices/lab_pin.sym} -60 1470 0 0 {name=l110 lab=SN1}
C {devices/lab_pin.sym} -60 1500 0 0 {name=l111 lab=VDD}
T {NOR of SENSE and ENB} -50 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1500 0 0 {name=MN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l112 lab=KICK}
C {devices/lab_pin.sym} 160 1500 0 0 {name=l113 lab=SENSE}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 200 1500 0 0 {name=l115 lab=VSS}
T {NOR pull-down} 210 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1500 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1470 0 0 {name=l116 lab=KICK}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l117 lab=ENB}
C {devices/lab_pin.sym} 460 1530 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l119 lab=VSS}
T {NOR pull-down} 470 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MN8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l120 lab=PG}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l121 lab=KICK}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l123 lab=VSS}
T {0.15/2 um: gentle kick, ends before PG overshoots} 730 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1700 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1730 0 0 {name=l124 lab=ENB}
C {devices/lab_pin.sym} -620 1700 0 0 {name=l125 lab=EN}
C {devices/lab_pin.sym} -580 1670 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} -580 1700 0 0 {name=l127 lab=VDD}
T {enable inverter} -570 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1700 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 1670 0 0 {name=l128 lab=ENB}
C {devices/lab_pin.sym} -360 1700 0 0 {name=l129 lab=EN}
C {devices/lab_pin.sym} -320 1730 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} -320 1700 0 0 {name=l131 lab=VSS}
T {enable inverter} -310 1740 0 0 0.2 0.2 {}
T {Hold switches} -700 1990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 2050 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2080 0 0 {name=l132 lab=HN1}
C {devices/lab_pin.sym} -620 2050 0 0 {name=l133 lab=HOLD}
C {devices/lab_pin.sym} -580 2020 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} -580 2050 0 0 {name=l135 lab=VDD}
T {NOR of HOLD and ENB} -570 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2050 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2080 0 0 {name=l136 lab=CLOSE}
C {devices/lab_pin.sym} -360 2050 0 0 {name=l137 lab=ENB}
C {devices/lab_pin.sym} -320 2020 0 0 {name=l138 lab=HN1}
C {devices/lab_pin.sym} -320 2050 0 0 {name=l139 lab=VDD}
T {NOR of HOLD and ENB} -310 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2050 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2020 0 0 {name=l140 lab=CLOSE}
C {devices/lab_pin.sym} -100 2050 0 0 {name=l141 lab=HOLD}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -60 2050 0 0 {name=l143 lab=VSS}
T {NOR pull-down} -50 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2050 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2020 0 0 {name=l144 lab=CLOSE}
C {devices/lab_pin.sym} 160 2050 0 0 {name=l145 lab=ENB}
C {devices/lab_pin.sym} 200 2080 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l147 lab=VSS}
T {NOR pull-down} 210 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2050 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 2080 0 0 {name=l148 lab=OPEN}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l149 lab=CLOSE}
C {devices/lab_pin.sym} 460 2020 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 460 2050 0 0 {name=l151 lab=VDD}
T {inverter} 470 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2050 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2020 0 0 {name=l152 lab=OPEN}
C {devices/lab_pin.sym} 680 2050 0 0 {name=l153 lab=CLOSE}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 720 2050 0 0 {name=l155 lab=VSS}
T {inverter} 730 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2250 0 0 {name=MN13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2220 0 0 {name=l156 lab=HN}
C {devices/lab_pin.sym} -620 2250 0 0 {name=l157 lab=CLOSE}
C {devices/lab_pin.sym} -580 2280 0 0 {name=l158 lab=VBG}
C {devices/lab_pin.sym} -580 2250 0 0 {name=l159 lab=VSS}
T {2/0.5 um: hold switch, long for low leakage} -570 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2250 0 0 {name=MP15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2280 0 0 {name=l160 lab=HN}
C {devices/lab_pin.sym} -360 2250 0 0 {name=l161 lab=OPEN}
C {devices/lab_pin.sym} -320 2220 0 0 {name=l162 lab=VBG}
C {devices/lab_pin.sym} -320 2250 0 0 {name=l163 lab=VDD}
T {PMOS half, conducts at 0.6 V at ss} -310 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 2250 0 0 {name=CHN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l164 lab=HN}
C {devices/lab_pin.sym} -80 2280 0 0 {name=l165 lab=VSS}
T {1 pF: hold node, 67 ns with R3} -50 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2250 0 0 {name=MN14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2220 0 0 {name=l166 lab=VBN}
C {devices/lab_pin.sym} 160 2250 0 0 {name=l167 lab=CLOSE}
C {devices/lab_pin.sym} 200 2280 0 0 {name=l168 lab=VBNC}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l169 lab=VSS}
T {0.5/1 um: bias switch, low leakage} 210 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 2250 0 0 {name=CBN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2220 0 0 {name=l170 lab=VBN}
C {devices/lab_pin.sym} 440 2280 0 0 {name=l171 lab=VSS}
T {2 pF: held buffer bias} 470 2290 0 0 0.2 0.2 {}
T {VREFC buffer} -700 2540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2600 0 0 {name=MN20C l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2570 0 0 {name=l172 lab=LOADC}
C {devices/lab_pin.sym} -620 2600 0 0 {name=l173 lab=FBC}
C {devices/lab_pin.sym} -580 2630 0 0 {name=l174 lab=TAILC}
C {devices/lab_pin.sym} -580 2600 0 0 {name=l175 lab=VSS}
T {8/4 um: input pair, long for gain and offset} -570 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 2600 0 0 {name=MN21C l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2570 0 0 {name=l176 lab=AMPC}
C {devices/lab_pin.sym} -360 2600 0 0 {name=l177 lab=HN}
C {devices/lab_pin.sym} -320 2630 0 0 {name=l178 lab=TAILC}
C {devices/lab_pin.sym} -320 2600 0 0 {name=l179 lab=VSS}
T {matched to MN20C} -310 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 2600 0 0 {name=MP20C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2630 0 0 {name=l180 lab=LOADC}
C {devices/lab_pin.sym} -100 2600 0 0 {name=l181 lab=LOADC}
C {devices/lab_pin.sym} -60 2570 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} -60 2600 0 0 {name=l183 lab=VDD}
T {2/2 um: load} -50 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2600 0 0 {name=MP21C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l184 lab=AMPC}
C {devices/lab_pin.sym} 160 2600 0 0 {name=l185 lab=LOADC}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 200 2600 0 0 {name=l187 lab=VDD}
T {matched load} 210 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2600 0 0 {name=MN22C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 2570 0 0 {name=l188 lab=TAILC}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l189 lab=VBN}
C {devices/lab_pin.sym} 460 2630 0 0 {name=l190 lab=TENC}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l191 lab=VSS}
T {4/2 um: tail, 6 uA, slews the pass gate back after start} 470 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MN23C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l192 lab=TENC}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l193 lab=EN}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 720 2600 0 0 {name=l195 lab=VSS}
T {tail enable} 730 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2800 0 0 {name=MN24C l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2770 0 0 {name=l196 lab=GC}
C {devices/lab_pin.sym} -620 2800 0 0 {name=l197 lab=EN}
C {devices/lab_pin.sym} -580 2830 0 0 {name=l198 lab=AMPC}
C {devices/lab_pin.sym} -580 2800 0 0 {name=l199 lab=VSS}
T {isolates the pass gate in sleep} -570 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2800 0 0 {name=MP24C l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 2830 0 0 {name=l200 lab=GC}
C {devices/lab_pin.sym} -360 2800 0 0 {name=l201 lab=ENB}
C {devices/lab_pin.sym} -320 2770 0 0 {name=l202 lab=AMPC}
C {devices/lab_pin.sym} -320 2800 0 0 {name=l203 lab=VDD}
T {PMOS half of the gate switch} -310 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 2800 0 0 {name=MP25C l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 2830 0 0 {name=l204 lab=SRCC}
C {devices/lab_pin.sym} -100 2800 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} -60 2770 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} -60 2800 0 0 {name=l207 lab=VDD}
T {20/0.3 um: header, 5 mV at 70 uA} -50 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2800 0 0 {name=MP26C l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l208 lab=VREFC}
C {devices/lab_pin.sym} 160 2800 0 0 {name=l209 lab=GC}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l210 lab=SRCC}
C {devices/lab_pin.sym} 200 2800 0 0 {name=l211 lab=VDD}
T {20/0.3 um: pass, 70 uA at VSD 0.15 V at ss, no larger to limit start overshoot} 210 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2800 0 0 {name=MN25C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 2770 0 0 {name=l212 lab=DIVC}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l213 lab=EN}
C {devices/lab_pin.sym} 460 2830 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 460 2800 0 0 {name=l215 lab=VSS}
T {divider switch, 0.1 % of the leg} 470 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2800 0 0 {name=RFA1 w=0.5u l=36.664u model=rppd body=VSS spiceprefix=X b=8 m=1}
C {devices/lab_pin.sym} 700 2770 0 0 {name=l216 lab=VREFC}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l217 lab=FCT}
T {divider top, 1.5 uA} 730 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 3000 0 0 {name=RFA2 w=0.5u l=24.169u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} -600 2970 0 0 {name=l218 lab=FCT}
C {devices/lab_pin.sym} -600 3030 0 0 {name=l219 lab=FBC}
T {fast-charge tap at 94 %, below the overshoot of the charger} -570 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 3000 0 0 {name=RFB1 w=0.5u l=23.077u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 2970 0 0 {name=l220 lab=FBC}
C {devices/lab_pin.sym} -340 3030 0 0 {name=l221 lab=FDT}
T {discharge tap at 103 %} -310 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 3000 0 0 {name=RFB2 w=0.5u l=38.608u model=rppd body=VSS spiceprefix=X b=18 m=1}
C {devices/lab_pin.sym} -80 2970 0 0 {name=l222 lab=FDT}
C {devices/lab_pin.sym} -80 3030 0 0 {name=l223 lab=DIVC}
T {sets 0.9 V from the 0.6 V hold node} -50 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 3000 0 0 {name=RZC w=0.5u l=35.445u model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l224 lab=GC}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l225 lab=ZC}
T {zero near the load pole} 210 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 3000 0 0 {name=CCC model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2970 0 0 {name=l226 lab=ZC}
C {devices/lab_pin.sym} 440 3030 0 0 {name=l227 lab=VREFC}
T {1.3 pF: zero at 0.8 MHz, slew 2 V/us} 470 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=MN26C l=2u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 0 {name=l228 lab=VREFC}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l229 lab=VBN}
C {devices/lab_pin.sym} 720 3030 0 0 {name=l230 lab=KC}
C {devices/lab_pin.sym} 720 3000 0 0 {name=l231 lab=VSS}
T {7/2 um: 10 uA sink, load-pole gm at no load} 730 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 3200 0 0 {name=MN27C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3170 0 0 {name=l232 lab=KC}
C {devices/lab_pin.sym} -620 3200 0 0 {name=l233 lab=EN}
C {devices/lab_pin.sym} -580 3230 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} -580 3200 0 0 {name=l235 lab=VSS}
T {sink enable} -570 3240 0 0 0.2 0.2 {}
T {Fast charge} -700 3490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 3550 0 0 {name=MN40 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3520 0 0 {name=l236 lab=DD}
C {devices/lab_pin.sym} -620 3550 0 0 {name=l237 lab=FDT}
C {devices/lab_pin.sym} -580 3580 0 0 {name=l238 lab=TD}
C {devices/lab_pin.sym} -580 3550 0 0 {name=l239 lab=VSS}
T {comparator pair} -570 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 3550 0 0 {name=MN41 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3520 0 0 {name=l240 lab=OD}
C {devices/lab_pin.sym} -360 3550 0 0 {name=l241 lab=HN}
C {devices/lab_pin.sym} -320 3580 0 0 {name=l242 lab=TD}
C {devices/lab_pin.sym} -320 3550 0 0 {name=l243 lab=VSS}
T {comparator pair} -310 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 3550 0 0 {name=MP40 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3580 0 0 {name=l244 lab=DD}
C {devices/lab_pin.sym} -100 3550 0 0 {name=l245 lab=DD}
C {devices/lab_pin.sym} -60 3520 0 0 {name=l246 lab=VDD}
C {devices/lab_pin.sym} -60 3550 0 0 {name=l247 lab=VDD}
T {load} -50 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3550 0 0 {name=MP41 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 3580 0 0 {name=l248 lab=OD}
C {devices/lab_pin.sym} 160 3550 0 0 {name=l249 lab=DD}
C {devices/lab_pin.sym} 200 3520 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 200 3550 0 0 {name=l251 lab=VDD}
T {load} 210 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3550 0 0 {name=MN42 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 3520 0 0 {name=l252 lab=TD}
C {devices/lab_pin.sym} 420 3550 0 0 {name=l253 lab=VBN}
C {devices/lab_pin.sym} 460 3580 0 0 {name=l254 lab=ED}
C {devices/lab_pin.sym} 460 3550 0 0 {name=l255 lab=VSS}
T {2/2 um: 3 uA tail} 470 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3550 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3520 0 0 {name=l256 lab=ED}
C {devices/lab_pin.sym} 680 3550 0 0 {name=l257 lab=EN}
C {devices/lab_pin.sym} 720 3580 0 0 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 720 3550 0 0 {name=l259 lab=VSS}
T {tail enable} 730 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3750 0 0 {name=MP44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3780 0 0 {name=l260 lab=DD}
C {devices/lab_pin.sym} -620 3750 0 0 {name=l261 lab=EN}
C {devices/lab_pin.sym} -580 3720 0 0 {name=l262 lab=VDD}
C {devices/lab_pin.sym} -580 3750 0 0 {name=l263 lab=VDD}
T {turns the mirror off in sleep, else it fights MN44} -570 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 3750 0 0 {name=MN44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3720 0 0 {name=l264 lab=OD}
C {devices/lab_pin.sym} -360 3750 0 0 {name=l265 lab=ENB}
C {devices/lab_pin.sym} -320 3780 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} -320 3750 0 0 {name=l267 lab=VSS}
T {keeps the discharger off in sleep} -310 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 3750 0 0 {name=MN45 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3720 0 0 {name=l268 lab=VREFC}
C {devices/lab_pin.sym} -100 3750 0 0 {name=l269 lab=OD}
C {devices/lab_pin.sym} -60 3780 0 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} -60 3750 0 0 {name=l271 lab=VSS}
T {1/4 um: pulls back a start overshoot, long so the comparator low level leaves it off} -50 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3750 0 0 {name=MN30 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 3720 0 0 {name=l272 lab=DF}
C {devices/lab_pin.sym} 160 3750 0 0 {name=l273 lab=FCT}
C {devices/lab_pin.sym} 200 3780 0 0 {name=l274 lab=TF}
C {devices/lab_pin.sym} 200 3750 0 0 {name=l275 lab=VSS}
T {comparator pair} 210 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3750 0 0 {name=MN31 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 3720 0 0 {name=l276 lab=OF}
C {devices/lab_pin.sym} 420 3750 0 0 {name=l277 lab=HN}
C {devices/lab_pin.sym} 460 3780 0 0 {name=l278 lab=TF}
C {devices/lab_pin.sym} 460 3750 0 0 {name=l279 lab=VSS}
T {comparator pair} 470 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3750 0 0 {name=MP30 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3780 0 0 {name=l280 lab=DF}
C {devices/lab_pin.sym} 680 3750 0 0 {name=l281 lab=DF}
C {devices/lab_pin.sym} 720 3720 0 0 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 720 3750 0 0 {name=l283 lab=VDD}
T {load} 730 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3950 0 0 {name=MP31 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3980 0 0 {name=l284 lab=OF}
C {devices/lab_pin.sym} -620 3950 0 0 {name=l285 lab=DF}
C {devices/lab_pin.sym} -580 3920 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} -580 3950 0 0 {name=l287 lab=VDD}
T {load} -570 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 3950 0 0 {name=MN32 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 3920 0 0 {name=l288 lab=TF}
C {devices/lab_pin.sym} -360 3950 0 0 {name=l289 lab=VBN}
C {devices/lab_pin.sym} -320 3980 0 0 {name=l290 lab=EF}
C {devices/lab_pin.sym} -320 3950 0 0 {name=l291 lab=VSS}
T {2/2 um: 3 uA tail, 10 ns to turn the charger off} -310 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 3950 0 0 {name=MN33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 3920 0 0 {name=l292 lab=EF}
C {devices/lab_pin.sym} -100 3950 0 0 {name=l293 lab=EN}
C {devices/lab_pin.sym} -60 3980 0 0 {name=l294 lab=VSS}
C {devices/lab_pin.sym} -60 3950 0 0 {name=l295 lab=VSS}
T {tail enable} -50 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3950 0 0 {name=MP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 3980 0 0 {name=l296 lab=OF}
C {devices/lab_pin.sym} 160 3950 0 0 {name=l297 lab=EN}
C {devices/lab_pin.sym} 200 3920 0 0 {name=l298 lab=VDD}
C {devices/lab_pin.sym} 200 3950 0 0 {name=l299 lab=VDD}
T {keeps the charger off in sleep} 210 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3950 0 0 {name=MP33 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 3980 0 0 {name=l300 lab=VREFC}
C {devices/lab_pin.sym} 420 3950 0 0 {name=l301 lab=OF}
C {devices/lab_pin.sym} 460 3920 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 460 3950 0 0 {name=l303 lab=VDD}
T {4/0.3 um: fast charge, 0.5 mA into 200 pF} 470 3990 0 0 0.2 0.2 {}
T {VREFL buffer} -700 4240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 4300 0 0 {name=MN20L l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4270 0 0 {name=l304 lab=LOADL}
C {devices/lab_pin.sym} -620 4300 0 0 {name=l305 lab=FBL}
C {devices/lab_pin.sym} -580 4330 0 0 {name=l306 lab=TAILL}
C {devices/lab_pin.sym} -580 4300 0 0 {name=l307 lab=VSS}
T {8/4 um: input pair, long for gain and offset} -570 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 4300 0 0 {name=MN21L l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4270 0 0 {name=l308 lab=AMPL}
C {devices/lab_pin.sym} -360 4300 0 0 {name=l309 lab=HN}
C {devices/lab_pin.sym} -320 4330 0 0 {name=l310 lab=TAILL}
C {devices/lab_pin.sym} -320 4300 0 0 {name=l311 lab=VSS}
T {matched to MN20L} -310 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 4300 0 0 {name=MP20L l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 4330 0 0 {name=l312 lab=LOADL}
C {devices/lab_pin.sym} -100 4300 0 0 {name=l313 lab=LOADL}
C {devices/lab_pin.sym} -60 4270 0 0 {name=l314 lab=VDD}
C {devices/lab_pin.sym} -60 4300 0 0 {name=l315 lab=VDD}
T {2/2 um: load} -50 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4300 0 0 {name=MP21L l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 4330 0 0 {name=l316 lab=AMPL}
C {devices/lab_pin.sym} 160 4300 0 0 {name=l317 lab=LOADL}
C {devices/lab_pin.sym} 200 4270 0 0 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 200 4300 0 0 {name=l319 lab=VDD}
T {matched load} 210 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4300 0 0 {name=MN22L l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 4270 0 0 {name=l320 lab=TAILL}
C {devices/lab_pin.sym} 420 4300 0 0 {name=l321 lab=VBN}
C {devices/lab_pin.sym} 460 4330 0 0 {name=l322 lab=TENL}
C {devices/lab_pin.sym} 460 4300 0 0 {name=l323 lab=VSS}
T {2/2 um: tail, 3 uA} 470 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4300 0 0 {name=MN23L l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4270 0 0 {name=l324 lab=TENL}
C {devices/lab_pin.sym} 680 4300 0 0 {name=l325 lab=EN}
C {devices/lab_pin.sym} 720 4330 0 0 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 720 4300 0 0 {name=l327 lab=VSS}
T {tail enable} 730 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 4500 0 0 {name=MN24L l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4470 0 0 {name=l328 lab=GL}
C {devices/lab_pin.sym} -620 4500 0 0 {name=l329 lab=EN}
C {devices/lab_pin.sym} -580 4530 0 0 {name=l330 lab=AMPL}
C {devices/lab_pin.sym} -580 4500 0 0 {name=l331 lab=VSS}
T {isolates the pass gate in sleep} -570 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 4500 0 0 {name=MP24L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 4530 0 0 {name=l332 lab=GL}
C {devices/lab_pin.sym} -360 4500 0 0 {name=l333 lab=ENB}
C {devices/lab_pin.sym} -320 4470 0 0 {name=l334 lab=AMPL}
C {devices/lab_pin.sym} -320 4500 0 0 {name=l335 lab=VDD}
T {PMOS half of the gate switch} -310 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 4500 0 0 {name=MP25L l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 4530 0 0 {name=l336 lab=SRCL}
C {devices/lab_pin.sym} -100 4500 0 0 {name=l337 lab=ENB}
C {devices/lab_pin.sym} -60 4470 0 0 {name=l338 lab=VDD}
C {devices/lab_pin.sym} -60 4500 0 0 {name=l339 lab=VDD}
T {60/0.2 um: header, 5 mV at 100 uA at ss} -50 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 4500 0 0 {name=MP26L l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 4530 0 0 {name=l340 lab=VREFL}
C {devices/lab_pin.sym} 160 4500 0 0 {name=l341 lab=GL}
C {devices/lab_pin.sym} 200 4470 0 0 {name=l342 lab=SRCL}
C {devices/lab_pin.sym} 200 4500 0 0 {name=l343 lab=VDD}
T {120/0.2 um: pass, 100 uA at VSD 0.15 V at ss} 210 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4500 0 0 {name=MN25L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 4470 0 0 {name=l344 lab=DIVL}
C {devices/lab_pin.sym} 420 4500 0 0 {name=l345 lab=EN}
C {devices/lab_pin.sym} 460 4530 0 0 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 460 4500 0 0 {name=l347 lab=VSS}
T {divider switch, 0.1 % of the leg} 470 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4500 0 0 {name=RLA w=0.5u l=38.889u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 700 4470 0 0 {name=l348 lab=VREFL}
C {devices/lab_pin.sym} 700 4530 0 0 {name=l349 lab=FBL}
T {divider top, 1.5 uA} 730 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 4700 0 0 {name=RLB w=0.5u l=37.797u model=rppd body=VSS spiceprefix=X b=19 m=1}
C {devices/lab_pin.sym} -600 4670 0 0 {name=l350 lab=FBL}
C {devices/lab_pin.sym} -600 4730 0 0 {name=l351 lab=DIVL}
T {sets 0.9 V from the 0.6 V hold node} -570 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 4700 0 0 {name=RZL w=0.5u l=38.462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 4670 0 0 {name=l352 lab=GL}
C {devices/lab_pin.sym} -340 4730 0 0 {name=l353 lab=ZL}
T {zero for the ladder load} -310 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 4700 0 0 {name=CCL model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 4670 0 0 {name=l354 lab=ZL}
C {devices/lab_pin.sym} -80 4730 0 0 {name=l355 lab=VREFL}
T {2 pF: Miller} -50 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 4700 0 0 {name=CDL model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 4670 0 0 {name=l356 lab=VREFL}
C {devices/lab_pin.sym} 180 4730 0 0 {name=l357 lab=VSS}
T {5 pF: local decoupling, holds VREFL in sleep} 210 4740 0 0 0.2 0.2 {}
