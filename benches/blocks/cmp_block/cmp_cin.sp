* cmp_cin: small-signal capacitance at INP of abesin_cmp, by state.
* Run from the repository root after make netlist:  ngspice -b benches/blocks/cmp_block/cmp_cin.sp
*   A: CMP_EN low (idle)              - input gates open, pair gates held at VDD
*   B: CMP_EN high, CLK low (reset)   - input gates conduct: the pair's gate is seen
*   C: CMP_EN high, CLK high (decide) - input gates open again, pair gates sampled
* INP and INN at 1.3 V DC; cin = -Im(I(VINP)) / (2 pi f) at 100 kHz.

* Models for hand runs; sign-off benches take theirs from the sign-off tool.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vin=1.3
.temp 27
.include ../../../build/xschem/abesin_cmp.spice

VVDD vdd 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}

VINPA inpa 0 DC {vin} AC 1
VINNA inna 0 DC {vin}
XA vdd 0 inpa inna lo lo cmpa abesin_cmp

VINPB inpb 0 DC {vin} AC 1
VINNB innb 0 DC {vin}
XB vdd 0 inpb innb lo hi cmpb abesin_cmp

VINPC inpc 0 DC {vin} AC 1
VINNC innc 0 DC {vin}
XC vdd 0 inpc innc hi hi cmpc abesin_cmp

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*frequency
let cin_a_ff = -imag(i(VINPA))/w*1e15
let cin_b_ff = -imag(i(VINPB))/w*1e15
let cin_c_ff = -imag(i(VINPC))/w*1e15
echo "RESULT"
print cin_a_ff cin_b_ff cin_c_ff
.endc
.end
