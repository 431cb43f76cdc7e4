v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM COMPARATOR WITH SR OUTPUT LATCH} -420 -520 0 0 0.6 0.6 {}
T {CMP = 1 when V(INP) > V(INN) at the rising CLK edge while CMP_EN is high; CMP holds until the next decision.
CLK low: reset, the input gates track INP/INN. CLK high: the gates open, then the tail turns on.
CMP_EN low: gates open, pair gates at VDD, no current, CMP holds.
Every pfet has l >= 0.25 because an off pfet_01v8 at l = 0.15 leaks about 57 nA/um at ff, 85 C (2 pA at l = 0.25).
nrd and nrs stay at the kit model's default of 0.14/W, because the symbol's 0.29/W doubles its drain and source resistance.} -420 -450 0 0 0.3 0.3 {}
T {ENABLE BUFFER} -80 -200 0 0 0.5 0.5 {}
T {CLOCK SEQUENCING} 1420 -200 0 0 0.5 0.5 {}
T {TK = nor(CLK, CKI, ENB) and CKI = and(CLK, TKB, ENL): the tail turns on only after the input gates have opened, and they close
only after CKI has fallen, so the pair's gate charge swings against the sampled gates and not into INP/INN.} 1420 -150 0 0 0.3 0.3 {}
T {INPUT GATES AND HOLDS} -80 1100 0 0 0.5 0.5 {}
T {STRONGARM CORE} 2020 1100 0 0 0.5 0.5 {}
T {SET/RESET DECODE} -80 1960 0 0 0.5 0.5 {}
T {Near a tie LP and LN fall together to about the nfet threshold before one recovers. AP/AN mark a node not yet high;
set = nor(LP, AN), reset = nor(LN, AP), and both low holds the latch. LP and LN see equal loads in either state.} -80 2020 0 0 0.3 0.3 {}
T {SR LATCH} 2620 1960 0 0 0.5 0.5 {}
T {SP sets (INP won), SN resets (INN won), both low hold} 2620 2020 0 0 0.3 0.3 {}
T {OUTPUT BUFFER} 3820 1960 0 0 0.5 0.5 {}
T {ESTIMATED WIRE LOADS} -80 2920 0 0 0.5 0.5 {}
T {5 fF from each internal net to VSS until the block is drawn} -80 2980 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 30 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=CMP_EN}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=EN1N L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=EN1P L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=EN2N L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=EN2P L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=KN1 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=KN2 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=KN3 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=KP1 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=KP2 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=KP3 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=KIN L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=KIP L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=CN1 L=0.15 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 640 0 0 {name=CN2 L=0.15 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=CN3 L=0.15 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=CP1 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 160 0 0 {name=CP2 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 320 0 0 {name=CP3 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 160 0 0 {name=CIN L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=CIP L=0.25 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=TPN L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=TPP L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=TNN L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=TNP L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=HP L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1460 0 0 {name=HN L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1780 0 0 {name=MT L=1 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1620 0 0 {name=M1 L=3 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1620 0 0 {name=M2 L=3 W=8 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1460 0 0 {name=M3 L=1 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1460 0 0 {name=M4 L=1 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1300 0 0 {name=M6 L=1 W=4 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=R1 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1300 0 0 {name=R2 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1460 0 0 {name=R3 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1460 0 0 {name=R4 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1620 0 0 {name=R5 L=0.25 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=APN L=2 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=APP L=0.25 W=1.68 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 2360 0 0 {name=ANN L=2 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=ANP L=0.25 W=1.68 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2520 0 0 {name=SPN1 L=0.15 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2680 0 0 {name=SPN2 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=SPP1 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2360 0 0 {name=SPP2 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2520 0 0 {name=SNN1 L=0.15 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2680 0 0 {name=SNN2 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=SNP1 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2360 0 0 {name=SNP2 L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2520 0 0 {name=SN1 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2680 0 0 {name=SN2 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2200 0 0 {name=SP1 L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2360 0 0 {name=SP2 L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2520 0 0 {name=SN3 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2680 0 0 {name=SN4 L=0.15 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2200 0 0 {name=SP3 L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2360 0 0 {name=SP4 L=0.25 W=0.84 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2360 0 0 {name=ON L=0.15 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 2200 0 0 {name=OP L=0.25 W=2 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 0 3150 0 0 {name=CWENB m=1 value=5f}
C {devices/capa.sym} 200 3150 0 0 {name=CWENL m=1 value=5f}
C {devices/capa.sym} 400 3150 0 0 {name=CWTK m=1 value=5f}
C {devices/capa.sym} 600 3150 0 0 {name=CWTKB m=1 value=5f}
C {devices/capa.sym} 800 3150 0 0 {name=CWNK1 m=1 value=5f}
C {devices/capa.sym} 1000 3150 0 0 {name=CWNK2 m=1 value=5f}
C {devices/capa.sym} 1200 3150 0 0 {name=CWNC1 m=1 value=5f}
C {devices/capa.sym} 1400 3150 0 0 {name=CWNC2 m=1 value=5f}
C {devices/capa.sym} 1600 3150 0 0 {name=CWCKB m=1 value=5f}
C {devices/capa.sym} 0 3400 0 0 {name=CWCKI m=1 value=5f}
C {devices/capa.sym} 200 3400 0 0 {name=CWGP m=1 value=5f}
C {devices/capa.sym} 400 3400 0 0 {name=CWGN m=1 value=5f}
C {devices/capa.sym} 600 3400 0 0 {name=CWT m=1 value=5f}
C {devices/capa.sym} 800 3400 0 0 {name=CWDP m=1 value=5f}
C {devices/capa.sym} 1000 3400 0 0 {name=CWDN m=1 value=5f}
C {devices/capa.sym} 1200 3400 0 0 {name=CWLP m=1 value=5f}
C {devices/capa.sym} 1400 3400 0 0 {name=CWLN m=1 value=5f}
C {devices/capa.sym} 1600 3400 0 0 {name=CWAP m=1 value=5f}
C {devices/capa.sym} 0 3650 0 0 {name=CWAN m=1 value=5f}
C {devices/capa.sym} 200 3650 0 0 {name=CWNSP1 m=1 value=5f}
C {devices/capa.sym} 400 3650 0 0 {name=CWNSN1 m=1 value=5f}
C {devices/capa.sym} 600 3650 0 0 {name=CWSP m=1 value=5f}
C {devices/capa.sym} 800 3650 0 0 {name=CWSN m=1 value=5f}
C {devices/capa.sym} 1000 3650 0 0 {name=CWNS1 m=1 value=5f}
C {devices/capa.sym} 1200 3650 0 0 {name=CWNS2 m=1 value=5f}
C {devices/capa.sym} 1400 3650 0 0 {name=CWQ m=1 value=5f}
C {devices/capa.sym} 1600 3650 0 0 {name=CWQB m=1 value=5f}
T {2x n width: mid-rail threshold} 140 -8 0 0 0.25 0.25 {}
T {min size: one gate load on CMP_EN} 140 152 0 0 0.25 0.25 {}
T {2x n width} 740 -8 0 0 0.25 0.25 {}
T {min size: drives TG, hold and NAND gates} 740 152 0 0 0.25 0.25 {}
N 20 -30 20 -50 {}
N 20 0 60 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 20 160 60 160 {}
N 20 190 20 210 {}
N -20 0 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -60 160 {}
N -60 160 -20 160 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 60 160 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -60 80 0 0 {name=l6 lab=CMP_EN}
N 620 -30 620 -50 {}
N 620 0 660 0 {}
N 620 30 620 80 {}
N 620 80 620 130 {}
N 620 160 660 160 {}
N 620 190 620 210 {}
N 580 0 540 0 {}
N 540 0 540 80 {}
N 540 80 540 160 {}
N 540 160 580 160 {}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l9 lab=ENL}
C {devices/lab_pin.sym} 660 160 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 210 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 80 0 0 {name=l12 lab=ENB}
T {long, weak stack: gates close a few ns into reset} 1640 -8 0 0 0.25 0.25 {}
T {as KP1} 1640 152 0 0 0.25 0.25 {}
T {as KP1} 1640 312 0 0 0.25 0.25 {}
T {opens the input gates on the CLK edge} 1640 472 0 0 0.25 0.25 {}
T {keeps them open while CKI is high} 1640 632 0 0 0.25 0.25 {}
T {keeps them open while disabled} 1640 792 0 0 0.25 0.25 {}
N 1520 -30 1520 -50 {}
N 1520 0 1560 0 {}
N 1520 30 1520 80 {}
N 1520 80 1520 130 {}
N 1520 160 1560 160 {}
N 1520 190 1520 240 {}
N 1520 240 1520 290 {}
N 1520 320 1560 320 {}
N 1520 350 1520 400 {}
N 1520 400 1520 450 {}
N 1520 480 1560 480 {}
N 1520 510 1520 530 {}
N 1520 610 1520 590 {}
N 1520 640 1560 640 {}
N 1520 670 1520 690 {}
N 1520 770 1520 750 {}
N 1520 800 1560 800 {}
N 1520 830 1520 850 {}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=CLK}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l16 lab=NK1}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l18 lab=CKI}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l19 lab=NK2}
C {devices/lab_pin.sym} 1560 320 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l22 lab=TK}
C {devices/lab_pin.sym} 1560 480 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l24 lab=CLK}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l26 lab=TK}
C {devices/lab_pin.sym} 1560 640 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l28 lab=CKI}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l30 lab=TK}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l32 lab=ENB}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l33 lab=VSS}
T {2x n width} 2240 -8 0 0 0.25 0.25 {}
T {drives two TG pfet gates and a NAND input} 2240 152 0 0 0.25 0.25 {}
N 2120 -30 2120 -50 {}
N 2120 0 2160 0 {}
N 2120 30 2120 80 {}
N 2120 80 2120 130 {}
N 2120 160 2160 160 {}
N 2120 190 2120 210 {}
N 2080 0 2040 0 {}
N 2040 0 2040 80 {}
N 2040 80 2040 160 {}
N 2040 160 2080 160 {}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l36 lab=TKB}
C {devices/lab_pin.sym} 2160 160 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2040 80 0 0 {name=l39 lab=TK}
T {starts the reset on the falling CLK edge} 2840 -8 0 0 0.25 0.25 {}
T {NAND3 pull-up} 2840 152 0 0 0.25 0.25 {}
T {holds the reset while disabled} 2840 312 0 0 0.25 0.25 {}
T {NAND3 stack at 2x min width} 2840 472 0 0 0.25 0.25 {}
T {waits for the input gates to open} 2840 632 0 0 0.25 0.25 {}
T {enable} 2840 792 0 0 0.25 0.25 {}
N 2720 -30 2720 -50 {}
N 2720 30 2720 50 {}
N 2720 0 2760 0 {}
N 2720 130 2720 110 {}
N 2720 190 2720 210 {}
N 2720 160 2760 160 {}
N 2720 290 2720 270 {}
N 2720 350 2720 400 {}
N 2720 400 2720 450 {}
N 2720 320 2760 320 {}
N 2720 480 2760 480 {}
N 2720 510 2720 560 {}
N 2720 560 2720 610 {}
N 2720 640 2760 640 {}
N 2720 670 2720 720 {}
N 2720 720 2720 770 {}
N 2720 800 2760 800 {}
N 2720 830 2720 850 {}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l41 lab=CKB}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2720 210 0 1 {name=l45 lab=CKB}
C {devices/lab_pin.sym} 2760 160 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l47 lab=TKB}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l49 lab=CKB}
C {devices/lab_pin.sym} 2760 320 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l51 lab=ENL}
C {devices/lab_pin.sym} 2760 480 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l53 lab=CLK}
C {devices/lab_pin.sym} 2720 560 0 1 {name=l54 lab=NC1}
C {devices/lab_pin.sym} 2760 640 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l56 lab=TKB}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l57 lab=NC2}
C {devices/lab_pin.sym} 2760 800 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l59 lab=ENL}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l60 lab=VSS}
T {2x n width} 3440 -8 0 0 0.25 0.25 {}
T {drives the tail, five reset gates and a NOR input (about 20 fF)} 3440 152 0 0 0.25 0.25 {}
N 3320 -30 3320 -50 {}
N 3320 0 3360 0 {}
N 3320 30 3320 80 {}
N 3320 80 3320 130 {}
N 3320 160 3360 160 {}
N 3320 190 3320 210 {}
N 3280 0 3240 0 {}
N 3240 0 3240 80 {}
N 3240 80 3240 160 {}
N 3240 160 3280 160 {}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 3320 80 0 1 {name=l63 lab=CKI}
C {devices/lab_pin.sym} 3360 160 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 3320 210 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 3240 80 0 0 {name=l66 lab=CKB}
T {min size; the pfet carries the 1.1-1.5 V input} 140 1292 0 0 0.25 0.25 {}
T {min size keeps INP capacitance small; near off at a 1.3 V input} 140 1452 0 0 0.25 0.25 {}
T {as TPP} 740 1292 0 0 0.25 0.25 {}
T {as TPN} 740 1452 0 0 0.25 0.25 {}
T {pair gate to VDD while disabled (tail off)} 1340 1292 0 0 0.25 0.25 {}
T {as HP} 1340 1452 0 0 0.25 0.25 {}
N 20 1270 20 1250 {}
N 20 1300 60 1300 {}
N 20 1330 20 1380 {}
N 20 1380 20 1430 {}
N 20 1460 60 1460 {}
N 20 1490 20 1510 {}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l67 lab=GP}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l69 lab=TKB}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l70 lab=INP}
C {devices/lab_pin.sym} 60 1460 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l72 lab=TK}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l73 lab=GP}
N 620 1270 620 1250 {}
N 620 1300 660 1300 {}
N 620 1330 620 1380 {}
N 620 1380 620 1430 {}
N 620 1460 660 1460 {}
N 620 1490 620 1510 {}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l74 lab=GN}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l76 lab=TKB}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l77 lab=INN}
C {devices/lab_pin.sym} 660 1460 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l79 lab=TK}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l80 lab=GN}
N 1220 1270 1220 1250 {}
N 1220 1330 1220 1350 {}
N 1220 1300 1260 1300 {}
N 1220 1430 1220 1410 {}
N 1220 1490 1220 1510 {}
N 1220 1460 1260 1460 {}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l82 lab=GP}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l84 lab=ENL}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1220 1510 0 1 {name=l86 lab=GN}
C {devices/lab_pin.sym} 1260 1460 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1180 1460 0 0 {name=l88 lab=ENL}
T {resets LP while CKI is low} 2240 1292 0 0 0.25 0.25 {}
T {resets DP: no memory of the last decision} 2240 1452 0 0 0.25 0.25 {}
T {resets T: the pair in one known state
before the input gates close} 2240 1600 0 0 0.25 0.25 {}
N 2120 1270 2120 1250 {}
N 2120 1330 2120 1350 {}
N 2120 1300 2160 1300 {}
N 2120 1430 2120 1410 {}
N 2120 1490 2120 1510 {}
N 2120 1460 2160 1460 {}
N 2120 1590 2120 1570 {}
N 2120 1650 2120 1670 {}
N 2120 1620 2160 1620 {}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l90 lab=LP}
C {devices/lab_pin.sym} 2160 1300 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l92 lab=CKI}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l94 lab=DP}
C {devices/lab_pin.sym} 2160 1460 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2080 1460 0 0 {name=l96 lab=CKI}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2120 1670 0 1 {name=l98 lab=T}
C {devices/lab_pin.sym} 2160 1620 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2080 1620 0 0 {name=l100 lab=CKI}
T {1 mV of VT moves the flip point about 0.07 mV (fit, 24 seeds)} 2840 1292 0 0 0.25 0.25 {}
T {4 mV of VT moves the flip point 0.54 mV: W*L = 4 um2} 2840 1452 0 0 0.25 0.25 {}
T {W*L = 24 um2: sigma(VT) about 0.7 mV a device} 2840 1612 0 0 0.25 0.25 {}
T {clocked tail, off in reset; long: 1 MHz only} 2840 1772 0 0 0.25 0.25 {}
N 2720 1270 2720 1250 {}
N 2720 1300 2760 1300 {}
N 2720 1330 2720 1380 {}
N 2720 1380 2720 1430 {}
N 2720 1460 2760 1460 {}
N 2720 1490 2720 1540 {}
N 2720 1540 2720 1590 {}
N 2720 1620 2760 1620 {}
N 2720 1650 2720 1700 {}
N 2720 1700 2720 1750 {}
N 2720 1780 2760 1780 {}
N 2720 1810 2720 1830 {}
C {devices/lab_pin.sym} 2720 1250 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2760 1300 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l103 lab=LN}
C {devices/lab_pin.sym} 2720 1380 0 1 {name=l104 lab=LP}
C {devices/lab_pin.sym} 2760 1460 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2680 1460 0 0 {name=l106 lab=LN}
C {devices/lab_pin.sym} 2720 1540 0 1 {name=l107 lab=DP}
C {devices/lab_pin.sym} 2760 1620 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2680 1620 0 0 {name=l109 lab=GP}
C {devices/lab_pin.sym} 2720 1700 0 1 {name=l110 lab=T}
C {devices/lab_pin.sym} 2760 1780 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2680 1780 0 0 {name=l112 lab=CKI}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l113 lab=VSS}
T {as M5} 3440 1292 0 0 0.25 0.25 {}
T {as M3} 3440 1452 0 0 0.25 0.25 {}
T {as M1} 3440 1612 0 0 0.25 0.25 {}
N 3320 1270 3320 1250 {}
N 3320 1300 3360 1300 {}
N 3320 1330 3320 1380 {}
N 3320 1380 3320 1430 {}
N 3320 1460 3360 1460 {}
N 3320 1490 3320 1540 {}
N 3320 1540 3320 1590 {}
N 3320 1620 3360 1620 {}
N 3320 1650 3320 1670 {}
C {devices/lab_pin.sym} 3320 1250 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 3360 1300 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 3280 1300 0 0 {name=l116 lab=LP}
C {devices/lab_pin.sym} 3320 1380 0 1 {name=l117 lab=LN}
C {devices/lab_pin.sym} 3360 1460 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 3280 1460 0 0 {name=l119 lab=LP}
C {devices/lab_pin.sym} 3320 1540 0 1 {name=l120 lab=DN}
C {devices/lab_pin.sym} 3360 1620 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 3280 1620 0 0 {name=l122 lab=GN}
C {devices/lab_pin.sym} 3320 1670 0 1 {name=l123 lab=T}
T {resets LN, as R1} 4040 1292 0 0 0.25 0.25 {}
T {resets DN, as R3} 4040 1452 0 0 0.25 0.25 {}
N 3920 1270 3920 1250 {}
N 3920 1330 3920 1350 {}
N 3920 1300 3960 1300 {}
N 3920 1430 3920 1410 {}
N 3920 1490 3920 1510 {}
N 3920 1460 3960 1460 {}
C {devices/lab_pin.sym} 3920 1250 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 3920 1350 0 1 {name=l125 lab=LN}
C {devices/lab_pin.sym} 3960 1300 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 3880 1300 0 0 {name=l127 lab=CKI}
C {devices/lab_pin.sym} 3920 1410 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 3920 1510 0 1 {name=l129 lab=DN}
C {devices/lab_pin.sym} 3960 1460 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 3880 1460 0 0 {name=l131 lab=CKI}
T {strong p: high switching threshold} 140 2192 0 0 0.25 0.25 {}
T {weak, long n: threshold near VDD - |VTp|} 140 2352 0 0 0.25 0.25 {}
T {as APP} 740 2192 0 0 0.25 0.25 {}
T {as APN} 740 2352 0 0 0.25 0.25 {}
N 20 2170 20 2150 {}
N 20 2200 60 2200 {}
N 20 2230 20 2280 {}
N 20 2280 20 2330 {}
N 20 2360 60 2360 {}
N 20 2390 20 2410 {}
N -20 2200 -60 2200 {}
N -60 2200 -60 2280 {}
N -60 2280 -60 2360 {}
N -60 2360 -20 2360 {}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 60 2200 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l134 lab=AP}
C {devices/lab_pin.sym} 60 2360 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} -60 2280 0 0 {name=l137 lab=LP}
N 620 2170 620 2150 {}
N 620 2200 660 2200 {}
N 620 2230 620 2280 {}
N 620 2280 620 2330 {}
N 620 2360 660 2360 {}
N 620 2390 620 2410 {}
N 580 2200 540 2200 {}
N 540 2200 540 2280 {}
N 540 2280 540 2360 {}
N 540 2360 580 2360 {}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l140 lab=AN}
C {devices/lab_pin.sym} 660 2360 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 620 2410 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 540 2280 0 0 {name=l143 lab=LN}
T {set NOR pull-up, weak and long:
low threshold on LP} 1340 2180 0 0 0.25 0.25 {}
T {as SPP1} 1340 2352 0 0 0.25 0.25 {}
T {strong n: low threshold on LP} 1340 2512 0 0 0.25 0.25 {}
T {blocks the set while LN is not high} 1340 2672 0 0 0.25 0.25 {}
N 1220 2170 1220 2150 {}
N 1220 2200 1260 2200 {}
N 1220 2230 1220 2280 {}
N 1220 2280 1220 2330 {}
N 1220 2360 1260 2360 {}
N 1220 2390 1220 2440 {}
N 1220 2440 1220 2490 {}
N 1220 2520 1260 2520 {}
N 1220 2550 1220 2570 {}
N 1220 2650 1220 2630 {}
N 1220 2680 1260 2680 {}
N 1220 2710 1220 2730 {}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1260 2200 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l146 lab=AN}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l147 lab=NSP1}
C {devices/lab_pin.sym} 1260 2360 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 1180 2360 0 0 {name=l149 lab=LP}
C {devices/lab_pin.sym} 1220 2440 0 1 {name=l150 lab=SP}
C {devices/lab_pin.sym} 1260 2520 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1180 2520 0 0 {name=l152 lab=LP}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l154 lab=SP}
C {devices/lab_pin.sym} 1260 2680 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1180 2680 0 0 {name=l156 lab=AN}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l157 lab=VSS}
T {reset NOR, as SPP1} 1940 2192 0 0 0.25 0.25 {}
T {as SPP2} 1940 2352 0 0 0.25 0.25 {}
T {as SPN1} 1940 2512 0 0 0.25 0.25 {}
T {as SPN2} 1940 2672 0 0 0.25 0.25 {}
N 1820 2170 1820 2150 {}
N 1820 2200 1860 2200 {}
N 1820 2230 1820 2280 {}
N 1820 2280 1820 2330 {}
N 1820 2360 1860 2360 {}
N 1820 2390 1820 2440 {}
N 1820 2440 1820 2490 {}
N 1820 2520 1860 2520 {}
N 1820 2550 1820 2570 {}
N 1820 2650 1820 2630 {}
N 1820 2680 1860 2680 {}
N 1820 2710 1820 2730 {}
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1860 2200 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l160 lab=AP}
C {devices/lab_pin.sym} 1820 2280 0 1 {name=l161 lab=NSN1}
C {devices/lab_pin.sym} 1860 2360 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 1780 2360 0 0 {name=l163 lab=LN}
C {devices/lab_pin.sym} 1820 2440 0 1 {name=l164 lab=SN}
C {devices/lab_pin.sym} 1860 2520 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1780 2520 0 0 {name=l166 lab=LN}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l168 lab=SN}
C {devices/lab_pin.sym} 1860 2680 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1780 2680 0 0 {name=l170 lab=AP}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l171 lab=VSS}
T {NOR pull-up stack, 2x n width} 2840 2192 0 0 0.25 0.25 {}
T {NOR pull-up stack} 2840 2352 0 0 0.25 0.25 {}
T {NOR pull-down, min size} 2840 2512 0 0 0.25 0.25 {}
T {NOR pull-down, min size} 2840 2672 0 0 0.25 0.25 {}
N 2720 2170 2720 2150 {}
N 2720 2200 2760 2200 {}
N 2720 2230 2720 2280 {}
N 2720 2280 2720 2330 {}
N 2720 2360 2760 2360 {}
N 2720 2390 2720 2440 {}
N 2720 2440 2720 2490 {}
N 2720 2520 2760 2520 {}
N 2720 2550 2720 2570 {}
N 2720 2650 2720 2630 {}
N 2720 2680 2760 2680 {}
N 2720 2710 2720 2730 {}
C {devices/lab_pin.sym} 2720 2150 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 2760 2200 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l174 lab=SP}
C {devices/lab_pin.sym} 2720 2280 0 1 {name=l175 lab=NS1}
C {devices/lab_pin.sym} 2760 2360 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 2680 2360 0 0 {name=l177 lab=Q}
C {devices/lab_pin.sym} 2720 2440 0 1 {name=l178 lab=QB}
C {devices/lab_pin.sym} 2760 2520 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2680 2520 0 0 {name=l180 lab=SP}
C {devices/lab_pin.sym} 2720 2570 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 2720 2630 0 1 {name=l182 lab=QB}
C {devices/lab_pin.sym} 2760 2680 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2680 2680 0 0 {name=l184 lab=Q}
C {devices/lab_pin.sym} 2720 2730 0 1 {name=l185 lab=VSS}
T {as SP1} 3440 2192 0 0 0.25 0.25 {}
T {as SP2} 3440 2352 0 0 0.25 0.25 {}
T {as SN1} 3440 2512 0 0 0.25 0.25 {}
T {as SN2} 3440 2672 0 0 0.25 0.25 {}
N 3320 2170 3320 2150 {}
N 3320 2200 3360 2200 {}
N 3320 2230 3320 2280 {}
N 3320 2280 3320 2330 {}
N 3320 2360 3360 2360 {}
N 3320 2390 3320 2440 {}
N 3320 2440 3320 2490 {}
N 3320 2520 3360 2520 {}
N 3320 2550 3320 2570 {}
N 3320 2650 3320 2630 {}
N 3320 2680 3360 2680 {}
N 3320 2710 3320 2730 {}
C {devices/lab_pin.sym} 3320 2150 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 3360 2200 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 3280 2200 0 0 {name=l188 lab=SN}
C {devices/lab_pin.sym} 3320 2280 0 1 {name=l189 lab=NS2}
C {devices/lab_pin.sym} 3360 2360 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 3280 2360 0 0 {name=l191 lab=QB}
C {devices/lab_pin.sym} 3320 2440 0 1 {name=l192 lab=Q}
C {devices/lab_pin.sym} 3360 2520 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 3280 2520 0 0 {name=l194 lab=SN}
C {devices/lab_pin.sym} 3320 2570 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 3320 2630 0 1 {name=l196 lab=Q}
C {devices/lab_pin.sym} 3360 2680 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 3280 2680 0 0 {name=l198 lab=QB}
C {devices/lab_pin.sym} 3320 2730 0 1 {name=l199 lab=VSS}
T {2x n width} 4040 2192 0 0 0.25 0.25 {}
T {output driver} 4040 2352 0 0 0.25 0.25 {}
N 3920 2170 3920 2150 {}
N 3920 2200 3960 2200 {}
N 3920 2230 3920 2280 {}
N 3920 2280 3920 2330 {}
N 3920 2360 3960 2360 {}
N 3920 2390 3920 2410 {}
N 3880 2200 3840 2200 {}
N 3840 2200 3840 2280 {}
N 3840 2280 3840 2360 {}
N 3840 2360 3880 2360 {}
C {devices/lab_pin.sym} 3920 2150 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 3960 2200 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 3920 2280 0 1 {name=l202 lab=CMP}
C {devices/lab_pin.sym} 3960 2360 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 3920 2410 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 3840 2280 0 0 {name=l205 lab=QB}
N 0 3120 0 3100 {}
N 0 3180 0 3200 {}
N 200 3120 200 3100 {}
N 200 3180 200 3200 {}
N 400 3120 400 3100 {}
N 400 3180 400 3200 {}
N 600 3120 600 3100 {}
N 600 3180 600 3200 {}
N 800 3120 800 3100 {}
N 800 3180 800 3200 {}
N 1000 3120 1000 3100 {}
N 1000 3180 1000 3200 {}
N 1200 3120 1200 3100 {}
N 1200 3180 1200 3200 {}
N 1400 3120 1400 3100 {}
N 1400 3180 1400 3200 {}
N 1600 3120 1600 3100 {}
N 1600 3180 1600 3200 {}
C {devices/lab_pin.sym} 0 3100 0 1 {name=l206 lab=ENB}
C {devices/lab_pin.sym} 200 3100 0 1 {name=l207 lab=ENL}
C {devices/lab_pin.sym} 400 3100 0 1 {name=l208 lab=TK}
C {devices/lab_pin.sym} 600 3100 0 1 {name=l209 lab=TKB}
C {devices/lab_pin.sym} 800 3100 0 1 {name=l210 lab=NK1}
C {devices/lab_pin.sym} 1000 3100 0 1 {name=l211 lab=NK2}
C {devices/lab_pin.sym} 1200 3100 0 1 {name=l212 lab=NC1}
C {devices/lab_pin.sym} 1400 3100 0 1 {name=l213 lab=NC2}
C {devices/lab_pin.sym} 1600 3100 0 1 {name=l214 lab=CKB}
C {devices/lab_pin.sym} 0 3200 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 200 3200 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 400 3200 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 600 3200 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 800 3200 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1000 3200 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 1200 3200 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1400 3200 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1600 3200 0 1 {name=l223 lab=VSS}
N 0 3370 0 3350 {}
N 0 3430 0 3450 {}
N 200 3370 200 3350 {}
N 200 3430 200 3450 {}
N 400 3370 400 3350 {}
N 400 3430 400 3450 {}
N 600 3370 600 3350 {}
N 600 3430 600 3450 {}
N 800 3370 800 3350 {}
N 800 3430 800 3450 {}
N 1000 3370 1000 3350 {}
N 1000 3430 1000 3450 {}
N 1200 3370 1200 3350 {}
N 1200 3430 1200 3450 {}
N 1400 3370 1400 3350 {}
N 1400 3430 1400 3450 {}
N 1600 3370 1600 3350 {}
N 1600 3430 1600 3450 {}
C {devices/lab_pin.sym} 0 3350 0 1 {name=l224 lab=CKI}
C {devices/lab_pin.sym} 200 3350 0 1 {name=l225 lab=GP}
C {devices/lab_pin.sym} 400 3350 0 1 {name=l226 lab=GN}
C {devices/lab_pin.sym} 600 3350 0 1 {name=l227 lab=T}
C {devices/lab_pin.sym} 800 3350 0 1 {name=l228 lab=DP}
C {devices/lab_pin.sym} 1000 3350 0 1 {name=l229 lab=DN}
C {devices/lab_pin.sym} 1200 3350 0 1 {name=l230 lab=LP}
C {devices/lab_pin.sym} 1400 3350 0 1 {name=l231 lab=LN}
C {devices/lab_pin.sym} 1600 3350 0 1 {name=l232 lab=AP}
C {devices/lab_pin.sym} 0 3450 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 200 3450 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 400 3450 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 600 3450 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 800 3450 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 1000 3450 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 1200 3450 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1400 3450 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 1600 3450 0 1 {name=l241 lab=VSS}
N 0 3620 0 3600 {}
N 0 3680 0 3700 {}
N 200 3620 200 3600 {}
N 200 3680 200 3700 {}
N 400 3620 400 3600 {}
N 400 3680 400 3700 {}
N 600 3620 600 3600 {}
N 600 3680 600 3700 {}
N 800 3620 800 3600 {}
N 800 3680 800 3700 {}
N 1000 3620 1000 3600 {}
N 1000 3680 1000 3700 {}
N 1200 3620 1200 3600 {}
N 1200 3680 1200 3700 {}
N 1400 3620 1400 3600 {}
N 1400 3680 1400 3700 {}
N 1600 3620 1600 3600 {}
N 1600 3680 1600 3700 {}
C {devices/lab_pin.sym} 0 3600 0 1 {name=l242 lab=AN}
C {devices/lab_pin.sym} 200 3600 0 1 {name=l243 lab=NSP1}
C {devices/lab_pin.sym} 400 3600 0 1 {name=l244 lab=NSN1}
C {devices/lab_pin.sym} 600 3600 0 1 {name=l245 lab=SP}
C {devices/lab_pin.sym} 800 3600 0 1 {name=l246 lab=SN}
C {devices/lab_pin.sym} 1000 3600 0 1 {name=l247 lab=NS1}
C {devices/lab_pin.sym} 1200 3600 0 1 {name=l248 lab=NS2}
C {devices/lab_pin.sym} 1400 3600 0 1 {name=l249 lab=Q}
C {devices/lab_pin.sym} 1600 3600 0 1 {name=l250 lab=QB}
C {devices/lab_pin.sym} 0 3700 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 200 3700 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 400 3700 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 600 3700 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 800 3700 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1000 3700 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 1200 3700 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 1400 3700 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 1600 3700 0 1 {name=l259 lab=VSS}
