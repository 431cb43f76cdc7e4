v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -20 -160 -20 -140 {}
L 4 20 -160 20 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 17.5 -162.5 22.5 -157.5 {name=VDNW dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PB dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PC dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=NT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VS0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VG dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=BR dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=B1 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=B2 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=D5 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=D6 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=G3 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=G4 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=S dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=N1 dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=N2 dir=inout}
T {@symname} 0 -175 0 0 0.25 0.25 {hcenter=true}
T {@name} -75 -135 0 0 0.2 0.2 {}
T {VDD} -20 -136 0 0 0.2 0.2 {hcenter=true}
T {VDNW} 20 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
T {PB} -75 -86 0 0 0.2 0.2 {}
T {PC} -75 -66 0 0 0.2 0.2 {}
T {PL} -75 -46 0 0 0.2 0.2 {}
T {NB} -75 -26 0 0 0.2 0.2 {}
T {NT} -75 -6 0 0 0.2 0.2 {}
T {VS0} -75 14 0 0 0.2 0.2 {}
T {VG} -75 34 0 0 0.2 0.2 {}
T {BR} -75 54 0 0 0.2 0.2 {}
T {B1} 75 -106 0 1 0.2 0.2 {}
T {B2} 75 -86 0 1 0.2 0.2 {}
T {D5} 75 -46 0 1 0.2 0.2 {}
T {D6} 75 -26 0 1 0.2 0.2 {}
T {G3} 75 14 0 1 0.2 0.2 {}
T {G4} 75 34 0 1 0.2 0.2 {}
T {S} 75 74 0 1 0.2 0.2 {}
T {N1} 75 94 0 1 0.2 0.2 {}
T {N2} 75 114 0 1 0.2 0.2 {}
