# Abesin

Abesin is a SKY130 analog hard macro for the baseband of a sub-GHz FSK transmitter: a
current-mode triangle-to-sine shaper. A triangular phase current Iin of +-Ib/2 goes in,
and a differential sine current Iout = Ib y(x) comes out, with y = (x - x^3)/(1 + x^2),
close to 0.3 sin(pi x), and x = k Iin / Ib. One bias current Ib (2 uA) sets the peak.
The shaper is the MOS translinear sin(x) loop of six weak-inversion nfet_01v8 whose back
gates are tied in two isolated p-wells inside one deep n-well. A StrongARM comparator and
a SystemVerilog successive-approximation search in two phases null its offset: a 6-bit
input DAC nulls the core with the input's copies parked, then a 5-bit copy DAC nulls the
copies. A 4-bit input-scale code, stored per corner, sets k. It runs from one 1.8 V
rail (1.62 to 1.98 V) at -20 to 85 C.

```
          +-------------+ PB PC PL NB, NT (the tail's slow line), VS0, VG, BR
 IB ----->| abesin_bias |---------------------------------------+
          +-------------+  Ib_in into IIN and RF, DACB          |
                 |                                              v
          +-------------+  I5, I6 = DC +-k Iin +-Idac   +----------------+  N1, N2   +-----------------+
 IIN ---->| abesin_trim |------------------------------>|  abesin_core   |---------->| abesin_outstage |--> OUTP
 SCALE -->| scalers,    |  copies +-k Iin +-Icopy,      |  (drawn)       |           | regulated       |--> OUTN
 TRIM --->| 6-bit DAC,  |  none while parked, through   |  six back-gate |           | cascodes        |     |
 COPY_ -->| 5-bit copy  |  100 kOhm / 105 fF ---------->|  MOS, branch   |           +-----------------+     |
 TRIM     | DAC, park   |                               |  sources, tail |    abesin_wells, abesin_clamp     |
 COPY_PARK+-------------+                               +----------------+                                   |
 CMP_EN          ^ TRIM[5:0], COPY_TRIM[4:0], COPY_PARK                                                      |
          +-------------------+   CMP   +------------+                                                       |
          | abesin_search (SV)|<--------| abesin_cmp |<-- OUTP - OUTN through transmission gates -------------+
          | two-phase SAR     |-CMP_EN->| StrongARM  |<-- CLK (1 MHz, from the user)      (next stage: abesin_load,
          +-------------------+         +------------+                                     2 x 500 kOhm res_high_po)
```

## Results

