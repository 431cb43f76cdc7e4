* Abesin drive bench
.include spice/abesin.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* supplies
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}

* IB through 100 MOhm // 0.2 pF
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN ramped over +-Ib/2 and a little past, 10 nA a us
* A .dc sweep of the macro needs gmin stepping at every point (4 s a point); the ramp is
* slow enough that the input node's delay moves the drives by under 2 pA.
IIN 0 iin_s PWL(0 -1.02u 5u -1.02u 209u 1.02u)
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0

* load with pin ammeters, as in the sine bench
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

* stored scale code
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive

* TRIM = 100000b, COPY_TRIM = 10000b, copies in use, comparator idle
* The pin drivers are those of the sine bench, in its order, so that a sample draws the
* same part as the sine bench's sample of that number.
VCK cka 0 0
VT5 t5a 0 {vdd}
VT4 t4a 0 0
VT3 t3a 0 0
VT2 t2a 0 0
VT1 t1a 0 0
VT0 t0a 0 0
VEN ena 0 0
VC4 c4a 0 {vdd}
VC3 c3a 0 0
VC2 c2a 0 0
VC1 c1a 0 0
VC0 c0a 0 0
VPARK parka 0 0
XDCK vddd 0 cka ck abesin_drive
XD5 vddd 0 t5a t5 abesin_drive
XD6 vddd 0 t4a t4 abesin_drive
XD7 vddd 0 t3a t3 abesin_drive
XD8 vddd 0 t2a t2 abesin_drive
XD9 vddd 0 t1a t1 abesin_drive
XD10 vddd 0 t0a t0 abesin_drive
XD11 vddd 0 ena en abesin_drive
XD12 vddd 0 c4a c4 abesin_drive
XD13 vddd 0 c3a c3 abesin_drive
XD14 vddd 0 c2a c2 abesin_drive
XD15 vddd 0 c1a c1 abesin_drive
XD16 vddd 0 c0a c0 abesin_drive
XD17 vddd 0 parka park abesin_drive

* the top with ammeters
* drive.py adds abesin_probed: VM5 and VM6 read the drives from abesin_trim into the
* core's D5 and D6, VMC1 and VMC2 the copies' currents from N1 and N2 into abesin_trim.
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin_probed
CCMP cmp 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 209u 0 0.5u

* missing scale code
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end

let iin = i(VMI)
let i5 = i(v.xdut.vm5)
let i6 = i(v.xdut.vm6)
let ic1 = -i(v.xdut.vmc1)
let ic2 = -i(v.xdut.vmc2)
wrdata drive.txt iin i5 i6 ic1 ic2
.endc
.end
