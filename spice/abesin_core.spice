.subckt abesin_core VDD VSS VDNW PB PC PL NB VS0 VG BR B1 B2 D5 D6 G3 G4 S N1 N2

* WELL B1
XM5 D5 VG VS0 B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ weak inversion to 3.5 uA; L = 1 u keeps DIBL off the exponent
XM3 G3 G3 VS0 B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as M5
XM1 N1 G4 S B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ as M5

* WELL B2
XM6 D6 VG VS0 B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as M5
XM4 G4 G4 VS0 B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as M5
XM2 N2 G3 S B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ as M5

* VG REPLICA
XMR VG VG VS0 BR sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ M5 / 4 at Ib / 4
XRR BR VS0 VSS sky130_fd_pr__res_high_po w=0.35 l=321                                       $ 300 kOhm: 0.15 V of well bias at Ib / 4

* BULK DRIVERS
XF1 VDD D5 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt: D5 near 1 V leaves the PMOS cascodes room at 1.62 V
XF2 VDD D6 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB1 B1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 2 uA: well pole above the loop's crossover
XFB2 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC1 D5 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                  $ 50 fF: D5 is the loop's dominant pole
XCC2 D6 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* BRANCH SOURCES
XP3 X3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ unit at Ib, Vov 0.25 V
XP3C G3 PC X3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ cascode, Vov 0.06 V
XP4 X4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4C G4 PC X4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5 X5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5C D5 PC X5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP6 X6 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6C D6 PC X6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COPIES' DC, Ib - Idc
XP5P N1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1 uA, Vov 0.5 V: 0.6 % of current mismatch; N1 leaves 1 V, no cascode
XP6P N2 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL, 2 Ib
XNS1 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ two units: a W = 4 u device ran 8 % high
XNS2 S NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends abesin_core
