v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 30 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 60 0 1 {name=p3 lab=NT}
C {devices/iopin.sym} -400 90 0 1 {name=p4 lab=VS0}
C {devices/iopin.sym} -400 120 0 1 {name=p5 lab=S}
C {devices/iopin.sym} -400 150 0 1 {name=p6 lab=B1}
C {devices/iopin.sym} -400 180 0 1 {name=p7 lab=B2}
C {devices/iopin.sym} -400 210 0 1 {name=p8 lab=BR}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MC1A L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 20 -30 20 -50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=B1}
N -20 0 -60 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=CG}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=VSS}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=C1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 200 0 0 {name=MC1B L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 20 170 20 150 {}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=C1}
N -20 200 -60 200 {}
C {devices/lab_pin.sym} -60 200 0 0 {name=l6 lab=CG}
N 20 200 60 200 {}
C {devices/lab_pin.sym} 60 200 0 1 {name=l7 lab=VSS}
N 20 230 20 250 {}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=VS0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MC2A L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 420 -30 420 -50 {}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l9 lab=B2}
N 380 0 340 0 {}
C {devices/lab_pin.sym} 340 0 0 0 {name=l10 lab=CG}
N 420 0 460 0 {}
C {devices/lab_pin.sym} 460 0 0 1 {name=l11 lab=VSS}
N 420 30 420 50 {}
C {devices/lab_pin.sym} 420 50 0 1 {name=l12 lab=C2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 200 0 0 {name=MC2B L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 420 170 420 150 {}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 lab=C2}
N 380 200 340 200 {}
C {devices/lab_pin.sym} 340 200 0 0 {name=l14 lab=CG}
N 420 200 460 200 {}
C {devices/lab_pin.sym} 460 200 0 1 {name=l15 lab=VSS}
N 420 230 420 250 {}
C {devices/lab_pin.sym} 420 250 0 1 {name=l16 lab=VS0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 500 0 0 {name=MCRA L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 20 470 20 450 {}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 lab=BR}
N -20 500 -60 500 {}
C {devices/lab_pin.sym} -60 500 0 0 {name=l18 lab=CG}
N 20 500 60 500 {}
C {devices/lab_pin.sym} 60 500 0 1 {name=l19 lab=VSS}
N 20 530 20 550 {}
C {devices/lab_pin.sym} 20 550 0 1 {name=l20 lab=CR}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 700 0 0 {name=MCRB L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 20 670 20 650 {}
C {devices/lab_pin.sym} 20 650 0 1 {name=l21 lab=CR}
N -20 700 -60 700 {}
C {devices/lab_pin.sym} -60 700 0 0 {name=l22 lab=CG}
N 20 700 60 700 {}
C {devices/lab_pin.sym} 60 700 0 1 {name=l23 lab=VSS}
N 20 730 20 750 {}
C {devices/lab_pin.sym} 20 750 0 1 {name=l24 lab=VS0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 500 0 0 {name=MCSA L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 420 470 420 450 {}
C {devices/lab_pin.sym} 420 450 0 1 {name=l25 lab=S}
N 380 500 340 500 {}
C {devices/lab_pin.sym} 340 500 0 0 {name=l26 lab=CG}
N 420 500 460 500 {}
C {devices/lab_pin.sym} 460 500 0 1 {name=l27 lab=VSS}
N 420 530 420 550 {}
C {devices/lab_pin.sym} 420 550 0 1 {name=l28 lab=CS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 700 0 0 {name=MCSB L=0.8 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_03v3_nvt spiceprefix=X}
N 420 670 420 650 {}
C {devices/lab_pin.sym} 420 650 0 1 {name=l29 lab=CS}
N 380 700 340 700 {}
C {devices/lab_pin.sym} 340 700 0 0 {name=l30 lab=CG}
N 420 700 460 700 {}
C {devices/lab_pin.sym} 460 700 0 1 {name=l31 lab=VSS}
N 420 730 420 750 {}
C {devices/lab_pin.sym} 420 750 0 1 {name=l32 lab=VS0}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MPD L=1 W=1 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 820 -30 820 -50 {}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l33 lab=CG}
N 780 0 740 0 {}
C {devices/lab_pin.sym} 740 0 0 0 {name=l34 lab=NT}
N 820 0 860 0 {}
C {devices/lab_pin.sym} 860 0 0 1 {name=l35 lab=VSS}
N 820 30 820 50 {}
C {devices/lab_pin.sym} 820 50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X}
N 820 170 820 150 {}
C {devices/lab_pin.sym} 820 150 0 1 {name=l37 lab=Z}
N 780 200 740 200 {}
C {devices/lab_pin.sym} 740 200 0 0 {name=l38 lab=CG}
N 820 200 860 200 {}
C {devices/lab_pin.sym} 860 200 0 1 {name=l39 lab=VSS}
N 820 230 820 250 {}
C {devices/lab_pin.sym} 820 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
N 820 370 820 350 {}
C {devices/lab_pin.sym} 820 350 0 1 {name=l41 lab=VDD}
N 780 400 740 400 {}
C {devices/lab_pin.sym} 740 400 0 0 {name=l42 lab=CG}
N 820 400 860 400 {}
C {devices/lab_pin.sym} 860 400 0 1 {name=l43 lab=VDD}
N 820 430 820 450 {}
C {devices/lab_pin.sym} 820 450 0 1 {name=l44 lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MK L=20 W=0.42 nf=1 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8 spiceprefix=X}
N 820 570 820 550 {}
C {devices/lab_pin.sym} 820 550 0 1 {name=l45 lab=VDD}
N 780 600 740 600 {}
C {devices/lab_pin.sym} 740 600 0 0 {name=l46 lab=Z}
N 820 600 860 600 {}
C {devices/lab_pin.sym} 860 600 0 1 {name=l47 lab=VDD}
N 820 630 820 650 {}
C {devices/lab_pin.sym} 820 650 0 1 {name=l48 lab=CG}
T {START-UP CLAMPS} -420 -320 0 0 0.6 0.6 {}
T {The wells B1, B2 and BR and the tail node S are tied to VS0 while the core has no current, so that the deep n-well's ramp
and the bulk drivers' first swing cannot forward-bias the core's sources. CG starts at VDD through CK and is held there by MK;
MPD, a copy of the tail on NT, pulls it down once the tail conducts, and MIN/MIP then turn MK off. No static current either way.} -420 -250 0 0 0.3 0.3 {}
T {native, on from CG above about 0.1 V, so the wells are held before VDD reaches any other threshold} 60 -110 0 0 0.25 0.25 {}
T {two in series: off in operation with the gate 0.3 V under VS0, the stack leaks under 1 nA a well at ff 85 C (dc bench, clamp_na)} 60 -85 0 0 0.25 0.25 {}
T {tail copy on NT, W/L 1 against the tail's 0.5, beats MK once the tail carries a fraction of its current} 860 -110 0 0 0.25 0.25 {}
T {keeper, L = 20 so that MPD wins} 860 640 0 0 0.25 0.25 {}
T {inverter at the least size: it switches only while CG falls, and turns MK off behind it} 860 240 0 0 0.25 0.25 {}
T {CG follows VDD from the first millivolts} 1460 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 1400 -30 1400 -50 {}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l49 lab=VDD}
N 1400 30 1400 50 {}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l50 lab=CG}
