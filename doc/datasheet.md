# Abesin datasheet

Abesin is a current-mode sine shaper for SKY130. A triangular phase current Iin of
+-Ib/2 goes in, and a differential sine current comes out:

    Iout = Ib y(x),  y = (x - x^3) / (1 + x^2),  x = k Iin / Ib

y lies within 0.85% of 0.3 sin(pi x) over the input range, so the peak output is 0.3 Ib and
tracks the one bias current Ib (2 uA). The shaper is the back-gate MOS translinear sin(x)
loop: six nfet_01v8 in weak inversion, in two isolated p-wells inside one deep n-well.
A 6-bit current DAC trims the core's input offset, a 5-bit copy DAC trims the offset of
the input's copies, a StrongARM comparator reads the output, and a successive-approximation
search in SystemVerilog sets both DACs in two phases and 12 clocks. A 4-bit scale code sets
k, and one code a corner is stored by the user. The macro runs from one 1.8 V rail.

![Transfer curve at tt, model](abesin_transfer_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V rail, ground (substrate) |
| VDNW | supply | deep n-well, tied to VDD by the user |
| IB | current in | bias Ib = 2 uA into a diode-connected NMOS |
| IIN | current in | phase current, +-Ib/2, into a low-impedance diode input, from a source of at least 100 MOhm in parallel with at most 0.2 pF |
| OUTP, OUTN | current in | sink Idc + Iout and Idc - Iout, Idc = 1 uA; Iout = (I(OUTP) - I(OUTN))/2 |
| SCALE[3:0] | digital in | input scale code; the scalers are sized for k = (32 + SCALE)/40, and the realised k is lower, with smaller steps (k = 0.942 at code 8 at tt, model bench, runs/model_bench_tt.txt) |
| TRIM[5:0] | digital in | input DAC code, from the search logic |
| COPY_TRIM[4:0] | digital in | copy DAC code, (code - 15.5) x 20 nA between the copies' sides |
| COPY_PARK | digital in | high: copies and copy DAC parked, the input DAC's half unit in its search position |
| CLK | digital in | comparator clock, 1 MHz during the search |
| CMP_EN | digital in | comparator enable and the copy DAC's half unit; changes only while CLK is low |
| CMP | digital out | comparator decision, latched on CLK rising |

The search logic (rtl/abesin_search.sv) sits beside the macro and drives TRIM, COPY_TRIM,
COPY_PARK and CMP_EN from CMP. Its ports are clk, rst_n, start, cmp, trim[5:0],
copy_trim[4:0], copy_park, cmp_en and done. In the first phase the copies are parked and
six decisions set TRIM, which nulls the core's own output. The falling edge that sets
TRIM's last bit lowers COPY_PARK, and five decisions then set COPY_TRIM with the copies in
use. The comparator decides on CLK rising, and the search moves its outputs on CLK
falling.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Bias current IB | | 2 | | uA |
| Input current IIN | -1 | | 1 | uA |
| IIN source resistance, in parallel with its capacitance | 100 | | | MOhm |
| IIN source capacitance | | | 0.2 | pF |
| Input triangle frequency | | 200 | | kHz |
| CLK during the search | | 1 | | MHz |
| Load per output (next stage, res_high_po to VDD) | | 500 | | kOhm |

The benches feed IB and IIN through 100 MOhm in parallel with 0.2 pF, the IIN source of the
table, on which every figure of this datasheet was measured. They load each
output with 500 kOhm of res_high_po to VDD, which also sets the comparator's input
signal. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Results

Every transistor figure is from the whole macro in ngspice, with the drawn core
extracted (capacitance) and every other leaf from its xschem schematic with junction
areas. The search logic runs in Icarus through d_cosim in every bench that searches.
Ranges are over the fixed-seed mismatch samples of a corner. Noise figures are .noise
estimates at a fixed operating point, because ngspice has no periodic noise analysis.
.noise counts the thermal noise of the loads' res_high_po, and the noise bench adds each
load's 4kT/R once more, so the loads are counted twice, a small error on the pessimistic
side. The tail line's 2 MOhm of res_xhigh_po carries almost no noise in ngspice's .noise
and is not added. Its noise is common
mode at zero input, the worst case, and adds about 0.4 pA/rtHz at +-Ib/2 (design notes,
note 49).
The table is written by doc/corner_table.py from the values of the sign-off run named
in its first line (build/signoff/abesin/spec/values.csv of that run).

<!-- corner table: begin -->
<!-- written by doc/corner_table.py from signoff run signoff/abesin.toml in .ci/run on a clean clone, 2026-12-25, commit 233b695 -->
| Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| THD, H2 to H7, at the stored scale code | <= -30 dBc | -42.1 dBc | -45.2 dBc | -37.9 dBc | extracted core |
| THD with mismatch, 4 samples | <= -30 dBc | -39.6 to -33.0 dBc | -39.6 to -33.6 dBc | -37.7 to -33.9 dBc | extracted core |
| Static H2 of the drive paths, 8 samples | <= -40 dBc | -66.2 to -46.2 dBc | -82.0 to -45.1 dBc | -91.1 to -47.2 dBc | extracted core |
| Peak output over Ib | 0.24 to 0.36 | 0.289 | 0.312 | 0.268 | extracted core |
| Output SNR, 10 kHz to 1 MHz (.noise) | >= 36 dB | 40.8 dB | 41.0 dB | 40.7 dB | extracted core |
| Spot noise at 100 kHz (.noise) | stretch <= 2.5 pA/rtHz | 4.36 pA/rtHz | 4.63 pA/rtHz | 4.11 pA/rtHz | extracted core |
| Input offset before the search, 8 samples | reported | -12.85 to 12.76 % | -13.56 to 15.14 % | -11.82 to 10.80 % | extracted core |
| Input offset after the search, 8 samples | +-2% of Ib | -0.46 to 0.43 % | -0.46 to 0.46 % | -0.37 to 0.31 % | extracted core |
| Search clocks, 8 samples | <= 12 | 12 clocks | 12 clocks | 12 clocks | extracted core |
| Codes from the exhaustive best, 8 samples | <= 1 | 0 to 1 codes | 0 to 1 codes | 0 codes | extracted core |
| Core shift left by both phases, 8 samples | +-1.1% of x | -0.59 to 0.54 % | -0.40 to 0.33 % | -0.29 to 0.22 % | extracted core |
| Copy code, 8 samples | 1 to 30 | 10 to 21 codes | 9 to 23 codes | 12 to 20 codes | extracted core |
| Bandwidth at zero input | >= 2 MHz | 3.78 MHz | 4.53 MHz | 3.20 MHz | extracted core |
| Supply current, comparator idle | <= 40 uA at tt | 36.9 uA | - | - | extracted core |
| Body-source forward bias | <= 300 mV | 247 mV | 239 mV | 252 mV | extracted core |
| Deep n-well stray current | <= 1% of Ib | 0.019 % | 0.016 % | 0.074 % | extracted core |
| Output-pair headroom | >= 4 UT | 10.4 | 13.7 | 7.8 | extracted core |
| Comparator offset, mean +- 3 sigma of 12 | +-0.5% of Ib | -0.16 to 0.19 % | -0.10 to 0.13 % | -0.23 to 0.31 % | extracted core |
| Least phase margin of the local loops | >= 45 deg | 65.1 deg | 68.6 deg | 61.5 deg | extracted core |
| Settling after a 10 us supply ramp | <= 20 us | 0.39 us | 2.36 us | 0.00 us | extracted core |
| Body-source forward bias, 1 us supply ramp | <= 300 mV | 146 mV | 153 mV | 134 mV | extracted core |
| Body-source forward bias, IB 5 us after the supply | <= 300 mV | 146 mV | 153 mV | 187 mV | extracted core |
| Start-up clamps' current from a well | <= 1 nA | 0.002 nA | 0.000 nA | 0.702 nA | extracted core |
| Model THD against the transistors | <= 3 dB at tt | 0.54 dB | - | - | model and extracted core |
| Model THD | <= -30 dBc at tt | -41.5 dBc | - | - | model |
<!-- corner table: end -->

The logic and its flow are judged once, in the same sign-off run:

| Figure | Limit | Value | From |
|---|---|---|---|
| Logic bench failures (behavioural comparator and model) | 0 | 0 | Icarus |
| Unknown outputs after reset | 0 | 0 | Icarus |
| Worst setup slack, slow and fast Liberty, 5% derate | >= 0 ns | 97.7 ns | OpenROAD stock flow, sky130hd, routed |
| Worst hold slack, same | >= 0 ns | 0.28 ns | same |
| Routing violations | 0 | 0 | same |

The search logic is 123 cells on a 50 x 50 um die.

### Supply current

The macro draws 36.9 uA at tt with the comparator idle (sign-off run of 233b695), VDD and
VDNW together, the bias, input and load currents excluded. Before the fold-back it drew
35.5 uA, of which abesin_bias 9.8, abesin_core 13.3, abesin_trim 11.3 and abesin_outstage
1.1 uA (design notes, note 74); the fold-back of note 89 raised it by 1.4 uA.
The comparator draws current only while CMP_EN is high, and the start-up clamps draw none.

### Start-up

Apply VDD and VDNW together. IB may come with the supply or after it. Until the core's
tail conducts, the start-up clamps (abesin_clamp) hold both core wells, the replica's well
and the tail node S to VS0, so the deep n-well's ramp cannot forward-bias the core's
sources. They release once the tail's own line NT is up, and they draw no static current.
The table gives the body-source forward bias for a 1 us ramp and for IB arriving 5 us
after a 1 us ramp, and the clamps' current from a well in operation over the input range.
With the DAC end codes and the full input together (|x| near 0.9, which no trimmed part
sees) the clamps draw up to 323 nA from a well at ff_hot (dc bench, extracted core, clamp_endcode_na,
`signoff sim signoff/abesin.toml dc --corner ff_hot --samples 0`, 2026-12-25).

### Decision noise of the search (estimate)

The benches are noiseless transients, but on silicon each decision of the search sees the
output noise. We estimate it from .noise: the output noise at zero input from 10 kHz to
10 MHz is 9.91 nA rms at tt (noise bench on the extracted core, decision_noise_na). Put on every decision of a
fixed-seed two-phase search with the trim bench's output steps at tt (38.7 nA an input code
with the copies parked, 19.5 nA a copy code), it gives these spreads (make decision-noise,
runs/decision_noise_tt.txt, 2026-12-25):

