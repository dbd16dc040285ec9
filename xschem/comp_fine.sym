v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 480 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=GP1 dir=in}
L 4 -120 0 -100 0 {}
T {GP1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GP2 dir=in}
L 4 -120 20 -100 20 {}
T {GP2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=GP3 dir=in}
L 4 -120 40 -100 40 {}
T {GP3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=GP4 dir=in}
L 4 -120 60 -100 60 {}
T {GP4} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=GP5 dir=in}
L 4 -120 80 -100 80 {}
T {GP5} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=GP6 dir=in}
L 4 -120 100 -100 100 {}
T {GP6} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=GP7 dir=in}
L 4 -120 120 -100 120 {}
T {GP7} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=GP8 dir=in}
L 4 -120 140 -100 140 {}
T {GP8} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=GN1 dir=in}
L 4 -120 160 -100 160 {}
T {GN1} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=GN2 dir=in}
L 4 -120 180 -100 180 {}
T {GN2} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=GN3 dir=in}
L 4 -120 200 -100 200 {}
T {GN3} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=GN4 dir=in}
L 4 -120 220 -100 220 {}
T {GN4} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=GN5 dir=in}
L 4 -120 240 -100 240 {}
T {GN5} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=GN6 dir=in}
L 4 -120 260 -100 260 {}
T {GN6} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=GN7 dir=in}
L 4 -120 280 -100 280 {}
T {GN7} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=GN8 dir=in}
L 4 -120 300 -100 300 {}
T {GN8} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TRIM3 dir=in}
L 4 -120 320 -100 320 {}
T {TRIM3} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TRIM2 dir=in}
L 4 -120 340 -100 340 {}
T {TRIM2} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TRIM1 dir=in}
L 4 -120 360 -100 360 {}
T {TRIM1} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TRIM0 dir=in}
L 4 -120 380 -100 380 {}
T {TRIM0} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=PHF dir=in}
L 4 -120 400 -100 400 {}
T {PHF} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=Q dir=out}
L 4 -120 420 -100 420 {}
T {Q} -95 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=VDD dir=inout}
L 4 -120 440 -100 440 {}
T {VDD} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=VSS dir=inout}
L 4 -120 460 -100 460 {}
T {VSS} -95 454 0 0 0.2 0.2 {}
