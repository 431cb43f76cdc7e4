v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -80 10 -70 20 {}
L 4 -70 20 -80 30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CMP_EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CMP dir=out}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -75 0 1 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {CLK} -66 14 0 0 0.2 0.2 {}
T {CMP_EN} -75 34 0 0 0.2 0.2 {}
T {CMP} 75 -6 0 1 0.2 0.2 {}
