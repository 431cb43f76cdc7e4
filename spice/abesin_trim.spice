* abesin_trim: the input stage, the two matched scalers and the 6-bit offset DAC
* (Abesin architecture, block abesin_trim; Abesin specification, section 3).
*
* IIN flows into the diode XNIN, biased at Ib_in = 1.25 uA from the mirrors, so
* that it carries Ib_in + Iin (0.25 to 2.25 uA over Iin = +-Ib/2). A matched
* reference diode XNRF carries Ib_in alone. Each diode drives three scaled
* branches k x (its current), k = (32 + SCALE) / 40 = 0.80 to 1.175 in 2.5% steps:
*   from XNIN: A -> PMOS fold XPFA (sources into D5 and N1), B -> sink at D6, C -> sink at N2
*   from XNRF: D -> PMOS fold XPFC (sources into D6 and N2), E -> sink at D5, F -> sink at N1
* so that I5 = DC + k Iin and I6 = DC - k Iin in the core, and the copies
* I5' (into N1) and I6' (into N2) get the same +-k Iin; the k Ib_in parts cancel
* at every code because both diodes drive identical branches.
* Sign: positive Iin (into the pin) raises I5, so x = +k Iin / Ib and OUTP sinks
* Idc + Iout with Iout > 0 (the pin table of the architecture).
*
* Scaler branch (abesin_trim_branch): diode W/L = 8/2 (weak to moderate inversion
* over 0.25-2.25 uA; gate area kept small for the 0.25 uA pole); fixed part
* 32/40 of it (W = 6.4 u), bits of 8, 4, 2, 1 /40 (W/L = 1.6/2, 0.8/2, 0.42/2.1,
* 0.42/4.2), each bit behind a series NMOS switch at its drain, on while its
* SCALE bit is high.
*
* DAC: 6 binary-weighted bits of 20 nA units, each unit its own instance
* (W/L = 0.5/12.5 on the line of the bias diode XNDB, 3.3/2 at 0.5 uA, so the line is
* driven from an Ib-level diode, not a 20 nA one). Bit i (2^i units) sinks from D6
* when TRIM[i] is high and from D5 when low: one code moves 20 nA from one side to
* the other, x by 1%. A half unit (10 nA, two units in series) sinks from D5 while CMP_EN
* is high (the search) and from D6 otherwise: the search sees the code half an LSB
* lower than the code in use, so the searched code rounds instead of truncating.
* The DAC's common mode (63.5 x 20 nA / 2 per side) is returned by 64 more units
* folded into D5 and D6.
* Junction areas: as = ad = 0.29 um x W, ps = pd = 2 (W + 0.29 um). Wire loads: 5 fF a net.
.subckt abesin_trim VDD VSS IIN RF DACB PB PC D5 D6 N1 N2 SCALE3 SCALE2 SCALE1 SCALE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP_EN

* INPUT AND REFERENCE DIODES, CASCODED
XNIN YIN IIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ Ib_in + Iin; L = 4 u halves gm/I at the DC point against L = 2 u
XNINC IIN NCAS YIN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ its VDS equals the branches' at every current
XNRF YRF RF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNRFC RF NCAS YRF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SCALED BRANCHES
XBRA VSS IIN DA SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch
XBRB VSS IIN DB SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch
XBRC VSS IIN DCC SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch
XBRD VSS RF DD SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch
XBRE VSS RF DE SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch
XBRF VSS RF DF SCALE3 SCALE2 SCALE1 SCALE0 abesin_trim_branch

