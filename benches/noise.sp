* Abesin noise bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* The Sparse solver is used, because ngspice 45 runs no .noise with KLU.
.options sparse

* supplies
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}

* IB through 100 MOhm // 0.2 pF
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN, the noise input
IIN 0 iin_s dc 0 ac 1
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0

* load with pin ammeters
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

* Iout as 1 V per A
* The output is read from the pin ammeters, because v(outp, outn) / R_L would carry the
* load's corner (+-12.5%), its temperature coefficient and its body capacitance.
HIO nio 0 poly(2) VMP VMN 0 0.5 -0.5

* stored scale code
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive

* TRIM = 100000b, comparator idle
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

XCOPY vddd 0 c4 c3 c2 c1 c0 park abesin_copy_mid
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
CCMP cmp 0 5f

.control
set wr_singlescale
set wr_vecnames
op

* missing scale code
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end

* load noise
* .noise counts the loads' res_high_po, and the post command adds each load's 4kT/R_L once
* more, which reaches Iout with a factor 1/4, so the loads are counted twice. R_L is V/I of
* each load at this point.
let rlp = (v(vddl) - v(outp_l))/i(VMP)
let rln = (v(vddl) - v(outn_l))/i(VMN)
let rlp_kohm = rlp/1e3
let rln_kohm = rln/1e3
print rlp_kohm rln_kohm
let rqp = 4*rlp
let rqn = 4*rln
set rqp = "$&rqp"
set rqn = "$&rqn"

* signal for snr_db
* A triangle spends equal time at every level, so its fundamental is the integral of
* Iout(u Ib/2) sin(pi u / 2) over u = -1..1. Twenty trapezoids come within 0.01% of it on
* the ideal y(x).
dc IIN -1u 1u 0.1u
let u = vector(21)*0.1 - 1
let fu = (i(VMP) - i(VMN))/2*sin(pi*u/2)
let a1 = 0.1*(mean(fu)*21 - (fu[0] + fu[20])/2)
let sig = abs(a1)/sqrt(2)
let sig_rms_na = sig*1e9
print sig_rms_na
echo "$&sig $rqp $rqn" > noise_par.txt

* NOISE AT THREE INPUTS
* ngspice has no periodic noise analysis, so .noise runs at Iin = 0 and +-Ib/2 and the
* worst of the three counts. Each run leaves its plot of totals current, so setplot
* previous returns to the spectrum.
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
