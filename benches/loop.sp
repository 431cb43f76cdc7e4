* Abesin loop bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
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

* IIN, set at each point
IIN 0 iin_s dc 0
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

* TRIM, comparator idle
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
XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin
CCMP cmp 0 5f

* RETURN-RATIO PROBES
* Every loop closes inside one block, with no port where a series probe could sit, so each
* loop gain is taken as Bode's return ratio of one transconductance k (T = -v_c / 1 V).
* VS0, VG, PC, IB and the trim's diodes are diodes, not loops.

* bulk1, gmbs of M5 from D5 to VS0
* The cancelling G sees v_c through a 1 F / 1 MOhm high pass, so it carries no current at
* the operating point and the loop stays closed at dc.
Ebulk1 cbulk1 0 xdut.b1 xdut.vs0 1
Cbulk1 cbulk1 hbulk1 1
Rbulk1 hbulk1 0 1meg
Gbulk1 xdut.d5 xdut.vs0 hbulk1 0 0
Ibulk1 xdut.d5 xdut.vs0 dc 0 ac 0

* bulk2, gmbs of M6 from D6 to VS0
Ebulk2 cbulk2 0 xdut.b2 xdut.vs0 1
Cbulk2 cbulk2 hbulk2 1
Rbulk2 hbulk2 0 1meg
Gbulk2 xdut.d6 xdut.vs0 hbulk2 0 0
Ibulk2 xdut.d6 xdut.vs0 dc 0 ac 0

* casc1, gm of XMA1 from R1 to VSS
Ecasc1 ccasc1 0 xdut.n1 0 1
Ccasc1 ccasc1 hcasc1 1
Rcasc1 hcasc1 0 1meg
Gcasc1 xdut.xout.r1 0 hcasc1 0 0
Icasc1 xdut.xout.r1 0 dc 0 ac 0

* casc2, gm of XMA2 from R2 to VSS
Ecasc2 ccasc2 0 xdut.n2 0 1
Ccasc2 ccasc2 hcasc2 1
Rcasc2 hcasc2 0 1meg
Gcasc2 xdut.xout.r2 0 hcasc2 0 0
Icasc2 xdut.xout.r2 0 dc 0 ac 0

* pref, gm of XPREF from PX to VDD
Epref cpref 0 xdut.pb vdd 1
Cpref cpref hpref 1
Rpref hpref 0 1meg
Gpref xdut.xbias.px vdd hpref 0 0
Ipref xdut.xbias.px vdd dc 0 ac 0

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
let vdd_v = v(vdd)
set vddv = "$&vdd_v"

* FIVE POINTS
* x0, xp and xn are Iin = 0, +Ib/2 and -Ib/2 at TRIM = 100000b, t0 and t63 the DAC's end
* codes at Iin = 0. Their values and the counters are kept in the const plot.
setplot const
let iin_pt = vector(5)*0
let iin_pt[1] = 1e-6
let iin_pt[2] = -1e-6
compose trim_pt values 32 32 32 0 63
let n = 0
let first = 1
let firstp = 1
let dead = 0
set cols = ( )
foreach pt x0 xp xn t0 t63
  setplot const
  let ii = iin_pt[n]
  set iiv = "$&ii"
  alter IIN dc = $iiv
  let code = trim_pt[n]
  let lv = $vddv*floor(code/32)
  set lv = "$&lv"
  alter VT5 dc = $lv
  let lv = $vddv*(floor(code/16) - 2*floor(code/32))
  set lv = "$&lv"
  alter VT4 dc = $lv
  let lv = $vddv*(floor(code/8) - 2*floor(code/16))
  set lv = "$&lv"
  alter VT3 dc = $lv
  let lv = $vddv*(floor(code/4) - 2*floor(code/8))
  set lv = "$&lv"
  alter VT2 dc = $lv
  let lv = $vddv*(floor(code/2) - 2*floor(code/4))
  set lv = "$&lv"
  alter VT1 dc = $lv
  let lv = $vddv*(code - 2*floor(code/2))
  set lv = "$&lv"
  alter VT0 dc = $lv
  let n = n + 1

  * operating point and each k
  op
  let k_bulk1 = @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[gmbs]
  let k_bulk2 = @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[gmbs]
  let k_casc1 = @m.xdut.xout.xma1.msky130_fd_pr__nfet_01v8[gm]
  let k_casc2 = @m.xdut.xout.xma2.msky130_fd_pr__nfet_01v8[gm]
  let k_pref = @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_lvt[gm]
  set opplot = $curplot

  * bulk drivers and cascodes
  foreach lp bulk1 bulk2 casc1 casc2
    * cancel k, inject k x 1 V
    let kk = {$opplot}.k_$lp
    set kv = "$&kk"
    alter G$lp gain = -$kv
    alter I$lp acmag = $kv
    ac dec 20 10 10g
    let tl = -v(c$lp)
    set here = $curplot
    if const.first
      set base = $here
      let const.first = 0
    end
    setplot $base
    let {$lp}_$pt = {$here}.tl
    * An output cascode whose side would carry a negative current at a DAC end code is cut
    * off and its |T| stays below 1. Such a loop has no margin, so it is named, counted in
    * loops_below_unity and left out of loop.txt.
    let tmax = vecmax(abs({$lp}_$pt))
    if tmax gt 1
      set cols = ( $cols {$lp}_$pt )
    else
      echo "below unity: {$lp}_$pt"
      let const.dead = const.dead + 1
    end
    alter G$lp gain = 0
    alter I$lp acmag = 0
  end

  * reference, a cascoded diode
  * Its sweep starts at 100 kHz, because with k cancelled the network still returns about
  * 1/200 of k's path at PB, and T turns over below the diode's pole near 10 kHz. From
  * 100 kHz that share moves the phase of T by less than 0.3 degree where |T| = 1.
  let kk = {$opplot}.k_pref
  set kv = "$&kk"
  alter Gpref gain = -$kv
  alter Ipref acmag = $kv
  ac dec 20 100k 10g
  let tl = -v(cpref)
  set here = $curplot
  if const.firstp
    set basep = $here
    let const.firstp = 0
  end
  setplot $basep
  let pref_$pt = {$here}.tl
  alter Gpref gain = 0
  alter Ipref acmag = 0
end

setplot $base
wrdata loop.txt $cols
setplot $basep
wrdata loop_pref.txt pref_x0 pref_xp pref_xn pref_t0 pref_t63
let loops_below_unity = const.dead
print loops_below_unity
.endc
.end