Ib = 2 uA and a 200 kHz triangle of +-Ib/2 (Abesin specification, section 5), with the
drawn core extracted (capacitance) and every other leaf from its xschem schematic. The
figures come from `signoff run signoff/abesin.toml` and `signoff run
signoff/abesin_core.toml` (the drawn core's own two rows) of 2026-12-25 in `.ci/run` on a
clean clone (commit 233b695), worst over tt, ss_cold and ff_hot. Rows with samples are
fixed-seed mismatch runs. The first run's whole table is in runs/signoff_table.md, and
the last line of each run is `SIGNOFF PASS`.

| Row | Limit | Worst | Where | Margin | Met |
|---|---|---|---|---|---|
| THD of harmonics 2 to 7, whole macro at typical | <= -30 dBc | -42.1 dBc | tt | 12.1 dB | yes |
| THD at every corner, stored scale code | <= -30 dBc | -37.9 dBc | ff_hot | 7.9 dB | yes |
| THD with mismatch, 4 samples a corner | <= -30 dBc | -33.0 dBc | tt sample 2 | 3.0 dB | yes |
| THD, stretch | <= -36 dBc | -37.9 dBc | ff_hot | 1.9 dB | yes |
| Peak output over Ib | 0.24 to 0.36 | 0.268 | ff_hot | 0.028 | yes |
| Output SNR, 10 kHz to 1 MHz | >= 36 dB | 40.7 dB | ff_hot | 4.7 dB | yes |
| Spot noise at 100 kHz, stretch | <= 2.5 pA/rtHz | 4.6 pA/rtHz | ss_cold | -2.1 pA/rtHz | stretch missed |
| Input offset after the search, 8 samples a corner | +-2% of Ib | -0.46% | ss_cold sample 5 | 1.54% | yes |
| Search clocks, distance from the exhaustive best | <= 12, <= 1 code | 12, 1 | every sample | 0 clocks, 0 codes | yes |
| Bandwidth at zero input, lower of pins and core | >= 2 MHz | 3.2 MHz | ff_hot | 1.2 MHz | yes |
| Supply current, comparator idle | <= 40 uA | 36.9 uA | tt | 3.1 uA | yes |
| Body-source forward bias over the input range | <= 300 mV | 252 mV | ff_hot | 48 mV | yes |
| Deep n-well stray current | <= 1% of Ib | 0.07% | ff_hot | 0.93% | yes |
| Output-pair headroom | >= 4 UT | 7.8 UT | ff_hot | 3.8 UT | yes |
| Comparator offset, mean +- 3 sigma of 12 samples | +-0.5% of Ib | 0.31% | ff_hot | 0.19% | yes |
| Least phase margin of the local loops | >= 45 deg | 61.5 deg | ff_hot | 16.5 deg | yes |
| Settling after a 10 us supply ramp | <= 20 us | 2.4 us | ss_cold | 17.6 us | yes |
| Body bias during that ramp | <= 300 mV | 153 mV | ss_cold | 147 mV | yes |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus | | yes |
| Model THD against the transistors, at typical | <= 3 dB | 0.54 dB (model -41.54, transistors -42.08 dBc) | tt | 2.46 dB | yes |
| Search logic's OpenROAD flow, sky130hd slow and fast, 5% derate, routed | setup, hold >= 0 ns, 0 violations | 97.7 ns, 0.28 ns, 0 | 1 MHz clock | | yes |

The project's own rows, from the design review, in the same run:

| Row | Limit | Worst | Where | Margin | Met |
|---|---|---|---|---|---|
| Offset after the search, the copy DAC's half LSB and the other shares | +-1.3% of Ib | -0.46% | ss_cold sample 5 | 0.84% | yes |
| Core shift after both phases | +-1.1% of x | -0.59% | tt sample 4 | 0.51% | yes |
| Largest step of the input DAC | <= 1.6 codes | 1.38 codes | ss_cold sample 4 | 0.22 codes | yes |
| Copy code on its exhaustive best, no mismatch | 0 codes | 0 | every corner | | yes |
| Start-up clamps' current from a well in operation | <= 1 nA | 0.70 nA | ff_hot | 0.30 nA | yes |
| Copy code off both end codes | 1 to 30 | 9 to 23 | ss_cold sample 7 | 7 codes | yes |
| Static H2 of the drive paths on an ideal loop, 8 samples a corner | <= -40 dBc | -45.1 dBc | ss_cold sample 3 | 5.1 dB | yes |
| A known 160 nA at the comparator's side of OUTP | -5.4 to -2.6% | -4.53% | tt | 0.87% | yes |
| Search after Iin held at -1.5 uA | <= 1 code | 0 | every corner | 1 code | yes |
| Settling after a 1 us supply ramp | <= 20 us | 9.7 us | ss_cold | 10.3 us | yes |
| Body bias during a 1 us ramp | <= 300 mV | 153 mV | ss_cold | 147 mV | yes |
| Settling with IB 5 us after the supply | <= 20 us | 10.6 us | ss_cold | 9.4 us | yes |
| Body bias with IB 5 us after the supply | <= 300 mV | 187 mV | ff_hot | 113 mV | yes |
| Core lag behind the copies at 200 kHz | +-10 ns | 5.6 ns | ff_hot | 4.4 ns | yes |
| Drawn core alone: body bias on its own branch sources | <= 300 mV | 212 mV | ss_cold | 88 mV | yes |
| Drawn core: DRC, LVS against the xschem netlist | 0 errors, match | 0, match | | | yes |

Outside CI, 30 fixed-seed samples a corner (2026-12-25): THD at ss_cold -45.6 to -31.9 dBc
(make mismatch-ss-cold, runs/mismatch_ss_cold.csv) and at ff_hot -37.7 to -31.8 dBc (make
mismatch-corners, runs/mismatch_ff_hot.csv), and the drive paths' static H2 at or below
-41.6 dBc in all 90 (make drive-samples, runs/drive_samples.csv). The records of THD at tt
(make mismatch, runs/mismatch_tt.csv) and of the copy code's range at ss_cold with SCALE
15 (runs/copy_range_ss_cold.csv) were made before both drives of the core came from one
scaler (design note 89) and have not been run again. The quadrature pair (make
quad-records, on the same earlier circuit) meets THD in every sample but misses its own
2% amplitude match (runs/quad_samples_*.csv). The search's decision noise, an estimate
from .noise (make decision-noise, runs/decision_noise_tt.txt, on the earlier circuit),
widens the core shift by 0.26% of x at 1 sigma and the residual after phase 2 to 34 nA
at 3 sigma, which the input-offset budget does not hold (signoff/pending).

Everything not met or not built yet is listed, with its reason, in `signoff/pending`.

## Commands

The project needs the sign-off command `signoff` (installed on this machine), ngspice 45
with d_cosim and Icarus, xschem, Magic, and the SKY130 kit under `$PDK_ROOT`. The last
line of a sign-off run tells its state, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

- The main bench at typical (the search, then the triangle): `make sine`
- The tests, which `.ci/run` calls: `make check` (the project's tests, the netlists and
  the layout, then `signoff run` on signoff/abesin_core.toml and signoff/abesin.toml, then
  the pending list)

Other targets are `make dc ac trim cmp noise loop startup model quad` (one bench at typical;
`model` is the real-number model against the transistors, `quad` the quadrature pair), `make flow` (the stock
OpenROAD flow on the search logic, sky130hd), `make netlist` (the xschem leaves' netlists
in build/xschem), `make layout` (the core's GDS from its Magic script), `make layout-png`
(doc/abesin_core_layout.png), `make plots` (the datasheet's PNGs, from runs/ and a
bench run at tt; it installs matplotlib), and the recorded runs outside CI:
`make scale-sweep`, `make mismatch`, `make mismatch-ss-cold` (the sine bench at ss_cold,
30 samples), `make mismatch-corners` (that, then the sine bench at ff_hot and the trim
bench at ss_cold with SCALE 15, 30 samples each), `make drive-samples` (the drive bench,
30 samples a corner), `make budget`, `make crossings`,
`make model-records` (the model's transfer curve, long spectrum and production trim
procedure at each corner, and that procedure once on transistors at tt), `make
quad-records` (the quadrature pair at three corners, and with mismatch at tt and at its
worst corner) and `make decision-noise` (the search's decision noise, an estimate from
.noise), which write to runs/.

## Repository

- `spice/abesin.spice` is the hand-written top that joins the leaves.
- `spice/abesin_quad.spice` is the quadrature pair: two channels on one bias and mirror
  network, the second channel's feeds from xschem/abesin_feed.
- `xschem/` holds the schematics and symbols of every leaf: abesin_core, abesin_bias,
  abesin_trim (with its scaled branch abesin_trim_branch), abesin_wells, abesin_clamp (the
  start-up clamps on the wells), abesin_outstage,
  abesin_cmp, and abesin_load, which stands for the next stage.
- `layout/abesin_core.tcl` draws the core leaf with its branch sources in Magic.
- `rtl/abesin_search.sv` is the search logic, and `tb/` holds its reset test, two
  self-checking benches (one with a behavioural comparator, one around the real-number
  model) and the model's own bench.
- `model/abesin_model.sv` is the real-number model of the whole macro; the `model` bench
  (benches/model.py) takes its parameters from block runs at the same corner.
- `flow/` holds the OpenROAD flow's configuration, constraints and script for the
  search logic.
- `benches/` holds the ngspice decks and the scripts of the command benches, and
  `measure/abesin_measure.py` the measurements they use, tested in `tests/`.
- `signoff/` holds the two sign-off configurations, the locked limits, the stored scale
  codes and the pending list.
- `doc/` holds the datasheet (datasheet.md) with its plots and their generator
  (abesin_plots.py), the circuit description, the design notes, the offset budget, the
  design review table (design_review.rst) and the layout's picture.
- `runs/` holds the recorded runs: the sign-off table, the scale-code sweeps, the
  30-sample mismatch run, the offset budgets and the crossings.
