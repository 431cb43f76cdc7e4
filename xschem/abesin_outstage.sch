v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TWO REGULATED CASCODES, N1/N2 TO OUTP/OUTN} -620 -720 0 0 0.5 0.5 {}
T {XMA holds N at its VGS at 0.5 uA (about 0.61 V), 8 UT above the core's S, with no source.
Both sides share one bias (PB, PC). The cascode carries Idc + Ib y, 0.28 to 1.72 uA.
nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.} -620 -670 0 0 0.3 0.3 {}
T {N1 SIDE} -200 -560 0 0 0.4 0.4 {}
T {N2 SIDE} 900 -560 0 0 0.4 0.4 {}
T {cascode: weak inversion,
VDS(sat) about 0.1 V
leaves the pin free
down to 0.65 V} -300 -150 0 0 0.25 0.25 {}
T {regulation amplifier:
weak inversion, high gain;
VGS about 0.61 V, 6 UT over S
(4/1 left 3.7 UT)} 280 -20 0 0 0.25 0.25 {}
T {load, Ib/4} 320 -430 0 0 0.25 0.25 {}
T {load cascode} 320 -330 0 0 0.25 0.25 {}
T {about 100 fF: R1 is the dominant pole
(24 deg of margin without it)} 380 -250 0 0 0.25 0.25 {}
T {estimated wire load} 570 -100 0 0 0.25 0.25 {}
T {estimated wire load} 100 90 0 0 0.25 0.25 {}
T {as the N1 side} 1420 -430 0 0 0.25 0.25 {}
N -20 -230 -20 -280 {lab=OUTP}
N -20 -170 -20 -40 {lab=N1}
N -20 -40 40 -40 {lab=N1}
N 40 -40 120 -40 {lab=N1}
N 120 -40 120 -120 {lab=N1}
N 120 -120 180 -120 {lab=N1}
N -20 -40 -20 0 {lab=N1}
N 40 -40 40 0 {lab=N1}
N -20 -200 -60 -200 {lab=VSS}
N 20 -200 220 -200 {lab=R1}
N 220 -290 220 -200 {lab=R1}
N 220 -200 220 -150 {lab=R1}
N 220 -200 400 -200 {lab=R1}
N 400 -200 520 -200 {lab=R1}
N 400 -200 400 -150 {lab=R1}
N 520 -200 520 -150 {lab=R1}
N 220 -390 220 -370 {lab=XL1}
N 220 -370 220 -350 {lab=XL1}
N 220 -90 220 -60 {lab=VSS}
N 220 -120 260 -120 {lab=VSS}
N 400 -90 400 -60 {lab=VSS}
N 520 -90 520 -60 {lab=VSS}
N 40 60 40 80 {lab=VSS}
N 220 -420 260 -420 {lab=VDD}
N 220 -320 260 -320 {lab=VDD}
N 220 -450 220 -480 {lab=VDD}
N 1080 -230 1080 -280 {lab=OUTN}
N 1080 -170 1080 -40 {lab=N2}
N 1080 -40 1140 -40 {lab=N2}
N 1140 -40 1220 -40 {lab=N2}
N 1220 -40 1220 -120 {lab=N2}
N 1220 -120 1280 -120 {lab=N2}
N 1080 -40 1080 0 {lab=N2}
N 1140 -40 1140 0 {lab=N2}
N 1080 -200 1040 -200 {lab=VSS}
N 1120 -200 1320 -200 {lab=R2}
N 1320 -290 1320 -200 {lab=R2}
N 1320 -200 1320 -150 {lab=R2}
N 1320 -200 1500 -200 {lab=R2}
N 1500 -200 1620 -200 {lab=R2}
N 1500 -200 1500 -150 {lab=R2}
N 1620 -200 1620 -150 {lab=R2}
N 1320 -390 1320 -370 {lab=XL2}
N 1320 -370 1320 -350 {lab=XL2}
N 1320 -90 1320 -60 {lab=VSS}
N 1320 -120 1360 -120 {lab=VSS}
N 1500 -90 1500 -60 {lab=VSS}
N 1620 -90 1620 -60 {lab=VSS}
N 1140 60 1140 80 {lab=VSS}
N 1320 -420 1360 -420 {lab=VDD}
N 1320 -320 1360 -320 {lab=VDD}
N 1320 -450 1320 -480 {lab=VDD}
C {devices/iopin.sym} -580 -540 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -580 -510 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -580 -480 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -580 -450 0 0 {name=p4 lab=PC}
C {devices/iopin.sym} -580 -420 0 1 {name=p5 lab=N1}
C {devices/iopin.sym} -580 -390 0 1 {name=p6 lab=N2}
C {devices/iopin.sym} -580 -360 0 1 {name=p7 lab=OUTP}
C {devices/iopin.sym} -580 -330 0 1 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 1 {name=MC1 L=0.5 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MA1 L=2 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=PL1 L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -320 0 0 {name=PL1C L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 1 {name=MC2 L=0.5 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=MA2 L=2 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 0 {name=PL2 L=4 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -320 0 0 {name=PL2C L=0.5 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CR1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -120 0 0 {name=CR2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/capa.sym} 520 -120 0 0 {name=CW1 m=1 value=5f}
C {devices/capa.sym} 1620 -120 0 0 {name=CW2 m=1 value=5f}
C {devices/capa.sym} 40 30 0 0 {name=CW3 m=1 value=5f}
C {devices/capa.sym} 1140 30 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=N1}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 260 -120 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 40 80 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l10 lab=PC}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 260 -320 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1080 -280 0 1 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l15 lab=N2}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l23 lab=PC}
C {devices/lab_pin.sym} 1360 -420 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1360 -320 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l27 lab=R1}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l28 lab=R2}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l29 lab=XL1}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l30 lab=XL2}
