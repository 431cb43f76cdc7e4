v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDNW dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B2 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=BR dir=inout}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 55 -55 0 1 0.2 0.2 {}
T {VDNW} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {B1} -55 -26 0 0 0.2 0.2 {}
T {B2} -55 -6 0 0 0.2 0.2 {}
T {BR} -55 14 0 0 0.2 0.2 {}
