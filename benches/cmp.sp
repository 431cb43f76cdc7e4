* Abesin comparator-offset bench: the whole macro, without the search logic (Abesin
* architecture, "Benches and figures", bench cmp; specification, section 5).
* CMP_EN is held high (so the DAC's half unit sits on D5, as during a search), TRIM is
* fixed at 100000b, SCALE at the corner's stored code.
* 1. .dc sweeps of Iin, CLK low: Iin_zero, the pin current (ammeter VMI) at which
*    Iout = (I(OUTP) - I(OUTN))/2 crosses zero, and the source value there; first over
*    +-Ib/2 in 100 nA steps, then over +-20 nA around that zero in 5 nA steps (each
*    point of a .dc of this macro takes a gmin-stepped operating point, about 2 s).
* 2. Transient, CLK at 1 MHz: Iin ramps from Iin_zero - 60 nA to Iin_zero + 60 nA (+-3% of
*    Ib) over 60 clocks, 2 nA (0.1% of Ib) a decision. CMP = 1 while Iout < 0 at the
*    decision, so on this rising ramp CMP falls once; the flip point Iin_flip is the mean
*    of the pin currents at the last decision with CMP = 1 and the first with CMP = 0.
* Figures: os_pct = (Iin_flip - Iin_zero)/Ib*100 (the comparator's offset referred to
* the input, against the true zero of the output current); for information: iin_zero_na,
* vin_first_mv and vin_last_mv (V(OUTP) - V(OUTN), the comparator's input, just before
* the first and the last decisions of the ramp), clean (1 if CMP was 1 at every decision
* before the flip and 0 at every one after).
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* ramp: from tr0 to tr1, centred on izero (the source value at the zero of Iout, set
* from the .dc); the first CLK rise in it at tr0 + 0.5 us, one each us after
.param izero = 0
.param tr0 = 3u
.param tr1 = 63u
.param tstop = 63.2u
.csparam tr0 = {tr0}
.csparam vsup = {vdd}

* supplies: the macro's own, and separate ones for the load and the drivers
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}
* IB: 2 uA with 100 MOhm // 0.2 pF of source impedance
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p
* IIN: swept by the .dc; in the transient a ramp of +-60 nA around izero. Same source
* impedance, and an ammeter at the pin.
IIN 0 iin_s dc 0 PWL(0 {izero-60n} {tr0} {izero-60n} {tr1} {izero+60n} {tstop} {izero+60n})
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0
* the next stage, with ammeters at the pins
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0
* the stored scale code, TRIM = 100000b and CMP_EN high, through kit inverter pairs
XSC s3a s2a s1a s0a scode abesin_scale_code
VT5 t5a 0 {vdd}
VT4 t4a 0 0
VT3 t3a 0 0
VT2 t2a 0 0
VT1 t1a 0 0
VT0 t0a 0 0
VEN ena 0 {vdd}
* CLK: 1 MHz with 5 ns edges, rising at 0.5 us + k us (held low by the .dc)
VCK cka 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive
XD5 vddd 0 t5a t5 abesin_drive
XD6 vddd 0 t4a t4 abesin_drive
XD7 vddd 0 t3a t3 abesin_drive
XD8 vddd 0 t2a t2 abesin_drive
XD9 vddd 0 t1a t1 abesin_drive
XD10 vddd 0 t0a t0 abesin_drive
XD11 vddd 0 cka ck abesin_drive
XD12 vddd 0 ena en abesin_drive
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 ck en cmp abesin
* a gate load on CMP, as in benches/dc.sp
CCMP cmp 0 5f

.control
* ---- 1. the zero of Iout, CLK low: coarse, then fine around it
dc IIN -1u 1u 100n
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end
let iout_dc = (i(VMP) - i(VMN))/2
meas dc iz_coarse when iout_dc=0
let iz_lo = iz_coarse - 20n
let iz_hi = iz_coarse + 20n
dc IIN $&iz_lo $&iz_hi 5n
let iout_dc = (i(VMP) - i(VMN))/2
meas dc iz_src when iout_dc=0
meas dc iz_pin find i(VMI) when iout_dc=0
let iin_zero_na = iz_pin*1e9
print iin_zero_na
set iz_pin_s = $&iz_pin
* ---- 2. the clocked ramp around it
alterparam izero = $&iz_src
reset
save v(cmp) v(outp) v(outn) i(VMI) v(scode)
tran 5n 63.2u 0 10n
let vhalf = vsup/2
* decision k of the ramp at t = tr0 + 0.5 us + k us, k = 0 .. 59
let t_first = tr0 + 0.5u
let t_last = tr0 + 59.5u
* the first fall of CMP after the first decision; the decisions before and at it
let t_from = t_first + 0.1u
meas tran t_fall when v(cmp)=$&vhalf fall=1 from=$&t_from
let k_fall = floor((t_fall - t_first)/1u + 1e-6)
let t_on = t_first + (k_fall - 1)*1u
let t_off = t_first + k_fall*1u
let t_after = t_off + 0.2u
meas tran iin_on find i(VMI) at=$&t_on
meas tran iin_off find i(VMI) at=$&t_off
let iin_flip = (iin_on + iin_off)/2
let os_pct = (iin_flip - $iz_pin_s)/2u*100
* CMP over the ramp: high at every decision before the flip, low at every one after
let t_from2 = t_first + 0.2u
meas tran cmp_low_before min v(cmp) from=$&t_from2 to=$&t_off
meas tran cmp_high_after max v(cmp) from=$&t_after to=63.2u
let clean = (cmp_low_before gt vhalf) * (cmp_high_after lt vhalf)
* the comparator's input 50 ns before the first and the last decisions of the ramp
let t_v1 = t_first - 50n
let t_v2 = t_last - 50n
let vin = v(outp) - v(outn)
meas tran vin_first find vin at=$&t_v1
meas tran vin_last find vin at=$&t_v2
let vin_first_mv = vin_first*1000
let vin_last_mv = vin_last*1000
print os_pct vin_first_mv vin_last_mv clean
.endc
.end
