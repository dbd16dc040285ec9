v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=PHS}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=GP}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=GN}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=INP}
T {1 pF: alpha 0.78 with the gates of 15 comparators, and holds their kickback against T2} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=INN}
T {matched to CCP} 220 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MRP l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 420 180 0 0 {name=l14 lab=T2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l15 lab=GP}
C {devices/lab_pin.sym} 420 150 0 0 {name=l16 lab=VSS}
T {gate on the VINP booster: about 70 ohm, the comparator side follows T2 in track and opens with the CDAC switches} 430 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MRN l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 620 180 0 0 {name=l22 lab=T2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l23 lab=GN}
C {devices/lab_pin.sym} 620 150 0 0 {name=l24 lab=VSS}
T {matched to MRP} 630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 330 0 0 {name=l29 lab=D1}
C {devices/lab_pin.sym} 170 270 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 130 300 0 0 {name=l31 lab=PHS}
C {devices/lab_pin.sym} 170 300 0 0 {name=l32 lab=VDD}
T {delay stage} 180 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 450 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 420 0 0 {name=l33 lab=D1}
C {devices/lab_pin.sym} 170 480 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 130 450 0 0 {name=l35 lab=PHS}
C {devices/lab_pin.sym} 170 450 0 0 {name=l36 lab=VSS}
T {delay stage} 180 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l37 lab=D2}
C {devices/lab_pin.sym} 320 270 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 lab=D1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l40 lab=VDD}
T {delay stage, the tie waits for the switches to open} 330 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l41 lab=D2}
C {devices/lab_pin.sym} 320 480 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 280 450 0 0 {name=l43 lab=D1}
C {devices/lab_pin.sym} 320 450 0 0 {name=l44 lab=VSS}
T {delay stage} 330 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 330 0 0 {name=l45 lab=XS}
C {devices/lab_pin.sym} 470 270 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 430 300 0 0 {name=l47 lab=PHS}
C {devices/lab_pin.sym} 470 300 0 0 {name=l48 lab=VDD}
T {tie-enable NOR} 480 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l49 lab=SH}
C {devices/lab_pin.sym} 620 270 0 0 {name=l50 lab=XS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l51 lab=D2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 lab=VDD}
T {tie-enable NOR, drives 16 um of gate} 630 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 450 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 420 0 0 {name=l53 lab=SH}
C {devices/lab_pin.sym} 470 480 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 430 450 0 0 {name=l55 lab=PHS}
C {devices/lab_pin.sym} 470 450 0 0 {name=l56 lab=VSS}
T {releases the tie at once when tracking starts} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l57 lab=SH}
C {devices/lab_pin.sym} 620 480 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 580 450 0 0 {name=l59 lab=D2}
C {devices/lab_pin.sym} 620 450 0 0 {name=l60 lab=VSS}
T {tie-enable NOR} 630 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 0 {name=l61 lab=SHB}
C {devices/lab_pin.sym} 770 270 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 730 300 0 0 {name=l63 lab=SH}
C {devices/lab_pin.sym} 770 300 0 0 {name=l64 lab=VDD}
T {complement, drives 32 um of gate} 780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 420 0 0 {name=l65 lab=SHB}
C {devices/lab_pin.sym} 770 480 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 730 450 0 0 {name=l67 lab=SH}
C {devices/lab_pin.sym} 770 450 0 0 {name=l68 lab=VSS}
T {complement, drives 32 um of gate} 780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MTP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l69 lab=INP}
C {devices/lab_pin.sym} 920 480 0 0 {name=l70 lab=T2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l71 lab=SH}
C {devices/lab_pin.sym} 920 450 0 0 {name=l72 lab=VSS}
T {ties the input side to T2 after sampling, 0.2 ns against 1 pF} 930 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MTPP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l73 lab=INP}
C {devices/lab_pin.sym} 920 270 0 0 {name=l74 lab=T2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l75 lab=SHB}
C {devices/lab_pin.sym} 920 300 0 0 {name=l76 lab=VDD}
T {PMOS half, carries most of the tie at 0.7 V} 930 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MTN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l77 lab=INN}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l78 lab=T2}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l79 lab=SH}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l80 lab=VSS}
T {matched to MTP} 1130 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MTNP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l81 lab=INN}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l82 lab=T2}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l83 lab=SHB}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l84 lab=VDD}
T {matched to MTPP} 1130 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l86 lab=VSS}
T {route to 15 comparators} 1320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l88 lab=VSS}
T {route to 15 comparators} 1470 -10 0 0 0.15 0.15 {}
