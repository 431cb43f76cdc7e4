v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCALED BRANCH, k = (32 + SCALE) / 40 OF THE DIODE ON G, SUNK FROM OUT} -720 -360 0 0 0.6 0.6 {}
T {The diode on G is 8/2. Each bit's switch sits at its drain and is on while its SCALE bit is high.
nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.} -720 -290 0 0 0.3 0.3 {}
T {FIXED PART} -80 -200 0 0 0.5 0.5 {}
T {SWITCHED BITS} 620 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 0 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -700 30 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -700 60 0 1 {name=p3 lab=OUT}
C {devices/ipin.sym} -700 90 0 0 {name=p4 lab=SC3}
C {devices/ipin.sym} -700 120 0 0 {name=p5 lab=SC2}
C {devices/ipin.sym} -700 150 0 0 {name=p6 lab=SC1}
C {devices/ipin.sym} -700 180 0 0 {name=p7 lab=SC0}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M0 L=2 W=6.4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MB3 L=2 W=1.6 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MB2 L=2 W=0.8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MB1 L=2.1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MB0 L=4.2 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
T {fixed 32/40} 140 152 0 0 0.25 0.25 {}
T {bit 3, 8/40} 840 152 0 0 0.25 0.25 {}
T {switch} 840 -8 0 0 0.25 0.25 {}
T {bit 2, 4/40} 1540 152 0 0 0.25 0.25 {}
T {switch} 1540 -8 0 0 0.25 0.25 {}
T {bit 1, 2/40 at the least W} 2240 152 0 0 0.25 0.25 {}
T {switch} 2240 -8 0 0 0.25 0.25 {}
T {bit 0, 1/40 at the least W} 2940 152 0 0 0.25 0.25 {}
T {switch} 2940 -8 0 0 0.25 0.25 {}
N 20 130 20 110 {}
N -20 160 -60 160 {}
N 20 160 60 160 {}
N 20 190 20 210 {}
C {devices/lab_pin.sym} 20 110 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -60 160 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 60 160 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l4 lab=VSS}
N 720 130 720 110 {}
N 680 160 640 160 {}
N 720 160 760 160 {}
N 720 190 720 210 {}
C {devices/lab_pin.sym} 720 110 0 1 {name=l5 lab=Y3}
C {devices/lab_pin.sym} 640 160 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 760 160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 210 0 1 {name=l8 lab=VSS}
N 720 -30 720 -50 {}
N 680 0 640 0 {}
N 720 0 760 0 {}
N 720 30 720 50 {}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=SC3}
C {devices/lab_pin.sym} 760 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 50 0 1 {name=l12 lab=Y3}
N 1420 130 1420 110 {}
N 1380 160 1340 160 {}
N 1420 160 1460 160 {}
N 1420 190 1420 210 {}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l13 lab=Y2}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l16 lab=VSS}
N 1420 -30 1420 -50 {}
N 1380 0 1340 0 {}
N 1420 0 1460 0 {}
N 1420 30 1420 50 {}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 lab=SC2}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l20 lab=Y2}
N 2120 130 2120 110 {}
N 2080 160 2040 160 {}
N 2120 160 2160 160 {}
N 2120 190 2120 210 {}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l21 lab=Y1}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 2160 160 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l24 lab=VSS}
N 2120 -30 2120 -50 {}
N 2080 0 2040 0 {}
N 2120 0 2160 0 {}
N 2120 30 2120 50 {}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l26 lab=SC1}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l28 lab=Y1}
N 2820 130 2820 110 {}
N 2780 160 2740 160 {}
N 2820 160 2860 160 {}
N 2820 190 2820 210 {}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l29 lab=Y0}
C {devices/lab_pin.sym} 2740 160 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 2860 160 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l32 lab=VSS}
N 2820 -30 2820 -50 {}
N 2780 0 2740 0 {}
N 2820 0 2860 0 {}
N 2820 30 2820 50 {}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l34 lab=SC0}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l36 lab=Y0}