| Figure | Noiseless | With decision noise |
|---|---|---|
| Core shift after phase 1, rms | 0.29% of x | 0.39% of x |
| Core shift after phase 1, 99.87th percentile | 0.50% of x | 1.12% of x |
| Residual at the output after phase 2, rms | 5.6 nA | 10.9 nA |
| Residual at the output after phase 2, 99.87th percentile | 9.7 nA | 34.1 nA (1.7% of Ib) |

The noise widens the core shift by 0.26% of x at 1 sigma, which the THD budget with
mismatch carries. Phase 2 sees the noise at half of its code, and its residual at the
99.87th percentile is about three times the noiseless half LSB. The input offset after the
search on silicon can therefore exceed the figures of the table by up to about 1.2% of Ib
at 3 sigma. This is an estimate. The noise in phase 1, with the copies parked, is lower
than the figure used here, and no bench has checked the estimate in a transient with noise.

### Spectrum and noise at tt

![Output spectrum at tt](abesin_spectrum_tt.png)

The harmonics at tt, with both phases of the search done (TRIM 31, COPY_TRIM 16) and
SCALE = 8, are H2 -48.2, H3 -44.8, H4 -57.0, H5 -51.2, H6 -57.8 and H7 -56.0 dBc (sign-off
run of 233b695, the sine bench at tt). H2 comes from the input node, whose pole moves with
the input current, so that the delays from IIN to I5 and to I6 differ. The fold-back node,
which delays I6 by 20 to 23 ns behind I5, cancels most of its dynamic part (design notes,
notes 66 to 71 and 89). H3 is almost all dynamic, from the trim's capacitance at D5 and D6
and the core's lag, which rises from 12.5 ns at rest to 17.4 ns at x = +-0.5 (note 79).
The harmonics meet the project's own budget of H2 <= -48 dBc and every harmonic <= -42 dBc
at tt and ss_cold and miss it at ff_hot, H2 -44.9 and H3 -40.0 dBc (signoff/pending).

