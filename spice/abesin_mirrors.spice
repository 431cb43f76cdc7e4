* abesin_mirrors: every bias and branch current of the macro, made from the pin IB
* (Abesin architecture, block abesin_mirrors).
*
* IB (2 uA) flows into the diode XNREF, whose gate is the pin: IB is the NMOS gate line.
* A cascoded PMOS reference (gate lines PB, PC) feeds every PMOS source. The
* sources are cascoded so that the branch currents do not move with the core's
* drain voltages; the sinks sit on low nodes (S about 0.35 V) and are single
* long devices. Mirror devices run in or near strong inversion (Vov about 0.2 V)
* so that their noise and mismatch stay below the core's.
*
* Every branch is made of unit instances where it must match another (tail 2 Ib =
* two NMOS units; I3 I4 I5 I6 I5' I6' one PMOS unit each). Unit PMOS: W/L = 4/4 at Ib = 2 uA (Vov about 0.25 V); cascodes W/L = 8/0.5 (Vov
* about 0.06 V) leave the output within 0.45 V of VDD. Unit NMOS: W/L = 2/4 at
* 2 uA (Vov about 0.17 V).
*
* Outputs (currents): G3, G4 (Ib each, into the core's diodes); D5, D6 (Ib each;
* the DAC's common mode is returned by the trim block from units of its own); N1, N2
* (Ib each: the DC of the copies I5', I6'; and Idc = 1 uA out of each); VG and BR
* (Ib/4 each: the replica and its well resistor); S (2 Ib tail); IIN and RF (Ib_in =
* 1.25 uA each into the trim's input and reference diodes); DACB (0.5 uA into the
* DAC's bias diode). Voltages: VS0 (lvt diode carrying the core's constant 4 Ib
* plus the replica's Ib/2); PB, PC (PMOS gate and cascode lines); IB (NMOS line).
* Junction areas: as = ad = 0.29 um x W, ps = pd = 2 (W + 0.29 um). Wire loads:
* 5 fF a net (the project's estimate until drawn).
.subckt abesin_mirrors VDD VSS IB PB PC VS0 VG BR G3 G4 D5 D6 N1 N2 S IIN RF DACB

* ---- NMOS reference and the PMOS reference it feeds ----
XNREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ IB diode, 2 uA: Vov 0.17 V
XNP NPX IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 2 uA into the PMOS reference
XNPC PB IB NPX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ cascode from the IB line (0.73 V): XNP sits near 0.4 V like the tail at S, so I5 + I6 tracks the tail (2.5% apart without it); its gate hangs on IB, present from power-up, not on VG, which PB itself feeds (a stable off state)
XNC PC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 2 uA into the cascode-bias diode
XPREF PX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ PMOS reference, unit 4/4 at Ib
XPREFC PB PC PX VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ its cascode: PB is taken below it (wide-swing)
XPCB PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ quarter W/L at Ib: VSG = VT + 2 Vov sets PC

* ---- PMOS cascoded sources (main on PB, cascode on PC) ----
XP3 X3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ I3 = Ib
XP3C G3 PC X3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4 X4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ I4 = Ib
XP4C G4 PC X4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5 X5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ DC of I5 = Ib
XP5C D5 PC X5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP6 X6 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ DC of I6 = Ib
XP6C D6 PC X6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5P X5P PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ DC of the copy I5' = Ib
XP5PC N1 PC X5P VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP6P X6P PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ DC of the copy I6' = Ib
XP6PC N2 PC X6P VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPG XG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ replica diode, Ib/4
XPGC VG PC XG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR XR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ replica well resistor, Ib/4
XPRC BR PC XR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI XI PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ Ib_in = 1.25 uA into the input diode
XPIC IIN PC XI VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPF XF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ Ib_in = 1.25 uA into the reference diode
XPFC RF PC XF VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD XD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ DAC bias diode, Ib/4
XPDC DACB PC XD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NMOS sinks on the IB line ----
XNS1 S IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ tail 2 Ib: two unit instances (a W = 4 u device ran 8% high: narrow-width effect)
XNS2 S IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 N1 IB ND1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ Idc = 1 uA out of N1: two NMOS units in series
XND1B ND1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ (a W = 1 u device gave 0.88 uA: narrow-width effect)
XND2 N2 IB ND2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ Idc = 1 uA out of N2
XND2B ND2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VS0: two wide lvt diodes take the core's constant 4 Ib + Ib/2 at about 0.44 V (weak inversion, about 3 kOhm)
XNV1 VS0 VS0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNV2 VS0 VS0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- estimated wire loads (5 fF a net) ----
CW1 IB VSS 5f
CW2 PB VSS 5f
CW3 PC VSS 5f
CW4 VS0 VSS 5f
CW5 PX VSS 5f
.ends abesin_mirrors
