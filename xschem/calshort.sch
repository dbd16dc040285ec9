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
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=PHS}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=CALB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {static, minimum} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=CALB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=CAL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {static, minimum} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l9 lab=XS}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=CALB}
C {devices/lab_pin.sym} 170 0 0 0 {name=l12 lab=VDD}
T {short-enable NOR} 180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=SH}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=XS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=PHS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
T {short-enable NOR} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l17 lab=SH}
C {devices/lab_pin.sym} 170 180 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 130 150 0 0 {name=l19 lab=CALB}
C {devices/lab_pin.sym} 170 150 0 0 {name=l20 lab=VSS}
T {short-enable NOR} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l21 lab=SH}
C {devices/lab_pin.sym} 320 180 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l23 lab=PHS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l24 lab=VSS}
T {opens the short at the track edge} 330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 0 {name=l25 lab=SHB}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l27 lab=SH}
C {devices/lab_pin.sym} 470 0 0 0 {name=l28 lab=VDD}
T {complement for the PMOS halves} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 0 {name=l29 lab=SHB}
C {devices/lab_pin.sym} 470 180 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 430 150 0 0 {name=l31 lab=SH}
C {devices/lab_pin.sym} 470 150 0 0 {name=l32 lab=VSS}
T {complement for the PMOS halves} 480 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 150 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 120 0 0 {name=l33 lab=AP}
C {devices/lab_pin.sym} 670 180 0 0 {name=l34 lab=AN}
C {devices/lab_pin.sym} 630 150 0 0 {name=l35 lab=SH}
C {devices/lab_pin.sym} 670 150 0 0 {name=l36 lab=VSS}
T {with the PMOS, about 300 ohm: plates equal within 3 ns} 680 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 0 0 0 {name=MSAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 30 0 0 {name=l37 lab=AP}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l38 lab=AN}
C {devices/lab_pin.sym} 630 0 0 0 {name=l39 lab=SHB}
C {devices/lab_pin.sym} 670 0 0 0 {name=l40 lab=VDD}
T {PMOS half, the plates sit near 0.7 V} 680 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 120 0 0 {name=l41 lab=BP}
C {devices/lab_pin.sym} 870 180 0 0 {name=l42 lab=BN}
C {devices/lab_pin.sym} 830 150 0 0 {name=l43 lab=SH}
C {devices/lab_pin.sym} 870 150 0 0 {name=l44 lab=VSS}
T {same as the A pair} 880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MSBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 30 0 0 {name=l45 lab=BP}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l46 lab=BN}
C {devices/lab_pin.sym} 830 0 0 0 {name=l47 lab=SHB}
C {devices/lab_pin.sym} 870 0 0 0 {name=l48 lab=VDD}
T {same as the A pair} 880 -10 0 0 0.15 0.15 {}