![Output noise at tt](abesin_noise_tt.png)

## Production trim procedure

The procedure is:
1. Apply VDD, VDNW and IB, and wait 20 us.
2. Hold IIN at zero and SCALE at the stored code. Pulse rst_n low, raise start, and run
   CLK at 1 MHz. The search takes 12 clocks in two phases and ends with done high. In
   phase 1 COPY_PARK is high, the copies are parked, and 6 decisions set TRIM. In phase 2
   COPY_PARK is low and 5 decisions set COPY_TRIM with the core in its final state. Each
   DAC adds half its step while its phase decides, so that both phases round.
3. Hold TRIM and COPY_TRIM. Apply the 200 kHz triangle of +-Ib/2 and step SCALE over its
   16 codes, reading the third harmonic of Iout at each. Keep the code with the least H3.
4. Return IIN to zero and run the search of step 2 again at the kept code. Its TRIM and
   COPY_TRIM are the final codes.

Step 4 is there because SCALE sets the copies' gain, and with it the part of their offset
that the scalers carry, which the copy DAC holds. Without mismatch it returns the codes of
step 2 at every corner.

The stored codes are those of the least THD in the recorded transistor sweeps, in
signoff/scale_code.spice. Every sweep was run on the two-phase search (make scale-sweep,
runs/scale_sweep_*.txt, 2026-12-25; tt, then ss_cold and ff_hot).

