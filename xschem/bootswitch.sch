v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=OUTA}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=OUTB}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=OUTC}
C {devices/opin.sym} -600 -330 0 0 {name=p9 lab=GATE}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=PHS}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PHSB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PHS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {phase NAND, drives three gates} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l5 lab=PHSB}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 130 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 170 0 0 0 {name=l8 lab=VDD}
T {sleep holds the booster in its hold state} 180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l9 lab=PHSB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l10 lab=NX}
C {devices/lab_pin.sym} -20 150 0 0 {name=l11 lab=PHS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
T {phase NAND, fast rise sets the aperture} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l13 lab=NX}
C {devices/lab_pin.sym} 170 180 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 130 150 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 170 150 0 0 {name=l16 lab=VSS}
T {phase NAND} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 lab=TOP}
C {devices/lab_pin.sym} 400 30 0 0 {name=l18 lab=BOT}
T {about 1.2 pF, eight times the gate load, so Vgs stays near VDD and the track gain above 0.997} 420 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l19 lab=BOT}
C {devices/lab_pin.sym} 620 180 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l21 lab=PHSB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l22 lab=VSS}
T {recharges the bottom plate in hold} 630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=TOP}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 620 0 0 0 {name=l26 lab=TOP}
T {recharges the top plate to VDD, well on TOP because TOP rises above VDD} 630 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=GATE}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l28 lab=TOP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=PG}
C {devices/lab_pin.sym} 820 0 0 0 {name=l30 lab=TOP}
T {connects the boosted plate to the gates in track} 830 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l32 lab=TOP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 lab=GATE}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 lab=TOP}
T {lifts the MP4 gate to TOP in hold, else MP4 never turns off} 1030 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l35 lab=PG}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l36 lab=PGC}
C {devices/lab_pin.sym} 980 150 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l38 lab=VSS}
T {cascode, keeps TOP off the MP4 gate pull-down} 1030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l39 lab=PGC}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 980 300 0 0 {name=l41 lab=PHS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l42 lab=VSS}
T {turns MP4 on in track, overpowers MP5 at the track edge} 1030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l43 lab=BOT}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l44 lab=VIN}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l45 lab=GATE}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l46 lab=VSS}
T {lifts the bottom plate onto the input} 1230 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l47 lab=GATE}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l48 lab=GC}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l50 lab=VSS}
T {cascode, keeps the boosted gate off the pull-down drain} 1430 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l51 lab=GC}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l53 lab=PHSB}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l54 lab=VSS}
T {pulls the gates and the boost charge down within 100 ps} 1430 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MSA l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l55 lab=OUTA}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l56 lab=VIN}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l57 lab=GATE}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l58 lab=VSS}
T {about 100 ohm into 1.8 pF, settles in 3 ns through 50 ohm} 1630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MSB l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l59 lab=OUTB}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l60 lab=VIN}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l61 lab=GATE}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l62 lab=VSS}
T {same as A so both CDACs sample alike} 1830 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MSC l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l63 lab=OUTC}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l64 lab=VIN}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l65 lab=GATE}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l66 lab=VSS}
T {wide, so its RC plus the T2 switch RC on the 1 pF coarse capacitor matches the CDAC plate lag} 2030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 150 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l67 lab=GATE}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l68 lab=VSS}
T {boosted gate route to three switches} 2220 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2350 150 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2350 120 0 0 {name=l69 lab=OUTA}
C {devices/lab_pin.sym} 2350 180 0 0 {name=l70 lab=VSS}
T {route to the CDAC_a plate} 2370 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 150 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l71 lab=OUTB}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l72 lab=VSS}
T {route to the CDAC_b plate} 2520 140 0 0 0.15 0.15 {}
