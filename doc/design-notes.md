# Abesin design notes

Each design failure met while building the macro, with its cause and its fix. Figures
are from `signoff sim signoff/abesin.toml BENCH --corner tt` runs on the schematic,
unless a note says otherwise.

## Circuit

1. **The PMOS mirrors had no headroom.** pfet_01v8 at W/L = 4/4 needed VSG = 1.26 V
   for 2 uA (a .dc run), so the reference sat at 0.54 V and every cascoded source
   left its saturation. Cause: the kit's standard pfet has a high threshold at long L.
   Fix: every analog PMOS is pfet_01v8_lvt (VSG = 0.75 V at the same size and current).
2. **The operating point put the wells 0.65 V forward, or hung.** With the kit's
   parasitic diode models (pw2dn, ps2dn, and pw2nd tried too) on a well, ngspice
   reported a singular matrix at the well node and settled on a false point (the
   replica's well at 1.12 V for 0.16 V expected), or ran on without end. Cause: these
   models carry a series resistance of about 1e-9 Ohm (rs = 981e-12 scaled by area),
   which makes the matrix singular on a node fed by a current. Fix: each junction
   (p-well to deep n-well, deep n-well to substrate) is drawn as the drain junction of
   a kit nfet held off, with ad chosen to give the pw2dn model's capacitance (132 fF
   against 131 fF for a 416 um2 well at 1.3 V, an .ac run).
3. **The tail ran 8% above two PMOS units; Idc ran 12% low.** Cause: narrow-width
   effect: a W = 4 u device is not two W = 2 u ones, nor is W = 1 u half of one. Fix:
   every branch that must match another is made of unit instances (the tail of two
   NMOS units, Idc of two units in series).
4. **The core's I5 + I6 did not track the tail.** The DAC's common mode was netted into
   the PMOS sources by a W ratio, but the long DAC units ran 33 nA, not 20 nA, so the
   return was wrong by 0.6 uA a side. Fix: the common mode is returned by 64 units of
   the DAC's own kind folded into D5 and D6; the DAC bias diode widened to W = 3.3 u
   sets the unit to 20 nA. A 2.5% residue between the PMOS Ib and the NMOS tail
   (different VDS) is removed by a cascode on the reference's NMOS (XNPC).
5. **The sine came out squashed (THD -24 dBc, peak 0.23).** Cause: the copies' gain ran
   5 to 13% away from the core's, because the scaled branches that feed D5, D6 and the
   fold diodes sat at 1.15 to 1.2 V while those feeding N1, N2 sat at 0.6 V, and a
   0.6 V change of VDS moves an L = 2 u branch by 7%. Fix: the branches into D5, D6 and
   the fold diodes are cascoded from a line (NCAS) that is a diode stack of an
   input-diode replica under a cascode replica, and the fold outputs are cascoded on
   PC, so that every branch of a core/copy pair sees the same VDS.
6. **The translinear exponent was 1.9, not 2.** With the six core devices at
   W/L = 20/0.5, (I1 - I2)/(I1 + I2) ran 5% below 2x/(1 + x^2) near x = 0. Cause: drain
   induced barrier lowering at L = 0.5 u, with M5/M6 at VDS = 0.7 V and M1/M2 at 0.17 V.
   Fix: L = 1 u (W = 16 u): 2.5% low at x = 0, 1% at the ends.
7. **The core lagged the copies (THD about -29 dBc with a clean static curve).** The
   copies skip the core's loops, so a core delay adds a square-wave error. With the
   core devices at 40/1 and 0.5 pF on D5/D6, the core path (V(B1) - V(B2)) had 3.6 MHz
   while the pin current showed 12 MHz. Fix: smaller core devices (16/1) and 50 fF of
   compensation: 6.7 MHz on the core path, THD -32.6 dBc at the stored code. The
   static curve of the same circuit gives -34 dBc; the rest is the remaining delay.
   The ac bench now prints the core path beside the whole path and takes the lower.
8. **M1/M2 had 3.7 UT of drain-source voltage.** Cause: the regulation amplifier XMA
   (W/L = 4/1) held N1 at 0.555 V with S at 0.458 V. Fix: XMA at 2/2 (N1 about 0.61 V)
   and VS0 from two lvt diodes (S about 0.44 V).

9. **The regulated cascodes rang (24 deg of phase margin).** Cause: R1/R2 (about
   15 fF) was the dominant node, but the N pole (1/gm of the cascode against about
   70 fF) sat near crossover: 39% overshoot on a 20 nA step into N1 at tt. Fix: a
   100 fF MIM on R1 and on R2: 61.6 to 68.8 deg over the corners (loop bench).
10. **The macro did not start.** With the reference's cascode XNPC gated from VG, and VG
   fed from PB through the replica's source, the bias had a stable state with no
   current: at tt it drew 4.4 uA at the end of the 10 us ramp and started on leakage
   after 300 to 400 us (3 ms at ss_cold). Fix: XNPC is an lvt device gated from the IB
   line, which is there from power-up: settle_us 0 and vbs_peak 131 to 146 mV over the
   corners (startup bench). The sine, trim and ac benches had not shown it: their
   operating point starts from the full supply.

## Benches and tools

11. **Every .dc point went through gmin stepping.** In the whole macro each point of a
   .dc sweep of Iin needed ngspice's gmin stepping (82 of 82 points in the dc bench),
   about 2.3 s a point: the trim bench's sweeps took 3 minutes each. Fix in the trim
   bench: the offsets come from slow transient ramps of Iin (8 us for +-8% of Ib, far
   slower than the 0.1 us path delay) and the 64 codes from one transient stepping the
   code every 0.5 us: 56 s a sample in place of 8 minutes. Not found: the node whose
   Newton iteration fails; itl2 = 500 and rshunt = 1e12 did not remove it.
12. **A deck parameter called ln broke the .lib.** ngspice reads `ln` as its function.
13. **A PWL with r = and parameter times was refused** ("unknown parameter (r)"): the
    triangle is written out point by point.
14. **d_cosim traps** (from the search logic's block bench): an adc bridge with two
    thresholds gives X between them, which Icarus takes as two clock edges (one
    threshold at vdd/2); a reset held low from t = 0 never acts (ivlng starts every
    input at 0), so reset falls at 20 ns; sim_args is lowered in case, and a missing
    .vvp only prints an error while ngspice exits 0 (the trim bench links the file and
    checks its figures); one Icarus instance and one transient per ngspice process.
15. **The logic bench counted 15,454 false failures.** Cause: in Icarus 13,
    `$isunknown` on a concatenation returned 1 with every bit known. Fix: one 8-bit
    vector tested with a reduction XOR.

## Comparator (block bench benches/blocks/cmp_block.sp)

16. **Kickback of -0.5 to +1.2 V into the 500 kOhm inputs**, with gates connected to
    INP/INN the whole time enabled. Fix: the input gates conduct only while CLK is low;
    they open on the rising edge before the tail turns on, and close after reset starts.
17. **A 160 mV kick when the gates closed.** Cause: the tail node crept back slowly
    after reset. Fix: a reset pfet on the tail node (XR5).
18. **The flip point moved 3.1 mV with the last decision.** Cause: a NAND SR latch on
    the latch nodes loads them unequally by its stored state. Fix: loads independent of
    the state, then a NOR latch.
19. **CMP glitched on near-ties.** Cause: both latch nodes dip to about the nfet
    threshold before one recovers. Fix: set only when one node is low and the other
    already high, reset likewise.
20. **Idle current 0.27 uA at ff, 85 C.** Cause: off pfets at L = 0.15 u leak about
    57 nA per um there. Fix: every pfet at L >= 0.25 u (0.4 nA idle).
21. **Decisions dithered by +-0.5 mV at reltol 1e-3 and 1e-4** in the block bench (a
    simulation error): that bench runs at reltol = 1e-5.
22. **No loop of the macro crosses a block port**, so a series probe (Tian or
    Middlebrook) cannot be put in without editing a product file. The loop bench uses
    Bode's return ratio instead: a bench-side source cancels the loop's transconductor
    (M5's back gate, XMA's gate, XPREF) at ac and injects in its place; on a test loop it
    agreed with Tian's method within 0.7 deg.
23. **The settle measurement refuses a signal already in its band.** The startup bench
    measures from t = 0 and subtracts the 10 us ramp, giving 0 when the output is
    settled at the end of the ramp.

## Schematics

24. **The xschem netlists moved the figures in the fourth digit** (cmp offset -0.21216
    against -0.21224 %, supply current 34.60531 against 34.60657 uA). Cause: the kit's
    MOS symbols write nrd = nrs = 0.29/W, twice the model's default of 0.14/W, and the
    model's sheet resistance there is 89.1 nf/W + 443.5 Ohm (W in um). Fix: every MOS
    instance sets nrd and nrs to 0.14/W; the cmp and sine benches then print the
    figures of the hand-written cells exactly. The junction areas that the symbols
    compute are those of the hand-written cells (nf = 1).

## Layout (layout/abesin_core.tcl)

25. **RR simulates 2.7% high once drawn.** Each of its ten segments carries the
    model's head resistance and its own 0.25 um of extra length, so the drawn RR is
    329 kOhm where the schematic's one device is 320 kOhm (.op on the kit's models at
    tt). Magic names the device res_high_po_0p35, which those models define as the
    generic res_high_po at w = 0.35, so the names agree. Kept: fewer, longer segments
    would not fit beside the deep n-well; the core bench's body bias reads 209 mV on
    the extracted core against 203 mV on the schematic.
