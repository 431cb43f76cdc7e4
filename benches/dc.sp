* Abesin dc bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice

* supplies, deep n-well through an ammeter
VDD vdd 0 {vdd}
VDNW vdnw_s 0 {vdd}
VMDN vdnw_s vdnw 0

* IB and IIN
* Both sources carry 100 MOhm // 0.2 pF as a real source impedance. A lower shunt would
* add an offset of its own (10 MOhm at the 0.45 V input leaks 45 nA, 2.25% of Ib).
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p
IIN 0 iin 0
RIIN iin 0 100meg
CIIN iin 0 0.2p

* load with pin ammeters
XL vdd 0 outp_l outn_l abesin_load
VMP outp_l outp 0
VMN outn_l outn 0

* digital levels through inverter pairs
* The largest scale code is used unless a crossing run forces one with --at scale_force.
.param scale_force = -1
.param dc_code = {scale_force >= 0 ? scale_force : 15}
VS3 s3a 0 {vdd*floor(dc_code/8)}
VS2 s2a 0 {vdd*(floor(dc_code/4) - 2*floor(dc_code/8))}
VS1 s1a 0 {vdd*(floor(dc_code/2) - 2*floor(dc_code/4))}
VS0 s0a 0 {vdd*(dc_code - 2*floor(dc_code/2))}
VT5 t5a 0 0
VT4 t4a 0 0
VT3 t3a 0 0
VT2 t2a 0 0
VT1 t1a 0 0
VT0 t0a 0 0
VCK cka 0 0
VEN ena 0 0
VK4 k4a 0 {vdd}
VK3 k3a 0 0
VK2 k2a 0 0
VK1 k1a 0 0
VK0 k0a 0 0
VPARK parka 0 0
XD1 vdd 0 s3a s3 abesin_drive
XD2 vdd 0 s2a s2 abesin_drive
XD3 vdd 0 s1a s1 abesin_drive
XD4 vdd 0 s0a s0 abesin_drive
XD5 vdd 0 t5a t5 abesin_drive
XD6 vdd 0 t4a t4 abesin_drive
XD7 vdd 0 t3a t3 abesin_drive
XD8 vdd 0 t2a t2 abesin_drive
XD9 vdd 0 t1a t1 abesin_drive
XD10 vdd 0 t0a t0 abesin_drive
XD11 vdd 0 cka ck abesin_drive
XD12 vdd 0 ena en abesin_drive
XD13 vdd 0 k4a c4 abesin_drive
XD14 vdd 0 k3a c3 abesin_drive
XD15 vdd 0 k2a c2 abesin_drive
XD16 vdd 0 k1a c1 abesin_drive
XD17 vdd 0 k0a c0 abesin_drive
XD18 vdd 0 parka park abesin_drive
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
CCMP cmp 0 5f

* NPN ESTIMATE
* The MOS models lack the vertical n+ / p-well / deep n-well NPN, so one kit npn_05v5
* (1 um x 1 um emitter) per n+ region sees that region's forward bias through an E copy.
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
BT tk 0 V=temper

.control
* clamps' drain currents, which dc keeps only when asked
save all @m.xdut.xclamp.xmc1a.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xclamp.xmc2a.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xclamp.xmcra.msky130_fd_pr__nfet_03v3_nvt[id]

* TRIM = 000000b, COPY_TRIM = 10000b, Iin = 0
op

* TRIM = 000000b, COPY_TRIM = 00000b
alter VK4 dc = 0
dc IIN -1u 1u 0.05u

* TRIM = 111111b, COPY_TRIM = 11111b
alter VT5 dc = {vdd}
alter VT4 dc = {vdd}
alter VT3 dc = {vdd}
alter VT2 dc = {vdd}
alter VT1 dc = {vdd}
alter VT0 dc = {vdd}
alter VK4 dc = {vdd}
alter VK3 dc = {vdd}
alter VK2 dc = {vdd}
alter VK1 dc = {vdd}
alter VK0 dc = {vdd}
dc IIN -1u 1u 0.05u

* TRIM = 111111b, COPY_TRIM = 10000b, Iin = 0
alter VK3 dc = 0
alter VK2 dc = 0
alter VK1 dc = 0
alter VK0 dc = 0
op

* TRIM = 100000b, COPY_TRIM = 10000b
alter VT4 dc = 0
alter VT3 dc = 0
alter VT2 dc = 0
alter VT1 dc = 0
alter VT0 dc = 0
dc IIN -1u 1u 0.05u