| Corner | Stored code | Transistors, least H3 | Model, least H3 | THD at the stored code, transistors / model |
|---|---|---|---|---|
| tt | 8 | 8 | 8 | -42.1 / -41.5 dBc |
| ss_cold | 10 | 10 | 11 | -45.2 / -41.0 dBc |
| ff_hot | 8 | 8 | 8 | -37.9 / -37.7 dBc |

On transistors at tt the H3 rule keeps the stored code. Every scale code gave TRIM 31 and
COPY_TRIM 16, so holding the first search's codes changes nothing, and the final search
returns the same codes (runs/trim_procedure_transistors_tt.txt, make model-records,
2026-12-25). On the model the rule keeps the stored code at tt and ff_hot and moves one
code up at ss_cold, to -42.6 dBc on the model. The final search returns the first
search's codes at every corner (runs/model_trim_procedure_*.txt, make model-records,
2026-12-25). The transistor THD at each stored code is from the model bench's transistor
run (runs/model_bench_*.txt, same command and date). At every corner the least THD and
the least H3 of the transistor sweep fall on the same code, the stored one. The codes
are chosen on transistors.

![THD against the scale code](abesin_thd_scale.png)

## Model

model/abesin_model.sv is a real-number SystemVerilog model of the macro with its loads.
It follows the circuit's equations: the input node as a capacitance on the diode's
static curve, each scaler and fold as a cubic in the input current with a lag that moves
with that current, both DACs as one current a bit plus their half steps, the trim's
conductance and capacitance at D5 and D6, the core as
ln(I1/I2) = ln c + n L + n3 L^3 with L = ln(I5/I6), on its tail and with a lag that grows
with L^2, the copies with their own offset, the park switches, the output stage's pole,
the loads and the comparator with its offset. The model bench (benches/model.py) takes
every parameter from block runs on the same netlists at the same corner. The copies'
offset is the output with the copies in use at COPY_TRIM 10000b against parked. The bench
then runs the model's two-phase search and triangle in Icarus and compares its THD with
the transistors':

| Corner | THD model | THD transistors | Difference | Model's k at the stored code | Core exponent n | Copies' offset |
|---|---|---|---|---|---|---|
| tt | -41.5 dBc | -42.1 dBc | 0.54 dB | 0.942 | 1.948 | 1.0 nA |
| ss_cold | -41.0 dBc | -45.2 dBc | 4.20 dB | 0.949 | 1.952 | 0.6 nA |
| ff_hot | -37.7 dBc | -37.9 dBc | 0.24 dB | 0.969 | 1.940 | -2.0 nA |

