* Abesin startup bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* Gear integration is used, because the trapezoidal rule rings on the pin ammeters after
* a 1 us ramp.
.option method=gear
.param tramp = 10u
.param tib = 0

* supplies, all ramped
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VDNW vdnw_s 0 PWL(0 0 {tramp} {vdd})
VMDN vdnw_s vdnw 0
VDDL vddl 0 PWL(0 0 {tramp} {vdd})
VDDD vddd 0 PWL(0 0 {tramp} {vdd})

* IB through 100 MOhm // 0.2 pF
IB 0 ib PWL(0 0 {tib} 0 {tib + 0.1u} 2u)
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN at zero
IIN 0 iin_s 0
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0

* load with pin ammeters
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

* stored scale code, ramping with VDDD
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive

* reset code, comparator idle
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

* gate load on CMP
CCMP cmp 0 5f
XCOPY vddd 0 c4 c3 c2 c1 c0 park abesin_copy_mid
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin

* NPN ESTIMATE
* One kit npn_05v5 per n+ region, as in the dc bench. The collectors sit at vdd from
* t = 0, so they add no charging current of their own and stay forward-active at any VDNW.
EA1 qa1 0 xdut.b1 xdut.vs0 1
EA2 qa2 0 xdut.b1 xdut.s 1
EA3 qa3 0 xdut.b1 xdut.n1 1
EA4 qa4 0 xdut.b2 xdut.vs0 1
EA5 qa5 0 xdut.b2 xdut.s 1
EA6 qa6 0 xdut.b2 xdut.n2 1
EA7 qa7 0 xdut.br xdut.vs0 1
VC1 qc1 0 {vdd}
VC2 qc2 0 {vdd}
VC3 qc3 0 {vdd}
VC4 qc4 0 {vdd}
VC5 qc5 0 {vdd}
VC6 qc6 0 {vdd}
VC7 qc7 0 {vdd}
XQ1 qc1 qa1 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ2 qc2 qa2 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ3 qc3 qa3 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ4 qc4 qa4 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ5 qc5 qa5 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ6 qc6 qa6 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQ7 qc7 qa7 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.control
set wr_singlescale
set wr_vecnames
save v(xdut.b1) v(xdut.b2) v(xdut.vs0) v(xdut.s) v(xdut.dacb) i(VMP) i(VMN) i(VDD) i(VMDN) i(VC1) i(VC2) i(VC3) i(VC4) i(VC5) i(VC6) i(VC7) v(scode)

* 10 US RAMP, IB FROM THE START
tran 10n 40u 0 20n

* missing scale code
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end

* settling and body bias
let iout = (i(VMP) - i(VMN))/2
wrdata startup.txt iout
let vbs = max(max(v(xdut.b1) - v(xdut.vs0), v(xdut.b1) - v(xdut.s)), max(v(xdut.b2) - v(xdut.vs0), v(xdut.b2) - v(xdut.s)))
meas tran vbs_pk max vbs
let vbs_peak_mv = vbs_pk*1000

* deep n-well leakage
* The peak holds the charging current of the well junctions while VDNW ramps.
let npn = i(VC1)*23.2 + i(VC2)*11.6 + i(VC3)*11.6 + i(VC4)*23.2 + i(VC5)*11.6 + i(VC6)*11.6 + i(VC7)*2.9
let leak = abs(npn) + abs(i(VMDN))
meas tran leak_pk max leak
meas tran leak_after max leak from=10.1u to=40u
let dnw_peak_pct = leak_pk/2u*100
let dnw_after_pct = leak_after/2u*100

* final values
meas tran iout_end avg iout from=37u to=40u
let iout_end_na = iout_end*1e9
meas tran idd_end avg i(VDD) from=37u to=40u
meas tran idn_end avg i(VMDN) from=37u to=40u
let idd_end_ua = -(idd_end + idn_end)*1e6

* ready for a search
* Deviations count from 11.5 us, the first decision of a search whose start rises at
* 10.3 us with a 1 MHz CLK.
meas tran dacb_end avg v(xdut.dacb) from=37u to=40u
let dacb_dev = abs(v(xdut.dacb) - dacb_end)
meas tran dacb_dev_max max dacb_dev from=11.5u to=40u
let dacb_dev_mv = dacb_dev_max*1000
let iout_dev = abs(iout - iout_end)
meas tran iout_dev_max max iout_dev from=11.5u to=40u
let iout_dev_na = iout_dev_max*1e9

print vbs_peak_mv dnw_peak_pct dnw_after_pct iout_end_na idd_end_ua iout_dev_na dacb_dev_mv

* FAST RAMP, 1 US
alterparam tramp = 1u
reset
tran 10n 31u 0 20n
let iout_fast = (i(VMP) - i(VMN))/2
wrdata startup_fast.txt iout_fast
let vbs_fast = max(max(v(xdut.b1) - v(xdut.vs0), v(xdut.b1) - v(xdut.s)), max(v(xdut.b2) - v(xdut.vs0), v(xdut.b2) - v(xdut.s)))
meas tran vbs_pk_fast max vbs_fast
let vbs_peak_fast_mv = vbs_pk_fast*1000
print vbs_peak_fast_mv

* LATE BIAS, IB 5 US AFTER THE SUPPLY
alterparam tib = 6u
reset
tran 10n 36u 0 20n
let iout_late = (i(VMP) - i(VMN))/2
wrdata startup_late.txt iout_late
let vbs_late = max(max(v(xdut.b1) - v(xdut.vs0), v(xdut.b1) - v(xdut.s)), max(v(xdut.b2) - v(xdut.vs0), v(xdut.b2) - v(xdut.s)))
meas tran vbs_pk_late max vbs_late
let vbs_peak_late_mv = vbs_pk_late*1000
print vbs_peak_late_mv
.endc
.end
