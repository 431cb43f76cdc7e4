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
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=NT dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VS0 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BR dir=inout}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 55 -55 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {NT} -55 -16 0 0 0.2 0.2 {}
T {VS0} -55 4 0 0 0.2 0.2 {}
T {S} -55 24 0 0 0.2 0.2 {}
T {B1} 55 -26 0 1 0.2 0.2 {}
T {B2} 55 -6 0 1 0.2 0.2 {}
T {BR} 55 14 0 1 0.2 0.2 {}