26. **The gates of the first extraction floated.** Cause: the kit's generator centres a
    transistor on its origin only when it has both gate contacts; with one contact the
    device moves by half the contact's reach (0.155 um for an nfet), and the gate lines
    missed the contact. Fix: the script measures the diffusion and the gate contact in
    each new generator cell and places the device by its diffusion.
27. **The first resistor segments came out short** (27 um for 27.6 um). Cause: Tcl's
    integer division of the total length by the segment count. Fix: the length is
    computed in floating point; LVS had caught it.
28. **The core lagged more once extracted.** The core bench's delay at 200 kHz went
    from 9.6 ns (schematic without wire loads) to 14.4 ns on the first drawing. Cause:
    D5 and D6, the bulk loops' dominant nodes, carried 35 fF of wiring each where 5 fF
    had been estimated: channel tracks 124 um long, D5 beside S and D6. Fix: each track
    spans only its own vias, the pitch is 1.2 um, and quiet lines (VSS, VDD, VS0) sit
    between the pairs: 26 fF and 12.6 ns. The rest comes from the length of the
    B1 B2 B2 B1 row. A MIM smaller by about 20 fF would restore the schematic's pole,
    but the loop bench cannot yet show its margin on the extracted core. The whole
    macro's THD at tt is -31.6 dBc on the extracted core (-32.2 dBc before).

29. **benches/budget.py stopped on the xschem netlists** ("no w or l on abesin_cmp
    XEN1N"). Cause: the kit's symbols write W and L in capitals, and the script matched
    lower-case keys only. Fix: it reads parameter names in any case.
30. **Two cells carried junction areas that the symbols do not compute.** The well
    stand-ins of abesin_wells are junctions, not transistors, so their schematic sets
    ad, as, pd and ps on each instance. XNCA in abesin_trim (W = 1.2 u) had pd = ps =
    3.98 u where 2 (W + 0.29 u) gives 2.98 u. The schematic keeps 3.98 u, so every
    figure stays that of the hand-written cell.

## THD with mismatch and the nominal harmonics

The search nulls the output by moving the core's input only, so every DC error of the
copies' path (the input bias against its reference, the input and reference diodes, the
scalers, the folds, the copies' DC sources) reaches the core as a shift of half its size
in x, and the core's sine turns asymmetric (H2). Errors before the core or inside it are
nulled with the output and cost nothing. benches/budget.py splits this error, e_out,
by device from the kit's threshold mismatch (doc/offset-budget.md).

31. **First cut: e_out 3.7% of Ib at 1 sigma** (budget.py at tt, schematic), against 1%
    at 3 sigma in the plan. Largest terms: the PMOS folds (lvt, A_VT 10.9 mV um, 46 nA),
    the input bias XPI/XPF (37 nA), the input and reference diodes (30 nA), the copies'
    DC and Idc sinks (24 and 7 nA). THD with mismatch -24.6 dBc worst (ss_cold sample 4).
32. **Attempt 1: long devices on the DC paths.** The copies' DC and Idc merged into one
    lvt PMOS of 4/20 a side (1 uA), the input bias from 3.5/20 PMOS on a line of their
    own, scalers and diodes at L = 4 u, folds at 2/4, every diode and branch cascoded on
    one line so that each sees the same VDS (static H2 -46 to -51 dBc), a 30 ns RC delay
    in the copies' path. e_out 2.15% at 1 sigma (43 nA). The longer devices doubled the
    input node's capacitance; its pole moves with the input current (110 ns of delay at
    Iin = -0.9 uA against 41 ns at +0.9 uA, an ac run with ammeters on the branches), and
    the nominal H2 rose to -35.5 dBc. tt samples: -32.8 to -29.4 dBc.
