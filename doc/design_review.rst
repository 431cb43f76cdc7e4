Design review
=============

Abesin's architecture was reviewed before any design work, and the first whole macro was reviewed
again with a changed architecture. Each finding below gives the failing case, its severity, what
was done, and the test or run that shows the result. Figures are from the sign-off run
recorded in runs/signoff_table.md (signoff run signoff/abesin.toml in .ci/run on a clean clone, 2026-12-24, commit aa4c19f), with the drawn core extracted and
every other leaf from its schematic, unless the row names another run. The runs in runs/
made by signoff sim (make mismatch, make crossings, make scale-sweep) take the extracted core
as well; make budget and the design notes' figures marked so take the schematic. "Met" means
the figure holds at every corner that the run covers.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Copies of the input without the input signal: the output would be Ib (x + y),
       peak 0.77 Ib, and OUTN's cascode cut off
     - serious
     - A second scaler on the same SCALE bits gives the copies +-k Iin; the DAC feeds the
       core's input only
     - sine.peak_ratio 0.266 to 0.308; dc.dac_step_pct 3.23 to 3.29% of Ib per code at the output,
       twice the code's effect at the input (met)
   * - R2
     - The DAC code is seen twice at the output, so a truncating search leaves up to
       2.5% of Ib
     - serious
     - Half a code moved between the sides by CMP_EN, so the search rounds
     - trim.os_after_pct 1.01 worst over 8 samples a corner; trim.code_error at most 1
       (met)
   * - R3
     - The offset taken where the comparator flips cancels the comparator's own offset
     - serious
     - os_after and os_before are the Iin zero of I(OUTP) - I(OUTN) at a fixed code; a
       bench case adds 160 nA at the comparator's side of OUTP
     - row offset_known: os_after -3.67% (limits -5.4 to -2.6%), the search itself
       two codes off the pin-current best (met)
   * - R4
     - Comparator offset over budget at ff_hot with 400 kOhm loads
     - serious
     - 500 kOhm loads, w = 0.69 um; input pair sized for 5 mV at mean + 3 sigma
     - cmp.os_pct -0.30% of Ib at 3 sigma of 12 samples (met)
   * - R5
     - TRIM moving while the comparator regenerates
     - serious
     - The comparator decides on the rising edge; TRIM and CMP_EN move on the falling edge
     - trim.search_clocks 7 in every sample; logic_bench 0 failures (the behavioural
       comparator's bench and the search around the model with 26 planted offsets) and
       logic_reset 0 unknowns (met)
   * - R6
     - The vertical NPN into the deep n-well is missing from the MOS models
     - serious
     - The dc and startup benches add an npn_05v5 estimate scaled by n+ area to I(VDNW)
     - dc.dnw_leak_pct 0.073% of Ib worst, ff_hot (met)
   * - R7
     - The output pole R_L C_out cuts the bandwidth chain below 2 MHz
     - serious
     - At most 40 fF a side inside the macro; every pole budgeted at ss_cold
     - ac.bw_mhz 4.8 MHz worst (met)
   * - R8
     - A 20 nA reference cannot charge the DAC's gate line in time
     - serious
     - The units hang on an Ib/4 diode through a long-unit ratio
     - startup.dacb_dev_mv below 0.01 mV at the first decision; trim.code_error (met)
   * - R9
     - Clocked offset ramps would take CI past 30 minutes
     - serious
     - Offsets from slow ramps at fixed codes; the only clocked runs are the search, the
       triangle and the comparator's ramp
     - .ci/run alone on a clean clone of commit 368d7fe, empty HOME, 2026-12-24: 1231 s for
       the spec check and 1342 s for the whole of .ci/run (met). The run of commit aa4c19f took
       2050 s with three other simulation jobs sharing the 8 cores

Lesser findings of the first review:

- L1 (loop margin at the ends of the range) is shown by the loop bench at five points,
  least margin 62.5 degrees.
- L2 (headroom over D5 and D6 at ss_cold) is shown by dc.vsd_casc_search_mv and
  dc.vsd_casc_use_mv, 165 mV at the codes the search visits and 139 mV at the code in
  use, ss_cold.
- L3 (body bias during power-up) is shown by startup.vbs_peak_mv, 152 mV.
- L4 (search after an input overdrive) is shown by the row search_overdrive, code error 0.
- L5 (supply current) is shown by sine.idd_ua, 35.8 uA at tt.
- L6 (bench source impedance) is met by 100 MOhm // 0.2 pF on IB and IIN in every bench.
- L7 (spot noise stretch) is shown by noise.in_100k_pa, 4.7 pA/rtHz, missed (a stretch
  row).

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - A fixed half-LSB only shifts the threshold; the search still truncates
     - serious
     - The half unit moves with CMP_EN: to D5 during the search, to D6 in use
     - row offset_rounded, 1.01% worst (met)
   * - 2
     - The copies bypass the core's delay, and the pin current hides a slow core
     - serious
     - The ac bench reads the core at its output currents; the copies pass an RC delay
     - ac.bw_core_mhz, ac.core_copy_delay_ns (see R13)
   * - 3
     - The output was inverted against the pin table
     - serious
     - PMOS folds source +k Iin into D5 and N1
     - sine.peak_ratio positive; the planted fault uncrossed_output_gates is caught on the
       peak row

Review of the first whole macro and the changed architecture
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R10
     - The search turns output-side offset into core asymmetry: tt sample 4 of the
       first cut at -25.4 dBc with its output zero within 0.001% of Ib
     - serious
     - An offset budget by device group (doc/offset-budget.md); long DC-only devices for
       the copies' DC and the input bias; three attempts on the input's scalers, diodes
       and folds (design notes 31 to 34)
     - runs/budget_tt.txt of that day (schematic): e_out 2.69% of Ib at 1 sigma, against 0.33% in the budget of the Abesin architecture
       (not met; since rewritten for the two-phase search, which answers it: e_o 0.19% of Ib at 1 sigma, the copies' offset 55 nA for the copy DAC's 310, make budget 2026-12-25); trim.core_null_code and trim.eout_pct in every sample; the thd row,
       -27.8 dBc worst (pending); runs/mismatch_tt.csv, 30 samples at tt from -37.3 to -27.9 dBc, 8 of them above -30 dBc (e_out 2.36% at 1 sigma)
   * - R11
     - Nominal harmonics at -36 dBc leave no room for mismatch
     - serious
     - Cascoded diodes and branches (static H2 -46 to -51 dBc, design note 32,
       schematic), delay-matched copies
       (H3 and H5 below -44 dBc at tt)
     - sine.h2_dbc to h7_dbc one by one: H2 -38.3, H3 -44.1, H4 -49.9, H5 -51.0, H6 -55.5, H7 -56.3 dBc at tt; core bench, the extracted core alone
       on ideal currents (signoff sim signoff/abesin.toml core --corner tt, 2026-12-24):
       static THD -54.5 dBc, H2 -81.3 dBc at 200 kHz. Every harmonic at -42 dBc and H2 at
       -48 dBc: not met (H2 -38.3 dBc at tt)
   * - R12
     - The input node's pole moves with the input current
     - serious
     - Ib_in raised to 1.75 uA; an active input (a follower driving the scalers' gates)
       was tried and set aside (design note 33)
     - ac.input_pole_mhz 2.9 at tt, 3.9 at ss_cold and 2.2 at ff_hot MHz at Iin = -Ib/2, against 20 MHz at ss_cold in the
       architecture (not met)
   * - R13
     - The core lags the copies by 55 ns of the fundamental
     - serious
     - 100 kOhm and 165 fF in the copies' path
     - row core_copy_delay: -6.5 (ss_cold) to 5.6 (ff_hot) ns (at most 10 either way, met); sine.h3_dbc
   * - R14
     - The drawn leaf needs its bias lines as ports, and dummies tied to VSS inside an
       isolated well would forward-bias
     - serious
     - The ports of the architecture; every dummy tied to its own well
     - signoff/abesin_core.toml: DRC clean, LVS match (PASS); the dc bench's NPN estimate
       counts 46.4 um2 of n+ a well, the drawn n+ with dummies

Lesser findings of this round:

- L8 (the architecture's text on the half unit) is mended in the architecture.
- L9 (the start-up bench hid the start-up) is shown by two more cases of the startup bench
  and their rows. The 1 us ramp is met since the tail got its own slow line and the
  wells' stand-ins took the drawn areas (235 mV worst at the three corners, 277 mV at
  slow and cold with 1.98 V; design notes 36 and 41), and IB arriving 5 us late is
  missed at 631 mV at ss_cold (pending, design note 36; signoff sim startup, 2026-12-24).
- L10 (simulator output committed) is shown by .gitignore and the removed file.
- L11 (the table's place) is this document.
- L12 (the scale code picked by supply alone) is shown by signoff/scale_code.spice, which
  picks by temperature and supply together and refuses a corner with no stored code
  (runs/crossings.txt, the first case).

The crossings of the specification's ranges (runs/crossings.txt, make crossings) found the
output pair at 3.5 UT at fast and hot with high resistors. VS0's resistor went from 41 to
36 kOhm (design note 40). The rerun (runs/crossings.txt, 2026-12-24) then found the
wells 301 mV over VS0 during the 1 us ramp at slow and cold with 1.98 V; the wells'
stand-ins had the planned areas, larger than the drawn ones, and took the drawn areas
(277 mV, design note 41). That file is the run after this fix. Its only misses are the
stretch THD at fast and hot (-33.7 and -34.9 dBc; a stretch target, which the ff_hot
corner misses as well) and IB arriving late (381 to 637 mV, pending); the least margins are body bias over the input range at
fast and hot with high resistors (292 mV of 300) and the output pair's headroom there
(5.1 UT of 4).

Review of the copy trim and the two-phase search
------------------------------------------------

The figures of this section come from the sign-off run of commit ebb402f (signoff run
signoff/abesin.toml in .ci/run on a clean clone, 2026-12-25), recorded in
runs/signoff_table.md, with the drawn core extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R15
     - The input DAC's half unit followed CMP_EN, so the copy DAC nulled the output with
       the core still half a code off, and the output moved by about 40 nA when the
       search ended
     - serious
     - The input DAC's half unit moves with COPY_PARK, the copy DAC's own with CMP_EN
     - trim.os_after_pct -0.61 to 0.40% of Ib over 8 samples a corner (rows offset_trimmed and
       offset_rounded, met); row copy_search_exact, no mismatch: the copy code on its
       exhaustive best at every corner, with os_after -0.11, -0.11 and -0.09% (tt, ss_cold, ff_hot); the planted fault
       half_unit_on_cmp_en is caught by copy_search_exact (one code off at every corner)
   * - R16
     - The input DAC's step at the 31-32 carry spread by 0.33 codes at 1 sigma, and the
       THD arithmetic left out the other harmonics
     - serious
     - Units of 0.8/20 in both DACs; RG6 on the I6 scalers' gate line for the nominal H2
       (design notes 66 to 71)
     - row code_steps: largest step 1.23 codes over 8 samples a corner; row
       core_shift -0.52 to 0.43% of x; the thd row -31.7 dBc worst over 4 samples a corner (ff_hot sample 4) (met);
       runs/mismatch_ff_hot.csv, 30 samples at ff_hot: -37.2 to -31.4 dBc, none above -30 (make mismatch-corners, 2026-12-25); runs/mismatch_tt.csv, 30 samples at tt: -42.0 to -32.1 dBc, none above -30, the largest step 1.36 codes (make mismatch, 2026-12-25)
   * - R17
     - The supply row counted 30 uA against 35.8 uA measured
     - serious
     - The copy DAC's return from the input DAC's PMOS diode, fed by 16 units (design
       note 65); the netting into the I5/I6 sources was not done, because they sit in
       the drawn leaf
     - row idd: 35.54 uA at tt; the supply by block in design note 74
   * - R18
     - The benches stopped before the longer search ended
     - serious
     - Clock pulses until done (16), the triangle from 16 us; the trim bench sweeps both
       DACs' codes inside one transient
     - the sine bench prints done, TRIM and COPY_TRIM at the triangle's start (1.8 V, 32
       and 14 at tt); row search_clocks 12 in every sample; CI time 1628 s for make check in .ci/run on a clean clone of ebb402f with an empty HOME (1990 s for commit 1231757 before design note 75)
   * - R19
     - A 4-bit copy DAC had no room at ss_cold with SCALE 15
     - serious
     - A 5-bit copy DAC of the input DAC's own unit, +-310 nA
     - row copy_code_range: copy codes 10 to 19 over 8 samples a corner;
       runs/copy_range_ss_cold.csv, 30 samples at ss_cold with SCALE 15: copy codes 9 to 20, os_after -0.67 to 0.24%, code_error at most 1 (make mismatch-corners, 2026-12-25)

Lesser findings of this round:

- L14 (the output-side offset row) is shown by trim.eo_pct, the output with the copies
  parked where the core's own output is zero: 0.12, 0.15 and 0.10% of Ib at 1 sigma over 8 samples at tt, ss_cold and ff_hot, at most 0.23% in any sample, against the 0.6% at 3 sigma of the row.
- L15 (stale figures in the plan) is mended in the architecture.
- L16 (what "before" holds) is answered in the trim bench: os_before_pct is taken with
  both DACs at their first trial codes (100000b and 10000b), the copies in use and both
  half units on their use sides.
- L17 (the offset sum at k = 0.80) is answered by the stored codes, 6 to 10 (k 0.95 to
  1.05), at which the rows are judged; the worst offset after the search over the 24
  samples is -0.61% (ff_hot sample 5); over the 30 samples of make mismatch at tt it is -0.70%, so the 30-sample misses of the one-phase search are gone.

Review of the start-up clamps and the decision noise
----------------------------------------------------

The figures of this section come from single bench runs at each corner (signoff sim
signoff/abesin.toml BENCH --corner CORNER --samples 0, 2026-12-25) and from make
decision-noise (runs/decision_noise_tt.txt), unless the row names another run. All are
on transistors, with the drawn core extracted (capacitance) and every other leaf from its
xschem schematic. The
sign-off run of commit c22b9a2 (.ci/run on a clean clone with an empty HOME, 2026-12-25,
make check 1623 s, SIGNOFF PASS) gives the same start-up
and clamp figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R20
     - Each decision of the search sees the output noise over the comparator's input
       bandwidth, which no transient bench shows, so the core shift and the residual
       offset on silicon are wider than the noiseless benches give
     - serious (estimate)
     - The noise bench integrates the output noise at zero input from 10 kHz to 10 MHz
       (decision_noise_na), and make decision-noise puts it on every decision of a
       fixed-seed two-phase search with the trim bench's output steps. The datasheet
       gives the result as an estimate. The nominal H2 budget of -48 dBc, which pays for
       the core shift, is not met (signoff/pending, budget_harmonics)
     - noise.decision_noise_na 9.91 nA at tt, 0.26 of phase 1's 38.7 nA code: the core
       shift widens by 0.26% of x at 1 sigma, and its 99.87th percentile grows from 0.50 to
       1.12%. Phase 2 sees half of its 19.5 nA code: the residual at the output grows from
       9.7 to 34.1 nA at the 99.87th percentile (1.7% of Ib), which the input offset budget
       does not hold (signoff/pending, budget_decision_noise)
   * - L13
     - A native clamp from the wells to VS0 with its gate at VSS is only weakly off at
       85 C, and its current flows from the well to VS0, which neither I(VDNW) nor the
       NPN estimate sees
     - lesser
     - abesin_clamp: two natives in series a path with the gate on CG, which a
       capacitor and a keeper hold at VDD until MPD, a copy of the tail on NT, pulls it
       down; S is clamped to VS0 as well (design note 76)
     - dc.clamp_na, the project's row clamp_leak (at most 1 nA): 0.44 nA at ff_hot,
       2 pA at tt and 0.3 pA at ss_cold; the end codes with the full input, which no trimmed part
       sees, 323 nA at ff_hot (clamp_endcode_na, printed apart); loop.pm_min_deg 61.5 at
       ff_hot, as before. Row body_bias_startup_late met: 152, 146 and 184 mV at ss_cold,
       tt and ff_hot against 631.7 before; the 1 us ramp 152, 146 and 134 mV; settling
       after the late IB 10.6, 8.3 and 6.5 us

Review of the quadrature pair and the model on the two-phase search
-------------------------------------------------------------------

The pair's figures come from make quad-records (runs/quad_corners.csv,
runs/quad_samples_tt.csv and runs/quad_samples_ff_hot.csv, 2026-12-25), on transistors
with both drawn cores extracted. The model's come from make model-records
(runs/model_bench_*.txt, 2026-12-25), the model against the extracted core, and D1's
from the sign-off run of commit 233b695, on transistors with the drawn core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - Q1
     - Each channel's gain follows its own core's output pair against its branch
       sources, and the shared lines remove only the reference's share, so the two
       amplitudes differ with mismatch
     - serious
     - Not fixed: a gain trim in each channel or larger tail and branch-source units
       (design notes 59 and 77); signoff/pending, quad_match
     - amplitude match -7.3 to +16.7% at tt and -14.7 to +16.9% at ff_hot over 8 samples,
       against 2%; without mismatch under 0.001%
   * - Q2
     - Both searches un-park on the same falling edge, and each channel's parked cascode
       line shares its charge with the shared PC line, which could disturb the other
       channel's next decision
     - lesser
     - None needed at a 1 MHz CLK; a faster CLK or searches on different edges would
       need it looked at again (design note 78)
     - quad bench's pc_peak_mv, pc_100ns_mv and pc_decision_mv: PC peaks 138 to 167 mV
       high, 2.3 to 3.1 mV after 100 ns, within 1 uV at the first copy decision, at every
       corner and in every sample
   * - Q3
     - Both searches switch their DACs and decide on the same clock edges on shared PB,
       PC and NT lines, so one channel's codes could be pulled off their best by the
       other's
     - lesser
     - Not shown wrong: without mismatch both channels end on the single macro's codes
       at every corner; no bench yet checks each channel's codes against its own
       exhaustive best (signoff/pending, quad_benches)
     - runs/quad_corners.csv: TRIM 32, COPY_TRIM 14 on both channels at tt; THD with
       mismatch -31.96 dBc worst (ff_hot, channel I, sample 1), every sample under -30
   * - M1
     - The model met its THD row by chance: 2.94 dB at tt, because it had no
       capacitance at D5 and D6, no growing core lag and no cubic term of the core's
       law, and its copies had no offset
     - serious
     - Five terms, each an equation with its parameter from a block run, and the copies'
       offset from the trim block parked against in use (design notes 79 to 81); the
       trim's capacitance at D5 and D6 read with each TRIM bit (note 92)
     - model.thd_delta_db 0.54 dB at tt (4.20 at ss_cold, 0.24 at ff_hot, not judged
       there); copy_offset_na 1.0, 0.6 and -2.0 nA; the search on the model ends on the
       transistors' codes at every corner (31, 16)
   * - D1
     - I5 and I6 came from separate scalers, whose gain mismatch (sigma 3.4%) the search
       cannot null: a part at -28.2 dBc
     - serious
     - Both drives from scaler A, doubled, through a fold-back (notes 89, 90)
     - drive_h2 -45.1 dBc worst
