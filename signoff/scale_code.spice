* stored codes, the least THD in make scale-sweep
.param scale_tt = 8
.param scale_ss_cold = 10
.param scale_ff_hot = 8
* override, set with --at
.param scale_force = -1

* The corner is told by its temperature and supply together. A case with no stored code
* gives CODE = -1 and every deck stops on it, because a crossing such as fast and hot at
* 1.62 V would otherwise run silently at another corner's code. The crossings give theirs
* by hand.
.subckt abesin_scale_code S3 S2 S1 S0 CODE
BCODE CODE 0 V = {scale_force} >= 0 ? {scale_force} : (abs(temper - 27) < 0.5 && abs({vdd} - 1.8) < 1m ? {scale_tt} : (abs(temper + 20) < 0.5 && abs({vdd} - 1.62) < 1m ? {scale_ss_cold} : (abs(temper - 85) < 0.5 && abs({vdd} - 1.98) < 1m ? {scale_ff_hot} : -1)))
B3 S3 0 V = {vdd} * (floor(v(CODE)/8) - 2*floor(v(CODE)/16))
B2 S2 0 V = {vdd} * (floor(v(CODE)/4) - 2*floor(v(CODE)/8))
B1 S1 0 V = {vdd} * (floor(v(CODE)/2) - 2*floor(v(CODE)/4))
B0 S0 0 V = {vdd} * (v(CODE) - 2*floor(v(CODE)/2))
.ends abesin_scale_code
