* Test inputs for measure/abesin_measure.py, ideal elements only.
* Run from this directory:  ngspice -b cases.sp
* Writes tran_thd.txt, tran_settle.txt, ac_bw.txt, ac_bw_nosingle.txt,
* ac_pm.txt, noise_rc.txt, dc_zero.txt.

* --- thd: 200 kHz triangle input, inverted output with known harmonics
* triangle -1..+1, positive peaks at 2.5u + k*5u; a zero pulse width is
* taken as the default (tstop) and gives a flat top, so the top is 1 ns
vtri tri 0 pulse(-1 1 0 2.4995u 2.4995u 1n 5u)
rtri tri 0 1
* out = -2u*(sin(th) + 0.03 sin(3th) + 0.01 sin(5th)), th = 2pi*200k*(t-1.25u)
* so th = pi/2 at the triangle peaks: out = -2u*0.98 there
bout out 0 v = -2e-6*(sin(1.2566370614359173e6*(time-1.25e-6))
+ + 0.03*sin(3*1.2566370614359173e6*(time-1.25e-6))
+ + 0.01*sin(5*1.2566370614359173e6*(time-1.25e-6)))
rout out 0 1

* --- settle: RC step (tau = 100 ns) and series RLC (zeta = 0.158)
vstep step 0 pulse(0 1 1u 1p 1p 10u 20u)
rs1 step rc 1k
cs1 rc 0 100p
rs2 step l1 100
ls2 l1 rlc 10u
cs2 rlc 0 100p

* --- bw: single poles at 159.155 kHz (1k, 1n) and 318.31 kHz (1k, 0.5n)
vac ain 0 dc 0 ac 1
rb1 ain p1 1k
cb1 p1 0 1n
rb2 ain p2 1k
cb2 p2 0 0.5n

* --- pm: T = 1000 / ((1 + s/2pi1k)(1 + s/2pi fp2)), fp2 = 2 MHz and 5 MHz
e1 g1 0 ain 0 1000
rp1 g1 d1 1k
cp1 d1 0 159.15494n
e2 g2 0 d1 0 1
rp2 g2 ta 1k
cp2 ta 0 79.577472p
rp3 g2 tb 1k
cp3 tb 0 31.830989p

* --- noise: 10k || 1n at node nz (corner 15.915 kHz), driven by a
* noiseless VCCS so that the noise analysis has an input
gn nz 0 ain 0 1e-6
rn nz 0 10k
cn nz 0 1n

* --- zero: y1 = x - 0.123 (one crossing), y2 = x^2 - 0.25 (two),
* y3 = x^2 + 0.1 (none)
vx x 0 dc 0
by1 y1 0 v = v(x) - 0.123
by2 y2 0 v = v(x)*v(x) - 0.25
by3 y3 0 v = v(x)*v(x) + 0.1

.options reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 40n 10u 0 40n
wrdata tran_thd.txt v(tri) i(vtri) v(out)
tran 4n 2.6u 0 4n
wrdata tran_settle.txt v(rc) v(rlc)
ac dec 20 1e3 1e8
* plot names are numbered across analyses (ac2, noise2 here): keep the name
set acplot = $curplot
wrdata ac_bw.txt v(p1) v(p2)
wrdata ac_pm.txt v(ta) v(tb)
noise v(nz) vac dec 20 1e3 1e7
* the spectrum plot is the one before the integrated-noise plot
setplot previous
wrdata noise_rc.txt onoise_spectrum
dc vx -1 1 0.01
wrdata dc_zero.txt v(y1) v(y2) v(y3)
unset wr_singlescale
setplot $acplot
wrdata ac_bw_nosingle.txt v(p1) v(p2)
.endc
.end
