v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine slices 3 and 4} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=TRIMA3}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=TRIMA2}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=TRIMA1}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=TRIMA0}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=TRIMB3}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=TRIMB2}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=TRIMB1}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=TRIMB0}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=PHF}
C {devices/opin.sym} -300 390 0 0 {name=p14 lab=QA}
C {devices/opin.sym} -300 420 0 0 {name=p15 lab=QB}
C {devices/iopin.sym} -300 450 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -300 480 0 0 {name=p17 lab=VSS}
C {xschem/comp_fine.sym} 100 200 0 0 {name=xa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -20 240 0 0 {name=l3 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -20 280 0 0 {name=l5 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l7 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 340 0 0 {name=l8 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 360 0 0 {name=l9 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 380 0 0 {name=l10 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 420 0 0 {name=l12 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 440 0 0 {name=l13 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 460 0 0 {name=l14 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -20 500 0 0 {name=l16 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l17 sig_type=std_logic lab=TRIMA3}
C {devices/lab_pin.sym} -20 540 0 0 {name=l18 sig_type=std_logic lab=TRIMA2}
C {devices/lab_pin.sym} -20 560 0 0 {name=l19 sig_type=std_logic lab=TRIMA1}
C {devices/lab_pin.sym} -20 580 0 0 {name=l20 sig_type=std_logic lab=TRIMA0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} -20 620 0 0 {name=l22 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} -20 640 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {slice 3: 5 gates on CDAC_a, 3 on CDAC_b} 0 140 0 0 0.2 0.2 {}
C {xschem/comp_fine.sym} 700 200 0 0 {name=xb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l25 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 580 220 0 0 {name=l26 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 580 240 0 0 {name=l27 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 580 280 0 0 {name=l29 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 580 320 0 0 {name=l31 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 580 340 0 0 {name=l32 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 580 360 0 0 {name=l33 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 580 380 0 0 {name=l34 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l35 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 580 420 0 0 {name=l36 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 580 440 0 0 {name=l37 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 580 460 0 0 {name=l38 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 580 480 0 0 {name=l39 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 580 500 0 0 {name=l40 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 580 520 0 0 {name=l41 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 580 540 0 0 {name=l42 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 580 560 0 0 {name=l43 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 580 580 0 0 {name=l44 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=PHF}
C {devices/lab_pin.sym} 580 620 0 0 {name=l46 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 640 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 660 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {slice 4: 4 gates on CDAC_a, 4 on CDAC_b} 600 140 0 0 0.2 0.2 {}
