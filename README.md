# Abesin

Abesin is a SKY130 analog hard macro for the baseband of a sub-GHz FSK transmitter: a
current-mode triangle-to-sine shaper. A triangular phase current Iin of +-Ib/2 goes in;
a differential sine current Iout = Ib y(x), y = (x - x^3)/(1 + x^2) ~ 0.3 sin(pi x),
x = k Iin / Ib, comes out, its peak set by one bias current Ib (2 uA). The shaper is
the MOS translinear sin(x) loop of six weak-inversion nfet_01v8 whose back gates are
tied in two isolated p-wells inside one deep n-well. An offset-trim DAC, a StrongARM
comparator and a SystemVerilog successive-approximation search null its offset; a
4-bit input-scale code, stored per corner, sets k. One 1.8 V rail (1.62-1.98 V),
-20 to 85 C.

```
 IB ->+------------------+ I3 I4, DC of I5 I6 I5' I6', tail 2 Ib, Idc, biases, VS0
      |  abesin_mirrors  |---------------------------------------------+
      +------------------+                                             |
 IIN ->+------------------+ I5, I6: +-k Iin +-Idac  +---------------v-+ N1, N2 +-----------------+ OUTP
 SCALE>|   abesin_trim    |------------------------>|   abesin_core   |------->| abesin_outstage |--+--> next stage
 TRIM >| scalers, 6b DAC  |--- I5', I6': +-k Iin -------------------------->  | 2 reg. cascodes |  |  (abesin_load,
      +------------------+     (no DAC)             | 6 back-gate MOS |        +-----------------+  |  2 x res_high_po)
             ^ TRIM[5:0]                            +-----------------+                       OUTN |
      +------+------------+  CMP    +------------+  reads OUTP - OUTN through kit gates            |
      | abesin_search (SV)|<--------| abesin_cmp |<-------------------------------------------------+
      | 6-bit SAR         |-CMP_EN->| StrongARM  |<- CLK (1 MHz, from the user)
      +-------------------+         +------------+
```

## Results

Ib = 2 uA, 200 kHz triangle of +-Ib/2 (Abesin specification, section 5). The figures
below are from transistor schematics (estimated wire loads, junction areas). The core
leaf is now drawn, and the benches simulate its extracted netlist; the table has not
been rerun since. At tt the whole macro's THD went from -32.2 to -31.6 dBc on the
extracted core (design note 25).

Figures from `signoff run signoff/abesin.toml` (2026-12-23), worst over tt, ss_cold and
ff_hot; rows with samples are fixed-seed mismatch runs. The whole table, as that run
wrote it: runs/signoff_table.md.

| Row (Abesin specification, section 5 and the locked limits) | Limit | Worst | Where | Met |
|---|---|---|---|---|
| THD, harmonics 2 to 7, whole macro at typical | <= -30 dBc | -32.2 dBc | tt | yes |
| THD at every corner (stored scale code) | <= -30 dBc | -31.4 dBc | ff_hot | yes |
| THD with mismatch, 4 samples a corner | <= -30 dBc | -24.6 dBc | ss_cold sample 4 | no (pending) |
| Peak output over Ib (signed) | 0.24 to 0.36 | 0.267 | ff_hot | yes |
| Output SNR 10 kHz to 1 MHz (.noise, loads' 4kT/R added) | >= 36 dB | 40.9 dB | ff_hot | yes |
| Spot noise at 100 kHz (stretch) | <= 2.5 pA/rtHz | 4.4 pA/rtHz | ss_cold | stretch missed |
| Input offset after the search, 8 samples a corner | +-2 % of Ib | -1.10 % | ff_hot sample 8 | yes |
| Search clocks / distance from the exhaustive best | <= 12 / <= 1 code | 7 / 1 | tt | yes |
| Bandwidth at zero input (lower of pin and core path) | >= 2 MHz | 5.8 MHz | ff_hot | yes |
| Supply current, comparator idle | <= 40 uA | 34.6 uA | tt | yes |
| Body-source forward bias, dc / start-up | <= 300 mV | 248 / 146 mV | ff_hot / ss_cold | yes |
| Deep n-well stray current (npn_05v5 estimate + I(VDNW)) | <= 1 % of Ib | 0.08 % | ff_hot | yes |
| Output-pair headroom | >= 4 UT | 4.97 UT | ff_hot | yes |
| Comparator offset, mean +- 3 sigma of 12 samples | +-0.5 % of Ib | -0.29 % | ff_hot | yes |
| Least phase margin of the local loops | >= 45 deg | 47.2 deg | ss_cold | yes |
| Start-up settling after the supply ramp | <= 20 us | 0 us | all | yes |
| Logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | Icarus | yes |
| Model THD against transistors; OpenROAD flow | | not built | | pending |


## Commands

The project needs the sign-off command `signoff` (installed on this machine), ngspice 45
with d_cosim and Icarus, xschem, and the SKY130 kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

- The main bench at typical (the whole macro: the search, then the triangle):
  `make sine`
- The tests (what `.ci/run` calls): `make check` (the project's tests, the layout, then
  `signoff run` on signoff/abesin_core.toml and signoff/abesin.toml, then the pending list)

Other targets: `make dc ac trim cmp noise loop startup` (one bench at typical),
`make netlist` (the xschem cells' netlists), `make scale-sweep` (the recorded scale-code
sweep, written to runs/), `make layout` (the core leaf's GDS from its Magic script),
`make layout-png` (doc/abesin_core_layout.png).

## Layout of the repository

- `spice/abesin.spice`: the top, which joins the leaf cells.
- `xschem/`: the schematics and symbols of every leaf cell: abesin_core, abesin_bias,
  abesin_trim (with its scaled branch abesin_trim_branch), abesin_wells, abesin_cmp,
  abesin_outstage and the next stage's stand-in abesin_load. `make netlist` writes
  their netlists to `build/xschem/`, which the benches and the sign-off simulate.
- `rtl/abesin_search.sv`: the search logic; `tb/`: its self-checking bench and reset test.
- `benches/`: the ngspice decks and the trim bench's script; `benches/blocks/`: block
  benches run by hand.
- `measure/abesin_measure.py`: the measurements the benches use (THD, noise, -3 dB,
  phase margin, zero crossing, settling); `tests/`: their tests.
- `signoff/abesin.toml`: the sign-off configuration; `signoff/abesin.limits.toml`: the
  locked limits; `signoff/scale_code.spice`: the stored scale codes;
  `signoff/pending`: everything not met or not built yet.
- `layout/abesin_core.tcl`: the Magic script that draws the core leaf with its branch
  sources; `signoff/abesin_core.toml`: its DRC, LVS against the xschem netlist, extraction
  and body-bias row.
- `doc/`: design notes, the design review table, the layout's PNG.