The row holds the difference to 3 dB at tt alone (runs/model_bench_*.txt, make
model-records, 2026-12-25). The trim's capacitance and conductance at D5 and D6 are read
at TRIM 0 and with each TRIM bit alone, because each bit moves its DAC unit between the
two sides (design notes, note 92). At ss_cold the transistors' H3 at the stored code is
-60.5 dBc, at the bottom of a notch one code wide, and the model's -48.7 dBc; the
model's notch lies one code higher, at code 11 (-54.3 dBc). Both searches end on
TRIM 31 and COPY_TRIM 16 at every corner. The model carries no noise and no mismatch.
Records too long for CI run on it: the transfer curve (runs/model_transfer_tt.txt) and
the 64-period spectrum at tt (runs/model_spectrum_tt.txt).

## Quadrature pair

spice/abesin_quad.spice holds two channels on one bias block and one mirror network (IB,
PB, PC, PL and NT are shared). Each channel has its own core, wells, trim, output stage and
comparator, and the second channel takes its own VS0, VG, BR, Ib_in and DAC bias from
abesin_feed. Each trim contains its own input DAC, copy DAC and copy park, so each channel
has its own TRIM, COPY_TRIM, COPY_PARK, CMP_EN and CMP, and each runs its own two-phase
search. SCALE and CLK are common. The bench (benches/quad.sp, `make quad`) runs both
searches at Iin = 0 from one start, then drives Q with the triangle of I a quarter period
later. The phase error is the phase of Q behind I less 90 deg.

We recorded the pair with `make quad-records` (2026-12-25) on the circuit before the
fold-back (design notes, note 89), which both channels' trims now carry; the records have
not been run again. Without mismatch (runs/quad_corners.csv):

| Corner | THD I / Q | Peak I / Q | Amplitude match | Phase error | TRIM, COPY_TRIM (I and Q) | Supply current |
|---|---|---|---|---|---|---|
| tt | -38.48 / -38.46 dBc | 0.280 / 0.280 | -0.0001% | 0.0005 deg | 32, 14 | 66.3 uA |
| ss_cold (code 10) | -42.59 / -42.52 dBc | 0.307 / 0.307 | 0.0000% | 0.0005 deg | 32, 14 | 66.8 uA |
| ff_hot | -34.79 / -34.78 dBc | 0.257 / 0.257 | -0.0004% | 0.0006 deg | 32, 14 | 66.2 uA |

Without mismatch the two channels are one netlist, so the match and the phase error only
show that the bench and its measurement are right. The corners are therefore ranked by the
THD of the worse channel, and ff_hot is the worst. Each channel lies within 0.1 dB of the
single macro's sine bench at the same corner and code (-38.48 and -34.80 dBc at tt and
ff_hot in the sign-off run of c22b9a2, -42.50 dBc at ss_cold at code 10 in that
circuit's scale sweep, which make scale-sweep has since written over). At tt both
searches end on the single macro's codes,
and the pair draws 66.3 uA against 71.1 uA for two macros (the single macro's 32, 14 and
35.5 uA from `signoff sim signoff/abesin.toml sine --corner tt --samples 0`, 2026-12-25).

With 8 fixed-seed mismatch samples at tt and at ff_hot (runs/quad_samples_tt.csv and
runs/quad_samples_ff_hot.csv, the configuration benches/quad_samples.toml):

| Corner | THD I | THD Q | Amplitude match | Phase error |
|---|---|---|---|---|
| tt | -40.74 to -31.99 dBc | -40.01 to -34.53 dBc | -7.3 to +16.7% (sigma 8.3%) | -0.37 to +0.15 deg |
| ff_hot | -36.92 to -31.96 dBc | -36.48 to -31.97 dBc | -14.7 to +16.9% (sigma 10.3%) | -0.20 to +0.11 deg |

