v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PC dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VS0 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VG dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=BR dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IIN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=RF dir=out}
B 5 97.5 57.5 102.5 62.5 {name=DACB dir=out}
T {@symname} 0 -135 0 0 0.25 0.25 {hcenter=true}
T {@name} -75 -95 0 0 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {IB} -75 -46 0 0 0.2 0.2 {}
T {PB} -75 -6 0 0 0.2 0.2 {}
T {PC} -75 14 0 0 0.2 0.2 {}
T {VS0} 75 -66 0 1 0.2 0.2 {}
T {VG} 75 -46 0 1 0.2 0.2 {}
T {BR} 75 -26 0 1 0.2 0.2 {}
T {IIN} 75 14 0 1 0.2 0.2 {}
T {RF} 75 34 0 1 0.2 0.2 {}
T {DACB} 75 54 0 1 0.2 0.2 {}
