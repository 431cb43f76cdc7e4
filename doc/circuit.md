# Abesin circuit

Abesin turns a triangular input current Iin of +-Ib/2 into a differential sine current
Iout = Ib y(x), with x = k Iin / Ib and y = (x - x^3)/(1 + x^2), close to 0.3 sin(pi x).
Ib is 2 uA. The shaper is the back-gate MOS translinear loop of the thesis chapter "MOS
translinear sin(x) circuits" (section 3.2, Fig. 3.9 and equations 3.52a to 3.61). Its
peak is set by Ib alone, so the output amplitude tracks the one bias current.

This note gives the reasons behind the leaves' sizes. The schematics are in xschem/,
the drawn core in layout/abesin_core.tcl, and the failures met on the way in
design-notes.md.

## Core (abesin_core, drawn)

Six nfet_01v8 sit in two isolated p-wells inside one deep n-well: well B1 holds M1, M3
and M5, well B2 holds M2, M4 and M6. M5 and M6 have their gates at VG and their sources
on VS0, and a bulk driver per side (an lvt source follower from the drain) sets the well
so that each carries the current fed into its drain, I5 = Ib (1 + x) and I6 = Ib (1 - x).
M3 and M4 are diodes at Ib. M1 and M2 have their gates crossed and share the 2 Ib tail.
Around the loop the gate and bulk terms cancel, kappa drops out, and
I1/I2 = (I5/I6)^2, so (I1 - I2)/2 = Ib (x + y). The copies of the input, +-Ib x,
are subtracted at the output nodes N1 and N2, which leaves Ib y.

- The core devices are 16/1 um. At L = 0.5 um drain-induced barrier lowering took the
  loop's exponent to 1.9; at W = 40 um the well and gate capacitance slowed the core
  path to 3.6 MHz (design notes 6 and 7, schematic). At 16/1 they stay in weak to moderate inversion up to the 3.5 uA
  that M1 and M2 carry at x = +-0.47. In the layout each is two 8/1 halves, one in each
  half of its well, on the pattern B1 B2 B2 B1.
- A replica MR (4/1) at Ib/4 has its own well held 0.15 V above VS0 by a 300 kOhm
  res_high_po carrying Ib/4. It sets VG, so the wells sit near 0.15 V of forward bias
  at x = 0 over process and temperature, +-0.05 V at the ends of the input range.
- The bulk followers are lvt 4/0.5 at 2 uA. Their current keeps the well pole above
  the loop's crossover, and the low threshold keeps D5 and D6 low enough for the PMOS
  cascodes above them at 1.62 V. A 50 fF MIM on D5 and D6 makes the drain the loop's
  dominant pole.
- The branch sources are cascoded lvt PMOS units of 4/4 um at Ib (overdrive 0.25 V),
  cascodes 8/0.5. The copies' DC, Ib - Idc = 1 uA a side, comes from one long lvt PMOS
  of 4/20 each on a line of its own: DC-only devices can be long. They are the whole of
  the output side's own offset e_o, 3.9 nA at 1 sigma at tt and 4.4 nA at ss_cold, just
  over its 0.6% budget at 3 sigma there (offset-budget.md). The tail is two NMOS
  units of 2/4 because a single W = 4 um device ran 8% high. Its gates sit on a line of
  their own (NT), which follows IB through 2 MOhm and 1 pF in abesin_bias. At power-up
  the tail then waits for the output pair, and S cannot fall below the wells.

## Start-up clamps (abesin_clamp)

While the core has no current nothing sets the wells, and the deep n-well's ramp lifts
them through the pw2dn capacitance. With IB arriving after the supply they reached
0.63 V over VS0 at ss_cold. abesin_clamp holds B1, B2, BR and the tail node S to VS0
until the tail conducts, and sits outside the drawn leaf on its ports.

- The clamps are native nfet_03v3_nvt, two of W 1, L 0.8 in series a path. A native
  conducts with its gate a few tenths of a volt up, long before VDD reaches any other
  threshold, so the wells are held from the start of the ramp. In operation the gate
  sits at VSS, 0.29 V under VS0, and the stack leaks under 1 nA a well at ff 85 C. A
  single native leaked 0.86 nA, and the stacks of W 0.42 let the bulk drivers' first
  swing through at ff_hot (design note 76).
