* abesin_cmp: clocked StrongARM comparator with an SR output latch (Abesin block abesin_cmp).
* CMP = 1 when V(INP) > V(INN) at the rising edge of CLK while CMP_EN is high; CMP is a
* full-swing level held until the next decision.
* Phases (internal clock CKI = CLK and CMP_EN, made here):
*   CLK low, reset and track: reset pfets hold LP, LN, DP, DN and T at VDD, tail off, no
*     current; the input transmission gates conduct and the pair's gates follow INP/INN.
*   CLK high, decide: the transmission gates open first, then the tail turns on; the pair
*     works on its sampled gate charge, so the swing of its gates stays off INP/INN.
*   CMP_EN low: transmission gates open, pair gates held at VDD, CKI held low; CMP holds.
* Kit devices only. w and l in um, as/ad = 0.29*w um^2, ps/pd = 2*(w+0.29) um.
* Every pfet has l >= 0.25: an off pfet_01v8 at l = 0.15 leaks about 57 nA per um at
* ff, 85 C, against about 2 pA at l = 0.25 (kit models, .op).
.subckt abesin_cmp VDD VSS INP INN CLK CMP_EN CMP

* --- enable buffer: ENB = not CMP_EN, ENL = local copy of CMP_EN
XEN1N ENB CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size: static signal, one gate load on the CMP_EN pin
XEN1P ENB CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x n width for a mid-rail threshold
XEN2N ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size: drives only the TG, hold and NAND gates
XEN2P ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x n width for a mid-rail threshold

* --- clock sequencing, all from CLK and ENL:
*     TK  = nor(CLK, CKI, ENB): input gates conduct while CLK and CKI are low (and enabled)
*     CKI = and(CLK, TKB, ENL): tail clock rises only after the input gates have opened,
*     and the gates close again only after CKI has fallen (reset under way), so the
*     pair's gate charge swings against the sampled gate nodes and not into INP/INN.
XKN1 TK CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ opens the input gates on the CLK edge, fast
XKN2 TK CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps them open while CKI is high
XKN3 TK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps them open while disabled
XKP1 NK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, weak pull-up stack: gates close a few ns after reset starts
XKP2 NK2 CKI NK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XKP1
XKP3 TK ENB NK2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XKP1
XKIN TKB TK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives two TG pfet gates and one NAND input
XKIP TKB TK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x n width for a mid-rail threshold
XCN1 CKB CLK NC1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND3 stack at 2x min width
XCN2 NC1 TKB NC2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND3 stack: waits for the input gates to open
XCN3 NC2 ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND3 stack: enable
XCP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NAND3 pull-up: starts the reset on the falling CLK edge
XCP2 CKB TKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NAND3 pull-up
XCP3 CKB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NAND3 pull-up: holds reset while disabled
XCIN CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the tail gate, five reset gates and a NOR input (about 20 fF)
XCIP CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x n width for a mid-rail threshold

* --- input transmission gates (conduct only while enabled and in reset) and gate holds
XTPN INP TK GP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size keeps INP capacitance small; near off at a 1.3 V input
XTPP INP TKB GP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size; the pfet carries the 1.1-1.5 V input
XTNN INN TK GN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XTPN
XTNP INN TKB GN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XTPP
XHP GP ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the pair gate at VDD while disabled (tail off: no current)
XHN GN ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XHP

* --- StrongARM core
XMT T CKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clocked tail, off in reset; long: speed is no concern at 1 MHz
XM1 DP GP T VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair: W*L = 24 um^2 gives sigma(VT) about 0.7 mV a device (kit mismatch model)
XM2 DN GN T VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair, as XM1
XM3 LP LN DP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ latch nfet: a 4 mV VT step here moves the flip point 0.54 mV, so W*L = 4 um^2
XM4 LN LP DN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ latch nfet, as XM3
XM5 LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ latch pfet: 1 mV of VT mismatch here moves the flip point about 0.07 mV (fit, 24 seeds)
XM6 LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ latch pfet, as XM5
XR1 LP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset of LP to VDD while CKI is low
XR2 LN CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset of LN, as XR1
XR3 DP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset of DP: no charge memory from the last decision
XR4 DN CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset of DN, as XR3
XR5 T CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset of T: pair back to one known state before the input gates close

* --- set/reset decode. Near a tie LP and LN fall together to about the nfet threshold
*     (the latch's metastable level) before one recovers, so a single threshold on each
*     node could see both low at once. Instead: AP/AN = "node not yet high" (inverter
*     with a high threshold), and set = nor(LP, AN) = LP low while LN is high, reset =
*     nor(LN, AP). Both low together gives neither set nor reset: the latch holds.
*     Each of LP and LN drives one inverter and one NOR input: equal loads whatever the
*     stored decision (a NAND latch on LP/LN loaded them by state).
XAPN AP LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak long n: threshold near VDD - |VTp|
XAPP AP LP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ strong p: high switching threshold
XANN AN LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XAPN
XANP AN LN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ mirror of XAPP
XSPN1 SP LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ set NOR: strong n, low threshold on LP
XSPN2 SP AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ set NOR: blocks the set while LN is not high
XSPP1 NSP1 AN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ set NOR pull-up stack, weak and long: low threshold on LP
XSPP2 SP LP NSP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ set NOR pull-up stack, weak and long: low threshold on LP
XSNN1 SN LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ mirror of XSPN1 (reset NOR)
XSNN2 SN AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XSPN2
XSNP1 NSN1 AP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XSPP1
XSNP2 SN LN NSN1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XSPP2

* --- SR (NOR) latch: SP (set) rises when INP > INN won, SN (reset) when INN won; both low: hold
XSN1 QB SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, min size
XSN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, min size
XSP1 NS1 SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NOR pull-up stack, 2x n width
XSP2 QB Q NS1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NOR pull-up stack
XSN3 Q SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XSN1
XSN4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror of XSN2
XSP3 NS2 SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ mirror of XSP1
XSP4 Q QB NS2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ mirror of XSP2

* --- output buffer: CMP = not QB = Q
XON CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output driver
XOP CMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x n width for a mid-rail threshold

* --- estimated wire load: 5 fF from each internal net to VSS
CWENB ENB VSS 5f
CWENL ENL VSS 5f
CWTK TK VSS 5f
CWTKB TKB VSS 5f
CWNK1 NK1 VSS 5f
CWNK2 NK2 VSS 5f
CWNC1 NC1 VSS 5f
CWNC2 NC2 VSS 5f
CWCKB CKB VSS 5f
CWCKI CKI VSS 5f
CWGP GP VSS 5f
CWGN GN VSS 5f
CWT T VSS 5f
CWDP DP VSS 5f
CWDN DN VSS 5f
CWLP LP VSS 5f
CWLN LN VSS 5f
CWAP AP VSS 5f
CWAN AN VSS 5f
CWNSP1 NSP1 VSS 5f
CWNSN1 NSN1 VSS 5f
CWSP SP VSS 5f
CWSN SN VSS 5f
CWNS1 NS1 VSS 5f
CWNS2 NS2 VSS 5f
CWQ Q VSS 5f
CWQB QB VSS 5f
.ends abesin_cmp
