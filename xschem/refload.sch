v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VREFC}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=RUN}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=CAL}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CALB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=CALB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=CAL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {minimum} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 170 30 0 0 {name=l10 lab=IDLE}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=RUN}
C {devices/lab_pin.sym} 170 0 0 0 {name=l12 lab=VDD}
T {NAND of RUN and CALB} 180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=IDLE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=CALB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
T {NAND of RUN and CALB} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l17 lab=IDLE}
C {devices/lab_pin.sym} 170 180 0 0 {name=l18 lab=X1}
C {devices/lab_pin.sym} 130 150 0 0 {name=l19 lab=RUN}
C {devices/lab_pin.sym} 170 150 0 0 {name=l20 lab=VSS}
T {NAND pull-down} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l23 lab=CALB}
C {devices/lab_pin.sym} 320 150 0 0 {name=l24 lab=VSS}
T {NAND pull-down} 330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 470 30 0 0 {name=l26 lab=OFFB}
C {devices/lab_pin.sym} 430 0 0 0 {name=l27 lab=IDLE}
C {devices/lab_pin.sym} 470 0 0 0 {name=l28 lab=VDD}
T {NAND of IDLE and EN} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=OFFB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=VDD}
T {NAND of IDLE and EN} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 0 {name=l33 lab=OFFB}
C {devices/lab_pin.sym} 470 180 0 0 {name=l34 lab=X2}
C {devices/lab_pin.sym} 430 150 0 0 {name=l35 lab=IDLE}
C {devices/lab_pin.sym} 470 150 0 0 {name=l36 lab=VSS}
T {NAND pull-down} 480 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l37 lab=X2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l39 lab=EN}
C {devices/lab_pin.sym} 620 150 0 0 {name=l40 lab=VSS}
T {NAND pull-down} 630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 770 30 0 0 {name=l42 lab=ON}
C {devices/lab_pin.sym} 730 0 0 0 {name=l43 lab=OFFB}
C {devices/lab_pin.sym} 770 0 0 0 {name=l44 lab=VDD}
T {drives the load switch} 780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 0 {name=l45 lab=ON}
C {devices/lab_pin.sym} 770 180 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 730 150 0 0 {name=l47 lab=OFFB}
C {devices/lab_pin.sym} 770 150 0 0 {name=l48 lab=VSS}
T {drives the load switch} 780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MN7 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l49 lab=SINK}
C {devices/lab_pin.sym} 920 180 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 880 150 0 0 {name=l51 lab=ON}
C {devices/lab_pin.sym} 920 150 0 0 {name=l52 lab=VSS}
T {thick oxide: off in sleep with fA of leakage from the held VREFC, 0.25 kohm on} 930 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RL w=1u l=10.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l53 lab=VREFC}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l54 lab=SINK}
T {3.1 kohm with the switch: 290 uA at 0.9 V, the CDAC draw at 80 MS/s measured with its complement units} 1120 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1250 120 0 0 {name=l55 lab=VREFC}
C {devices/lab_pin.sym} 1250 180 0 0 {name=l56 lab=VSS}
T {route to the CDAC reference rail} 1270 140 0 0 0.15 0.15 {}
