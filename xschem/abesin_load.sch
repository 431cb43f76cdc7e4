v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NEXT STAGE STAND-IN, NOT PART OF THE MACRO} -160 -220 0 0 0.5 0.5 {}
T {R_L = 500 kOhm
w = 0.69: pair mismatch near 0.55 % (3 sigma)
l = 1061: 500 kOhm at tt, 27 C (.op run)} 130 -60 0 0 0.3 0.3 {}
T {as RP} 830 -10 0 0 0.3 0.3 {}
T {B carries the body capacitance
no noise in the model: the noise bench adds 4kT/R_L} -160 180 0 0 0.3 0.3 {}
N -160 -120 700 -120 {lab=VDD}
N 0 -120 0 -30 {lab=VDD}
N 700 -120 700 -30 {lab=VDD}
N 0 30 0 80 {lab=OUTP}
N 0 80 160 80 {lab=OUTP}
N 700 30 700 80 {lab=OUTN}
N 700 80 860 80 {lab=OUTN}
N -60 0 -20 0 {lab=VSS}
N -60 0 -60 140 {lab=VSS}
N 680 0 640 0 {lab=VSS}
N 640 0 640 140 {lab=VSS}
N -160 140 640 140 {lab=VSS}
C {devices/iopin.sym} -160 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 140 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 160 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 860 80 0 0 {name=p4 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 0 0 2 1 {name=RP W=0.69 L=1061 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 0 2 1 {name=RN W=0.69 L=1061 mult=1 model=res_high_po spiceprefix=X}
