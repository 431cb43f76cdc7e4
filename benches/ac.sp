* Abesin ac bench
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

* IIN at zero, ac 1 A
IIN 0 iin_s dc 0 ac 1
RIIN iin_s 0 100meg
CIIN iin_s 0 0.2p
VMI iin_s iin 0

* load with pin ammeters
XL vddl 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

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
* the top with ammeters on D5 and D6
* ac.py adds abesin_probed, the top with D5 and D6 split between abesin_trim and
* abesin_core, so that the branch currents I5 and I6 are read where they enter the core.
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin_probed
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

* output pair conductances
* ac.py puts in the probes of the output pair's devices, found by their nets, so that
* an extracted core, which names and splits them otherwise, is read too.
let gm1 = M1_GM
let gmb1 = M1_GMBS
let gds1 = M1_GDS
let gm2 = M2_GM
let gmb2 = M2_GMBS
let gds2 = M2_GDS
set gm1v = "$&gm1"
set gmb1v = "$&gmb1"
set gds1v = "$&gds1"
set gm2v = "$&gm2"
set gmb2v = "$&gmb2"
set gds2v = "$&gds2"

* pin and core responses
* The core's own path is read at its drains as well, because the copies skip the core's
* loops and a slow core would not show in the pin current alone.
ac dec 40 1k 1g
let iout = (i(VMP) - i(VMN))/2
let i1 = $gm1v*(v(xdut.g4) - v(xdut.s)) + $gmb1v*(v(xdut.b1) - v(xdut.s)) + $gds1v*(v(xdut.n1) - v(xdut.s))
let i2 = $gm2v*(v(xdut.g3) - v(xdut.s)) + $gmb2v*(v(xdut.b2) - v(xdut.s)) + $gds2v*(v(xdut.n2) - v(xdut.s))
let core = (i1 - i2)/2
let copy = core - iout
wrdata ac.txt iout core copy

* branch delays at zero input
let i5 = i(v.xdut.vm5)
let i6 = i(v.xdut.vm6)
wrdata branch_x0.txt i5 i6

* input pole
* The input node is taken at Iin = -Ib/2, where the input diode carries the least current.
alter IIN dc = -1u
op
ac dec 40 1k 1g
let zin = v(iin)
wrdata zin.txt zin
let i5 = i(v.xdut.vm5)
let i6 = i(v.xdut.vm6)
wrdata branch_xn.txt i5 i6

* branch delays at Iin = +Ib/2
alter IIN dc = 1u
op
ac dec 40 10k 10meg
let i5 = i(v.xdut.vm5)
let i6 = i(v.xdut.vm6)
wrdata branch_xp.txt i5 i6
.endc
.end