- S is clamped too. As IB arrives, the PMOS lines come up before the tail, and VS0 then
  runs ahead of S. With the wells on VS0 alone, B - S reached 315 mV at ss_cold.
- CG starts at VDD through CK (72 fF), and a long keeper MK holds it there. MPD, a copy
  of the tail on NT, pulls CG down once the tail conducts. The inverter MIN/MIP then
  turns MK off, so neither state draws static current. The release waits for NT, never
  for IB alone, so S and VS0 are up before the wells are let go.

## Bias (abesin_bias)

IB flows into a 2/4 diode whose gate line serves every NMOS sink but the tail, which
takes the same voltage through a 2 us RC (NT). A cascoded PMOS
reference of the branch unit gives PB; PC comes from a diode of half the unit's W/L,
set high enough that the cascodes over D5 and D6 keep about 0.1 V at ss_cold. VS0 is a
36 kOhm res_high_po carrying the core's constant 4 Ib and the replica's Ib/2, about
0.33 V. The current into VS0 does not move with the signal (I5 + I6 = 2 Ib), so the node
needs no low impedance, and the resistor sits lower than the lvt diodes it replaced.
The input bias Ib_in = 1.75 uA comes from long PMOS (3.5/20) on their own line, because
their mismatch is an input offset that the copies carry at full weight.

## Input, scalers and DAC (abesin_trim)

IIN flows into a cascoded diode biased at Ib_in; a matched reference diode carries Ib_in
alone. The input diode drives one scaled branch, A, and the reference diode three, D, E
and F, each sized for k = (32 + SCALE)/40. The realised k is lower and its steps are
smaller: the model bench gives k = 0.942 at code 8 at tt (runs/model_bench_tt.txt).

| branch | diode | goes to |
|---|---|---|
| A | input | a PMOS fold, which sources into D5, into the copy N1 and into the fold-back diode N6D |
| D | reference | a PMOS fold, which sources into D6 and into the copy N2 |
| E | reference | sinks from D5 |
| F | reference | sinks from the copy N1 |

N6D's mirrors N6 and N6C sink from D6 and from the copy N2. A is two scaler cells in
parallel and the input diode two 8/2 devices, because k rests on them alone and its
spread over parts sets the third harmonic at a stored scale code (design note 90). So
I5 = DC + k Iin, I6 = DC - k Iin, and the copies get the same +-k Iin; the k Ib_in parts
cancel at every code because both diodes drive identical branches. Both drives come from the one branch A, so
the scalers' mismatch moves k alone and never the balance of I5 against I6, which the
search cannot see and which turns into H2. What differs between the two paths is PFA5
against PFA6 and N6 against N6D (design notes 86 to 89). Every branch, both diodes and
N6D sit under cascodes on one line, so that each sees the same VDS at every current: at
L = 2 um a 0.6 V difference of VDS moved a branch by 7% (design note 5, schematic). The
folds are high-swing cascoded diodes of lvt 4/4, for the same reason. At 2/4 they left
their saturation at the top of the input range at ss_cold.

