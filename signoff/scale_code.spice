* The stored input-scale code of each corner (Abesin architecture, pin SCALE[3:0]:
* "stored per corner"). The decks pick the entry by supply, which tells the three
* corners of signoff/abesin.limits.toml apart (tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V).
* Each code is the one of least THD in the recorded sweep (make scale-sweep):
* tt: runs/scale_sweep_tt.txt.
* ss_cold: runs/scale_sweep_ss_cold.txt; ff_hot: runs/scale_sweep_ff_hot.txt (the same target).
.param scale_tt = 9
.param scale_ss_cold = 13
.param scale_ff_hot = 8
* scale_force >= 0 overrides the table: the recorded sweep (make scale-sweep) sets it with --at.
.param scale_force = -1
.param scode = {scale_force >= 0 ? scale_force : (vdd < 1.7 ? scale_ss_cold : (vdd > 1.9 ? scale_ff_hot : scale_tt))}
.param sb3 = {floor(scode/8)}
.param sb2 = {floor(scode/4) - 2*floor(scode/8)}
.param sb1 = {floor(scode/2) - 2*floor(scode/4)}
.param sb0 = {scode - 2*floor(scode/2)}
