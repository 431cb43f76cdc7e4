v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=OUT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=SC3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SC2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=SC1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=SC0 dir=in}
T {@symname} -10 85 0 1 0.25 0.25 {}
T {@name} 55 -75 0 1 0.2 0.2 {}
T {OUT} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {G} -55 -46 0 0 0.2 0.2 {}
T {SC3} -55 -6 0 0 0.2 0.2 {}
T {SC2} -55 14 0 0 0.2 0.2 {}
T {SC1} -55 34 0 0 0.2 0.2 {}
T {SC0} -55 54 0 0 0.2 0.2 {}