33. **Attempt 2: a faster input.** Ib_in 1.25 to 1.75 uA (H2 -37.3 to -41.3 dBc in a
    run of the first cut), and an active input: the scalers' gate line driven by a
    follower from IIN, so that the bench's 0.2 pF and the gates no longer share one
    node. A PMOS follower left IIN at 20 to 60 mV at ss_cold (its VSG 0.57 V against
    the diode's 0.62 V), and THD fell to -17 dBc there. A native follower (nfet_03v3_nvt)
    kept IIN at the diode's level but peaked by 4 to 5 dB at 12 to 20 MHz with the
    scalers' 0.9 pF on its source, and the supply current reached 40.1 uA: set aside.
    Folds back to 4/2 for speed, scalers at L = 2 u, the copies' RC cut to 16 ns:
    nominal THD -38.7 / -41.0 / -35.7 dBc (tt / ss_cold / ff_hot) with every odd
    harmonic at -48 dBc or below at tt, but e_out 3.5% at 1 sigma (70 nA) and samples
    down to -25.9 dBc at tt and -24.5 dBc at ss_cold.
34. **Attempt 3: folds at 2/4 with the scalers at L = 2 u.** Nominal -36.7 dBc at tt
    (H2 -37.4), samples -35.9 to -28.6 dBc at tt, e_out 2.7% at 1 sigma (54 nA). The
    thd row stays in signoff/pending. With VS0 and PC of the next note and the final
    scale-code sweeps, the 30 samples of make mismatch at tt run from -38.0 to
    -28.2 dBc, four of them above -30 dBc, with e_out of 2.28% at 1 sigma (2.69% from
    the budget). After the tail's own line (note 36) and RV of 36 kOhm (note 40), the
    rerun (runs/mismatch_tt.csv, 2026-12-24) gives -37.3 to -27.85 dBc, eight above
    -30 dBc, with e_out of 2.36%. Its limit needs e_out near 1% at 1 sigma, about half
    of what fast class-A mirrors give at 1.75 uA of DC in this supply budget: the folds
    alone (A_VT of the lvt PMOS) are about 30 nA.
35. **The PMOS cascodes over D5 and D6 had 8 mV at ss_cold.** With VS0 from two lvt
    diodes at 0.49 V, D5 sat near 1.3 V at 1.62 V and -20 C, and the unit and its
    cascode shared 0.27 V (dc bench, 9 mV for the cascode at the code in use over the
    input range). Fix: VS0 from a 41 kOhm res_high_po (0.38 V; the current into VS0 is
    the constant 4 Ib, so the node needs no low impedance) and PC from a diode of half
    the unit's W/L: 96 mV at the code in use and 120 mV at the codes the search visits,
    ss_cold. Wider bulk followers would have given 45 mV more, but they sit in the drawn
    leaf.
66. **The I5 path lagged the I6 path by 10 to 51 ns.** The ac bench now reads the branch
    currents where they enter the core, with ammeters on D5 and D6 in its own copy of the
    top, and takes each delay as -phase/(2 pi f) at 200 kHz, where it is flat within
    0.1 ns from 20 kHz up. On the circuit of aa54ede:

    | corner | I5 at -Ib/2, 0, +Ib/2 (ns) | I6 (ns) | input_delay_spread_ns | i5_i6_delay_ns |
    |---|---|---|---|---|
    | tt | 100.0, 44.5, 31.4 | 59.3, 23.5, 20.9 | 68.6 | 40.7 |
    | ss_cold | 71.4, 35.9, 28.4 | 45.3, 19.3, 14.9 | 43.0 | 26.1 |
    | ff_hot | 131.8, 53.7, 38.3 | 80.5, 29.3, 24.0 | 93.5 | 51.2 |

    The budget is 10 and 3 ns at every corner. The input node's pole moves I6 by 38 ns
    at tt, and the PMOS fold adds 21 ns to I5 at zero input, 41 ns at -Ib/2.
67. **The nominal H2 at 200 kHz was mostly dynamic, and the skew can cancel it.** We split H2
    into the part in phase with a static curve and the part in quadrature, which a
    delay that moves with x gives. On aa54ede the quadrature part is -39.3, -39.8 and
    -36.6 dBc (tt, ss_cold, ff_hot) and the part in phase -45.0, -42.6 and -46.8 dBc. At
    20 kHz H2 lies within 8 degrees of the static phase. Bench-side trials with ideal
    unity buffers (no current drawn) showed where the quadrature part comes from: the
    scalers' gates taken off IIN gave -40.5 dBc at tt, the fold's mirror gates off its
    diode -41.5 dBc, both -44.2 dBc, because the bench's 0.2 pF, the diodes' own gates
    and half the skew remain. A fixed delay added to I6 alone gave -46.3 dBc at once. The
    skew leaves a common-mode step at the core's input as the slope turns, which the
    copies do not subtract, and a skew of the opposite sign cancels the H2 of the moving
    pole as well.
68. **Attempt 1, kept: RG6 on the I6 scalers' gate line.** A 190 kOhm res_high_po
    (0.35/185) from IIN to the gates of XBRB (D6) and XBRC (the copies' N2C) delays I6
    and I6' by about 42 ns at zero input with the gates' own capacitance. Both scalers
    take it, so the core-to-copy delay stays where it was. The sine and ac benches, no
    mismatch:

    | corner | H2 (dBc) | in phase / quadrature | H3 | THD | bw_mhz | core_copy_delay_ns |
    |---|---|---|---|---|---|---|
    | tt | -46.3 (-38.3) | -46.7 / -57.7 | -43.5 | -40.8 (-36.7) | 3.70 (5.84) | -0.2 |
    | ss_cold | -43.0 (-37.9) | -44.2 / -49.2 | -56.0 | -42.0 (-37.3) | 3.78 (7.23) | -6.2 |
    | ff_hot | -45.1 (-36.2) | -48.0 / -48.3 | -39.0 | -37.1 (-33.8) | 3.50 (4.83) | 5.7 |

    The figures in brackets are those of aa54ede. The quadrature part is at -48 dBc or
    below at every corner, so what is left is static: at 20 kHz H2 is -45.6, -43.0 and
    -48.1 dBc. idd_ua and the dc bench do not move, and pm_min_deg is 66.3, 69.9 and
    62.7 deg. Four mismatch samples at ff_hot give -36.3 to -28.5 dBc (aa54ede -33.6 to
    -27.4), but the added resistor changes every sample's draw. The cost is
    bandwidth, RG6's noise (4.79 against 4.69 pA/rtHz at 100 kHz at ss_cold, SNR 40.58
    dB at ff_hot) and a slightly lower input_pole_mhz (2.67 at tt). The delay budget is
    not met (spread 69.2, 43.0 and 94.3 ns, I5 against I6 33.3, 34.2 and 25.0 ns),
    because the skew is cancelled, not removed. The resistor's corner runs against the
    MOS delays (res high at ss_cold), so the length was chosen for the weaker of ss_cold
    and ff_hot. At the crossings (benches/crossings/abesin_crossings.toml, each at its
    corner's stored code) H2 is -43.3 dBc at ss_cold_rlow and -49.8 dBc at ff_hot_rhigh,
    against -38.1 and -36.2 dBc on aa54ede, with bw_mhz 4.52 and 3.03.
69. **Attempt 2, not kept: folds at 2/2 with RG6 at 100 kOhm.** The faster fold needs less
    delay on I6, and the quadrature part falls to -79.1 and -66.2 dBc at tt and ss_cold
    but only to -47.6 dBc at ff_hot. The part in phase moved to -45.2, -43.6 and
    -45.5 dBc, so H2 is -45.2, -43.6 and -43.4 dBc, worse than attempt 1 at tt and
    ff_hot. The folds' current mismatch doubles at half the area and 1.4 times the gm/I.
    The delay spread is 59.7, 38.0 and 83.1 ns and I5 against I6 22.5, 21.6 and 17.5 ns.
70. **Attempt 3, not kept: Ib_in 2.0 uA with RG6 at 155 kOhm.** XPI and XPF at 4/20 narrow
    the diode's range to 1 to 3 uA. idd_ua rose to 37.3 at tt. H2 is -46.2, -41.9 and
    -46.9 dBc, so ss_cold misses -42 dBc (in phase -42.6), and the quadrature part gains
    only 1 to 2 dB on attempt 1. The delay spread is 49.9, 29.0 and 65.1 ns and I5
    against I6 25.5, 25.3 and 18.1 ns.

71. **On the two-phase search the part in phase depends on a tie.** After main took the
    copy DAC and the two-phase search (e65a139), the same RG6 gives H2 of -41.5, -46.2
    and -38.4 dBc (tt, ss_cold, ff_hot), against -35.6, -39.0 and -36.3 dBc without it,
    and THD of -38.5, -42.5 and -34.8 dBc. The quadrature part is -50.2, -51.6 and -42.3
    dBc. At ff_hot the core's own null lies at code 31.995 (trim bench, core_null_code,
    with and without RG6), so the search leaves the core 0.5% off its zero on either
    side. It took 31 without RG6 (in phase -47.4 dBc) and 32 with it (in phase
    -40.7 dBc). The quadrature optimum at ff_hot also moved to a longer resistor: at
    0.35/280 the quadrature part is -53.7 dBc at ff_hot but -40.1 dBc at ss_cold, and
    at 0.35/230 it is -45.9 and -44.2 dBc. A fixed resistor cannot follow the MOS
    delays over these corners, so RG6 stays at 0.35/185.

## Start-up

36. **A 1 us supply ramp and a late IB forward-bias the wells** (L9 of the review's
    second round; startup bench). With a 1 us ramp and IB present the tail pulled S down
    before the output pair conducted, while the followers already held the wells at
    their working level: 281 mV at tt, 336 mV at ss_cold. With IB arriving 5 us after
    the supply the wells float while nothing biases them, and the deep n-well's ramp
    lifts them to 0.64 V over VS0, which RV holds at VSS (639 mV at ss_cold, 533 mV at
    tt); a second peak of B - S comes as IB arrives.
    - Attempt 1: NMOS clamps from the wells to VSS while IB is absent. No change of the
      peak, which came as IB arrived in that circuit.
    - Attempt 2: the tail and the followers' sinks on a line fed from the PMOS chain.
      Worse (451 mV for the 10 us ramp at ss_cold), because the wells then rise before
      their sinks conduct.
    - Attempt 3: the tail on its own line NT, which follows IB through 2 MOhm and 1 pF
      in abesin_bias (the drawn leaf got the port NT and its tail gates a line of their
      own). S now stays up until the output pair conducts. The 1 us ramp gives 254, 245
      and 255 mV at tt, ss_cold and ff_hot (met), and settling takes 7.5, 10.0 and
      5.5 us (limit 20). The late IB is not mended by it. A bench-side trial of clamps
      kicked on by a 100 fF capacitor from VDD (ss_cold, schematic core) brought the
      floating wells down to 448 mV and the second peak to 355 mV, both still over
      300 mV. The row body_bias_startup_late stays in signoff/pending.
37. **Trapezoidal integration rang on the pin ammeters after a 1 us ramp.** The node
    voltages were the same at 30 us and 149 us to 10 uV, yet the output current
    alternated between 11 and 36 nA from step to step, and the settling measure refused
    the file. Fix: the startup deck runs with method=gear (23.6 nA, steady).

## Benches on the extracted core

38. **The loop bench stopped on the extracted core** ("no such device m.xdut.xcore.xm5").
    Cause: extraction renames the devices, splits each core device in two halves and may
    name drain and source the other way round. Fix: the loop, ac and trim benches are
    command benches that find the devices in the netlist by their nets
    (benches/core_devices.py) and write their names into the deck.
39. **A crossing took another corner's scale code.** The stored code was picked by supply
    alone, so fast and hot at 1.62 V ran with ss_cold's code (-26.6 dBc against -31.5 dBc
    with ff_hot's own, from the review's run). Fix: the code is picked by temperature and
    supply together, and a case with no stored code stops the deck with an error; the
    crossings give theirs by hand (make crossings).

## Crossings

40. **The output pair had 3.5 UT at fast and hot with high resistors** (make crossings,
    ff_hot_rhigh, 1.98 V, 85 C). Cause: VS0 is a resistor's drop, so the core rose by
    the resistor corner while N1 and N2 stay where the output stage holds them. Fix: RV
    from 41 to 36 kOhm (L = 110 um), which moves the whole core down by about 45 mV.
    The dc bench gives 5.1 UT there, and the cascodes over D5 and D6 keep 112 mV at
    ss_cold (was 96).
