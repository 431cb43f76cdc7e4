* The stored input-scale code of each corner (Abesin architecture, pin SCALE[3:0]:
* "stored per corner"). The decks pick the entry by supply, which tells the three
* corners of signoff/abesin.limits.toml apart (tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V).
* tt: from the recorded sweep runs/scale_sweep_tt.txt (make scale-sweep).
* ss_cold, ff_hot: the tt code, until their own sweeps are recorded.
.param scale_tt = 9
.param scale_ss_cold = 6
.param scale_ff_hot = 6
* scale_force >= 0 overrides the table: the recorded sweep (make scale-sweep) sets it with --at.
.param scale_force = -1
.param scode = {scale_force >= 0 ? scale_force : (vdd < 1.7 ? scale_ss_cold : (vdd > 1.9 ? scale_ff_hot : scale_tt))}
.param sb3 = {floor(scode/8)}
.param sb2 = {floor(scode/4) - 2*floor(scode/8)}
.param sb1 = {floor(scode/2) - 2*floor(scode/4)}
.param sb0 = {scode - 2*floor(scode/2)}
