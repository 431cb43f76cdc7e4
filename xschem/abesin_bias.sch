v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS LINES AND FEEDS} -720 -560 0 0 0.6 0.6 {}
T {nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.} -720 -490 0 0 0.3 0.3 {}
T {NMOS REFERENCE} -80 -200 0 0 0.5 0.5 {}
T {PMOS REFERENCE AND CASCODE LINE} 2320 -200 0 0 0.5 0.5 {}
T {VS0, 4.5 Ib AT ABOUT 0.44 V} 3920 -200 0 0 0.5 0.5 {}
T {COPIES' DC LINE} -80 400 0 0 0.5 0.5 {}
T {INPUT BIAS LINE} 720 400 0 0 0.5 0.5 {}
T {FEEDS, Ib/4 AND Ib_in} 1520 400 0 0 0.5 0.5 {}
T {ESTIMATED WIRE LOADS} -80 1500 0 0 0.5 0.5 {}
T {5 fF from each internal net to VSS until the block is drawn} -80 1560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 30 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 60 0 1 {name=p3 lab=IB}
C {devices/opin.sym} -700 90 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -700 120 0 0 {name=p5 lab=PC}
C {devices/opin.sym} -700 150 0 0 {name=p6 lab=PL}
C {devices/opin.sym} -700 180 0 0 {name=p7 lab=VS0}
C {devices/opin.sym} -700 210 0 0 {name=p8 lab=VG}
C {devices/opin.sym} -700 240 0 0 {name=p9 lab=BR}
C {devices/opin.sym} -700 270 0 0 {name=p10 lab=IIN}
C {devices/opin.sym} -700 300 0 0 {name=p11 lab=RF}
C {devices/opin.sym} -700 330 0 0 {name=p12 lab=DACB}
C {devices/opin.sym} -700 360 0 0 {name=p13 lab=NT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=NREF L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=NP L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=NPC L=0.5 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=NC L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=PREF L=4 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 160 0 0 {name=PREFC L=0.5 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=PCB L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=NL L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=NLB L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=PL L=20 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=NPI L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 920 0 0 {name=NPI1 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1080 0 0 {name=NPI2 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=NPI3 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=PPI L=20 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=PG L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 760 0 0 {name=PGC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=PR L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 760 0 0 {name=PRC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 600 0 0 {name=PI L=20 W=3.5 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 760 0 0 {name=PF L=20 W=3.5 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 600 0 0 {name=PD L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 760 0 0 {name=PDC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4020 0 0 0 {name=RV W=1 L=110 mult=1 model=res_high_po spiceprefix=X}
C {devices/capa.sym} 0 1730 0 0 {name=CW1 m=1 value=5f}
C {devices/capa.sym} 200 1730 0 0 {name=CW2 m=1 value=5f}
C {devices/capa.sym} 400 1730 0 0 {name=CW3 m=1 value=5f}
C {devices/capa.sym} 600 1730 0 0 {name=CW4 m=1 value=5f}
C {devices/capa.sym} 800 1730 0 0 {name=CW5 m=1 value=5f}
C {devices/capa.sym} 1000 1730 0 0 {name=CW6 m=1 value=5f}
C {devices/capa.sym} 1200 1730 0 0 {name=CW7 m=1 value=5f}
T {IB diode, Vov 0.17 V at 2 uA} 140 -8 0 0 0.25 0.25 {}
T {holds NPX at the tail's VDS, gated from IB
so that it is on from power-up} 940 -8 0 0 0.25 0.25 {}
T {as NREF, Ib for the PB line} 940 152 0 0 0.25 0.25 {}
T {as NREF, Ib for the PC diode} 1740 -8 0 0 0.25 0.25 {}
T {unit of the branch sources} 2540 -8 0 0 0.25 0.25 {}
T {wide-swing, PB taken below the cascode} 2540 152 0 0 0.25 0.25 {}
T {half W/L: PC high enough for the cascodes over D5 and D6 at ss_cold} 3340 -8 0 0 0.25 0.25 {}
T {36 kOhm: VS0 near 0.33 V, low enough for the cascodes over D5 and D6 at ss_cold and for the output pair at ff with high resistors} 4140 -8 0 0 0.25 0.25 {}
T {PL diode at 1 uA} 140 592 0 0 0.25 0.25 {}
T {two units in series, 1 uA} 140 752 0 0 0.25 0.25 {}
T {as NL} 140 912 0 0 0.25 0.25 {}
T {at the density of XPI} 940 592 0 0 0.25 0.25 {}
T {four units in series, about 0.5 uA} 940 752 0 0 0.25 0.25 {}
T {as NPI} 940 912 0 0 0.25 0.25 {}
T {as NPI} 940 1072 0 0 0.25 0.25 {}
T {as NPI} 940 1232 0 0 0.25 0.25 {}
T {VG replica, Ib/4} 1740 592 0 0 0.25 0.25 {}
T {cascode} 1740 752 0 0 0.25 0.25 {}
T {replica well resistor, Ib/4} 2540 592 0 0 0.25 0.25 {}
T {cascode} 2540 752 0 0 0.25 0.25 {}
T {Ib_in = 1.75 uA into the input diode,
long for 0.5 % of mismatch} 3340 592 0 0 0.25 0.25 {}
T {Ib_in into the reference diode} 3340 752 0 0 0.25 0.25 {}
T {DAC bias, Ib/4} 4140 592 0 0 0.25 0.25 {}
T {cascode} 4140 752 0 0 0.25 0.25 {}
N 20 -30 20 -50 {}
N -20 0 -60 0 {}
N 20 0 60 0 {}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
N 820 130 820 110 {}
N 780 160 740 160 {}
N 820 160 860 160 {}
N 820 190 820 210 {}
C {devices/lab_pin.sym} 820 110 0 1 {name=l5 lab=NPX}
C {devices/lab_pin.sym} 740 160 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 860 160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 820 210 0 1 {name=l8 lab=VSS}
N 820 -30 820 -50 {}
N 780 0 740 0 {}
N 820 0 860 0 {}
N 820 30 820 50 {}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 50 0 1 {name=l12 lab=NPX}
N 1620 -30 1620 -50 {}
N 1580 0 1540 0 {}
N 1620 0 1660 0 {}
N 1620 30 1620 50 {}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l13 lab=PC}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l16 lab=VSS}
N 2420 -30 2420 -50 {}
N 2380 0 2340 0 {}
N 2420 0 2460 0 {}
N 2420 30 2420 50 {}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l20 lab=PX}
N 2420 130 2420 110 {}
N 2380 160 2340 160 {}
N 2420 160 2460 160 {}
N 2420 190 2420 210 {}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l21 lab=PX}
C {devices/lab_pin.sym} 2340 160 0 0 {name=l22 lab=PC}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l24 lab=PB}
N 3220 -30 3220 -50 {}
N 3180 0 3140 0 {}
N 3220 0 3260 0 {}
N 3220 30 3220 50 {}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l26 lab=PC}
C {devices/lab_pin.sym} 3260 0 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l28 lab=PC}
N 4020 -30 4020 -50 {}
N 4000 0 3940 0 {}
N 4020 30 4020 50 {}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l29 lab=VS0}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l32 lab=VSS}
N 20 570 20 550 {}
N -20 600 -60 600 {}
N 20 600 60 600 {}
N 20 630 20 650 {}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -60 600 0 0 {name=l38 lab=PL}
C {devices/lab_pin.sym} 60 600 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 650 0 1 {name=l40 lab=PL}
N 20 730 20 710 {}
N -20 760 -60 760 {}
N 20 760 60 760 {}
N 20 790 20 810 {}
C {devices/lab_pin.sym} 20 710 0 1 {name=l41 lab=PL}
C {devices/lab_pin.sym} -60 760 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 60 760 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 810 0 1 {name=l44 lab=NL}
N 20 890 20 870 {}
N -20 920 -60 920 {}
N 20 920 60 920 {}
N 20 950 20 970 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 lab=NL}
C {devices/lab_pin.sym} -60 920 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 60 920 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 970 0 1 {name=l48 lab=VSS}
N 820 570 820 550 {}
N 780 600 740 600 {}
N 820 600 860 600 {}
N 820 630 820 650 {}
C {devices/lab_pin.sym} 820 550 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 740 600 0 0 {name=l50 lab=PI}
C {devices/lab_pin.sym} 860 600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 820 650 0 1 {name=l52 lab=PI}
N 820 730 820 710 {}
N 780 760 740 760 {}
N 820 760 860 760 {}
N 820 790 820 810 {}
C {devices/lab_pin.sym} 820 710 0 1 {name=l53 lab=PI}
C {devices/lab_pin.sym} 740 760 0 0 {name=l54 lab=IB}
C {devices/lab_pin.sym} 860 760 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 810 0 1 {name=l56 lab=NPI1}
N 820 890 820 870 {}
N 780 920 740 920 {}
N 820 920 860 920 {}
N 820 950 820 970 {}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 lab=NPI1}
C {devices/lab_pin.sym} 740 920 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 860 920 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 970 0 1 {name=l60 lab=NPI2}
N 820 1050 820 1030 {}
N 780 1080 740 1080 {}
N 820 1080 860 1080 {}
N 820 1110 820 1130 {}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l61 lab=NPI2}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l62 lab=IB}
C {devices/lab_pin.sym} 860 1080 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l64 lab=NPI3}
N 820 1210 820 1190 {}
N 780 1240 740 1240 {}
N 820 1240 860 1240 {}
N 820 1270 820 1290 {}
C {devices/lab_pin.sym} 820 1190 0 1 {name=l65 lab=NPI3}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l66 lab=IB}
C {devices/lab_pin.sym} 860 1240 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l68 lab=VSS}
N 1620 570 1620 550 {}
N 1580 600 1540 600 {}
N 1620 600 1660 600 {}
N 1620 630 1620 650 {}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l70 lab=PB}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l72 lab=XG}
N 1620 730 1620 710 {}
N 1580 760 1540 760 {}
N 1620 760 1660 760 {}
N 1620 790 1620 810 {}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l73 lab=XG}
C {devices/lab_pin.sym} 1540 760 0 0 {name=l74 lab=PC}
C {devices/lab_pin.sym} 1660 760 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l76 lab=VG}
N 2420 570 2420 550 {}
N 2380 600 2340 600 {}
N 2420 600 2460 600 {}
N 2420 630 2420 650 {}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l80 lab=XR}
N 2420 730 2420 710 {}
N 2380 760 2340 760 {}
N 2420 760 2460 760 {}
N 2420 790 2420 810 {}
C {devices/lab_pin.sym} 2420 710 0 1 {name=l81 lab=XR}
C {devices/lab_pin.sym} 2340 760 0 0 {name=l82 lab=PC}
C {devices/lab_pin.sym} 2460 760 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l84 lab=BR}
N 3220 570 3220 550 {}
N 3180 600 3140 600 {}
N 3220 600 3260 600 {}
N 3220 630 3220 650 {}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 3140 600 0 0 {name=l86 lab=PI}
C {devices/lab_pin.sym} 3260 600 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 3220 650 0 1 {name=l88 lab=IIN}
N 3220 730 3220 710 {}
N 3180 760 3140 760 {}
N 3220 760 3260 760 {}
N 3220 790 3220 810 {}
C {devices/lab_pin.sym} 3220 710 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3140 760 0 0 {name=l90 lab=PI}
C {devices/lab_pin.sym} 3260 760 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l92 lab=RF}
N 4020 570 4020 550 {}
N 3980 600 3940 600 {}
N 4020 600 4060 600 {}
N 4020 630 4020 650 {}
C {devices/lab_pin.sym} 4020 550 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3940 600 0 0 {name=l94 lab=PB}
C {devices/lab_pin.sym} 4060 600 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 4020 650 0 1 {name=l96 lab=XD}
N 4020 730 4020 710 {}
N 3980 760 3940 760 {}
N 4020 760 4060 760 {}
N 4020 790 4020 810 {}
C {devices/lab_pin.sym} 4020 710 0 1 {name=l97 lab=XD}
C {devices/lab_pin.sym} 3940 760 0 0 {name=l98 lab=PC}
C {devices/lab_pin.sym} 4060 760 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l100 lab=DACB}
N 0 1700 0 1680 {}
N 0 1760 0 1780 {}
N 200 1700 200 1680 {}
N 200 1760 200 1780 {}
N 400 1700 400 1680 {}
N 400 1760 400 1780 {}
N 600 1700 600 1680 {}
N 600 1760 600 1780 {}
N 800 1700 800 1680 {}
N 800 1760 800 1780 {}
N 1000 1700 1000 1680 {}
N 1000 1760 1000 1780 {}
N 1200 1700 1200 1680 {}
N 1200 1760 1200 1780 {}
C {devices/lab_pin.sym} 0 1680 0 1 {name=l101 lab=IB}
C {devices/lab_pin.sym} 200 1680 0 1 {name=l102 lab=PB}
C {devices/lab_pin.sym} 400 1680 0 1 {name=l103 lab=PC}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l104 lab=VS0}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l105 lab=PX}
C {devices/lab_pin.sym} 1000 1680 0 1 {name=l106 lab=PL}
C {devices/lab_pin.sym} 1200 1680 0 1 {name=l107 lab=PI}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 200 1780 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 400 1780 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 800 1780 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1000 1780 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1200 1780 0 1 {name=l114 lab=VSS}
T {TAIL LINE} 4720 -200 0 0 0.5 0.5 {}
T {The tail follows IB through 2 us, so that S stays up until the output pair conducts at power-up and the wells are never forward-biased to S.} 4720 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4820 0 0 0 {name=RT L=350 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 4820 -50 4820 -30 {}
N 4820 30 4820 50 {}
N 4800 0 4740 0 {}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l200 lab=IB}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l201 lab=NT}
C {devices/lab_pin.sym} 4740 0 0 0 {name=l202 lab=VSS}
T {2 MOhm, no DC current} 4940 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4820 200 0 0 {name=CT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 4820 150 4820 170 {}
N 4820 230 4820 250 {}
C {devices/lab_pin.sym} 4820 150 0 1 {name=l203 lab=NT}
C {devices/lab_pin.sym} 4820 250 0 1 {name=l204 lab=VSS}
T {1 pF} 4940 192 0 0 0.25 0.25 {}