41. **A 1 us ramp at slow and cold with 1.98 V lifted the wells 301 mV over VS0** (make
    crossings, ss_cold_hv; the limit is 300 mV). Cause: for the first 0.25 us nothing
    holds the wells. The followers' sinks hang on IB, whose node takes about 0.2 us to
    charge its mirrors' gates, so the wells ride the deep n-well's ramp of 2 V/us through
    the junction capacitance, and the peak comes at VDD = 0.47 V. The junctions' stand-in,
    abesin_wells, still had the planned areas (416 um2 a core well, 120 um2 for BR, 1600
    um2 of deep n-well) where the drawn core has 300, 59 and 1245 um2, and the extracted
    core adds the wells' linear capacitance to VDNW (40, 40 and 9 fF) on top of it.
    Fix: the stand-ins take the drawn areas and perimeters; the extraction's capacitance
    stays counted twice, on the safe side. The 1 us ramp now gives 277 mV at ss_cold_hv
    (make crossings) and 235, 227 and 235 mV at tt, ss_cold and ff_hot (signoff sim
    startup, 2026-12-24). A bench-side trial that kept the planned areas and took the
    extraction's three well capacitances out instead gave 285 mV at ss_cold_hv.

## The real-number model (model/abesin_model.sv, benches/model.py)

42. **The model's parameter reader in its first form did not work in Icarus 13.** Cause:
    Icarus mis-compares strings in a `case` statement and takes no unpacked array into a
    function. Fix: load() takes each name through a chain of `if`s and writes the arrays
    itself.
43. **The model's rest state left the input node where no source put it.** Cause:
    reset_state() solved the input node without the bench's 100 MOhm from IIN, so the
    model started from another point than the transistors. Fix: the rest state counts
    the source's resistor; only the start of a run changes (signoff sim model at tt gave
    a delta of 1.36 dB before and after, 2026-12-24).

## Output noise

The stretch row noise_spot asks for at most 2.5 pA/rtHz of output spot noise at 100 kHz.
The design gives 4.41, 4.69 and 4.13 pA/rtHz at tt, ss_cold and ff_hot (`signoff sim
signoff/abesin.toml noise --corner CORNER --samples 0`, extracted core, 2026-12-24), always
at zero input. The schematic core gives the same figure to 0.01 pA, so the trials below
were run with `--schematic` and `-j 1`, and each is compared with the schematic's 4.685
(ss_cold) and 4.134 (ff_hot) pA/rtHz.

44. **Where the noise comes from.** We ran the noise bench's own deck at ss_cold with its
    control block replaced by `op`, `noise v(nio) IIN lin 1 100k 100k 1` and `print all`.
    The trim block gives 51% of the noise power, the core 48% and the bias block 0.6%.
    - M5 and M6 give 1.82 pA each (15% each), of which 1.53 pA is flicker. M1 to M4 give
      0.94 pA each.
    - The input and reference diodes NIN and NRF give 1.42 pA each (flicker 1.10,
      thermal 0.90). The branches B and E, the only scaled branches that reach D5 and D6
      without a copy to cancel them, give 1.30 pA each.
    - Without any flicker the devices' thermal and shot noise alone is 2.93 pA at ss_cold
      (core 1.82, trim 2.27, bias 0.37) and 2.91 pA at ff_hot (core 1.89, trim 2.19).

    Zero input is the worst case because the sine's slope is largest there. At
    +-Ib/2 the same run gives 2.73 and 2.30 pA/rtHz.
45. **Attempt 1: core devices at four times the area.** M1 to M6 went from 16/1 to 32/2 and
    MR from 4/1 to 8/2, so W/L and the weak-inversion operating point stay the same. The
    well stand-ins in abesin_wells took estimated areas for the larger devices (each core
    well 640 um2 and 143 um around, BR 106 um2, the deep n-well 2180 um2). The noise fell
    to 4.09 pA/rtHz at ss_cold and 3.62 at ff_hot, with M5 and M6 at 1.26 pA each. Every
    locked row that we ran was met (sine at tt, ss_cold and ff_hot with THD -36.6, -37.3
    and -33.6 dBc, ac with bw 7.1, 10.4 and 5.6 MHz, dc at the three corners, loop and
    startup at ss_cold). Three things stop it:
    - The core's lag behind the copies moved by about +9 ns at every corner and reached
      12.6 ns at ff_hot, beyond the project's 10 ns row (ac bench).
    - The 1 us supply ramp lifted the wells 307 mV over VS0 at ss_cold, beyond the
      project's 300 mV row, because the larger wells couple more of the deep n-well's
      ramp (startup bench).
    - The least phase margin at ss_cold was 47 deg (loop bench), within the limit of
      45 deg but far below the 62 deg that the sign-off run gives at every corner.

    The drawn core would also have to be redrawn before LVS could pass. The change was
    reverted. The trim bench was not run for it.
46. **Attempt 2: the trim's mirrors at twice the length.** The diodes and the branches B
    and E cannot be lengthened alone, because a mirror whose devices differ in L does not
    keep its ratio. B and E at 12.8/4 under 8/2 diodes ran 1.77 uA against 1.21 uA in A
    and D at ss_cold, and 16/4 diodes under 6.4/2 branches cut every branch by 31%. So
    NIN, NRF and all six branches (every bit unit included) took twice their W and L.
    The noise fell to 4.22 pA/rtHz at ss_cold and 3.84 at ff_hot. The gate area on the
    input node grew four times, as in note 32. At ss_cold, tt and ff_hot the input pole
    fell from 3.90, 2.94 and 2.18 MHz to 1.39, 1.06 and 0.79 MHz, and bw fell to 3.17,
    2.67 and 2.23 MHz (still met). THD rose to -33.0, -32.1 and -29.7 dBc at ss_cold, tt
    and ff_hot, with H2 at -30.5 dBc at ff_hot, so the locked row thd_corners failed.
    The change was reverted. The dc and trim benches were not run for it.
47. **Attempt 3: an RC filter on a DC-only gate line.** The one DC-only line that carries
    a large noise term is RF, which takes NRF's 1.42 pA to the branches D, E and F. In the
    bench's deck at ss_cold we put an RC between NRF and the gates of D, E and F.
    - Filtering RF alone raised the noise to 4.70 pA/rtHz. The bias line PI feeds XPI and
      XPF alike, so its noise cancels at zero input, and a filter on one side only brings
      it back (1.02 pA from XNREF alone).
    - With PI filtered too, kit parts (2 MOhm of res_xhigh_po_0p35 and 1.5 pF of MIM on
      each line) gave 4.48 pA/rtHz. That figure is not real, because the body of the
      kit's poly resistors is a behavioural resistor that ngspice gives no thermal noise.
    - With ideal resistors, which carry their 4kTR, a 3 us time constant (1 MOhm, 3 pF)
      gave 4.85 pA/rtHz at ss_cold and 4.21 at ff_hot, worse than without a filter. The
      resistor's own noise falls only as 1/(R C^2) above the pole. 10 MOhm with 10 pF
      gave 4.46 and 3.97 pA/rtHz, but a 100 us time constant cannot meet the 20 us
      start-up limit.

    No filter went into the schematics, and no locked bench was run for one.
48. **The row is out of reach at this bias current.** The thermal and shot noise of the
    core's six weak-inversion devices is set by their currents, not by their size, and
    comes to 1.82 pA/rtHz at ss_cold and 1.89 at ff_hot. Below 2.5 pA/rtHz that leaves
    1.71 pA at ss_cold for everything else, while the trim's thermal noise alone is
    2.27 pA. That noise is set by the gm of the input diode, the reference diode and the
    branches, and a lower gm lowers the input pole, which notes 32 to 34 already hold at
    the limit of H2. Attempt 2 shows the cost. Even with no flicker at all the design
    would give 2.93 pA/rtHz at ss_cold. The best figures therefore stay those of the
    design as it is: 4.41, 4.69 and 4.13 pA/rtHz at tt, ss_cold and ff_hot.
49. **The noise bench leaves out the tail line's resistor.** RT (2 MOhm of
    res_xhigh_po_0p35 from IB to NT) has no thermal noise in ngspice, for the reason given
    in note 47. With an ideal 2 MOhm in its place in the bench's deck at ss_cold, the
    noise at zero input stays 4.686 pA/rtHz, because the tail noise is common mode there.
    At +Ib/2 and -Ib/2 it rises from 2.73 to 3.15 and from 2.29 to 2.78 pA/rtHz. Both are
    still below the zero-input figure, so in_100k_pa and snr_db do not change.

## The quadrature pair

The pair (spice/abesin_quad.spice) holds one abesin_bias and two channels, each with its own
core, wells, trim, output stage and comparator. The channels share IB and the mirror lines PB,
PC, PL and NT. Channel Q takes its own VS0, VG and BR feeds, Ib_in and DAC bias from
abesin_feed, which repeats the sizes of abesin_bias. SCALE and CLK are common, and each channel
has its own TRIM, CMP_EN and CMP. The bench benches/quad.sp runs both searches at Iin = 0, then
drives Q with the triangle of I a quarter period (1.25 us) later.

