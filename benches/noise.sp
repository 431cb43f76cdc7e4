* Abesin noise bench: output current noise from .noise (Abesin architecture,
* "Benches and figures", bench noise; specification, section 5).
* The macro at TRIM = 100000b and the corner's stored scale code, comparator idle
* (CLK and CMP_EN low). ngspice has no periodic noise analysis: the figures come from
* .noise at three fixed inputs, x0: Iin = 0, xp: +Ib/2, xn: -Ib/2, and the worst of
* the three counts (snr_db, in_100k_pa, noise_rms_na; each point's figure beside them).
*
* Output: Iout = (I(OUTP) - I(OUTN)) / 2, the pin currents in the ammeters VMP, VMN,
* turned into a voltage of 1 V per A by the bench-side HIO. This reads the pin
* currents at every frequency and corner; v(outp, outn) / R_L would carry the load's
* corner (+-12.5%), its temperature coefficient and its body capacitance into them.
*
* Load noise: the kit's res_high_po is noiseless (isnoisy = 0). Each load's 4kT/R_L,
* a current beside its pin current, reaches Iout with a factor 1/4, so the post
* command adds 4kT/(4 R_L) for each load (measure/abesin_measure.py noise --add-r
* 4R_L --temp $SIGNOFF_TEMP), with R_L = V/I of that load at this corner's operating
* point (printed as rlp_kohm, rln_kohm).
*
* Signal for snr_db: the fundamental of Iout under the full triangle (+-Ib/2), from a
* .dc sweep of Iin at this corner. A triangle spends equal time at every level, so
* its fundamental is a1 = integral over u = -1..1 of Iout(u Ib/2) sin(pi u / 2) du
* (trapezoids, 20 steps: 0.01% from the exact integral on the ideal y(x)); the signal
* is a1 / sqrt(2), printed as sig_rms_na (a sine of 0.3 Ib peak gives 424 nA).
*
* Written for the post command: noise_x0.txt, noise_xp.txt, noise_xn.txt (column
* in_out, A/rtHz) and noise_par.txt (the signal, A rms; 4 R_L of the OUTP and of the
* OUTN load, Ohm).
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* ngspice 45 runs no .noise with KLU ("not (yet) supported"): the Sparse solver
.options sparse

* supplies: the macro's own, and separate ones for the load and the drivers
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}
* IB: 2 uA with 100 MOhm // 0.2 pF of source impedance
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p
* IIN: the noise analysis' input (ac 1), through the same source impedance
IIN 0 iin_s dc 0 ac 1
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0
* the next stage, with ammeters at the pins
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0
* Iout as a voltage, 1 V per A: (I(VMP) - I(VMN)) / 2
HIO nio 0 poly(2) VMP VMN 0 0.5 -0.5
* the stored scale code through kit inverter pairs
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive
* digital levels: TRIM = 100000b, CLK and CMP_EN low
VT5 t5a 0 {vdd}
VT4 t4a 0 0
VT3 t3a 0 0
VT2 t2a 0 0
VT1 t1a 0 0
VT0 t0a 0 0
VCK cka 0 0
VEN ena 0 0
XD5 vddd 0 t5a t5 abesin_drive
XD6 vddd 0 t4a t4 abesin_drive
XD7 vddd 0 t3a t3 abesin_drive
XD8 vddd 0 t2a t2 abesin_drive
XD9 vddd 0 t1a t1 abesin_drive
XD10 vddd 0 t0a t0 abesin_drive
XD11 vddd 0 cka ck abesin_drive
XD12 vddd 0 ena en abesin_drive
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 ck en cmp abesin
CCMP cmp 0 5f

.control
set wr_singlescale
set wr_vecnames
* the loads at the operating point (Iin = 0): R_L = V/I of each
op
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end
let rlp = (v(vddl) - v(outp_l))/i(VMP)
let rln = (v(vddl) - v(outn_l))/i(VMN)
let rlp_kohm = rlp/1e3
let rln_kohm = rln/1e3
print rlp_kohm rln_kohm
let rqp = 4*rlp
let rqn = 4*rln
set rqp = "$&rqp"
set rqn = "$&rqn"
* the signal: fundamental of Iout under the triangle, from the dc transfer
dc IIN -1u 1u 0.1u
let u = vector(21)*0.1 - 1
let fu = (i(VMP) - i(VMN))/2*sin(pi*u/2)
let a1 = 0.1*(mean(fu)*21 - (fu[0] + fu[20])/2)
let sig = abs(a1)/sqrt(2)
let sig_rms_na = sig*1e9
print sig_rms_na
echo "$&sig $rqp $rqn" > noise_par.txt
* the three input points; each noise run makes a spectrum plot, then a plot of totals
alter IIN dc = 0
noise v(nio) IIN dec 20 1k 10meg
setplot previous
let in_out = onoise_spectrum
wrdata noise_x0.txt in_out
alter IIN dc = 1u
noise v(nio) IIN dec 20 1k 10meg
setplot previous
let in_out = onoise_spectrum
wrdata noise_xp.txt in_out
alter IIN dc = -1u
noise v(nio) IIN dec 20 1k 10meg
setplot previous
let in_out = onoise_spectrum
wrdata noise_xn.txt in_out
.endc
.end
