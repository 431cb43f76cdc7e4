# Offset budget by search phase

At Iin = 0 the output is core(dc) - copy(dp) + e_o: the core's (I1 - I2)/2 with its own
input offset dc, the copies with theirs, dp, and e_o, the rest of the output side (Abesin
architecture, section "Copy trim"). Only dc makes harmonics, because the copies are
linear. The search therefore nulls the output in two phases, and each phase sees a
different part of the mismatch.

- Phase 1 runs with the copies parked (COPY_PARK high). It sees the parked output, the
  core plus e_o, and the input DAC nulls it. The core's own offset is nulled at no cost,
  but e_o leaves the core at -e_o, a shift of e_o / (2 Ib) in x.
- Phase 2 runs with the copies in use (COPY_PARK low). It sees what the copies add at the
  output, plus what phase 1 left at the core's output once the input DAC's half unit has
  moved (within half a step of the input DAC). The copy DAC nulls it, so it must hold 3
  sigma of the copies' offset, that residual and the nominal within its +-310 nA.

## Method

benches/budget.py puts a source in series with the gate of every MOS of the macro and sets
it to +1 sigma and -1 sigma of the device's threshold (A_VT / sqrt(W L), the kit's only
mismatch term). At each sign it reads I(OUTP) - I(OUTN) and the core's I1 - I2 at Iin = 0,
TRIM = 100000b, COPY_TRIM = 10000b, CMP_EN low and the corner's stored scale code, once
with the copies parked and once in use. That is four operating points a device, 904 in
all with the nominal points. A unit array counts once, by its first unit scaled by the
square root of the count. From each pair of points we take:

- e_o, the parked output less the core's (I1 - I2)/2;
- the copies' offset, the same difference in use less the parked one. The input DAC's
  half unit moves on un-parking but changes the core alone, so it drops out;
- the untrimmed offset, the output in use at the first trial codes with both half units
  on their use sides, which is the trim bench's "before".

The even part of the two signs (the bend columns of the runs) stays within 5% of each
share, so the shares add in quadrature. The comparator is idle in the run and the loads
carry no pin current, so their shares of e_o are added by hand. `make budget` writes
runs/budget_tt.txt, runs/budget_ss_cold.txt and runs/budget_ff_hot.txt, and
runs/budget_ss_cold_scale15.txt at ss_cold with SCALE 15, where the copies' offset is
largest. The corners run one after another on one core, 20 to 28 minutes each
(1571 s at tt, 1701 s at ss_cold, 1346 s at ff_hot and 1196 s at ss_cold with
SCALE 15 on 2026-12-25), so the target stays outside CI. The run at ss_cold used code 10,
the stored code (design notes, note 91). Every run here was made before both drives of the core came from scaler A through a
fold-back (design notes, notes 89 and 90), which replaced the scalers B and C; the
runs have not been repeated on that circuit. e_o comes from the drawn core and is not
touched by it, while the copies' offset and the untrimmed offset are.

## Phase 1: the output side's own offset

With the copies parked, the output stage passes the currents at N1 and N2 whatever its
devices' thresholds, so every share of e_o is zero but that of the copies' DC sources.
XP5P and XP6P (lvt 4/20 in the drawn core, 1.22 mV of threshold at 1 sigma) give 2.7 nA
each at tt, and their common line (XPL, XNL) cancels. Figures from `make budget`
(benches/budget.py at each corner), 2026-12-25:

| corner | e_o, 1 sigma (nA) | e_o, 3 sigma (% of Ib) | with comparator and loads, 3 sigma (% of Ib) | core shift, 3 sigma (% in x) |
|---|---|---|---|---|
| tt | 3.88 | 0.58 | 0.62 | 0.31 |
| ss_cold | 4.42 | 0.66 | 0.70 | 0.35 |
| ff_hot | 3.38 | 0.51 | 0.55 | 0.27 |
| ss_cold, SCALE 15 | 4.42 | 0.66 | 0.70 | 0.35 |

The comparator is taken at a third of its row's worst mean +- 3 sigma, 0.197% of Ib at
ff_hot (1.3 nA at 1 sigma, from the sign-off run of ebb402f in runs/signoff_table.md), and the loads
at 0.5 nA (two 0.69 x 1061 um res_high_po at Idc = 1 uA). The core shift column includes
both.

The parked output itself, core plus e_o, is what the input DAC must cover: 138 nA at 1
sigma at tt and 163 nA at ss_cold, led by the core pairs, the diodes and the scalers that
feed the core. Its 3 sigma and nominal need 11.1 codes at tt, 14.1 at ss_cold, 9.1 at
ff_hot and 14.6 at ss_cold with SCALE 15, of the input DAC's 31.5.

## Phase 2: the copies' offset

The copies' offset comes from abesin_trim and from Ib_in in abesin_bias. The diodes and the
scalers A and D with their folds carry the signal into both the core and the copies;
their core part is nulled in phase 1 and only their copy part reaches phase 2. The copy
DAC's share is its units and its return at 10000b, led by the return's lvt PMOS XPDR1
and XPDR2 (9.4 nA each at tt). 1 sigma shares in nA, from the same runs:

| group | tt | ss_cold | ff_hot | ss_cold, SCALE 15 |
|---|---|---|---|---|
| input and reference diodes | 35.1 | 41.9 | 28.9 | 45.5 |
| scalers A, D and their folds (core and copies) | 27.6 | 32.3 | 24.2 | 33.6 |
| scalers C, F and their fold legs (copies) | 27.6 | 32.4 | 24.1 | 33.7 |
| copy DAC, its steering and return | 13.3 | 14.0 | 12.5 | 14.0 |
| input bias Ib_in | 10.0 | 11.5 | 8.6 | 12.5 |
| the rest | 0.9 | 1.0 | 0.8 | 1.1 |
| all | 55.1 | 64.7 | 47.2 | 68.5 |
| all, in codes of 20 nA | 2.75 | 3.23 | 2.36 | 3.42 |

