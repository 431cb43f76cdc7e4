v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDS OF ONE MORE CHANNEL} -720 -560 0 0 0.6 0.6 {}
T {The second channel of the quadrature pair takes PB, PC, PL, NT and IB from abesin_bias and its own currents from here, at the values and sizes of abesin_bias.} -720 -490 0 0 0.3 0.3 {}
T {nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.} -720 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 30 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 60 0 1 {name=p3 lab=IB}
C {devices/ipin.sym} -700 90 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -700 120 0 0 {name=p5 lab=PC}
C {devices/opin.sym} -700 150 0 0 {name=p6 lab=VS0}
C {devices/opin.sym} -700 180 0 0 {name=p7 lab=VG}
C {devices/opin.sym} -700 210 0 0 {name=p8 lab=BR}
C {devices/opin.sym} -700 240 0 0 {name=p9 lab=IIN}
C {devices/opin.sym} -700 270 0 0 {name=p10 lab=RF}
C {devices/opin.sym} -700 300 0 0 {name=p11 lab=DACB}
T {INPUT BIAS LINE} -80 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PPI L=20 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -50 {}
N -20 0 -60 0 {}
N 20 0 60 0 {}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=PI}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=PI}
T {as XPPI of abesin_bias} 140 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=NPI L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 20 130 20 110 {}
N -20 160 -60 160 {}
N 20 160 60 160 {}
N 20 190 20 210 {}
C {devices/lab_pin.sym} 20 110 0 1 {name=l5 lab=PI}
C {devices/lab_pin.sym} -60 160 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 60 160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l8 lab=NPI1}
T {four units in series, about 0.5 uA} 140 152 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=NPI1 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 20 290 20 270 {}
N -20 320 -60 320 {}
N 20 320 60 320 {}
N 20 350 20 370 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=NPI1}
C {devices/lab_pin.sym} -60 320 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 60 320 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 1 {name=l12 lab=NPI2}
T {as NPI} 140 312 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=NPI2 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 20 450 20 430 {}
N -20 480 -60 480 {}
N 20 480 60 480 {}
N 20 510 20 530 {}
C {devices/lab_pin.sym} 20 430 0 1 {name=l13 lab=NPI2}
C {devices/lab_pin.sym} -60 480 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 60 480 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 530 0 1 {name=l16 lab=NPI3}
T {as NPI} 140 472 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=NPI3 L=4 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 20 610 20 590 {}
N -20 640 -60 640 {}
N 20 640 60 640 {}
N 20 670 20 690 {}
C {devices/lab_pin.sym} 20 590 0 1 {name=l17 lab=NPI3}
C {devices/lab_pin.sym} -60 640 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 60 640 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 690 0 1 {name=l20 lab=VSS}
T {as NPI} 140 632 0 0 0.25 0.25 {}
T {Ib_in} 800 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=PI L=20 W=3.5 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 820 -30 820 -50 {}
N 780 0 740 0 {}
N 820 0 860 0 {}
N 820 30 820 50 {}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l22 lab=PI}
C {devices/lab_pin.sym} 860 0 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 820 50 0 1 {name=l24 lab=IIN}
T {Ib_in = 1.75 uA into the input diode} 940 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 160 0 0 {name=PF L=20 W=3.5 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 820 130 820 110 {}
N 780 160 740 160 {}
N 820 160 860 160 {}
N 820 190 820 210 {}
C {devices/lab_pin.sym} 820 110 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 740 160 0 0 {name=l26 lab=PI}
C {devices/lab_pin.sym} 860 160 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 210 0 1 {name=l28 lab=RF}
T {Ib_in into the reference diode} 940 152 0 0 0.25 0.25 {}
T {FEEDS, Ib/4} 1600 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=PG L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 -30 1620 -50 {}
N 1580 0 1540 0 {}
N 1620 0 1660 0 {}
N 1620 30 1620 50 {}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l32 lab=XG}
T {VG replica, Ib/4} 1740 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 160 0 0 {name=PGC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 130 1620 110 {}
N 1580 160 1540 160 {}
N 1620 160 1660 160 {}
N 1620 190 1620 210 {}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l33 lab=XG}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l34 lab=PC}
C {devices/lab_pin.sym} 1660 160 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l36 lab=VG}
T {cascode} 1740 152 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=PR L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 370 1620 350 {}
N 1580 400 1540 400 {}
N 1620 400 1660 400 {}
N 1620 430 1620 450 {}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l40 lab=XR}
T {replica well resistor, Ib/4} 1740 392 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 560 0 0 {name=PRC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 530 1620 510 {}
N 1580 560 1540 560 {}
N 1620 560 1660 560 {}
N 1620 590 1620 610 {}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l41 lab=XR}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l42 lab=PC}
C {devices/lab_pin.sym} 1660 560 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l44 lab=BR}
T {cascode} 1740 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=PD L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 770 1620 750 {}
N 1580 800 1540 800 {}
N 1620 800 1660 800 {}
N 1620 830 1620 850 {}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l48 lab=XD}
T {DAC bias, Ib/4} 1740 792 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 960 0 0 {name=PDC L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
N 1620 930 1620 910 {}
N 1580 960 1540 960 {}
N 1620 960 1660 960 {}
N 1620 990 1620 1010 {}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l49 lab=XD}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l50 lab=PC}
C {devices/lab_pin.sym} 1660 960 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l52 lab=DACB}
T {cascode} 1740 952 0 0 0.25 0.25 {}
T {VS0} 2400 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 2420 0 0 0 {name=RV W=1 L=110 mult=1 model=res_high_po spiceprefix=X}
N 2420 -30 2420 -50 {}
N 2420 30 2420 50 {}
N 2400 0 2340 0 {}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l53 lab=VS0}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l55 lab=VSS}
T {36 kOhm as RV of abesin_bias, for this channel's 4.5 Ib} 2540 -8 0 0 0.25 0.25 {}
T {ESTIMATED WIRE LOADS} -80 1100 0 0 0.5 0.5 {}
T {5 fF from each internal net to VSS until the block is drawn, and on PB and PC for their run to the second channel} -80 1160 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1330 0 0 {name=CW1 m=1 value=5f}
N 0 1300 0 1280 {}
N 0 1360 0 1380 {}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l56 lab=PI}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l57 lab=VSS}
C {devices/capa.sym} 200 1330 0 0 {name=CW2 m=1 value=5f}
N 200 1300 200 1280 {}
N 200 1360 200 1380 {}
C {devices/lab_pin.sym} 200 1280 0 1 {name=l58 lab=VS0}
C {devices/lab_pin.sym} 200 1380 0 1 {name=l59 lab=VSS}
C {devices/capa.sym} 400 1330 0 0 {name=CW3 m=1 value=5f}
N 400 1300 400 1280 {}
N 400 1360 400 1380 {}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l60 lab=PB}
C {devices/lab_pin.sym} 400 1380 0 1 {name=l61 lab=VSS}
C {devices/capa.sym} 600 1330 0 0 {name=CW4 m=1 value=5f}
N 600 1300 600 1280 {}
N 600 1360 600 1380 {}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l62 lab=PC}
C {devices/lab_pin.sym} 600 1380 0 1 {name=l63 lab=VSS}
