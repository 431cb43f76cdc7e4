v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSLINEAR CORE} -720 -560 0 0 0.6 0.6 {}
T {nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.
Keep the instances in this order, because ngspice draws mismatch in device order and a new order moves every sampled figure.
The benches probe M5, M6, X5 and X6 by name.
VDNW, the deep n-well under the three p-wells, has no device here. Its junctions are in abesin_wells.} -720 -490 0 0 0.3 0.3 {}
T {WELL B1} -80 -200 0 0 0.5 0.5 {}
T {WELL B2} 720 -200 0 0 0.5 0.5 {}
T {VG REPLICA} 1520 -200 0 0 0.5 0.5 {}
T {BULK DRIVERS} 2320 -200 0 0 0.5 0.5 {}
T {BRANCH SOURCES} -80 600 0 0 0.5 0.5 {}
T {COPIES' DC, Ib - Idc} 3120 600 0 0 0.5 0.5 {}
T {TAIL, 2 Ib} 3920 600 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 30 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 60 0 1 {name=p3 lab=VDNW}
C {devices/ipin.sym} -700 90 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -700 120 0 0 {name=p5 lab=PC}
C {devices/ipin.sym} -700 150 0 0 {name=p6 lab=PL}
C {devices/ipin.sym} -700 180 0 0 {name=p7 lab=NB}
C {devices/ipin.sym} -700 195 0 0 {name=p7a lab=NT}
C {devices/ipin.sym} -700 210 0 0 {name=p8 lab=VS0}
C {devices/iopin.sym} -700 240 0 1 {name=p9 lab=VG}
C {devices/iopin.sym} -700 270 0 1 {name=p10 lab=BR}
C {devices/iopin.sym} -700 300 0 1 {name=p11 lab=B1}
C {devices/iopin.sym} -700 330 0 1 {name=p12 lab=B2}
C {devices/iopin.sym} -700 360 0 1 {name=p13 lab=D5}
C {devices/iopin.sym} -700 390 0 1 {name=p14 lab=D6}
C {devices/iopin.sym} -700 420 0 1 {name=p15 lab=G3}
C {devices/iopin.sym} -700 450 0 1 {name=p16 lab=G4}
C {devices/iopin.sym} -700 480 0 1 {name=p17 lab=S}
C {devices/iopin.sym} -700 510 0 1 {name=p18 lab=N1}
C {devices/iopin.sym} -700 540 0 1 {name=p19 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M4 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M2 L=1 W=16 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MR L=1 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1600 160 2 0 {name=RR W=0.35 L=321 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=F1 L=0.5 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 160 0 0 {name=F2 L=0.5 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=FB1 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=FB2 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 160 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=P3 L=4 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=P3C L=0.5 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=P4 L=4 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 0 0 {name=P4C L=0.5 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=P5 L=4 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 960 0 0 {name=P5C L=0.5 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=P6 L=4 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 960 0 0 {name=P6C L=0.5 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 800 0 0 {name=P5P L=20 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 960 0 0 {name=P6P L=20 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=NS1 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 960 0 0 {name=NS2 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
T {weak inversion up to 3.5 uA,
L = 1 u keeps DIBL out of the exponent} 140 -8 0 0 0.25 0.25 {}
T {as M5} 140 152 0 0 0.25 0.25 {}
T {as M5} 140 312 0 0 0.25 0.25 {}
T {as M5} 940 -8 0 0 0.25 0.25 {}
T {as M5} 940 152 0 0 0.25 0.25 {}
T {as M5} 940 312 0 0 0.25 0.25 {}
T {M5 / 4 at Ib / 4} 1740 -8 0 0 0.25 0.25 {}
T {0.15 V of well bias at Ib / 4,
about 300 kOhm} 1740 152 0 0 0.25 0.25 {}
T {lvt keeps D5 near 1 V, which leaves
the PMOS cascodes room at 1.62 V} 2540 -8 0 0 0.25 0.25 {}
T {as F1} 2540 152 0 0 0.25 0.25 {}
T {2 uA puts the well pole
above the loop's crossover} 2540 312 0 0 0.25 0.25 {}
T {as FB1} 2540 472 0 0 0.25 0.25 {}
T {50 fF makes D5 the loop's
dominant pole} 3340 -8 0 0 0.25 0.25 {}
T {as CC1} 3340 152 0 0 0.25 0.25 {}
T {unit at Ib, Vov 0.25 V} 140 792 0 0 0.25 0.25 {}
T {cascode, Vov 0.06 V} 140 952 0 0 0.25 0.25 {}
T {as P3} 940 792 0 0 0.25 0.25 {}
T {as P3C} 940 952 0 0 0.25 0.25 {}
T {as P3} 1740 792 0 0 0.25 0.25 {}
T {as P3C} 1740 952 0 0 0.25 0.25 {}
T {as P3} 2540 792 0 0 0.25 0.25 {}
T {as P3C} 2540 952 0 0 0.25 0.25 {}
T {1 uA at Vov 0.5 V for 0.6 % of current mismatch,
no cascode because N1 leaves it 1 V} 3340 792 0 0 0.25 0.25 {}
T {as P5P} 3340 952 0 0 0.25 0.25 {}
T {two units, because one W = 4 u
device ran 8 % high} 4140 792 0 0 0.25 0.25 {}
T {as NS1} 4140 952 0 0 0.25 0.25 {}
N 20 -30 20 -50 {}
N -20 0 -60 0 {}
N 20 0 60 0 {}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=D5}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=VG}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=B1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=VS0}
N 20 130 20 110 {}
N -20 160 -60 160 {}
N 20 160 60 160 {}
N 20 190 20 210 {}
C {devices/lab_pin.sym} 20 110 0 1 {name=l5 lab=G3}
C {devices/lab_pin.sym} -60 160 0 0 {name=l6 lab=G3}
C {devices/lab_pin.sym} 60 160 0 1 {name=l7 lab=B1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l8 lab=VS0}
N 20 290 20 270 {}
N -20 320 -60 320 {}
N 20 320 60 320 {}
N 20 350 20 370 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} -60 320 0 0 {name=l10 lab=G4}
C {devices/lab_pin.sym} 60 320 0 1 {name=l11 lab=B1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l12 lab=S}
N 820 -30 820 -50 {}
N 780 0 740 0 {}
N 820 0 860 0 {}
N 820 30 820 50 {}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l13 lab=D6}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=VG}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 lab=B2}
C {devices/lab_pin.sym} 820 50 0 1 {name=l16 lab=VS0}
N 820 130 820 110 {}
N 780 160 740 160 {}
N 820 160 860 160 {}
N 820 190 820 210 {}
C {devices/lab_pin.sym} 820 110 0 1 {name=l17 lab=G4}
C {devices/lab_pin.sym} 740 160 0 0 {name=l18 lab=G4}
C {devices/lab_pin.sym} 860 160 0 1 {name=l19 lab=B2}
C {devices/lab_pin.sym} 820 210 0 1 {name=l20 lab=VS0}
N 820 290 820 270 {}
N 780 320 740 320 {}
N 820 320 860 320 {}
N 820 350 820 370 {}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} 740 320 0 0 {name=l22 lab=G3}
C {devices/lab_pin.sym} 860 320 0 1 {name=l23 lab=B2}
C {devices/lab_pin.sym} 820 370 0 1 {name=l24 lab=S}
N 1620 -30 1620 -50 {}
N 1580 0 1540 0 {}
N 1620 0 1660 0 {}
N 1620 30 1620 50 {}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l25 lab=VG}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=VG}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l27 lab=BR}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l28 lab=VS0}
N 1600 130 1600 110 {}
N 1620 160 1660 160 {}
N 1600 190 1600 210 {}
C {devices/lab_pin.sym} 1600 110 0 1 {name=l29 lab=BR}
C {devices/lab_pin.sym} 1660 160 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l31 lab=VS0}
N 2420 -30 2420 -50 {}
N 2380 0 2340 0 {}
N 2420 0 2460 0 {}
N 2420 30 2420 50 {}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l33 lab=D5}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l35 lab=B1}
N 2420 130 2420 110 {}
N 2380 160 2340 160 {}
N 2420 160 2460 160 {}
N 2420 190 2420 210 {}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 2340 160 0 0 {name=l37 lab=D6}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l39 lab=B2}
N 2420 290 2420 270 {}
N 2380 320 2340 320 {}
N 2420 320 2460 320 {}
N 2420 350 2420 370 {}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l40 lab=B1}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l41 lab=NB}
C {devices/lab_pin.sym} 2460 320 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l43 lab=VSS}
N 2420 450 2420 430 {}
N 2380 480 2340 480 {}
N 2420 480 2460 480 {}
N 2420 510 2420 530 {}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l44 lab=B2}
C {devices/lab_pin.sym} 2340 480 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 2460 480 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l47 lab=VSS}
N 3200 -30 3200 -50 {}
N 3200 30 3200 50 {}
C {devices/lab_pin.sym} 3200 -50 0 1 {name=l48 lab=D5}
C {devices/lab_pin.sym} 3200 50 0 1 {name=l49 lab=VSS}
N 3200 130 3200 110 {}
N 3200 190 3200 210 {}
C {devices/lab_pin.sym} 3200 110 0 1 {name=l50 lab=D6}
C {devices/lab_pin.sym} 3200 210 0 1 {name=l51 lab=VSS}
N 20 770 20 750 {}
N -20 800 -60 800 {}
N 20 800 60 800 {}
N 20 830 20 850 {}
C {devices/lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} -60 800 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 60 800 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 20 850 0 1 {name=l55 lab=X3}
N 20 930 20 910 {}
N -20 960 -60 960 {}
N 20 960 60 960 {}
N 20 990 20 1010 {}
C {devices/lab_pin.sym} 20 910 0 1 {name=l56 lab=X3}
C {devices/lab_pin.sym} -60 960 0 0 {name=l57 lab=PC}
C {devices/lab_pin.sym} 60 960 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l59 lab=G3}
N 820 770 820 750 {}
N 780 800 740 800 {}
N 820 800 860 800 {}
N 820 830 820 850 {}
C {devices/lab_pin.sym} 820 750 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 740 800 0 0 {name=l61 lab=PB}
C {devices/lab_pin.sym} 860 800 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 820 850 0 1 {name=l63 lab=X4}
N 820 930 820 910 {}
N 780 960 740 960 {}
N 820 960 860 960 {}
N 820 990 820 1010 {}
C {devices/lab_pin.sym} 820 910 0 1 {name=l64 lab=X4}
C {devices/lab_pin.sym} 740 960 0 0 {name=l65 lab=PC}
C {devices/lab_pin.sym} 860 960 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l67 lab=G4}
N 1620 770 1620 750 {}
N 1580 800 1540 800 {}
N 1620 800 1660 800 {}
N 1620 830 1620 850 {}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l69 lab=PB}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l71 lab=X5}
N 1620 930 1620 910 {}
N 1580 960 1540 960 {}
N 1620 960 1660 960 {}
N 1620 990 1620 1010 {}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l72 lab=X5}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l73 lab=PC}
C {devices/lab_pin.sym} 1660 960 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l75 lab=D5}
N 2420 770 2420 750 {}
N 2380 800 2340 800 {}
N 2420 800 2460 800 {}
N 2420 830 2420 850 {}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l77 lab=PB}
C {devices/lab_pin.sym} 2460 800 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l79 lab=X6}
N 2420 930 2420 910 {}
N 2380 960 2340 960 {}
N 2420 960 2460 960 {}
N 2420 990 2420 1010 {}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l80 lab=X6}
C {devices/lab_pin.sym} 2340 960 0 0 {name=l81 lab=PC}
C {devices/lab_pin.sym} 2460 960 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l83 lab=D6}
N 3220 770 3220 750 {}
N 3180 800 3140 800 {}
N 3220 800 3260 800 {}
N 3220 830 3220 850 {}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 3140 800 0 0 {name=l85 lab=PL}
C {devices/lab_pin.sym} 3260 800 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 3220 850 0 1 {name=l87 lab=N1}
N 3220 930 3220 910 {}
N 3180 960 3140 960 {}
N 3220 960 3260 960 {}
N 3220 990 3220 1010 {}
C {devices/lab_pin.sym} 3220 910 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 3140 960 0 0 {name=l89 lab=PL}
C {devices/lab_pin.sym} 3260 960 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 3220 1010 0 1 {name=l91 lab=N2}
N 4020 770 4020 750 {}
N 3980 800 3940 800 {}
N 4020 800 4060 800 {}
N 4020 830 4020 850 {}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l92 lab=S}
C {devices/lab_pin.sym} 3940 800 0 0 {name=l93 lab=NT}
C {devices/lab_pin.sym} 4060 800 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 4020 850 0 1 {name=l95 lab=VSS}
N 4020 930 4020 910 {}
N 3980 960 3940 960 {}
N 4020 960 4060 960 {}
N 4020 990 4020 1010 {}
C {devices/lab_pin.sym} 4020 910 0 1 {name=l96 lab=S}
C {devices/lab_pin.sym} 3940 960 0 0 {name=l97 lab=NT}
C {devices/lab_pin.sym} 4060 960 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 4020 1010 0 1 {name=l99 lab=VSS}
