* Abesin core bench

.param ib = 2u
.param xpk = 0.472
.param vn = 0.61

* supplies, bias and held nodes
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
IB 0 ib {ib}
XBIAS vdd 0 ib pb pc pl vs0 vg br iin rf dacb nt abesin_bias
VIIN iin 0 0.6
VRF rf 0 0.6
VDACB dacb 0 0.6
* N1 and N2 at the output stage's level
VN1 n1 0 {vn}
VN2 n2 0 {vn}
XWELL vdnw 0 b1 b2 br abesin_wells

* input x
* Ideal copies of +-Ib x are added to D5 and D6 on top of the leaf's own branch sources,
* so ycore = (I1 - I2)/2 - Ib x is the core's own sine, apart from the periphery.
B5 vdd d5 I = {ib} * v(x)
B6 vdd d6 I = -{ib} * v(x)
VX x 0 dc 0 ac 1 PWL(0 0 2.5u {xpk} 7.5u {-xpk} 10u 0)

XCORE vdd 0 vdnw pb pc pl ib nt vs0 vg br b1 b2 d5 d6 g3 g4 s n1 n2 abesin_core

.control
set wr_singlescale
set wr_vecnames

* static error against the ideal y(x)
dc VX -0.5 0.5 0.01
let ycore = (i(VN2) - i(VN1))/2 - 2e-6*v(x)
let yideal = 2e-6*(v(x) - v(x)^3)/(1 + v(x)^2)
let err = ycore - yideal
meas dc static_err_max max err
meas dc static_err_min min err
let static_err_pct = 100*max(abs(static_err_max), abs(static_err_min))/2e-6
print static_err_pct
let vbs = max(max(v(b1) - v(vs0), v(b2) - v(vs0)), max(v(b1) - v(s), v(b2) - v(s)))
meas dc vbs_max max vbs
let vbs_max_mv = 1000*vbs_max
print vbs_max_mv

* core delay at 200 kHz
ac dec 40 1k 1g
let core = (i(VN2) - i(VN1))/2 / 2e-6
wrdata core_ac.txt core
meas ac ph200 find vp(core) at=200e3
meas ac mag0 find vm(core) at=1e3
let core_delay_ns = -ph200/(2*pi*200e3)*1e9
print core_delay_ns

* slow triangle, 20 kHz
alter @VX[pwl] = [ 0 0 12.5u 0.472 37.5u -0.472 62.5u 0.472 87.5u -0.472 112.5u 0.472 125u 0 ]
tran 50n 112.5u 0 100n
let ycore = (i(VN2) - i(VN1))/2 - 2e-6*v(x)
let iin = v(x)
wrdata core_static.txt ycore iin

* triangle at 200 kHz
alter @VX[pwl] = [ 0 0 1.25u 0.472 3.75u -0.472 6.25u 0.472 8.75u -0.472 11.25u 0.472 13.75u -0.472 16.25u 0.472 18.75u -0.472 21.25u 0.472 23.75u -0.472 25u 0 ]
tran 5n 25u 0 10n
let ycore = (i(VN2) - i(VN1))/2 - 2e-6*v(x)
let iin = v(x)
wrdata core_sine.txt ycore iin
.endc
.end
