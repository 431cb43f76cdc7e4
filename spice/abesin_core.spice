* abesin_core: the back-gate MOS translinear sin(x) loop (Abesin specification,
* sections 2 and 9; architecture, block abesin_core).
*
* Six nfet_01v8 in weak inversion, in two isolated p-wells inside one deep n-well:
*   well B1: M1, M3, M5      well B2: M2, M4, M6      (back gates tied per well)
* M5/M6 carry I5 = Ib (1 + x), I6 = Ib (1 - x) with their gates at VG; a bulk driver
* per side (source follower D5 -> B1, D6 -> B2) sets the well so that each carries
* the current fed into its drain. M3/M4 are diodes at Ib; M1/M2 have their gates
* crossed (G4 -> M1, G3 -> M2) and share the 2 Ib tail at S. Around the loop the
* gate and bulk terms cancel (kappa drops out) and I1 / I2 = (I5 / I6)^2, so
* (I1 - I2) / 2 = Ib (x + y) with y = (x - x^3) / (1 + x^2).
* A replica MR at Ib/4 with its own well held 0.15 V above VS0 (RR carries Ib/4)
* sets VG, so that the wells sit near 0.15 V of forward bias at x = 0 over process
* and temperature.
*
* Device sizes: W/L = 16/1 keeps each device in weak to moderate inversion up to
* the 3.5 uA that M1/M2 carry at x = +-0.47 (W = 20 u, L = 1 u reaches 2 uA at the
* weak-inversion edge: 94 mV/decade below 1 uA, 30 mV per doubling from 1 to 2 uA,
* in a tt .dc run). L = 1 u: at 0.5 u drain-induced barrier lowering took the loop's
* exponent to 1.9. W = 16 u: at 40 u the gate and well capacitance slowed the core
* path to 3.6 MHz against the copies, which skip it (see docs/design-notes.md).
*
* Wire loads: the project's rule is 5 fF from every internal net to VSS (CW...),
* an estimate until the core is drawn and extracted. Junction areas: as = ad =
* 0.29 um * W, ps = pd = 2 (W + 0.29 um), every MOS.
*
* Ports: supplies VDD VSS VDNW; VS0 (sources of M3-M6, low impedance, from the
* mirrors); VG (replica diode, fed Ib/4); BR (replica well, fed Ib/4 through RR);
* B1 B2 (the wells); D5 D6 (fed I5, I6 from the trim and mirrors); G3 G4 (fed Ib
* each); S (common source of M1/M2, the 2 Ib tail); N1 N2 (output drains, to the
* output stage); NB (gate line of the bulk drivers' bias sinks, from the mirrors).
.subckt abesin_core VDD VSS VDNW VS0 VG BR B1 B2 D5 D6 G3 G4 S N1 N2 NB

* ---- well B1 ----
XM5 D5 VG VS0 B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ input device, carries I5
XM3 G3 G3 VS0 B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode at Ib: G3 = f(B1)
XM1 N1 G4 S B1 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ output device, gate from the other well's diode

* ---- well B2 ----
XM6 D6 VG VS0 B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ input device, carries I6
XM4 G4 G4 VS0 B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode at Ib: G4 = f(B2)
XM2 N2 G3 S B2 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ output device

* ---- replica for VG (its own well BR) ----
XMR VG VG VS0 BR sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ M5 / 4 at Ib / 4: same current density as M5 at x = 0
* 0.15 V of forward bias from Ib/4 = 0.5 uA: 300 kOhm of res_high_po, w = 0.35 um (325 Ohm/sq body)
XRR BR VS0 VSS sky130_fd_pr__res_high_po w=0.35 l=321

* ---- bulk drivers: lvt source followers keep D5, D6 near 1 V (headroom for the PMOS
* cascodes at 1.62 V); their 2 uA bias keeps the well pole above the loop's
* crossover; a 50 fF MIM (2 fF/um2, 5 um x 5 um) on D5/D6 makes the drain node the dominant pole.
XF1 VDD D5 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower D5 -> B1
XF2 VDD D6 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower D6 -> B2
XFB1 B1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ follower bias sink (strong inversion, long for output resistance)
XFB2 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC1 D5 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                  $ loop compensation, about 50 fF
XCC2 D6 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- well junctions (the MOS models carry none): p-well to deep n-well, deep n-well to substrate.
* The kit's parasitic diode models (pw2dn, ps2dn) carry a series resistance of about 1e-9 Ohm
* that makes ngspice's operating point singular on a current-fed node (a well), so each junction
* is drawn as the drain junction of a kit nfet held off (gate, drain and source on the n side):
* an n+/p junction of the kit's model, ad scaled by 0.36 so that its capacitance at 1.3 V of
* reverse bias equals that of the pw2dn model at the well's area (133 fF for 400 um2, 84 um, tt).
* well B1 / B2: three devices with contacts and guard, sized for the first cut's 40/1 devices (26 um x 16 um)
XJW1 VDNW VDNW VDNW B1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=150 as=0 pd=84 ps=0   $ p-well B1 to deep n-well, 416 um2
XJW2 VDNW VDNW VDNW B2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=150 as=0 pd=84 ps=0   $ p-well B2 to deep n-well
XJWR VDNW VDNW VDNW BR sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=43 as=0 pd=44 ps=0    $ replica well BR, 120 um2
* the deep n-well around the three wells with its ring, about 40 um x 40 um, to the substrate
XJDN VDNW VDNW VDNW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=576 as=0 pd=160 ps=0

* ---- estimated wire loads (5 fF a net) ----
CW1 VS0 VSS 5f
CW2 VG VSS 5f
CW3 BR VSS 5f
CW4 B1 VSS 5f
CW5 B2 VSS 5f
CW6 D5 VSS 5f
CW7 D6 VSS 5f
CW8 G3 VSS 5f
CW9 G4 VSS 5f
CW10 S VSS 5f
CW11 N1 VSS 5f
CW12 N2 VSS 5f
.ends abesin_core