56. **Nominal figures at tt** (`signoff sim signoff/abesin.toml quad --corner tt --samples 0`):

    | figure | I | Q |
    |---|---|---|
    | THD, harmonics 2 to 7 | -36.73 dBc | -36.74 dBc |
    | H2 | -38.23 dBc | -38.25 dBc |
    | H3 | -44.09 dBc | -44.08 dBc |
    | peak over Ib | 0.2862 | 0.2863 |
    | searched code | 31 | 31 |

    The amplitude match is -0.0001% and the phase of Q behind I is 90.000 deg. With no mismatch
    the two channels are one netlist, so these two figures only show that the bench and its
    measurement are right. Channel I lies within 0.02 dB and 0.06% of the single macro's sine
    bench at tt (-36.744 dBc, peak 0.28639). The pair draws 66.7 uA, against 71.6 uA for two
    macros. The specification's 40 uA is for one macro, and the pair has no limit of its own.
57. **Two d_cosim instances of one .vvp do not run.** In a test deck, the second instance of
    build/rtl/abesin_search.vvp stopped with "This VVP simulation has already run and can not be
    reused". Fix: benches/abesin_search_pair.sv holds both searches in one Icarus design
    (build/rtl/abesin_search_pair.vvp from make rtl), on one CLK with each channel's own CMP,
    TRIM and CMP_EN. Both searches are done by 12.5 us.
58. **The feed in [library] would have failed every sign-off run.** The first cut listed
    abesin_feed among the library cells of signoff/abesin.toml. signoff holds each library cell
    to the library's bench (dc), which must instantiate it, and the dc bench has one channel, so
    the item abesin_feed/bench of the logic check could never pass. This was read from the
    check and not run, because signoff run is left to CI. Fix: abesin_feed stays out of
    [library], and benches/quad.sp includes its netlist. After the change the sine bench at tt
    printed the figures of the previous commit and wrote the same waveform file (-36.7443 dBc,
    peak 0.286387, 35.77744 uA; `signoff sim signoff/abesin.toml sine --corner tt --samples 0`
    here and on an export of the previous commit).
59. **The amplitude match is 5% at 1 sigma with mismatch.** Over 8 fixed-seed samples at tt
    (`signoff sim benches/quad_samples.toml quad core --corner tt --samples 8`, a configuration
    outside CI), amplitude_match_pct runs from -11.4% to +4.2% (sigma 5.3%), and 4 samples miss
    the 2% we would expect of a pair. The bench was left as it is. Cause: the pin current is the
    core's Ib (x + y) less the copies' Ib x, and the fundamental of the x term (0.38 Ib at
    x = 0.472) is 1.3 times that of the sine (0.29 Ib). A gain error g of a core's output pair
    (its tail against its own I5 and I6 sources) therefore reaches the fundamental about twice
    over. In the core bench of the same run, which feeds the extracted leaf exact copies, the
    gain at zero input runs from 1.944 to 2.092 against the ideal 2 (sigma 2.5%, row core_gain),
    and the fundamental follows it with a slope of 1.9 (r = 0.99) and a spread of 4.7% at
    1 sigma. Each channel thus carries about 4% on its own (3.95% over the 30 samples of make
    mismatch, runs/mismatch_tt.csv), and the pair's difference is about 1.4 times that. The
    shared lines remove only the reference's share. A 2% match needs a gain trim for each
    channel or larger tail and branch-source units. Neither was tried.
60. **The phase holds with mismatch, and what was not run.** The same samples give 89.84 to
    90.09 deg (sigma 0.08 deg), so the two channels' delays differ by 2.2 ns at most. Sample 4
    reaches -27.9 dBc on Q, the known miss of the thd row with mismatch (note 34). With no
    mismatch at ss_cold and ff_hot (`signoff sim signoff/abesin.toml quad --corner CORNER
    --samples 0`) the channels give -37.32 / -37.35 dBc and -33.79 / -33.79 dBc, peaks
    0.3077 and 0.2656, both searches at code 31, 67.1 and 66.9 uA, and 90.000 deg, each
    within 0.03 dB of the single macro's sine bench at that corner. Not run for the pair:
    start-up with both cores on the shared lines, the loop, dc, ac and noise benches, and
    the crossings.

## Rounded offset over many samples

The row offset_rounded holds the offset after the search to +-1.3% of Ib, which is half a
code (about 1.05% at tt) plus the comparator's share. Its 8 samples a corner meet it, but
`signoff sim signoff/abesin.toml trim --corner tt --samples 30` (2026-12-24, extracted core)
gives 2 of 30 outside: sample 25 at +1.324% at its best code and sample 16 at -1.322%, one
code from the best. Over the 30 the offset after the search has a mean of -0.18%, with 19
samples below zero.

50. **Sample 25: the step at the mid-scale carry was 1.7 codes.** We printed each sample's
    DAC steps as the change of the core's own I1 - I2 from code to code at Iin = 0 (core.txt
    of the trim bench's code run). Sample 25 steps by 134 nA from 31 to 32, where its
    neighbouring steps are 79 to 81 nA, so half its step is 1.7% of Ib at the input. Sample
    13 steps by 29 nA there. Over the 30 samples that carry's step, against the mean of its
    four neighbours, lies between -0.65 and +0.67 codes from nominal, 0.33 codes at 1 sigma.
    Cause: the carry from 31 to 32 swaps 63 units for 32 others, and a 0.5/12.5 unit
    mismatches by 3.7% (the kit's 3.356 mV um over the root of its area, times 1.455 for
    W = 0.5 um, is 1.97 mV, at a gm/Id of 18.8 per volt), which gives 0.29 codes. The
    search code has a sigma of only 2.1 codes (28 to 37), so nearly every part trims across
    that carry. The half unit is not at fault: the two stacked units give 0.504 of a unit
    (a bench-side .op at tt), and sample 16's own step from 30 to 31 is 84 nA, 4.5% over the mean.
51. **Attempt: units of 0.8/20.** Every DAC unit, the half unit's pair and the 64 return
    units at W/L = 0.8/20 um (2.56 times the area, 1.06 mV), NDB at W = 3.13 um for the
    same LSB (dac_step_pct 3.2937 against 3.2935 at tt, dc bench). W = 0.8 um was chosen
    over 1/20 because its current follows the NDB diode over the corners as closely as the
    old unit (within 3%), where a 1/20 unit moved +3.5% at ss and -5.4% at ff from a fixed
    0.5 uA (bench-side .op). The carry's step fell to -0.38 to +0.35 codes (0.18 at 1 sigma) and sample
    25 to +0.994%, but sample 16 moved to -1.378%, still one code from its best, so the 30
    samples gave 1 outside and a worst of 1.378% (`signoff sim signoff/abesin.toml trim
    --corner tt --samples 30`). Every locked row of trim (8 samples), dc, ac and sine held
    at tt, ss_cold and ff_hot: the input pole 2.94, 3.90 and 2.18 MHz, bw 5.80, 7.22 and
    4.79 MHz, core_copy_delay -0.14, -6.50 and +6.22 ns, vds_endcode_min_ut 8.85, 4.29 and
    6.34, vsd_casc_min_mv 294, 111 and 493, offset_rounded -1.007 to 0.531% (ss_cold) and
    -0.947 to 0.713% (ff_hot). Reverted, because the worst of the 30 grew and note 52 shows
    that the rest of the misses do not come from the DAC.
