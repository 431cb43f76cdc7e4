.subckt abesin_bias VDD VSS IB PB PC PL VS0 VG BR IIN RF DACB

* NMOS REFERENCE
XNREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ IB diode, Vov 0.17 V at 2 uA
XNP NPX IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPC PB IB NPX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ holds NPX at the tail's VDS; gated from IB, present from power-up
XNC PC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS REFERENCE AND CASCODE LINE
XPREF PX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit of the branch sources
XPREFC PB PC PX VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide-swing: PB taken below the cascode
XPCB PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ quarter W/L: VSG = VT + 2 Vov

* COPIES' DC LINE
XNL PL IB NL VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ two units in series, 1 uA
XNLB NL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL PL PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT BIAS LINE
XNPI PI IB NPI1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ four units in series, about 0.5 uA
XNPI1 NPI1 IB NPI2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPI2 NPI2 IB NPI3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPI3 NPI3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPI PI PI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ at the density of XPI

* FEEDS, Ib/4 AND Ib_in
XPG XG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ VG replica, Ib/4
XPGC VG PC XG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR XR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ replica well resistor, Ib/4
XPRC BR PC XR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI IIN PI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58      $ Ib_in = 1.75 uA into the input diode: long for 0.5 % of mismatch
XPF RF PI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58       $ Ib_in into the reference diode
XPD XD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ DAC bias, Ib/4
XPDC DACB PC XD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VS0, 4.5 Ib at about 0.44 V
XNV1 VS0 VS0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion, about 3 kOhm
XNV2 VS0 VS0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ESTIMATED WIRE LOADS
CW1 IB VSS 5f
CW2 PB VSS 5f
CW3 PC VSS 5f
CW4 VS0 VSS 5f
CW5 PX VSS 5f
CW6 PL VSS 5f
CW7 PI VSS 5f
.ends abesin_bias
