* Abesin cmp bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* ramp around izero, set from the .dc
.param izero = 0
.param tr0 = 3u
.param tr1 = 33u
.param tstop = 33.2u
.csparam tr0 = {tr0}
.csparam vsup = {vdd}

* supplies
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}

* IB through 100 MOhm // 0.2 pF
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN swept, then ramped
* The ramp spans +-30 nA (1.5% of Ib) over 30 clocks, so each decision moves 2 nA (0.1% of Ib).
IIN 0 iin_s dc 0 PWL(0 {izero-30n} {tr0} {izero-30n} {tr1} {izero+30n} {tstop} {izero+30n})
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0

* load with pin ammeters
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

* scale code, TRIM = 100000b
* CMP_EN is held high, so the copy DAC's half unit sits in its search position.
XSC s3a s2a s1a s0a scode abesin_scale_code
VT5 t5a 0 {vdd}
VT4 t4a 0 0
VT3 t3a 0 0
VT2 t2a 0 0
VT1 t1a 0 0
VT0 t0a 0 0
VEN ena 0 {vdd}
* CLK at 1 MHz, low in the .dc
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

XCOPY vddd 0 c4 c3 c2 c1 c0 park abesin_copy_mid
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
* gate load on CMP
CCMP cmp 0 5f

.control
* ZERO OF IOUT
* The zero is found coarse, then fine, because each .dc point of this macro takes a
* gmin-stepped operating point of about 2 s.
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

* CLOCKED RAMP
alterparam izero = $&iz_src
reset
save v(cmp) v(outp) v(outn) i(VMI) v(scode)
tran 5n 33.2u 0 10n
let vhalf = vsup/2

* decision k at tr0 + 0.5 us + k us
let t_first = tr0 + 0.5u
let t_last = tr0 + 29.5u

* flip point
* CMP is 1 while Iout < 0 at a decision, so it falls once on the rising ramp. The flip
* point is the mean of the pin currents at the last decision with CMP = 1 and the
* first with CMP = 0.
let t_from = t_first + 0.1u
meas tran t_fall when v(cmp)=$&vhalf fall=1 from=$&t_from
let k_fall = floor((t_fall - t_first)/1u + 1e-6)
let t_on = t_first + (k_fall - 1)*1u
let t_off = t_first + k_fall*1u
let t_after = t_off + 0.2u
meas tran iin_on find i(VMI) at=$&t_on
meas tran iin_off find i(VMI) at=$&t_off
let iin_flip = (iin_on + iin_off)/2
* offset against the zero of Iout
let os_pct = (iin_flip - $iz_pin_s)/2u*100

* one clean flip
let t_from2 = t_first + 0.2u
meas tran cmp_low_before min v(cmp) from=$&t_from2 to=$&t_off
meas tran cmp_high_after max v(cmp) from=$&t_after to=33.2u
let clean = (cmp_low_before gt vhalf) * (cmp_high_after lt vhalf)

* comparator input before decisions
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