52. **Sample 16: the search rounds about a pin current of -5.8 nA.** We saved the output at
    each decision of sample 16's search. At its last trial (31 with the half unit on D5)
    I(OUTP) - I(OUTN) was +3.4 nA and V(OUTP) - V(OUTN) -0.34 mV, so the comparator and the
    loads decided a near tie. The half unit moved the output by 40.6 nA against a step of
    84.6 nA, so it rounds as designed. Cause: the bench's 100 MOhm source draws 5.8 nA from
    the 0.58 V input node, so the search nulls the output at a pin current of -5.8 nA
    (-0.29% of Ib), while os_after is read at the pin. The window of the rounding is then
    -1.34% to +0.76% at a 2.1% step, and the row's budget (half a code and the comparator)
    has no room for it. A bench-side trial with the source at +5.78 nA during the search, so
    that the pin current is zero, turns sample 16 to code 30 and +0.80%. Over the 30
    samples that trial (the search deck's IIN changed by hand, not kept) puts every search
    on its best code, moves the mean offset after the search from -0.18% to -0.04%, and
    leaves sample 25 alone outside, at +1.324%.
53. **Both causes removed together.** The same bench-side trial on the units of note 51
    gives -0.847% to +1.074% over the 30 samples at tt, every one inside the row, the worst
    being sample 18, one code from its best. The row thus needs the DAC of note 51 and a
    search that rounds about zero pin current. The second is a matter of how the row
    treats the source's 5.8 nA, which only a lower input node voltage would reduce. The
    DAC change was not kept alone, because alone it did not lower the worst of the 30.
54. **Not built: a segmented MSB.** A thermometer for the top three bits would make the
    worst carry swap 15 units in place of 63, which halves its error as note 51 does. It
    needs a decoder of seven lines in abesin_trim, and after note 51 the misses come from
    the window of note 52, which no DAC changes. A half unit enlarged by 0.14 codes would centre
    that window on the bench's 100 MOhm source alone, so it was not tried.
55. **A trim deck run by hand disagreed with its own run by 25 nA.** Sample 16's search
    deck, run again outside signoff, held the output at code 31 at +19.3 nA, where the bench
    had +44.0 nA. Cause: signoff starts ngspice with its own start-up file, which sets
    ngbehavior=hsa for the kit's models. Fix: such reruns take SPICE_USERINIT_DIR from the
    run's spice folder, and then agree with the bench.

## Datasheet

61. **The per-corner table stopped on the comparator's rows** ("the run has no figure of
    the row cmp_offset"). Cause: doc/corner_table.py took the corner as the first word of
    values.csv's where column, and the comparator's rows read "tt, 3sigma of 12 samples".
    Fix: the corner ends at a space or a comma; tests/test_corner_table.py holds the case.

## Copy DAC and park

62. **The parked copies leaked 73 nA into N1C and N2C at ff_hot.** With their gate line at
    VDD, the lvt cascodes PFA1C and PFD2C still see VGS = 0, and at ff, 1.98 V and 85 C
    each leaks 73 nA (0.27 nA at tt). Fix: the PMOS legs reach N1C and N2C through NMOS
    switches PS1 and PS2, whose gates sit at VSS, 0.56 V below their sources, while
    parked. The leak is then -0.12 nA at ff_hot, that of the off NMOS cascodes.
63. **The copy DAC delayed the copies by 6.4 ns.** Its switches and the drains of its units
    add about 60 fF to N1C and N2C behind the 100 kOhm of RD1 and RD2, and
    core_copy_delay_ns went from -0.40 to -6.77 at tt (ac bench; -0.97 with the DAC cut
    off from N1C and N2C). Fix: CD1 and CD2 from 9 x 9 um to 7.1 x 7.1 um, which gives
    -0.39, -5.73 and +5.36 ns at tt, ss_cold and ff_hot.
64. **THD fell to -26.7 dBc at ss_cold.** NCC followed NCAS through an NMOS switch alone,
    which at 1.62 V and -20 C stopped at 1.03 V against NCAS at 1.22 V. The copy branches C
    and F then had 0.41 V of drain voltage against the others' 0.57 V and ran out of
    saturation on the large currents (peak_ratio 0.356). Fix: a PMOS in parallel makes a
    transmission gate, and NCC equals NCAS: -36.7 dBc at ss_cold (sine bench).
65. **DACB had not settled at the end of the start-up.** With 0.8/20 units and the copy DAC,
    the gates on DACB grew from 806 to 3100 um2, and the line's 0.5 uA took it to within
    1 mV only 19 us into a 10 us supply ramp (startup bench: 89.6 mV off at 11.5 us against
    0.12 mV before, output 41.7 nA off). Fix: the copy DAC's return taken from the input
    DAC's PMOS diode, and that diode fed by 16 units in place of 64, which leaves 1830 um2:
    4.3 mV off at 11.5 us, output 5.9 nA off, and 35.5 uA of supply against 35.8 before the
    copy DAC (startup and sine benches, tt).


## The two-phase search on the macro

The sine and trim benches give the search 16 clock pulses, done comes at 15 us, and the
triangle starts at 16 us. The trim bench sweeps, in one transient after a 4 us lead-in,
the 64 input codes with the copies parked and then the 32 copy codes at the searched input
code, 0.5 us a code. Phase 1's exhaustive best is the code an ideal comparator leaves on
the parked sweep (the last code below zero, the half unit in its search position), and
phase 2's is the copy code nearest zero in the final state.

72. **The nominal H2 rose when the core came to its own zero.** With the copy DAC and the
    two-phase search in but RG6 not yet (sine bench, tt, no mismatch), THD went from -36.7
    to -34.9 dBc and H2 from -38.3 to -35.5 dBc, with the searched code at 32 in place of
    31. Cause: the one-phase search had left the core half a code on the side whose static
    H2 cancelled part of the input node's dynamic H2. With the core nulled alone, phase 1
    rounds to either side of the core's own zero, and the dynamic part shows in full. Fix:
    RG6 (note 68), which brings the dynamic part down at every corner.
73. **The code steps read 2.6 codes where the output stage clips.** The first cut judged
    every step from code 8 to 55 against its four neighbours, and tt sample 1 gave 2.64
    codes at the step from 13 to 14. With the copies parked, the output is the core's
    own and one output cascode runs out of current beyond about -1.9 uA; the core's
    drains move with it, and its I1 - I2 steps by 5 to 29 nA over codes 9 to 12, then by
    95 nA. Fix: the steps are judged over the codes where the parked output stays within
    +-1.5 uA (about 19 codes either side of the null, where the search decides). Over the
    8 samples a corner the largest step is then 1.23 codes (tt sample 6) and the smallest
    0.71.
74. **The supply current by block** (sine bench at tt, no mismatch, a bench-side copy of
    the top with an ammeter on each block's supply; run by hand on the deck of
    `signoff sim signoff/abesin.toml sine --corner tt`): abesin_bias 9.83 uA, abesin_core
    13.31 uA, abesin_trim 11.31 uA (copy DAC included), abesin_outstage 1.09 uA, abesin_cmp
    0.05 nA idle, the wells' stand-ins 13 pA, 35.54 uA in all. The input DAC's
    common-mode return and the D5/D6 compensation were not netted into the I5/I6 sources,
    because those sources sit in the drawn leaf; with the return fed by 16 units (note 65)
    the macro stays at 35.5 uA, inside the 36 uA that the supply budget sets.
75. **CI ran 33 minutes.** The first clean-clone run with the copy trim (commit 1231757)
    took 1990 s in make check, 1748 s of it in the sign-off's spec rows, against 30 minutes
    for the whole of CI. Cause: the trim bench's 24 samples, 3 cases and 3 nominal runs
    of copy_search_exact, each a 118 us transient, the fault half_unit_on_cmp_en's 3 more,
    and the logic bench's longer model bench. The comparator bench was the largest share,
    36 runs of about 200 s under full load, most of it a 60-clock ramp of +-60 nA. Fix:
    the ramp spans +-30 nA over 30 clocks, still 2 nA a decision, and covers five times
    the row's 0.5%; a flip outside it fails the bench's measure instead of reading a
    value. Sample 1 at tt gives the same offset as before (-0.0007%). No row, corner or
    sample was dropped.
76. **The wells floated through a late IB** (fourth attempt on the row of note 36). With IB
    arriving 5 us after the supply nothing held B1 and B2, and the deep n-well's ramp
    lifted them to 631.7 mV over VS0 at ss_cold. Fix: abesin_clamp, outside the drawn
    leaf on its ports. Native NMOS from each well and from S to VS0 have their gates on
    CG, which a capacitor from VDD lifts from the first millivolts of the ramp and a
    keeper then holds. MPD, a copy of the tail on NT, pulls CG down once the tail
    conducts, and the keeper turns off behind it, so the block draws no static current.
    Three cuts were run (signoff sim signoff/abesin.toml startup and dc, 2026-12-25):
    - Single natives (W 1, L 0.8) from the wells to VS0 only: 315 mV at ss_cold. The
      wells were held through the ramp, but as IB arrived VS0 rose to 0.54 V ahead of S,
      which has no sink until the tail conducts, and B - S took the peak. Fix: a clamp
      from S to VS0 as well, so that S, VS0 and the wells move together until release.
    - The same with a clamp from each well to S: 152 mV at ss_cold, the operating level,
      but 0.86 nA a well at ff_hot at x = 0 in operation and 920 nA at the DAC end codes,
      because the native's threshold is near 0 V and its gate sits only 0.29 V under VS0.
    - Two natives in series a path (W 1, L 0.8 each), the S clamp to VS0: late IB 152,
      146 and 184 mV at ss_cold, tt and ff_hot, the 1 us ramp 152, 146 and 134 mV;
      clamp_na 0.44 nA at ff_hot over the input range at the operating code. At W 0.42
      the stacks leaked 0.17 nA but let the bulk drivers' first swing through at ff_hot
      (255 mV), because D5 reaches 1.5 V before the tail conducts. The end codes with the
      full input (|x| near 0.9, which no trimmed part sees) still draw 323 nA at ff_hot;
      the dc bench prints it apart as clamp_endcode_na.
    The fixed-seed mismatch draws follow the order in which the devices are expanded, so
    abesin_clamp was first placed after abesin_wells and moved every later block's draws:
    sample 1 of the quadrature pair at tt went from -31.99 to -36.79 dBc on channel I. The
    clamps are now the last instance of each top, and the samples of the other blocks are
    those of the runs before them (the pair's samples 1 and 2 at tt repeat to 0.01 dB).

## The quadrature pair on the two-phase search

77. **The amplitude match still misses 2%.** Over the 8 fixed-seed samples of
    benches/quad_samples.toml (`make quad-records`, 2026-12-25) the match runs from -7.3 to
    +16.7% at tt (sigma 8.3%, 6 samples outside 2%) and from -14.7 to +16.9% at ff_hot
    (sigma 10.3%, all 8 outside). Cause: that of note 59, each channel's fundamental
    following its own gain. The single macro's fundamental now spreads by 6.7% at 1 sigma
    over the 30 samples at tt of runs/mismatch_tt.csv (3.95% on the one-phase search in
    note 59), which predicts 9.5% for the difference of two channels. The rise from 3.95%
    was not looked into. No fix was tried (note 59 gives the two means).
78. **Both channels un-park onto one PC line.** Each channel's PCC is held at VDD while its
    copies are parked and joins PC on the falling edge that ends phase 1, which is the same
    edge in both channels because they share CLK and start. The quad bench prints PC against
    its settled value: at tt it peaks 165 mV high, is 2.5 mV high 100 ns later and 0.6 uV
    high at the first copy decision 0.5 us after the edge (runs/quad_corners.csv), and every
    corner and sample of the quad records stays within 3.1 mV at 100 ns and 1 uV at the
    decision. A bench-side copy of the sine bench with the same measures gives 136 mV and
    0.05 mV for the single macro at tt, so the second channel on PC leaves about fifty
    times the residual at 100 ns. Nothing was changed, because PC is within 3.1 mV 100 ns
    after the edge and the decision comes 500 ns after it. A CLK much above 1 MHz, or two
    searches started on different clock edges, would bring one channel's decision close to
    the other's un-parking edge.

## The model on the two-phase search

79. **The model met its THD row by chance.** The sign-off run of ebb402f gave a difference
    of 2.94 dB against the 3 dB limit at tt, with the model's H3 at -52.7 dBc against
    -42.6 dBc on transistors. We split each output into its mean over the rising and
    falling halves of the triangle (static) and the rest (dynamic), and ran a bench-side
    copy of the sine deck with ammeters on D5, D6, N1, N2 and the core's drains. On
    transistors H3 was almost all dynamic (-43.4 dBc, static -62.6), on the model it was
    neither (-59.2 / -53.8). The copies agreed within 1.2 ns and 0.2% in gain, and the
    core's path did not. There were five causes:
    - The trim run holds D5 and D6 with sources and the core run drives them with ideal
      currents, so the trim's own capacitance at D5 and D6 (67 and 23 fF at tt) never met
      the core's input, which moves by 189 mV for each factor e in I5 (about 100 kOhm at
      rest). It delays I5 by about 5 ns at rest and more as I5 falls, and differs between
      the sides, so it also carries the quadrature part of H2: 0.0035 of the fundamental
      on the model against 0.0031 on transistors, and 0.0007 before.
    - The core's lag rises from 12.5 ns at rest to 17.4 ns at x = +-0.5 (core bench, ac
      at 200 kHz), which is where H3 is made.
    - The law I1/I2 = c (I5/I6)^n left 6.9 nA of error shaped like a cubic, and the tail
      rises by 0.3% at the ends of the range.
    - The trim's output conductance at D5 follows the fold's current (102, 119 and 176 nS
      at Iin = -1, 0 and +1 uA; 88 to 90 nS at D6). This even term sets the part of H2 in
      phase with the static curve.
    - The lags were read from the phase at 1 MHz. The paths through RG6 and the folds are
      closer to a delay than to one pole, so the copies' lag read 2 to 3 ns long at 200 kHz.

    Fix: each cause is now a term in the model with its parameter from a block run. The
    law is ln(I1/I2) = ln c + n L + n3 L^3 with I1 + I2 = t0 + t2 L^2 and L = ln(I5/I6),
    which leaves 1.1 nA of fit error. The core's lag is lag0 + lag2 L^2 from ac at x = 0
    and +-0.5. D5 and D6 sit at V0 + vd ln(I/I0) from the core bench, and the trim's
    conductance (a quadratic in Iin from ac at 1 kHz at -1, 0 and +1 uA) and capacitance
    (ac at 200 kHz at rest) load them. Every lag is read at 200 kHz, on every other point
    of the input grid and interpolated, which pays for the new ac runs. Result at tt
    (`signoff sim signoff/abesin.toml model --corner tt --samples 0`, make model-records,
    runs/model_bench_tt.txt, 2026-12-25): model -38.52 dBc against -38.48 dBc on
    transistors, a difference of 0.05 dB. H2 is -42.05 against -41.48 dBc, H3 -42.97
    against -42.59, and peak_ratio 0.2805 against 0.2797. The model's H5 and H7 stay 2.2
    and 3.8 dB above the transistors'. The same runs give 2.01 dB at ss_cold (the model's
    H3 -43.7 against -48.1 dBc, mostly static) and 0.87 dB at ff_hot. The part of H2 in
    phase with the static curve is still 0.0071 of the fundamental against 0.0078.