* CASCODE LINE AND BRANCH CASCODES
XPNC NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ Ib/4
XNCA NCAS NCAS NCB VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=3.98 ps=3.98   $ cascode replica at the branches' density
XNCB NCB NCB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ lvt diode: about 0.35 V of VDS for every branch
XCA PA NCAS DA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB D6 NCAS DB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC N2C NCAS DCC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD PC2 NCAS DD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCE D5 NCAS DE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCF N1C NCAS DF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS FOLDS, HIGH-SWING CASCODED
XPFA YPFA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ k (Ib_in + Iin); L = 4 u: 2 % against 3.5 % at 2/2
XPFAC PA PC YPFA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ the diode's VSD equals its outputs'
XPFA5 YPFA5 PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ into D5
XPFA5C D5 PC YPFA5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFA1 YPFA1 PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ into N1, the copy I5'
XPFA1C N1C PC YPFA1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFD YPFD PC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ k Ib_in
XPFDC PC2 PC YPFD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFD6 YPFD6 PC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ into D6
XPFD6C D6 PC YPFD6 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFD2 YPFD2 PC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ into N2, the copy I6'
XPFD2C N2C PC YPFD2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COPIES' DELAY, THE CORE'S LAG BEHIND THE COPIES
XRD1 N1C N1 VSS sky130_fd_pr__res_high_po w=0.35 l=107     $ 100 kOhm
XCD1 N1C VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9      $ 300 fF: 30 ns
XRD2 N2C N2 VSS sky130_fd_pr__res_high_po w=0.35 l=107
XCD2 N2C VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* ---- DAC bias: Ib/4 diode, 25:1 W/L to the units ----
XNDB DACB DACB VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18   $ DAC bias diode, 0.5 uA: W = 3.3 u sets the unit to 20 nA (at W = 2 u the units ran 33 nA: long units conduct more than the W/L ratio says)
* ---- DAC switch drive: kit-device inverters make the complements ----
XIP_TRIM5 TRIM5_B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM5 TRIM5_B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_TRIM4 TRIM4_B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM4 TRIM4_B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_TRIM3 TRIM3_B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM3 TRIM3_B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_TRIM2 TRIM2_B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM2 TRIM2_B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_TRIM1 TRIM1_B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM1 TRIM1_B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_TRIM0 TRIM0_B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_TRIM0 TRIM0_B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
XIP_CMP_EN CMP_EN_B CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, twice the nfet width for a mid-rail threshold
XIN_CMP_EN CMP_EN_B CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter, minimum size: a static select line
* bit 5: 32 units of 20 nA
XU5_0 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_1 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_2 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_3 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_4 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_5 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_6 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_7 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_8 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_9 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_10 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_11 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_12 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_13 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_14 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_15 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_16 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_17 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_18 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_19 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_20 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_21 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_22 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_23 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_24 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_25 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_26 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_27 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_28 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_29 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_30 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5_31 K5 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P D6 TRIM5 K5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS5N D5 TRIM5_B K5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* bit 4: 16 units of 20 nA
XU4_0 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_1 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_2 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_3 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_4 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_5 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_6 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_7 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_8 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_9 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_10 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_11 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_12 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_13 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_14 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_15 K4 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P D6 TRIM4 K4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS4N D5 TRIM4_B K4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* bit 3: 8 units of 20 nA
XU3_0 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_1 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_2 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_3 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_4 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_5 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_6 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_7 K3 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P D6 TRIM3 K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS3N D5 TRIM3_B K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* bit 2: 4 units of 20 nA
XU2_0 K2 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_1 K2 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_2 K2 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_3 K2 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P D6 TRIM2 K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS2N D5 TRIM2_B K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* bit 1: 2 units of 20 nA
XU1_0 K1 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1_1 K1 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P D6 TRIM1 K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS1N D5 TRIM1_B K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* bit 0: 1 units of 20 nA
XU0_0 K0 DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0P D6 TRIM0 K0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D6 when TRIM high
XS0N D5 TRIM0_B K0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steers to D5 when TRIM low
* half unit, 10 nA: to D5 during the search, to D6 in use
XUH KH DACB KM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half unit: two units in series (the kit's bins end below L = 25 um)
XUH2 KM DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHN D5 CMP_EN KH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ during the search
XSHP D6 CMP_EN_B KH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ in use
* ---- DAC common mode: 64 units (1.28 uA, within a quarter LSB a side of the DAC's 63.5) fold
* through a PMOS diode of two units into D5 and D6, half each; units of the DAC's own kind, so
* the return tracks the DAC over process and temperature
XUC0 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC1 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC2 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC3 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC4 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC5 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC6 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC7 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC8 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC9 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC10 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC11 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC12 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC13 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC14 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC15 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC16 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC17 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC18 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC19 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC20 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC21 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC22 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC23 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC24 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC25 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC26 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC27 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC28 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC29 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC30 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC31 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC32 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC33 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC34 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC35 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC36 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC37 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC38 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC39 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC40 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC41 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC42 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC43 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC44 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC45 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC46 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC47 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC48 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC49 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC50 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC51 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC52 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC53 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC54 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC55 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC56 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC57 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC58 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC59 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC60 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC61 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC62 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUC63 PDC DACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDC1 PDC PDC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode, two units
XPDC2 PDC PDC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDC5 D5 PDC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.64 uA into D5
XPDC6 D6 PDC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.64 uA into D6
* ---- estimated wire loads (5 fF a net) ----
CW1 IIN VSS 5f
CW2 RF VSS 5f
CW3 PA VSS 5f
CW4 PC2 VSS 5f
CW5 DACB VSS 5f
CW6 K5 VSS 5f
CW7 K4 VSS 5f
CW8 K3 VSS 5f
CW9 K2 VSS 5f
CW10 K1 VSS 5f
CW11 K0 VSS 5f
CW12 KH VSS 5f
CW13 PDC VSS 5f
CW14 NCAS VSS 5f
.ends abesin_trim

* One scaled branch: k = (32 + code) / 40 of the diode on G, sunk from OUT.
.subckt abesin_trim_branch VSS G OUT SC3 SC2 SC1 SC0
XM0 OUT G VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38   $ fixed 32/40
XMB3 Y3 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ bit 3: 8/40
XMS3 OUT SC3 Y3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMB2 Y2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ bit 2: 4/40
XMS2 OUT SC2 Y2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMB1 Y1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit 1: 2/40
XMS1 OUT SC1 Y1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
XMB0 Y0 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit 0: 1/40
XMS0 OUT SC0 Y0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
.ends abesin_trim_branch