The copies pass through 100 kOhm and a 105 fF MIM before N1 and N2, which with the
copy DAC's 60 fF on N1C and N2C make the same 16 ns as before that DAC. The core lags the
copies by its bulk loops and its drain nodes; without this delay the first whole
macro's sign-off run gave H3 of -35.9 dBc at tt on the schematic, which the second
review put down to that lag (Abesin design review, "Review of the first whole macro and
the changed plan", R13). The ac bench prints what is left (core_copy_delay_ns).

The fold-back node FB, with the gates of N6D, N6 and N6C, delays I6 and I6' together by
20 to 23 ns past I5 and I5' at zero input (ac bench, sign-off run of 233b695). The
common-mode step that the core then sees as the input's slope turns cancels most of the
H2 of the input node's moving pole (design notes 67 and 89).
The ac bench prints the delays from IIN to I5 and to I6 at Iin = 0 and +-Ib/2
(input_delay_spread_ns, i5_i6_delay_ns).

The 6-bit DAC steers code x 20 nA between D5 and D6 only, never the copies, so one code
moves x by 1% and the output zero by about 2% of Ib. Each bit is its own array of units
(0.8/20 um) on a line biased from an Ib/4 diode, never from a 20 nA one that would have
to charge the whole gate line. The unit's 2% mismatch at 1 sigma keeps the step at the
31-32 carry within 1 +- 0.6 codes at 3 sigma (design note 51). A half unit moves 10 nA
from D5 while COPY_PARK is high to D6 after it, so the first phase of the search rounds
instead of truncating. The DAC's common mode is returned by 16 more units into a PMOS
diode, whose four copies fold 1.28 uA into D5 and D6. Only 16 units feed it, because the
0.5 uA on DACB charges the gate of every unit in the start-up.

The 5-bit copy DAC is built from the same unit on the same line. It steers
(code - 15.5) x 20 nA between N1C and N2C, and a higher code raises I(OUTP) - I(OUTN) as
a higher TRIM code does. Its own half unit sinks from N2C while CMP_EN is high and from
N1C after, which lowers the output in the search as the input DAC's half unit does. Its
common mode is returned by two more copies of the input DAC's PMOS diode, 0.32 uA into each
of N1C and N2C.

While COPY_PARK is high the copies are parked:

- the gate lines of the copy legs' cascodes (PCC for PFA1C and PFD2C, NCC for CC and CF)
  are pulled to VDD and VSS, and follow PC and NCAS through minimum transmission gates
  after it (an NMOS alone stops 0.2 V below NCAS at ss_cold, design note 64);
- the PMOS legs also pass NMOS switches (PS1, PS2), because an off lvt PMOS cascode leaks
  73 nA at ff_hot (design note 62);
- the copy DAC's bits and half unit sink from VDD and its return sources into VSS, so
  that every current keeps flowing and un-parking moves no node much.

| figure, Iin = 0, TRIM = 100000b | tt | ss_cold | ff_hot |
|---|---|---|---|
| copy DAC step at the pins (nA a code) | 38.9 | 37.1 | 39.3 |
| TRIM step at the pins (nA a code) | 78.3 | 76.8 | 75.6 |
| copy half unit, search to use side (nA at the pins) | +19.7 | +18.7 | +20.0 |
| leak into N1C while parked (nA) | -0.005 | -0.003 | -0.12 |
| output 0.5 us after COPY_PARK falls, from its value 3 us later (nA) | -0.22 | -0.06 | -0.38 |

## Output stage (abesin_outstage) and loads (abesin_load)

Two regulated cascodes hold N1 and N2 near 0.6 V from one bias: an lvt cascode 4/0.5
driven by a common-source amplifier 2/2 at Ib/4, with 100 fF of MIM on the amplifier's
output as the dominant pole. The cascode carries Idc + Ib y, never below 0.3 uA.
The loads that stand for the next stage are two res_high_po of 500 kOhm, w = 0.69 um.

## Comparator (abesin_cmp)

A StrongARM with an NMOS input pair of 8/3 um and an SR latch, clocked by CLK and
CMP_EN. Its inputs reach OUTP and OUTN through transmission gates that conduct only while
CLK is low and the comparator is enabled; idle, it is reset and draws no current.

## Search (rtl/abesin_search.sv)

A successive approximation in two phases. In the first, COPY_PARK is high, the copies are
parked and six decisions set TRIM from 100000b, which nulls the core's own output. The
falling edge that sets TRIM's last bit also lowers COPY_PARK, and five decisions then set
COPY_TRIM from 10000b with the copies in use and the core in its final state. The
comparator decides on the rising edge of CLK; the search takes the decision and moves
TRIM, COPY_TRIM, COPY_PARK and CMP_EN on the falling edge, which leaves half a period for
the output to settle. CMP = 1 keeps the bit on trial in both phases. Done rises 12 clocks
after start, with CMP_EN low and the copies in use, and a new start repeats both phases.

| Port | Direction | Reset | Function |
|---|---|---|---|
| clk, rst_n, start | in | | CLK, asynchronous reset (active low), start (its rise is taken on the next falling edge of CLK) |
| cmp | in | | comparator decision |
| trim[5:0] | out | 100000b | input DAC code |
| copy_trim[4:0] | out | 10000b | copy DAC code |
| copy_park | out | 0 | copies parked, input DAC's half unit in its search position |
| cmp_en | out | 0 | high from start to done |
| done | out | 0 | both codes final |
