# Abesin design review: the project's table

The design review of the plan (Abesin design review, "Serious findings" and "Lesser
findings") and a second review of the plan (cases 1 to 3 below), each with the test or
run that shows it, its figure and whether it is met. Figures are from the whole-macro
schematic (transistors, estimated wire loads, junction areas); the run is named beside
each. "Sign-off run" is `signoff run signoff/abesin.toml` as recorded in
runs/signoff_table.md (written by that run, 2026-12-23).

## Serious findings

| Finding | What was run | Figure | Met |
|---|---|---|---|
| R1 Output copies without the input signal | The trim block feeds the copies I5', I6' from the same folds and scaled branches as the core (+-k Iin), the DAC into D5/D6 only. Sine bench, sign-off run; dc bench prints dac_step_pct (I(OUTP) - I(OUTN) at Iin = 0 per DAC code) | sine.peak_ratio 0.26 to 0.28 at the three corners; dac_step_pct 3.1 to 3.9% of Ib per code at the output, twice the code's 1.5 to 2% at the input | yes |
| R2 DAC code seen twice; SAR truncates | A half unit (10 nA) steered to D5 while CMP_EN is high and to D6 otherwise (see also case 1). Trim bench, 8 samples at each corner, sign-off run | os_after worst -1.10 % of Ib (ff_hot sample 8), code_error at most 1 | yes |
| R3 Offset measured by the comparator itself | Trim bench: os_before and os_after are the Iin zero of I(OUTP) - I(OUTN) on slow ramps at fixed codes, never the comparator's flip; the flip serves cmp.os_pct only | by construction of benches/trim.py; the known-offset case (an offset added at the comparator side) is not built yet and stands in signoff/pending | partly |
| R4 Comparator offset over budget at ff_hot | R_L = 500 kOhm, w = 0.69 um; comparator pair 8/3 um. cmp bench, 12 samples at each corner (3 sigma); block bench at tt, 36 seeds | block bench: 3.95 mV mean + 3 sigma against the 5 mV budget; cmp.os_pct -0.29 % of Ib worst (ff_hot) | yes |
| R5 Search and comparator timing | The search moves TRIM and CMP_EN on CLK falling edges only; the comparator decides on CLK rising. Logic bench (665 searches, every output checked for a change while CLK is high); trim bench | logic.failures 0; trim.search_clocks 7 at every sample | yes |
| R6 Deep n-well stray current not in the models | dc and startup benches add an estimate with the kit's npn_05v5 (1 um2 emitter) at each measured n+ to well bias, scaled by n+ area, to I(VDNW) | dc.dnw_leak_pct 0.016 to 0.080% of Ib (ff_hot worst), sign-off run | yes |
| R7 Bandwidth chain | ac bench: Iin to the pin current, and the core path alone (V(B1) - V(B2)); bw_mhz is the lower | ac.bw_mhz 5.8 (ff_hot) to 7.6 MHz (ss_cold); the pin path 14.7 to 18.5 MHz | yes |
| R8 DAC bias line too slow | The DAC units hang on an Ib/4-level diode (W/L 3.3/2), not a 20 nA one. Startup bench: the DAC bias line's deviation during a search started 0.3 us after the ramp | startup.dacb_dev_mv 0.004 mV at the first decision (11.5 us) at every corner | yes |
| R9 CI time | Offsets from unclocked slow ramps, the only clocked transients the search (12 us) and the triangle (38 us); CI log prints the time of `make check` | 818 s for the spec check in the sign-off run | yes |

## Lesser findings

| Finding | What was run | Figure | Met |
|---|---|---|---|
| L1 Loop margin only at zero input | loop bench: every bulk loop, regulated cascode and the PMOS reference at Iin = 0, +-Ib/2 and the DAC end codes (return ratio at the loop's transconductor) | loop.pm_min_deg 47.2 deg at ss_cold in the sign-off run (61.6 to 68.8 deg before the reference cascode moved to the IB line); a cascode cut off at an end code has no crossover and is counted apart | yes |
| L2 Headroom over D5/D6 at ss_cold | dc bench prints vsd_casc_min_mv (least VSD of the PMOS cascodes over D5/D6, end codes included) | 7.7 mV at ss_cold, at the DAC's end codes with the largest scale code and Iin at +-Ib/2; not a locked row | no (listed) |
| L3 Body bias during power-up | startup bench: vbs_peak_mv over the ramp | startup.vbs_peak_mv 131 to 146 mV | yes |
| L4 Search sign and input recovery | trim bench samples of both offset signs (os_before from -11.4 to +8.6% in the first whole run); the negative-overdrive case is not built yet | code_error <= 1 at every sample | partly |
| L5 Supply current | sine bench, VDD + VDNW of the macro alone | sine.idd_ua 35.4 uA at tt | yes |
| L6 Bench source impedance | every bench: 100 MOhm // 0.2 pF on IB and IIN | - | yes |
| L7 Spot noise stretch | noise bench | noise.in_100k_pa 4.1 to 4.3 pA/rtHz (stretch 2.5, missed: flicker of M5/M6 1.75 pA/rtHz each at 100 kHz); snr_db 40.7 to 41.0 dB | stretch missed |

## Second review of the plan

| Case | Held for the plan? | What was done | Shown by |
|---|---|---|---|
| 1 The fixed half-LSB does not make the SAR round | Yes: a half unit present in search and in use only shifts the threshold, the residue stays 0 to 1 code | The 10 nA half unit is steered by CMP_EN: to D5 during the search (the search sees the code half an LSB low), to D6 in use; half a code is 10 nA moved between the sides | trim bench: code_error and os_after at 8 samples a corner; the project's own row offset_rounded (within +-1.3% of Ib: half a code plus the comparator's share) |
| 2 The copies bypass the core's delay | Yes: with the core at 3.6 MHz the THD was -29 dBc with a static curve of -34; the pin bandwidth read 12 MHz | The ac bench prints the core path (V(B1) - V(B2)) and takes the lower as bw_mhz; the core was made faster (devices 16/1, 50 fF compensation): core path 7.3 MHz at tt | ac.bw_core_mhz; sine.thd_dbc -32.6 dBc at tt (static curve -34) |
| 3 The output is inverted against the pin table | Yes for the plan as written (an NMOS mirror sinks -k Iin into D5) | The trim block sources +k Iin into D5 and N1 through PMOS folds and sinks it from D6 and N2; peak_ratio is signed (Iout at the triangle's positive peaks over Ib) | sine.peak_ratio +0.26 to +0.28; the planted fault uncrossed_output_gates gives -0.46 |