The copy DAC's range, in nA at the output:

| term | tt | ss_cold | ff_hot | ss_cold, SCALE 15 |
|---|---|---|---|---|
| copies' offset, 3 sigma | 165.2 | 194.0 | 141.6 | 205.5 |
| phase 1's residual, half of a 1.6-code step | 29.9 | 28.0 | 30.3 | 28.0 |
| nominal, copy DAC at 15.5 | 10.3 | 10.6 | 9.9 | 11.1 |
| needed | 205.5 | 232.6 | 181.8 | 244.6 |
| margin to 310 nA | 104.5 | 77.4 | 128.2 | 65.4 |

The residual is taken at the step_max_codes row's 1.6 codes, times the input DAC's
nominal step from 31 to 32 with the copies parked (37.4 nA at tt, 35.0 at ss_cold,
37.9 at ff_hot). The copy DAC's own step is 19.5, 18.4 and 19.8 nA.

## Untrimmed offset

At the first trial codes the output offset is 117.5 nA at 1 sigma at tt (5.9% of Ib),
137.5 nA at ss_cold (6.9%), 99.8 nA at ff_hot (5.0%) and 140.6 nA at ss_cold
with SCALE 15 (7.0%), in the same runs. Its largest shares are the core pairs, the
scalers B and E with their fold legs, the core's branch sources I5 and I6 and the input
DAC, all of which phase 1 nulls at no cost.

## Held against the trim bench

The trim bench measures the same quantities per sample: eo_pct (the parked output where
the core's own I1 - I2 crosses zero), core_shift_pct (after both phases) and the copy code.
To compare, the budget's core shift adds the rounding of phase 1, uniform over one step
(0.29% in x at 1 sigma), and its copy code adds the residual of phase 1, uniform over the
input DAC's step, and its own rounding. Measured figures are from `make mismatch`
(runs/mismatch_tt.csv, 30 samples at tt) and `make mismatch-corners`
(runs/copy_range_ss_cold.csv, 30 samples at ss_cold with SCALE 15), both 2026-12-25;
with 30 samples a standard deviation scatters by about 13%.

| 1 sigma | budget, tt | trim bench, tt | budget, ss_cold SCALE 15 | trim bench, ss_cold SCALE 15 |
|---|---|---|---|---|
| e_o (% of Ib) | 0.194 | 0.147 | 0.221 | 0.179 |
| core shift (% in x) | 0.31 | 0.31 | 0.31 | 0.32 |
| copy code (codes) | 2.90 | 2.33 | 3.78 | 3.20 |
| searched input code (codes) | 3.68 | 3.32 | 4.82 | 4.23 |

The core shift agrees, because the rounding of phase 1 dominates it. The budget
overstates e_o by 23 to 32% and the copy code by 18 to 25%, more than the scatter of 30
samples, and the one-phase budget overstated its e_out by 14% in the same way. The
margins above are therefore on the safe side. The copy codes of the 30 samples lie
between 11 and 20 at tt (mean 15.6) and between 9 and 20 at ss_cold with SCALE 15 (mean
15.2), far from both end codes.
The offsets after the search lie between -0.70 and +0.30% of Ib at tt and between -0.67
and +0.24% at ss_cold with SCALE 15.

## Against the budgets

We hold the runs against the rows of the Abesin architecture, section "Budgets".

- Output-side offset, the copies' part: met. The copy DAC needs 232.6 nA of its 310 at
  ss_cold with the stored code and 244.6 nA with SCALE 15, the most of any case. On
  paper the range would allow the scalers and folds half their area, which takes the
  need at SCALE 15 to about 290 nA.
- Output-side offset, e_o: missed at ss_cold and, with the comparator and the loads,
  at tt. Its 3 sigma against 0.6% of Ib is 0.66% at ss_cold from the run and 0.70% with
  the comparator and the loads, 0.58% and 0.62% at tt, 0.51% and 0.55% at ff_hot. All of
  it comes from XP5P and XP6P (design note 84).
- THD with mismatch: the run gives only the e_o term of the core shift, 0.35% in x at 3
  sigma at ss_cold and 0.31% at tt against the 0.3% set aside, so the 1.1% sum becomes
  1.15% at ss_cold. The trim bench's core shifts stay within 0.60% in x over the 30
  samples at tt and 0.56% at ss_cold with SCALE 15, and the sine bench's 30 samples at
  tt stayed below -30 dBc (worst -32.1 dBc, runs/mismatch_tt.csv). On the present
  circuit 30 samples at ss_cold and at ff_hot stay below it (worst -31.9 and -31.8 dBc,
  runs/mismatch_ss_cold.csv and runs/mismatch_ff_hot.csv).
- Input offset after trim: the run shows that the copy DAC stays off its end codes at 3
  sigma in every case, so the residual stays at its half LSB, 9.7 nA at tt from the
  measured step. The offset itself is the trim bench's, within +-0.70% of Ib in the
  30-sample runs against the project's own +-1.3%.
- Untrimmed offset (reported): 5.0 to 6.9% of Ib at 1 sigma at the output over the three
  corners, 7.0% at ss_cold with SCALE 15. The input DAC covers 3 sigma and the
  nominal with 9.1 to 14.6 of its 31.5 codes.
