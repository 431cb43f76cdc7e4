* abesin_outstage: two regulated cascodes that pass the output currents from the
* core's drains N1, N2 to the pins OUTP, OUTN (Abesin architecture, block
* abesin_outstage; specification, section 3).
*
* Per side: the cascode XMC (lvt, source on N, drain on the pin) is driven by the
* common-source amplifier XMA (gate on N), loaded by a cascoded PMOS source on the
* mirrors' lines PB/PC: N is held at VGS of XMA at 0.5 uA, about 0.61 V, some 0.17 V
* (8 UT) above the core's common source S, with no voltage source. Both sides use
* the one bias (PB, PC), as the specification asks.
* At N1 the copy I5' comes in and Idc goes out (mirrors), so the cascode carries
* Idc + Ib y, 0.28 to 1.72 uA.
* Sizes: XMA W/L = 2/2 (weak inversion at 0.5 uA: high gain; VGS about 0.61 V puts N 6 UT above S at x = 0; W/L = 4/1 left 3.7 UT);
* XMC lvt W/L = 4/0.5 (weak inversion: VDS(sat) about 0.1 V leaves the pin free
* down to about 0.65 V); PMOS load 1/4 with cascode 2/0.5 (Ib/4).
* Junction areas: as = ad = 0.29 um x W, ps = pd = 2 (W + 0.29 um). Wire loads: 5 fF a net.
.subckt abesin_outstage VDD VSS PB PC N1 N2 OUTP OUTN
XMC1 OUTP R1 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ cascode, N1 side
XMA1 R1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ regulation amplifier
XPL1 XL1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ load, Ib/4
XPL1C R1 PC XL1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 OUTN R2 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ cascode, N2 side
XMA2 R2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 XL2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2C R2 PC XL2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loop compensation: R1/R2 is the dominant pole; without it the N pole (1/gm of XMC against
* about 70 fF) sat near crossover (24 deg of margin, 39% overshoot on a 20 nA step at tt)
XCR1 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7     $ about 100 fF
XCR2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CW1 R1 VSS 5f
CW2 R2 VSS 5f
CW3 N1 VSS 5f
CW4 N2 VSS 5f
.ends abesin_outstage
