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
T {1 pF: alpha 0.80 with the gates of 15 comparators, and holds their kickback against T2} 20 -10 0 0 0.15 0.15 {}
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
T {tie-enable NOR, drives the booster start and the complement} 630 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 450 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 420 0 0 {name=l53 lab=SH}
C {devices/lab_pin.sym} 470 480 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 430 450 0 0 {name=l55 lab=PHS}
C {devices/lab_pin.sym} 470 450 0 0 {name=l56 lab=VSS}
T {releases the tie at once when tracking starts, 1 um for the booster start on SH} 480 440 0 0 0.15 0.15 {}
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
T {complement, drives the TG pull-down} 780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 420 0 0 {name=l65 lab=SHB}
C {devices/lab_pin.sym} 770 480 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 730 450 0 0 {name=l67 lab=SH}
C {devices/lab_pin.sym} 770 450 0 0 {name=l68 lab=VSS}
T {complement} 780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MTP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l69 lab=INP}
C {devices/lab_pin.sym} 920 480 0 0 {name=l70 lab=T2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l71 lab=TG}
C {devices/lab_pin.sym} 920 450 0 0 {name=l72 lab=VSS}
T {ties the input side to T2 after sampling, about 150 ohm at ss with the boosted gate} 930 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MTN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l77 lab=INN}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l78 lab=T2}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l79 lab=TG}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l80 lab=VSS}
T {matched to MTP} 1130 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l86 lab=VSS}
T {route to 15 comparators} 1320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l88 lab=VSS}
T {route to 15 comparators} 1470 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CBT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l201 lab=BT}
C {devices/lab_pin.sym} 0 680 0 0 {name=l202 lab=BB}
T {0.5 pF, six times the TG load, so the tie gate reaches T2 + 0.85 VDD} 20 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 650 0 0 {name=MBT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l203 lab=BT}
C {devices/lab_pin.sym} 220 680 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 180 650 0 0 {name=l205 lab=TG}
C {devices/lab_pin.sym} 220 650 0 0 {name=l206 lab=BT}
T {recharges CBT within 2 ns of track at ss, well on BT because BT rises above VDD} 230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MBS l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l207 lab=BT}
C {devices/lab_pin.sym} 420 680 0 0 {name=l208 lab=TG}
C {devices/lab_pin.sym} 380 650 0 0 {name=l209 lab=PG}
C {devices/lab_pin.sym} 420 650 0 0 {name=l210 lab=BT}
T {joins the boosted plate to the tie gates, TG settles 0.3 ns after SH at ss} 430 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 0 {name=l215 lab=PG}
C {devices/lab_pin.sym} 820 680 0 0 {name=l216 lab=BB}
C {devices/lab_pin.sym} 780 650 0 0 {name=l217 lab=SH}
C {devices/lab_pin.sym} 820 650 0 0 {name=l218 lab=VSS}
T {pulls the MBS gate onto BB to start the boost} 830 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 650 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l219 lab=PG}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l220 lab=BB}
C {devices/lab_pin.sym} 980 650 0 0 {name=l221 lab=TG}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l222 lab=VSS}
T {holds the MBS gate at BB once TG is up, so MBS never sees more than VDD} 1030 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MBB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l223 lab=T2}
C {devices/lab_pin.sym} 220 830 0 0 {name=l224 lab=BB}
C {devices/lab_pin.sym} 180 800 0 0 {name=l225 lab=TG}
C {devices/lab_pin.sym} 220 800 0 0 {name=l226 lab=VSS}
T {lifts the bottom plate onto T2} 230 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MBC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l227 lab=BB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l229 lab=D2}
C {devices/lab_pin.sym} 420 800 0 0 {name=l230 lab=VSS}
T {empties the bottom plate during track, on D2 so it never overlaps MBK or MBB and shorts T2 to VSS} 430 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l231 lab=TG}
C {devices/lab_pin.sym} 620 830 0 0 {name=l232 lab=GC}
C {devices/lab_pin.sym} 580 800 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l234 lab=VSS}
T {cascode, keeps the boosted gate off the pull-down drain} 630 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MGD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l235 lab=GC}
C {devices/lab_pin.sym} 820 830 0 0 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l237 lab=SHB}
C {devices/lab_pin.sym} 820 800 0 0 {name=l238 lab=VSS}
T {pulls the tie gates down within 0.2 ns when tracking starts} 830 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 620 680 0 0 {name=l251 lab=PG}
C {devices/lab_pin.sym} 580 650 0 0 {name=l252 lab=SH}
C {devices/lab_pin.sym} 620 650 0 0 {name=l253 lab=VDD}
T {opens MBS as soon as tracking starts, else the TG pull-down fights MBT through MBS} 630 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MBK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l254 lab=T2}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l255 lab=BB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l256 lab=SH}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l257 lab=VSS}
T {starts the bottom plate toward T2 with SH, else BB follows BT below VSS while TG charges} 1030 790 0 0 0.15 0.15 {}
