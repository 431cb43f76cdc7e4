# Offset and THD budget by device group

The offset search nulls the output at Iin = 0 by moving the core's input only. An error
that sits before the core's input, or inside the core, is nulled with the output and
costs no distortion. An error in the copies' path, or anywhere after the core, is nulled
by shifting the core instead: the core's output gains 2 per unit of x and the copies' 1,
so an output-side error e_out leaves the core at x = e_out / (2 Ib), and the sine turns
asymmetric. For the ideal function at k = 0.944 a shift of 1% gives -36.9 dBc and 2%
gives -30.9 dBc, mostly H2.

We split e_out by device. benches/budget.py puts a source in series with the gate of every
MOS of the macro, sets it in turn to +1 sigma and -1 sigma of the device's threshold
(the kit's only mismatch term, A_VT / sqrt(W L)), and reads at one operating point the
output current and the core's own I1 - I2 at Iin = 0, TRIM = 100000b and the stored scale
code. Their difference is e_out. The contributions add in quadrature; the even part of the
two signs (the "bend" column of the runs) stays below 1% of each term, so the sum is
linear. `make budget` writes runs/budget_tt.txt, runs/budget_ss_cold.txt and
runs/budget_ff_hot.txt; the comparator (idle in the run) and the loads are taken from their
own figures.

## The budget at tt

From runs/budget_tt.txt (`make budget`, 2026-12-24: schematic of every leaf, the drawn core's
schematic, with the tail line NT and the 36 kOhm VS0; `benches/budget.py --corner tt` run again
after the wells' stand-ins took the drawn areas gave the same figures, 2026-12-24).
The untrimmed offset moved by less than 1 nA in any group from the run before those changes, and
e_out not at all; ss_cold gives 3.18% and ff_hot 2.29% of Ib in all:

| group | 1 sigma of e_out (nA) | e_out (% of Ib) | core shift after the search (% in x) |
|---|---|---|---|
| input and reference diodes | 35.3 | 1.76 | 0.88 |
| folds | 29.6 | 1.48 | 0.74 |
| scalers on the reference diode | 18.2 | 0.91 | 0.46 |
| scalers on the input diode | 18.2 | 0.91 | 0.45 |
| input bias Ib_in | 10.1 | 0.50 | 0.25 |
| copies' DC | 3.9 | 0.19 | 0.10 |
| scaler cascodes, output stage | 0.6 | 0.03 | 0.01 |
| comparator, a third of its 3 sigma of 12 samples (cmp row, 0.21% of Ib) | 1.4 | 0.07 | 0.04 |
| loads, two 0.69 x 1061 um res_high_po at Idc = 1 uA | 0.5 | 0.03 | 0.01 |
| core, its branch sources, the DAC, the bias | 0 (nulled) | 0 | 0 |
| all | 53.8 | 2.69 | 1.35 |

The plan's budget is e_out of 1% of Ib at 3 sigma, 0.33% at 1 sigma; we are eight times
over it. Every large term sits in the signal path of the input, where the devices must
stay small for the input node's speed: the input node's pole already moves from 2.9 MHz
at Iin = -Ib/2 (ac bench) to several times that at +Ib/2, and that movement sets the
nominal H2. The DC that these devices carry is k Ib_in, 1.75 uA, and the search cannot
tell it from the signal.

## Held against the runs

The trim bench prints e_out of each sample directly: the output current at the code that
nulls the core's own I1 - I2 (core_null_code, beside the searched code). In the 30
fixed-seed samples of `make mismatch` at tt (runs/mismatch_tt.csv, 2026-12-24, the same
circuit, before the wells' stand-ins took the drawn areas) e_out has a standard deviation of 2.36% of Ib (2.32% over the 30 as a population)
and a mean of +0.51%, against 2.69% from the budget; with 30 samples the estimate itself
scatters by about 13%. THD follows |e_out|: the ten samples with |e_out| below 1% lie
between -36.4 and -32.1 dBc, the five above 3.5% between -29.9 and -27.85 dBc. Over all 30
THD runs from -37.3 to -27.85 dBc, median -33.4; 8 of the 30 are above -30 dBc, and the
worst is sample 8 at -27.85 dBc (e_out +3.24%, H2 -28.1 dBc).

The offset after the search lies between -1.32% and +1.32% of Ib in these 30 samples. Two
are outside the project's offset_rounded row of +-1.3%, by 0.02% of Ib: sample 16 at
-1.322% (the search ended one code from the best, 31 against 30) and sample 25 at +1.324%,
which is its best code itself, because its step from 31 to 32 is 1.7 codes. The row's own
8 samples at each corner meet it. The two are listed in signoff/pending
(offset_rounded_30_samples). Two causes were found (Abesin design notes, "Rounded offset
over many samples"). The DAC's units mismatch by 3.7%, so the mid-scale carry, where nearly
every part trims, steps by 1 code +-0.33 at 1 sigma. The search also rounds about a pin
current of -5.8 nA, the current that the bench's 100 MOhm source draws from the input
node, so the offset after the search is centred near -0.29% of Ib and not at zero.
