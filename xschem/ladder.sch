v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -400 0 0 {name=p1 lab=VREFL}
C {devices/opin.sym} -800 -380 0 0 {name=p2 lab=T0}
C {devices/opin.sym} -800 -360 0 0 {name=p3 lab=T1}
C {devices/opin.sym} -800 -340 0 0 {name=p4 lab=T2}
C {devices/opin.sym} -800 -320 0 0 {name=p5 lab=T3}
C {devices/opin.sym} -800 -300 0 0 {name=p6 lab=T4}
C {devices/ipin.sym} -800 -280 0 0 {name=p7 lab=LADEN}
C {devices/iopin.sym} -800 -260 0 0 {name=p8 lab=VSS}
T {String and end switches} -700 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 30 0 0 {name=l1 lab=NTOP}
C {devices/lab_pin.sym} -620 0 0 0 {name=l2 lab=LADENB}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l3 lab=VREFL}
C {devices/lab_pin.sym} -580 0 0 0 {name=l4 lab=VREFL}
T {40 um: 40 ohm at ss, included in RT} -570 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 0 0 0 {name=RT w=1u l=1.333u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 -30 0 0 {name=l5 lab=NTOP}
C {devices/lab_pin.sym} -340 30 0 0 {name=l6 lab=T4}
T {RT = 2 k - 2 RS, less the top switch} -310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 0 0 0 {name=RS4 w=1u l=2.665u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l7 lab=T4}
C {devices/lab_pin.sym} -80 30 0 0 {name=l8 lab=T3}
T {755 ohm: 75.5 mV step, the coarse thresholds measured at tt with the full gate load} -50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=RS3 w=1u l=2.665u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l9 lab=T3}
C {devices/lab_pin.sym} 180 30 0 0 {name=l10 lab=T2}
T {span unit} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=RS2 w=1u l=2.665u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l11 lab=T2}
C {devices/lab_pin.sym} 440 30 0 0 {name=l12 lab=T1}
T {span unit} 470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RS1 w=1u l=2.665u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l13 lab=T1}
C {devices/lab_pin.sym} 700 30 0 0 {name=l14 lab=T0}
T {span unit} 730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=RB w=1u l=20.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 170 0 0 {name=l15 lab=T0}
C {devices/lab_pin.sym} -600 230 0 0 {name=l16 lab=NBOT}
T {RB = 7 k - 2 RS, less the bottom switch} -570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=MN1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 170 0 0 {name=l17 lab=NBOT}
C {devices/lab_pin.sym} -360 200 0 0 {name=l18 lab=LADEN}
C {devices/lab_pin.sym} -320 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -320 200 0 0 {name=l20 lab=VSS}
T {20 um: 25 ohm, included in RB} -310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 200 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 230 0 0 {name=l21 lab=LADENB}
C {devices/lab_pin.sym} -100 200 0 0 {name=l22 lab=LADEN}
C {devices/lab_pin.sym} -60 170 0 0 {name=l23 lab=VREFL}
C {devices/lab_pin.sym} -60 200 0 0 {name=l24 lab=VREFL}
T {inverter on VREFL, no VDD here} -50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 lab=LADENB}
C {devices/lab_pin.sym} 160 200 0 0 {name=l26 lab=LADEN}
C {devices/lab_pin.sym} 200 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 200 200 0 0 {name=l28 lab=VSS}
T {inverter} 210 240 0 0 0.2 0.2 {}
T {Tap decoupling, disconnected in sleep} -700 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 550 0 0 {name=MN10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 520 0 0 {name=l29 lab=C0}
C {devices/lab_pin.sym} -620 550 0 0 {name=l30 lab=LADEN}
C {devices/lab_pin.sym} -580 580 0 0 {name=l31 lab=T0}
C {devices/lab_pin.sym} -580 550 0 0 {name=l32 lab=VSS}
T {4 um: keeps the cap on the tap below 1 ns} -570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 550 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 580 0 0 {name=l33 lab=C0}
C {devices/lab_pin.sym} -360 550 0 0 {name=l34 lab=LADENB}
C {devices/lab_pin.sym} -320 520 0 0 {name=l35 lab=T0}
C {devices/lab_pin.sym} -320 550 0 0 {name=l36 lab=VREFL}
T {PMOS half, T3 and T4 at ss} -310 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 550 0 0 {name=CT0 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 520 0 0 {name=l37 lab=C0}
C {devices/lab_pin.sym} -80 580 0 0 {name=l38 lab=VSS}
T {4 pF: 15 comparator gates and their kick} -50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 550 0 0 {name=MN11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 520 0 0 {name=l39 lab=C1}
C {devices/lab_pin.sym} 160 550 0 0 {name=l40 lab=LADEN}
C {devices/lab_pin.sym} 200 580 0 0 {name=l41 lab=T1}
C {devices/lab_pin.sym} 200 550 0 0 {name=l42 lab=VSS}
T {4 um: keeps the cap on the tap below 1 ns} 210 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 550 0 0 {name=MP11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 580 0 0 {name=l43 lab=C1}
C {devices/lab_pin.sym} 420 550 0 0 {name=l44 lab=LADENB}
C {devices/lab_pin.sym} 460 520 0 0 {name=l45 lab=T1}
C {devices/lab_pin.sym} 460 550 0 0 {name=l46 lab=VREFL}
T {PMOS half, T3 and T4 at ss} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 550 0 0 {name=CT1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 0 {name=l47 lab=C1}
C {devices/lab_pin.sym} 700 580 0 0 {name=l48 lab=VSS}
T {4 pF: 15 comparator gates and their kick} 730 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=MN12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 720 0 0 {name=l49 lab=C2}
C {devices/lab_pin.sym} -620 750 0 0 {name=l50 lab=LADEN}
C {devices/lab_pin.sym} -580 780 0 0 {name=l51 lab=T2}
C {devices/lab_pin.sym} -580 750 0 0 {name=l52 lab=VSS}
T {4 um: keeps the cap on the tap below 1 ns} -570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 750 0 0 {name=MP12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 780 0 0 {name=l53 lab=C2}
C {devices/lab_pin.sym} -360 750 0 0 {name=l54 lab=LADENB}
C {devices/lab_pin.sym} -320 720 0 0 {name=l55 lab=T2}
C {devices/lab_pin.sym} -320 750 0 0 {name=l56 lab=VREFL}
T {PMOS half, T3 and T4 at ss} -310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 750 0 0 {name=CT2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 720 0 0 {name=l57 lab=C2}
C {devices/lab_pin.sym} -80 780 0 0 {name=l58 lab=VSS}
T {7 pF: T2 also resets the coarse caps} -50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 750 0 0 {name=MN13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 720 0 0 {name=l59 lab=C3}
C {devices/lab_pin.sym} 160 750 0 0 {name=l60 lab=LADEN}
C {devices/lab_pin.sym} 200 780 0 0 {name=l61 lab=T3}
C {devices/lab_pin.sym} 200 750 0 0 {name=l62 lab=VSS}
T {4 um: keeps the cap on the tap below 1 ns} 210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 750 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 780 0 0 {name=l63 lab=C3}
C {devices/lab_pin.sym} 420 750 0 0 {name=l64 lab=LADENB}
C {devices/lab_pin.sym} 460 720 0 0 {name=l65 lab=T3}
C {devices/lab_pin.sym} 460 750 0 0 {name=l66 lab=VREFL}
T {PMOS half, T3 and T4 at ss} 470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 750 0 0 {name=CT3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 720 0 0 {name=l67 lab=C3}
C {devices/lab_pin.sym} 700 780 0 0 {name=l68 lab=VSS}
T {4 pF: 15 comparator gates and their kick} 730 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 950 0 0 {name=MN14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 920 0 0 {name=l69 lab=C4}
C {devices/lab_pin.sym} -620 950 0 0 {name=l70 lab=LADEN}
C {devices/lab_pin.sym} -580 980 0 0 {name=l71 lab=T4}
C {devices/lab_pin.sym} -580 950 0 0 {name=l72 lab=VSS}
T {4 um: keeps the cap on the tap below 1 ns} -570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 950 0 0 {name=MP14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 980 0 0 {name=l73 lab=C4}
C {devices/lab_pin.sym} -360 950 0 0 {name=l74 lab=LADENB}
C {devices/lab_pin.sym} -320 920 0 0 {name=l75 lab=T4}
C {devices/lab_pin.sym} -320 950 0 0 {name=l76 lab=VREFL}
T {PMOS half, T3 and T4 at ss} -310 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 950 0 0 {name=CT4 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 920 0 0 {name=l77 lab=C4}
C {devices/lab_pin.sym} -80 980 0 0 {name=l78 lab=VSS}
T {4 pF: 15 comparator gates and their kick} -50 990 0 0 0.2 0.2 {}
