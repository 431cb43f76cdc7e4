* abesin_cmp block bench on the abesin_load pair

* Models for hand runs; sign-off benches take theirs from the sign-off tool.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.option seed=1
* Tight tolerance: at reltol 1e-3 and 1e-4 the decisions near 0 mV dithered by up to
* +-0.5 mV from integration error alone; at 1e-5 they flip cleanly at the input step.
.option reltol=1e-5
* Kit inverters that give CLK and CMP_EN real edges ($PDK_ROOT is /opt/pdk here).
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/abesin_load.spice
.include ../../build/xschem/abesin_cmp.spice

* i0: load current a side (inputs at VDD - 0.5 V); vr: ramp end, +-vr differential;
* nclk: clocks per ramp; tr0: ramp start; ten: CMP_EN rises (idle before it).
.param i0=1u vr=5m nclk=50 tper=1u tr0=10u ten=4u
.param tr1={tr0+nclk*tper} tr2={tr0+2*nclk*tper} tstop={tr0+2*nclk*tper+2*tper}
.csparam vsup={vdd} tper={tper} tr0={tr0} tr1={tr1} tr2={tr2} ten={ten} tstop={tstop}

* Supplies: the block alone on VDD, so idle_ua is its own current.
VVDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VLD vld 0 {vdd}

* Load and its bias: current sinks of i0 each; a differential of -vr -> +vr -> -vr
* (V(INP)-V(INN) = -500 kOhm * (IP - IN)), common mode held.
XLOAD vld 0 inp inn abesin_load
IP inp 0 PWL(0 {i0+vr/1meg} {tr0} {i0+vr/1meg} {tr1} {i0-vr/1meg} {tr2} {i0+vr/1meg})
IN inn 0 PWL(0 {i0-vr/1meg} {tr0} {i0-vr/1meg} {tr1} {i0+vr/1meg} {tr2} {i0-vr/1meg})

* 1 MHz clock with 5 ns edges and the enable, each through two kit inverters.
VCK clkr 0 PULSE(0 {vdd} 0.25u 5n 5n 495n {tper})
VEN enr 0 PWL(0 0 {ten} 0 {ten+5n} {vdd})
XCK1 clkr 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_2
XCK2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
XEN1 enr 0 0 vdrv vdrv enb sky130_fd_sc_hd__inv_2
XEN2 enb 0 0 vdrv vdrv cmp_en sky130_fd_sc_hd__inv_2

* Zero-volt sources in series with the inputs: the block's mean input current.
VMP inp inpd 0
VMN inn innd 0
XDUT vdd 0 inpd innd clk cmp_en cmp abesin_cmp
* CMP drives one kit inverter, as a logic input would.
XLD cmp 0 0 vdrv vdrv cmpb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
tran 2n $&tstop 0 5n
let half = vsup/2
let vd = v(inp) - v(inn)
* Rising clock edges at the block: clkr edge midpoint plus two inverter delays.
meas tran te0 when v(clk)=$&half rise=1
* Idle: CMP_EN low, CLK running.
meas tran iidle avg i(VVDD) from=1u to=$&ten
let idle_ua = -iidle*1e6
meas tran iact avg i(VVDD) from=$&tr0 to=$&tr1
let iact_ua = -iact*1e6
meas tran iinp avg i(VMP) from=$&tr0 to=$&tr1
let iin_na = iinp*1e9
meas tran vdc_p find v(inp) at=3.9u
meas tran vdc_n find v(inn) at=3.9u
meas tran cmp_start find v(cmp) at=$&tr0
if cmp_start > half
  echo "WARNING: CMP already high at the ramp start: os_mv is not valid"
end
* Rising ramp: first edge that gives CMP = 1; os = mean of the inputs sampled just
* before that edge and the edge before it (linear in the ramp).
meas tran tflip when v(cmp)=$&half rise=1 from=$&tr0
let k = floor((tflip - te0)/tper)
let te = te0 + k*tper
let ta = te - 10n
let tb = ta - tper
meas tran vd1 find vd at=$&ta
meas tran vd0 find vd at=$&tb
let os_mv = 500*(vd0 + vd1)
* Kickback at INP through the 500 kOhm load, at the flip edge (rising) and the next
* falling edge (reset), and the common mode left at the next sampling instant
* (against its value while idle).
let tw = te + 200n
let tf = te + tper/2
let tfw = tf + 200n
let tfa = tf - 10n
let tn = ta + tper
meas tran vpre find v(inp) at=$&ta
meas tran vminr min v(inp) from=$&te to=$&tw
meas tran vmaxr max v(inp) from=$&te to=$&tw
meas tran vpref find v(inp) at=$&tfa
meas tran vminf min v(inp) from=$&tf to=$&tfw
meas tran vmaxf max v(inp) from=$&tf to=$&tfw
meas tran vnext find v(inp) at=$&tn
meas tran vnextn find v(inn) at=$&tn
meas tran dpre find vd at=$&ta
meas tran dminr min vd from=$&te to=$&tw
meas tran dmaxr max vd from=$&te to=$&tw
let kick_rise_min_mv = 1000*(vminr - vpre)
let kick_rise_max_mv = 1000*(vmaxr - vpre)
let kick_fall_min_mv = 1000*(vminf - vpref)
let kick_fall_max_mv = 1000*(vmaxf - vpref)
let kick_dm_min_mv = 1000*(dminr - dpre)
let kick_dm_max_mv = 1000*(dmaxr - dpre)
let resid_uv = 1e6*((vnext + vnextn) - (vdc_p + vdc_n))/2
* Falling ramp: first edge after tr1 that gives CMP = 0.
meas tran tflip2 when v(cmp)=$&half fall=1 from=$&tr1
let k2 = floor((tflip2 - te0)/tper)
let te2 = te0 + k2*tper
let ta2 = te2 - 10n
let tb2 = ta2 - tper
meas tran ve1 find vd at=$&ta2
meas tran ve0 find vd at=$&tb2
let os2_mv = 500*(ve0 + ve1)
let hyst_mv = os2_mv - os_mv
echo "RESULT"
print os_mv hyst_mv idle_ua iact_ua iin_na vdc_p cmp_start
print kick_rise_min_mv kick_rise_max_mv kick_fall_min_mv kick_fall_max_mv kick_dm_min_mv kick_dm_max_mv resid_uv
.endc
.end
