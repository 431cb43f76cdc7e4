v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WELL JUNCTIONS} -420 -320 0 0 0.6 0.6 {}
T {The MOS models carry no well junctions, and the kit's pw2dn and ps2dn diodes make the operating point
singular on a current-fed well (their series resistance is about 1 nOhm). Each junction is the drain junction
of a kit nfet held off, with ad scaled by 0.36 to give the pw2dn capacitance at 1.3 V of reverse bias.
ad, as, pd and ps are set on each instance because the symbol's formula would give a transistor's areas.
nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.
The areas and perimeters are those of the drawn core (layout/abesin_core.tcl). Magic's extraction of the core adds the wells'
linear capacitance to VDNW once more (40, 40 and 9 fF), so with the extracted core the wells' coupling to VDNW is counted twice.} -420 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=VDNW}
C {devices/iopin.sym} -400 30 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 60 0 1 {name=p3 lab=B1}
C {devices/iopin.sym} -400 90 0 1 {name=p4 lab=B2}
C {devices/iopin.sym} -400 120 0 1 {name=p5 lab=BR}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=JW1 L=0.15 W=0.42 nf=1 mult=1 ad=108 as=0 pd=99.2 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=JW2 L=0.15 W=0.42 nf=1 mult=1 ad=108 as=0 pd=99.2 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=JWR L=0.15 W=0.42 nf=1 mult=1 ad=21.2 as=0 pd=31.2 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=JDN L=0.15 W=0.42 nf=1 mult=1 ad=448 as=0 pd=193.4 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
T {p-well B1, two drawn islands of 14.28 um x 10.5 um, 300 um2, 99.2 um around} 140 -8 0 0 0.25 0.25 {}
T {p-well B2, two drawn islands of 14.28 um x 10.5 um, 300 um2, 99.2 um around} 140 192 0 0 0.25 0.25 {}
T {replica well BR, drawn 9.08 um x 6.5 um, 59 um2, 31.2 um around} 140 392 0 0 0.25 0.25 {}
T {deep n-well with its n-well edge, drawn 81.4 um x 15.3 um, 1245 um2, 193.4 um around} 140 592 0 0 0.25 0.25 {}
N 20 -30 20 -50 {}
N -20 0 -60 0 {}
N 20 0 60 0 {}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDNW}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=VDNW}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=B1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=VDNW}
N 20 170 20 150 {}
N -20 200 -60 200 {}
N 20 200 60 200 {}
N 20 230 20 250 {}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=VDNW}
C {devices/lab_pin.sym} -60 200 0 0 {name=l6 lab=VDNW}
C {devices/lab_pin.sym} 60 200 0 1 {name=l7 lab=B2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=VDNW}
N 20 370 20 350 {}
N -20 400 -60 400 {}
N 20 400 60 400 {}
N 20 430 20 450 {}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 lab=VDNW}
C {devices/lab_pin.sym} -60 400 0 0 {name=l10 lab=VDNW}
C {devices/lab_pin.sym} 60 400 0 1 {name=l11 lab=BR}
C {devices/lab_pin.sym} 20 450 0 1 {name=l12 lab=VDNW}
N 20 570 20 550 {}
N -20 600 -60 600 {}
N 20 600 60 600 {}
N 20 630 20 650 {}
C {devices/lab_pin.sym} 20 550 0 1 {name=l13 lab=VDNW}
C {devices/lab_pin.sym} -60 600 0 0 {name=l14 lab=VDNW}
C {devices/lab_pin.sym} 60 600 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l16 lab=VDNW}