80. **The model's copies had no offset of their own.** Cause: the parameter copy_offset was
    left at zero, and the copy DAC's unit was the design 20 nA. Fix: the trim run reads N1
    and N2 at rest with the copies in use at COPY_TRIM 10000b, with them parked, and in use
    at code 0. Un-parking adds the copy DAC's half unit and the copies' offset, and the
    16 units between codes 0 and 16 give the unit: +4.9 nA at the output and 19.46 nA at
    tt. The logic bench still plants its own copies' offsets on the design values.
81. **The new terms made the search bench on the model 17% slower.** Icarus runs each $ln
    and $exp through its VPI library, and the core's law, the loads at D5 and D6 and a
    second core output added four such calls a step (callgrind on one case of
    tb/abesin_search_model_tb.sv: 22.2 against 19.0 billion instructions). Fix: the core's
    two outputs and the two pins share one decay a step, the tables are walked from the
    last step's segment, the loads at D5 and D6 are skipped while they have no
    conductance and no capacitance, and the search bench steps the model at 1 ns, since
    every decision and every held code there is settled. `signoff sim signoff/abesin.toml
    logic` takes 48 s, against 92 to 104 s for the old model's run of the same bench on a
    loaded machine, and finds the same codes in all 36 cases, with failures = 0 and
    reset_unknowns = 0. The model bench takes 96 s at tt against 95 s before (`signoff sim
    signoff/abesin.toml model --corner tt --samples 0 -j 1`, 2026-12-25), of which the trim
    run is 20 s and the model's own run 9 s. The model's triangle moves by 0.07 to 0.14 dB
    between steps of 0.25, 0.5 and 1 ns, so its step stays at 0.5 ns.
82. **The stored scale codes on the two-phase search.** The sweeps at ss_cold and ff_hot
    dated from the one-phase search. Run again (make scale-sweep with
    SWEEP_CORNERS="ss_cold ff_hot", 2026-12-25), the least THD lies at code 11 at ss_cold
    (-44.9 dBc against -42.5 at code 10) and at code 5 at ff_hot (-35.3 dBc against -34.8 at
    code 6). At ff_hot the gain comes from H2 (-44.6 dBc against -38.4): at code 5 phase 1
    rounds to TRIM 31 and at code 6 to 32, on either side of the core's own null (note 71),
    and the H3 rule of the production procedure would keep code 7. The sine and trim benches
    ran 4 fixed-seed samples at each new code (signoff sim signoff/abesin.toml sine trim
    --corner CORNER --samples 4 --at scale_force=CODE, 2026-12-25): THD with mismatch -31.8
    dBc worst at ff_hot and -31.6 at ss_cold (-31.8 at code 10, the same samples), every
    trim row met. But 30 samples at ff_hot at code 5 (runs/mismatch_ff_hot_scale5.csv) gave
    -36.1 to -29.7 dBc, one sample above -30, and 4 peaks under 0.24 Ib, against -37.2 to
    -31.4 dBc and one such peak at code 6 (runs/mismatch_ff_hot.csv). The tie that helps at
    code 5 does not survive mismatch, and the lower k costs H3 and peak. Fix: the stored
    codes are 8, 11 and 6. The model's records at ss_cold (runs/model_bench_ss_cold.txt,
    runs/model_trim_procedure_ss_cold.txt) were made at code 10 and were not run again.


