v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 360 {}
L 4 100 360 -100 360 {}
L 4 -100 360 -100 -220 {}
L 4 0 -240 0 -220 {}
L 4 0 360 0 380 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 200 -100 200 {}
L 4 -120 240 -100 240 {}
L 4 -120 260 -100 260 {}
L 4 -120 280 -100 280 {}
L 4 -120 300 -100 300 {}
L 4 -120 320 -100 320 {}
L 4 -120 340 -100 340 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
B 5 -122.5 -202.5 -117.5 -197.5 {name=IIN dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=RF dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=DACB dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=PB dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PC dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=D5 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=D6 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=N1 dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=N2 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SCALE3 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SCALE2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=SCALE1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SCALE0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM5 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM4 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM2 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM1 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM0 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=CMP_EN dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=COPY_TRIM4 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=COPY_TRIM3 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=COPY_TRIM2 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=COPY_TRIM1 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=COPY_TRIM0 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=COPY_PARK dir=in}
T {@symname} 0 -255 0 0 0.25 0.25 {hcenter=true}
T {@name} 95 -215 0 1 0.2 0.2 {}
T {VDD} 0 -216 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 344 0 0 0.2 0.2 {hcenter=true}
T {IIN} -95 -206 0 0 0.2 0.2 {}
T {RF} -95 -186 0 0 0.2 0.2 {}
T {DACB} -95 -166 0 0 0.2 0.2 {}
T {PB} -95 -126 0 0 0.2 0.2 {}
T {PC} -95 -106 0 0 0.2 0.2 {}
T {D5} 95 -66 0 1 0.2 0.2 {}
T {D6} 95 -46 0 1 0.2 0.2 {}
T {N1} 95 14 0 1 0.2 0.2 {}
T {N2} 95 34 0 1 0.2 0.2 {}
T {SCALE3} -95 -46 0 0 0.2 0.2 {}
T {SCALE2} -95 -26 0 0 0.2 0.2 {}
T {SCALE1} -95 -6 0 0 0.2 0.2 {}
T {SCALE0} -95 14 0 0 0.2 0.2 {}
T {TRIM5} -95 54 0 0 0.2 0.2 {}
T {TRIM4} -95 74 0 0 0.2 0.2 {}
T {TRIM3} -95 94 0 0 0.2 0.2 {}
T {TRIM2} -95 114 0 0 0.2 0.2 {}
T {TRIM1} -95 134 0 0 0.2 0.2 {}
T {TRIM0} -95 154 0 0 0.2 0.2 {}
T {CMP_EN} -95 194 0 0 0.2 0.2 {}
T {COPY_TRIM4} -95 234 0 0 0.2 0.2 {}
T {COPY_TRIM3} -95 254 0 0 0.2 0.2 {}
T {COPY_TRIM2} -95 274 0 0 0.2 0.2 {}
T {COPY_TRIM1} -95 294 0 0 0.2 0.2 {}
T {COPY_TRIM0} -95 314 0 0 0.2 0.2 {}
T {COPY_PARK} -95 334 0 0 0.2 0.2 {}
