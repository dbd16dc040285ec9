v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VREFC}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CREF model=cap_cmim w=129u l=129u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l1 lab=VREFC}
C {devices/lab_pin.sym} 0 680 0 0 {name=l2 lab=VSS}
T {25 pF of the 200 pF VREFC reserve, one of four placed at the CDAC drivers} 20 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 650 0 0 {name=MREF l=50u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 620 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 270 680 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 230 650 0 0 {name=l5 lab=VREFC}
C {devices/lab_pin.sym} 270 650 0 0 {name=l6 lab=VSS}
T {thick-oxide gate under the MIM, 25 pF, no gate leakage on the held VREFC} 280 640 0 0 0.15 0.15 {}