* start-up clamps
* Their current flows from the wells to VS0, which neither I(VDNW) nor the NPN estimate
* sees. Largest well, at the operating code over the input range; the end codes apart.
foreach sweep dc1 dc2 dc3
  setplot $sweep
  let clamp_b1 = abs(@m.xdut.xclamp.xmc1a.msky130_fd_pr__nfet_03v3_nvt[id])
  let clamp_b2 = abs(@m.xdut.xclamp.xmc2a.msky130_fd_pr__nfet_03v3_nvt[id])
  let clamp_br = abs(@m.xdut.xclamp.xmcra.msky130_fd_pr__nfet_03v3_nvt[id])
  let clamp_well = max(vecmax(clamp_b1), max(vecmax(clamp_b2), vecmax(clamp_br)))
end
let clamp_na = dc3.clamp_well*1e9
let clamp_endcode_na = max(dc1.clamp_well, dc2.clamp_well)*1e9

* body bias and headroom
let ut = 8.617333e-5*(dc1.v(tk)[0] + 273.15)
let vbs1 = max(max(dc1.v(xdut.b1) - dc1.v(xdut.vs0), dc1.v(xdut.b1) - dc1.v(xdut.s)), max(dc1.v(xdut.b2) - dc1.v(xdut.vs0), dc1.v(xdut.b2) - dc1.v(xdut.s)))
let vbs2 = max(max(dc2.v(xdut.b1) - dc2.v(xdut.vs0), dc2.v(xdut.b1) - dc2.v(xdut.s)), max(dc2.v(xdut.b2) - dc2.v(xdut.vs0), dc2.v(xdut.b2) - dc2.v(xdut.s)))
let vbs_max_mv = max(vecmax(vbs1), vecmax(vbs2))*1000
let vds1 = min(dc1.v(xdut.n1) - dc1.v(xdut.s), dc1.v(xdut.n2) - dc1.v(xdut.s))
let vds2 = min(dc2.v(xdut.n1) - dc2.v(xdut.s), dc2.v(xdut.n2) - dc2.v(xdut.s))
let vds3 = min(dc3.v(xdut.n1) - dc3.v(xdut.s), dc3.v(xdut.n2) - dc3.v(xdut.s))
* The end codes' headroom is printed apart, because code and input together drive the
* core to |x| near 0.9 there, which no trimmed part sees.
let vds_min_ut = vecmin(vds3)/ut
let vds_endcode_min_ut = min(vecmin(vds1), vecmin(vds2))/ut

* deep n-well leakage
let npn1 = dc1.i(VC1)*23.2 + dc1.i(VC2)*11.6 + dc1.i(VC3)*11.6 + dc1.i(VC4)*23.2 + dc1.i(VC5)*11.6 + dc1.i(VC6)*11.6 + dc1.i(VC7)*2.9
let npn2 = dc2.i(VC1)*23.2 + dc2.i(VC2)*11.6 + dc2.i(VC3)*11.6 + dc2.i(VC4)*23.2 + dc2.i(VC5)*11.6 + dc2.i(VC6)*11.6 + dc2.i(VC7)*2.9
let leak1 = abs(npn1) + abs(dc1.i(VMDN))
let leak2 = abs(npn2) + abs(dc2.i(VMDN))
let dnw_leak_pct = max(vecmax(leak1), vecmax(leak2))/2u*100
let npn_only_pct = max(vecmax(abs(npn1)), vecmax(abs(npn2)))/2u*100

* cascode headroom over D5 and D6
let vsd1 = min(dc1.v(xdut.xcore.x5) - dc1.v(xdut.d5), dc1.v(xdut.xcore.x6) - dc1.v(xdut.d6))
let vsd2 = min(dc2.v(xdut.xcore.x5) - dc2.v(xdut.d5), dc2.v(xdut.xcore.x6) - dc2.v(xdut.d6))
let vsd_casc_min_mv = min(vecmin(vsd1), vecmin(vsd2))*1000
* end codes at Iin = 0 (point 20 of 41)
let vsd_casc_search_mv = min(vsd1[20], vsd2[20])*1000
* operating code over the input range
let vsd3 = min(dc3.v(xdut.xcore.x5) - dc3.v(xdut.d5), dc3.v(xdut.xcore.x6) - dc3.v(xdut.d6))
let vsd_casc_use_mv = vecmin(vsd3)*1000

* input DAC step at Iin = 0, the copy code at 10000b
let d0 = op1.i(VMP) - op1.i(VMN)
let d63 = op2.i(VMP) - op2.i(VMN)
let dac_step_pct = (d63 - d0)/63/2u*100

print clamp_na clamp_endcode_na vbs_max_mv vds_min_ut vds_endcode_min_ut dnw_leak_pct npn_only_pct vsd_casc_min_mv vsd_casc_search_mv vsd_casc_use_mv dac_step_pct
.endc
.end