Every sample meets the -30 dBc THD limit on both channels. The phase error stays within
0.4 deg, so the two channels' delays differ by at most 5.2 ns. The amplitude match misses
the 2% of benches/quad_samples.toml in 6 of the 8 samples at tt and in all 8 at ff_hot.
Each channel's fundamental follows its own core's gain (the output pair against its branch
sources), and the shared lines remove only the reference's share of it (design notes, notes 59 and 77). A 2% match needs a gain trim in each channel or larger tail and branch-source units.

Both searches run on one CLK from one start, so both channels' copies un-park on the same
falling edge, and each channel's parked cascode line, held at VDD, shares its charge with the
shared PC line. The bench prints PC against its settled value. It peaks 138 to 167 mV high,
is 2.3 to 3.1 mV high 100 ns later, and is within 1 uV at the first copy decision 0.5 us
after the edge, at every corner and in every sample of the runs above.

The pair has not been run through the start-up, loop, dc, ac or noise benches, nor at the
crossings, and no bench compares each channel's searched codes with its own exhaustive best.

## Layout

![Core layout](abesin_core_layout.png)

The core and its branch mirrors are drawn in Magic by layout/abesin_core.tcl: one deep
n-well with its ring, the two core wells split on the pattern B1 B2 B2 B1, the replica's
well beside them, and the branch sources in common centroid. DRC is clean and LVS matches
the xschem netlist. The other leaves are not drawn.

## Caveats

- THD with mismatch meets -30 dBc with little margin: -33.0 dBc worst over 4 samples a
  corner in the sign-off run (tt sample 2), -31.9 dBc over 30 samples at ss_cold
  (runs/mismatch_ss_cold.csv) and -31.8 dBc over 30 at ff_hot (runs/mismatch_ff_hot.csv).
  The worst parts are set by H3, from the spread of k over parts against the one stored
  scale code; the drive paths' H2 stays at or below -41.6 dBc in 90 samples
  (runs/drive_samples.csv). The nominal harmonics miss the project's own budget at ff_hot
  (signoff/pending, budget_harmonics).
- The search's decision noise is an estimate (section "Decision noise of the search").
  On silicon it can add up to about 1.2% of Ib to the offset after the search at 3 sigma,
  which the project's own 1.3% budget does not hold (signoff/pending).
- The output side's own offset e_o is 0.66% of Ib at 3 sigma at ss_cold in the offset
  budget, over its 0.6% (doc/offset-budget.md). It comes from the copies' DC sources in
  the drawn core.
- The stretch THD row is met (-37.9 dBc at ff_hot against -36 dBc), the stretch noise row
  is missed: 4.6 pA/rtHz at ss_cold (stretch 2.5 pA/rtHz). The spot noise is out of reach
  at this bias current, because the core's and the trim's thermal noise alone come to 2.9 pA/rtHz
  at ss_cold (notes 44 to 48). The noise bench leaves out RT, the tail line's res_xhigh_po,
  which ngspice treats as noiseless (signoff/pending).
- The stray current into the deep n-well is an estimate: the MOS models lack the vertical
  NPN, so it is scaled from the kit's npn_05v5 at each measured body bias.
- The flow's Liberty corners (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V) are the
  kit's and lie outside the macro's range on the safe side.
- The quadrature pair matches its amplitudes to 8.3% at 1 sigma at tt and 10.3% at ff_hot
  with mismatch (8 samples each), against the pair's own 2%, because each channel's gain
  follows its own core's output pair. It has not been run through the start-up, loop,
  dc, ac or noise benches.
- The search nulls the output with IIN held by the user's source, so the current that the
  source's own resistance draws from the input node (5.8 nA, 0.29% of Ib, for the
  benches' 100 MOhm at 0.58 V) shifts the trimmed offset (design notes, notes 50 to 54).
  Over 30 mismatch samples at tt the offset after the search lies within -0.70 to 0.30%
  (runs/mismatch_tt.csv, on the circuit before the fold-back of design note 89).
- Everything not met or not built is listed, with its reason, in signoff/pending.

The plots are drawn by `make plots` (doc/abesin_plots.py, 2026-12-25, on the circuit of
commit 233b695): the spectrum and the noise from its own sine and noise bench runs at tt,
the THD-against-code plot from the recorded sweeps and the transfer curve from the
model's record. Each plot names its run in its foot.