## Offset budget by search phase

83. **The budget run would have left out abesin_trim.** Since the copy pins came in, the
    top's XTRIM line continues on a second line, and benches/budget.py read the top
    without joining continuation lines. The instance's last word was then CMP_EN and not
    abesin_trim, so the walk of the hierarchy skipped the whole trim block, its diodes,
    scalers, folds and both DACs, without an error. Fix: continuation lines are joined
    in the top as in the leaves, and the run stops when it finds no MOS of abesin_trim.
84. **e_o is 0.66% of Ib at 3 sigma at ss_cold, over its 0.6%.** In the two-phase budget
    (`make budget`, 2026-12-25) the whole of e_o comes from the copies' DC sources XP5P
    and XP6P in the drawn core (lvt 4/20, 1.22 mV of threshold at 1 sigma): 3.9 nA at 1
    sigma at tt, 4.4 at ss_cold. With the comparator and the loads it is 0.62% at tt and
    0.70% at ss_cold, a core shift of 0.35% in x at 3 sigma against the 0.3% that the
    THD budget sets aside. Not fixed, because the drawn core is unchanged. About 1.4 times
    their area would bring e_o within 0.6% with the comparator and the loads at ss_cold;
    the standard-threshold pfet_01v8, whose A_VT is about half the lvt device's, would
    do more where the headroom at N1 allows.
85. **xschem exited 10 on the first netlist of abesin_clamp.** The symbol gave NT as
    dir=in while the schematic's pin was an iopin, and xschem then writes the netlist but
    exits 10, which stopped make netlist with no message. Fix: NT is dir=inout in the
    symbol, as every other leaf's pins are.

## The drive paths with mismatch

The search nulls the core at zero input only. A mismatch between the path from IIN to D5
and the path to D6, in gain or in curvature over the input range, stays as H2. The drive
bench (benches/drive.py) ramps IIN over +-Ib/2 with ammeters where the drives enter the
core and the copies enter N1 and N2, and gives the H2 that an ideal loop would make of
those currents. Its pin drivers are the sine bench's, in the same order, so that its
sample N is the sine bench's part N (ss_cold sample 1 gives the same -31.58 dBc in both).
The figures below are from `signoff sim signoff/abesin.toml drive --samples 16` and `sine
ac --samples 0` on working copies, three corners each.

86. **The two drive paths differed by 3.1 to 3.4% in gain at 1 sigma.** I5 passed branch A
    and the PMOS fold, I6 branch B alone, so the scalers' own mismatch (A against B,
    moderate inversion, gm/I about 22) fell straight between the paths. Without the
    scaled branches' mismatch the gain sigma at tt fell from 3.38 to 0.98%; without the
    folds' it fell to 3.05%, and the folds' curvature went with them (the I5 bow at
    +-Ib/2 from 5.2 to 2.8 nA at 1 sigma). The row drive_h2 (at most -40 dBc, from the
    THD budget with mismatch) missed in 13 of 90 samples, worst -34.5 dBc at ff_hot
    (runs/drive_samples.csv of d8789c2). The 30 THD samples at ss_cold reached -31.6 dBc
    (runs/mismatch_ss_cold.csv), so the fault needs several terms to line up; a part at
    -28.2 dBc had been drawn in a deck outside the project's seeds.
87. **Attempt 1, not kept: the scalers and diodes in stronger inversion.** W/L a quarter at
    the same gate area (input diodes 4/4, fixed part 3.2/4, bits 0.8/4 to 0.42/16.8): the
    gain sigma fell to 2.2 to 2.4% and the worst drive H2 to -36.8 dBc, but the input pole
    fell from 2.67 to 1.83 MHz at tt and the bandwidth to 2.29 MHz. RG6 at 0.35/120 gave
    back 2.68 MHz at worst, with THD of -37.7, -45.6 and -34.2 dBc. At a fixed input pole
    the scalers' mismatch is set by the bench's 0.2 pF and the current, not by their
    geometry.
88. **Attempt 2, not kept: attempt 1 with the folds at twice the area (2.8/5.6).** Drive
    H2 -38.9, -39.8 and -38.0 dBc at worst (tt, ss_cold, ff_hot), but the fold's own
    delay upset RG6's balance: with RG6 at 0.35/110 to 0.35/230 THD at ff_hot lay between
    -32.1 and -34.7 dBc, and the bandwidth fell below 2 MHz at the longest.
89. **Attempt 3, kept: both drives from branch A.** Branches B and C and RG6 are gone. PFA6
    repeats the fold's current into a cascoded diode N6D (2/8), whose mirrors N6 and N6C
    sink from D6 and the copies' N2C. A's mismatch now moves only k, and the paths differ
    by PFA5 against PFA6 and N6 against N6D. The node FB delays I6 and I6' together, as
    RG6 did; with the copies' I6' left on RG6 the core lagged them by 18.8 ns at ff_hot.
    With the folds at 2/4 the gain sigma was 0.7 to 1.0%, but at ss_cold the folds sit in
    triode at the top of the range (VDS 40 to 56 mV under VDSAT at +Ib/2), and the I5 bow
    of -25 nA left -37.3 dBc in one sample. The folds at 4/4 keep their mismatch and gain
    0.1 V of headroom: drive H2 -45.9, -42.0 and -47.0 dBc at worst, gain sigma 0.8 to
    0.95%, THD -42.4, -41.1 and -37.7 dBc, bandwidth 3.34 MHz at worst, idd 36.94 uA at tt
    (one more leg of k Ib_in). The input node lost four scalers' gates: its pole is 4.5,
    6.1 and 3.3 MHz.
90. **k spread twice as wide once both drives came from A.** In the sign-off run of cc06211
    every row held, and over 30 samples at ss_cold (make mismatch-ss-cold) H2 fell, worst
    -35.2 against -31.9 dBc and median -44.4 against -39.9 dBc. H3 rose instead: sample
    25 reached -29.0 dBc with H3 at -30.4 dBc. The drive bench's mean slope, k, spread
    2.9% at 1 sigma at ss_cold against 1.5% before, because k had been the mean of two
    independent scalers and now rests on A and the input diode alone; at tt THD falls from
    -42.4 dBc at code 8 to about -37 dBc two codes off (scale sweep of cc06211 at tt). Fix:
    A as two scaler cells in parallel and the input diode as two 8/2 devices. k then
    spreads 1.8 to 2.3% and the gain mismatch of the paths 1.1 to 1.4%, and the drive H2
    stays at or below -41.6 dBc in all 90 samples (make drive-samples,
    runs/drive_samples.csv, at the codes of note 91). The input pole is 3.37, 4.55 and
    2.48 MHz and the bandwidth 3.17 MHz at worst (ac bench, working copy of 18f4981).
91. **The stored codes moved with the circuit.** The scale sweeps on the circuit of note 90
    (make scale-sweep, runs/scale_sweep_*.txt) put the least THD and the least H3 at
    codes 8, 10 and 8 (tt, ss_cold, ff_hot: -42.1, -45.2 and -37.9 dBc), against the
    stored 8, 11 and 6 of note 82, which are replaced. On those codes 30 samples at ss_cold
    give THD -45.6 to -31.9 dBc, median -38.1 (make mismatch-ss-cold), and 30 at ff_hot
    -37.7 to -31.8 dBc (make mismatch-corners); H2 is at most -34.9 and -37.0 dBc, and
    the worst parts are set by H3, the k spread against the one stored code.
92. **The model missed its 3 dB row after note 90.** Model bench at tt: THD -38.8 dBc
    against -42.1 dBc on transistors, 3.30 dB, H2 -41.3 against -48.2 dBc. Each drive of
    the model matched abesin_trim's own under the triangle with D5 and D6 held (H2 within
    0.1 dB), and trim and core with N1 and N2 held gave the transistors' -48.3 dBc, so the
    fault lay where they meet. Cause: the bench read the trim's capacitance and conductance
    at D5 and D6 at TRIM 0, where every DAC unit's drain and switch hangs on D5 (66.8 and
    22.7 fF); at the searched TRIM 31 D5 has 24.6 fF and D6 62.0 fF. The wrong split moved
    the phase of I5 against I6, and their common-mode part times the drive is H2 in the
    core. Fix: the bench reads both sides' admittance at rest with each TRIM bit alone, and
    the model adds a set bit's change to its side. Model bench at tt: -41.54 against
    -42.08 dBc, 0.54 dB, H2 -49.9 against -48.2 dBc (`signoff sim signoff/abesin.toml
    model --corner tt`, 2026-12-25).
