v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=inout}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} -55 -30 0 0 0.2 0.2 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {OUTP} 55 -26 0 1 0.2 0.2 {}
T {OUTN} 55 14 0 1 0.2 0.2 {}
