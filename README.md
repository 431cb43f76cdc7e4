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

Ib = 2 uA, 200 kHz triangle of +-Ib/2 (Abesin specification, section 5). All figures
are from transistor schematics (estimated wire loads, junction areas), not from an
extracted layout, which does not exist yet. RESULTS_TABLE

## Commands

The project needs the sign-off command `signoff` (installed on this machine), ngspice 45
with d_cosim and Icarus, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

- The main bench at typical (the whole macro: the search, then the triangle):
  `make sine`
- The tests (what `.ci/run` calls): `make check` (the project's tests, then
  `signoff run signoff/abesin.toml`, then the pending list)

Other targets: `make dc ac trim cmp noise loop startup` (one bench at typical),
`make scale-sweep` (the recorded scale-code sweep, written to runs/).

## Layout of the repository

- `spice/`: one hand-written subcircuit a block (abesin_core, abesin_mirrors,
  abesin_trim, abesin_outstage, abesin_cmp), the top `abesin.spice`, and the next
  stage's stand-in abesin_load.
- `rtl/abesin_search.sv`: the search logic; `tb/`: its self-checking bench and reset test.
- `benches/`: the ngspice decks and the trim bench's script; `benches/blocks/`: block
  benches run by hand.
- `measure/abesin_measure.py`: the measurements the benches use (THD, noise, -3 dB,
  phase margin, zero crossing, settling); `tests/`: their tests.
- `signoff/abesin.toml`: the sign-off configuration; `signoff/abesin.limits.toml`: the
  locked limits; `signoff/scale_code.spice`: the stored scale codes;
  `signoff/pending`: everything not met or not built yet.
- `docs/`: design notes, the design review table.
