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
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=PHD}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=RUNB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=RUN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {static, minimum} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=RUNB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=RUN}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {static, minimum} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 170 30 0 0 {name=l10 lab=CEB}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=RUN}
C {devices/lab_pin.sym} 170 0 0 0 {name=l12 lab=VDD}
T {NAND of RUN, CAL and EN, minimum} 180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=CEB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=CAL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
T {NAND of RUN, CAL and EN, minimum} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 470 30 0 0 {name=l18 lab=CEB}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 470 0 0 0 {name=l20 lab=VDD}
T {NAND of RUN, CAL and EN, minimum} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l21 lab=CEB}
C {devices/lab_pin.sym} 170 180 0 0 {name=l22 lab=X1}
C {devices/lab_pin.sym} 130 150 0 0 {name=l23 lab=RUN}
C {devices/lab_pin.sym} 170 150 0 0 {name=l24 lab=VSS}
T {three in series, twice minimum} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l25 lab=X1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l26 lab=X3}
C {devices/lab_pin.sym} 280 150 0 0 {name=l27 lab=CAL}
C {devices/lab_pin.sym} 320 150 0 0 {name=l28 lab=VSS}
T {three in series, twice minimum} 330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 0 {name=l29 lab=X3}
C {devices/lab_pin.sym} 470 180 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 430 150 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 470 150 0 0 {name=l32 lab=VSS}
T {three in series, twice minimum} 480 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l34 lab=CE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=CEB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
T {static, minimum} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l37 lab=CE}
C {devices/lab_pin.sym} 620 180 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l39 lab=CEB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l40 lab=VSS}
T {static, minimum} 630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 770 30 0 0 {name=l42 lab=OFFB}
C {devices/lab_pin.sym} 730 0 0 0 {name=l43 lab=RUNB}
C {devices/lab_pin.sym} 770 0 0 0 {name=l44 lab=VDD}
T {NAND of RUNB and EN} 780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l46 lab=OFFB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l47 lab=EN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l48 lab=VDD}
T {NAND of RUNB and EN} 930 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 0 {name=l49 lab=OFFB}
C {devices/lab_pin.sym} 770 180 0 0 {name=l50 lab=X2}
C {devices/lab_pin.sym} 730 150 0 0 {name=l51 lab=RUNB}
C {devices/lab_pin.sym} 770 150 0 0 {name=l52 lab=VSS}
T {NAND pull-down} 780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l53 lab=X2}
C {devices/lab_pin.sym} 920 180 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 880 150 0 0 {name=l55 lab=EN}
C {devices/lab_pin.sym} 920 150 0 0 {name=l56 lab=VSS}
T {NAND pull-down} 930 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l58 lab=ON}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l59 lab=OFFB}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l60 lab=VDD}
T {drives the load switch} 1080 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 150 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 120 0 0 {name=l61 lab=ON}
C {devices/lab_pin.sym} 1070 180 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l63 lab=OFFB}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l64 lab=VSS}
T {drives the load switch} 1080 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN7 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l65 lab=SINK}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l67 lab=ON}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l68 lab=VSS}
T {thick oxide: off in sleep with fA of leakage from the held VREFC, 0.25 kohm on} 1230 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RL w=1u l=10.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l69 lab=VREFC}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l70 lab=SINK}
T {3.1 kohm with the switch: 290 uA at 0.9 V, the CDAC draw at 80 MS/s measured with its complement units} 1420 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l72 lab=PHDB}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l73 lab=PHD}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l74 lab=VDD}
T {PHD inverted for plate B, small: 2 fF on PHD} 1580 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 150 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l75 lab=PHDB}
C {devices/lab_pin.sym} 1570 180 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1530 150 0 0 {name=l77 lab=PHD}
C {devices/lab_pin.sym} 1570 150 0 0 {name=l78 lab=VSS}
T {PHD inverted for plate B} 1580 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l80 lab=NAA}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l81 lab=PHD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l82 lab=VDD}
T {NAND of PHD and CE, small} 1730 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 0 0 0 {name=MPEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -30 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1870 30 0 0 {name=l84 lab=NAA}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l85 lab=CE}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l86 lab=VDD}
T {NAND of PHD and CE} 1880 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MNNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l87 lab=NAA}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l88 lab=XAA}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l89 lab=PHD}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l90 lab=VSS}
T {PHD next to the output} 1730 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 150 0 0 {name=MNEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 120 0 0 {name=l91 lab=XAA}
C {devices/lab_pin.sym} 1870 180 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1830 150 0 0 {name=l93 lab=CE}
C {devices/lab_pin.sym} 1870 150 0 0 {name=l94 lab=VSS}
T {NAND pull-down} 1880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPBA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l96 lab=DRVA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l97 lab=NAA}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l98 lab=VDD}
T {buffer, fan-out of three} 2030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNBA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l99 lab=DRVA}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l101 lab=NAA}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l102 lab=VSS}
T {buffer, fan-out of three} 2030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=MPCA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 -30 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2170 30 0 0 {name=l104 lab=DRVBA}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l105 lab=DRVA}
C {devices/lab_pin.sym} 2170 0 0 0 {name=l106 lab=VDD}
T {buffer: 25 fF of output-stage gates in 0.1 ns} 2180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 150 0 0 {name=MNCA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 120 0 0 {name=l107 lab=DRVBA}
C {devices/lab_pin.sym} 2170 180 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2130 150 0 0 {name=l109 lab=DRVA}
C {devices/lab_pin.sym} 2170 150 0 0 {name=l110 lab=VSS}
T {buffer} 2180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPDA l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l111 lab=VREFC}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l112 lab=PLATEA}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l113 lab=DRVBA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l114 lab=VDD}
T {from VREFC: 1.9 pF to within 1 % of VREFC in a half period at ss, -40 C; gate at VDD keeps it off in sleep} 2330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MNDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l115 lab=PLATEA}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l117 lab=DRVBA}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l118 lab=VSS}
T {empties the plate in the other half period} 2330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=CDA model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l119 lab=PLATEA}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l120 lab=VSS}
T {1.94 pF charged to VREFC once a clock: half the converting CDACs' draw} 2520 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l122 lab=NAB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l123 lab=PHDB}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l124 lab=VDD}
T {NAND of PHDB and CE, small} 2730 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 0 0 0 {name=MPEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 -30 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2870 30 0 0 {name=l126 lab=NAB}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l127 lab=CE}
C {devices/lab_pin.sym} 2870 0 0 0 {name=l128 lab=VDD}
T {NAND of PHDB and CE} 2880 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MNNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l129 lab=NAB}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l130 lab=XAB}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l131 lab=PHDB}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l132 lab=VSS}
T {PHDB next to the output} 2730 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 150 0 0 {name=MNEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 120 0 0 {name=l133 lab=XAB}
C {devices/lab_pin.sym} 2870 180 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2830 150 0 0 {name=l135 lab=CE}
C {devices/lab_pin.sym} 2870 150 0 0 {name=l136 lab=VSS}
T {NAND pull-down} 2880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPBB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l138 lab=DRVB}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l139 lab=NAB}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l140 lab=VDD}
T {buffer, fan-out of three} 3030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MNBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l141 lab=DRVB}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l143 lab=NAB}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l144 lab=VSS}
T {buffer, fan-out of three} 3030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 0 0 0 {name=MPCB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 -30 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3170 30 0 0 {name=l146 lab=DRVBB}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l147 lab=DRVB}
C {devices/lab_pin.sym} 3170 0 0 0 {name=l148 lab=VDD}
T {buffer: 25 fF of output-stage gates in 0.1 ns} 3180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 150 0 0 {name=MNCB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 120 0 0 {name=l149 lab=DRVBB}
C {devices/lab_pin.sym} 3170 180 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 3130 150 0 0 {name=l151 lab=DRVB}
C {devices/lab_pin.sym} 3170 150 0 0 {name=l152 lab=VSS}
T {buffer} 3180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MPDB l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l153 lab=VREFC}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l154 lab=PLATEB}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l155 lab=DRVBB}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l156 lab=VDD}
T {from VREFC: 1.9 pF to within 1 % of VREFC in a half period at ss, -40 C; gate at VDD keeps it off in sleep} 3330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=MNDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l157 lab=PLATEB}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l159 lab=DRVBB}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l160 lab=VSS}
T {empties the plate in the other half period} 3330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 150 0 0 {name=CDB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l161 lab=PLATEB}
C {devices/lab_pin.sym} 3500 180 0 0 {name=l162 lab=VSS}
T {1.94 pF charged to VREFC once a clock: half the converting CDACs' draw} 3520 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3700 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3700 120 0 0 {name=l163 lab=VREFC}
C {devices/lab_pin.sym} 3700 180 0 0 {name=l164 lab=VSS}
T {route to the CDAC reference rail} 3720 140 0 0 0.15 0.15 {}
