* Abesin quadrature pair bench
.include spice/abesin_quad.spice
.include build/xschem/abesin_load.spice
.include build/xschem/abesin_feed.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* supplies
* The loads and the drivers have supplies of their own, so idd_ua counts the pair alone.
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}

* IB through 100 MOhm // 0.2 pF
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN_I triangle, +-Ib/2 at 200 kHz
IINI 0 iini_s PWL(0 0 16u 0 17.25u 1u 19.75u -1u 21u 0 22.25u 1u 24.75u -1u 26u 0 27.25u 1u 29.75u -1u 31u 0 32.25u 1u 34.75u -1u 36u 0 37.25u 1u 39.75u -1u 41u 0)
RIINI iini_s 0 100meg
CIINI iini_s 0 0.2p
VMII iini_s iini 0

* IIN_Q, the same triangle a quarter period (1.25 us) later
IINQ 0 iinq_s PWL(0 0 17.25u 0 18.5u 1u 21u -1u 22.25u 0 23.5u 1u 26u -1u 27.25u 0 28.5u 1u 31u -1u 32.25u 0 33.5u 1u 36u -1u 37.25u 0 38.5u 1u 41u -1u 42.25u 0)
RIINQ iinq_s 0 100meg
CIINQ iinq_s 0 0.2p
VMIQ iinq_s iinq 0

* loads with pin ammeters
XLI vddl 0 outpi_l outni_l abesin_load
VMPI outpi_l outpi 0
VMNI outni_l outni 0
XLQ vddl 0 outpq_l outnq_l abesin_load
VMPQ outpq_l outpq 0
VMNQ outnq_l outnq 0

* stored scale code
XSC s3a s2a s1a s0a scode abesin_scale_code
XD1 vddd 0 s3a s3 abesin_drive
XD2 vddd 0 s2a s2 abesin_drive
XD3 vddd 0 s1a s1 abesin_drive
XD4 vddd 0 s0a s0 abesin_drive

* both searches at Iin = 0
* CLK gives sixteen 1 MHz pulses, past done at 15 us, then stays low during the triangles.
VCK cka 0 PWL(0 0 0.5u 0 0.505u {vdd} 1u {vdd} 1.005u 0 1.5u 0 1.505u {vdd} 2u {vdd} 2.005u 0 2.5u 0 2.505u {vdd} 3u {vdd} 3.005u 0 3.5u 0 3.505u {vdd} 4u {vdd} 4.005u 0 4.5u 0 4.505u {vdd} 5u {vdd} 5.005u 0 5.5u 0 5.505u {vdd} 6u {vdd} 6.005u 0 6.5u 0 6.505u {vdd} 7u {vdd} 7.005u 0 7.5u 0 7.505u {vdd} 8u {vdd} 8.005u 0 8.5u 0 8.505u {vdd} 9u {vdd} 9.005u 0 9.5u 0 9.505u {vdd} 10u {vdd} 10.005u 0 10.5u 0 10.505u {vdd} 11u {vdd} 11.005u 0 11.5u 0 11.505u {vdd} 12u {vdd} 12.005u 0 12.5u 0 12.505u {vdd} 13u {vdd} 13.005u 0 13.5u 0 13.505u {vdd} 14u {vdd} 14.005u 0 14.5u 0 14.505u {vdd} 15u {vdd} 15.005u 0 15.5u 0 15.505u {vdd} 16u {vdd} 16.005u 0)
XDCK vddd 0 cka ck abesin_drive
* reset and start
VRST rst_n 0 PWL(0 {vdd} 20n {vdd} 25n 0 2.3u 0 2.305u {vdd})
VSTART start 0 PWL(0 0 3.3u 0 3.305u {vdd})
* one Icarus run holds both searches
Ain [ck rst_n start cmpi cmpq] [d_clk d_rst_n d_start d_cmpi d_cmpq] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
Asearch [d_clk d_rst_n d_start d_cmpi d_cmpq] [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_parki d_eni d_donei
+ d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_parkq d_enq d_doneq] search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/abesin_search_pair.vvp"]
Aout [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_parki d_eni d_donei
+ d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_parkq d_enq d_doneq]
+ [i5a i4a i3a i2a i1a i0a ci4a ci3a ci2a ci1a ci0a parkia enia donei
+ q5a q4a q3a q2a q1a q0a cq4a cq3a cq2a cq1a cq0a parkqa enqa doneq] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
XD5 vddd 0 i5a i5 abesin_drive
XD6 vddd 0 i4a i4 abesin_drive
XD7 vddd 0 i3a i3 abesin_drive
XD8 vddd 0 i2a i2 abesin_drive
XD9 vddd 0 i1a i1 abesin_drive
XD10 vddd 0 i0a i0 abesin_drive
XD11 vddd 0 enia eni abesin_drive
XD12 vddd 0 q5a q5 abesin_drive
XD13 vddd 0 q4a q4 abesin_drive
XD14 vddd 0 q3a q3 abesin_drive
XD15 vddd 0 q2a q2 abesin_drive
XD16 vddd 0 q1a q1 abesin_drive
XD17 vddd 0 q0a q0 abesin_drive
XD18 vddd 0 enqa enq abesin_drive
XD19 vddd 0 ci4a ci4 abesin_drive
XD20 vddd 0 ci3a ci3 abesin_drive
XD21 vddd 0 ci2a ci2 abesin_drive
XD22 vddd 0 ci1a ci1 abesin_drive
XD23 vddd 0 ci0a ci0 abesin_drive
XD24 vddd 0 parkia parki abesin_drive
XD25 vddd 0 cq4a cq4 abesin_drive
XD26 vddd 0 cq3a cq3 abesin_drive
XD27 vddd 0 cq2a cq2 abesin_drive
XD28 vddd 0 cq1a cq1 abesin_drive
XD29 vddd 0 cq0a cq0 abesin_drive
XD30 vddd 0 parkqa parkq abesin_drive

XDUT vdd 0 vdnw ib iini iinq outpi outni outpq outnq s3 s2 s1 s0
+ i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0 ci4 ci3 ci2 ci1 ci0 parki cq4 cq3 cq2 cq1 cq0 parkq
+ ck eni enq cmpi cmpq abesin_quad

.control
set wr_singlescale
set wr_vecnames
save v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(parki) v(eni) v(donei)
+ v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0) v(parkq) v(enq) v(doneq)
+ i(VMII) i(VMIQ) i(VMPI) i(VMNI) i(VMPQ) i(VMNQ) i(VDD) i(VDNW) v(scode) v(xdut.pc)
tran 5n 41u 0 10n

* missing scale code
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end

* outputs for the post
let iout_i = (i(VMPI) - i(VMNI))/2
let iout_q = (i(VMPQ) - i(VMNQ))/2
let iin_i = i(VMII)
let iin_q = i(VMIQ)
wrdata quad.txt iin_i iin_q iout_i iout_q

* supply current, and both searches' state at the triangles' start
meas tran idd avg i(VDD) from=21u to=41u
meas tran idn avg i(VDNW) from=21u to=41u
let idd_ua = -(idd + idn)*1e6
let code_i = 32*(v(i5) gt 0.8) + 16*(v(i4) gt 0.8) + 8*(v(i3) gt 0.8) + 4*(v(i2) gt 0.8) + 2*(v(i1) gt 0.8) + (v(i0) gt 0.8)
let code_q = 32*(v(q5) gt 0.8) + 16*(v(q4) gt 0.8) + 8*(v(q3) gt 0.8) + 4*(v(q2) gt 0.8) + 2*(v(q1) gt 0.8) + (v(q0) gt 0.8)
let copy_i = 16*(v(ci4) gt 0.8) + 8*(v(ci3) gt 0.8) + 4*(v(ci2) gt 0.8) + 2*(v(ci1) gt 0.8) + (v(ci0) gt 0.8)
let copy_q = 16*(v(cq4) gt 0.8) + 8*(v(cq3) gt 0.8) + 4*(v(cq2) gt 0.8) + 2*(v(cq1) gt 0.8) + (v(cq0) gt 0.8)
meas tran trim_code_i find code_i at=16u
meas tran trim_code_q find code_q at=16u
meas tran copy_code_i find copy_i at=16u
meas tran copy_code_q find copy_q at=16u
meas tran done_i find v(donei) at=16u
meas tran done_q find v(doneq) at=16u
meas tran park_i find v(parki) at=16u
meas tran park_q find v(parkq) at=16u
meas tran cmp_en_i find v(eni) at=16u
meas tran cmp_en_q find v(enq) at=16u

* shared PC line as both channels un-park
* Both searches un-park on the falling edge at 10 us, and each channel's PCC, held at VDD
* while parked, then shares its charge with PC. The first copy decision is at 10.5 us.
meas tran pc_settled find v(xdut.pc) at=15.9u
meas tran pc_max max v(xdut.pc) from=9.9u to=10.5u
meas tran pc_min min v(xdut.pc) from=9.9u to=10.5u
meas tran pc_100ns find v(xdut.pc) at=10.105u
meas tran pc_decision find v(xdut.pc) at=10.5u
let pc_rise = pc_max - pc_settled
let pc_fall = pc_settled - pc_min
let pc_peak_mv = 500*(pc_rise + pc_fall + abs(pc_rise - pc_fall))
let pc_100ns_mv = 1e3*(pc_100ns - pc_settled)
let pc_decision_mv = 1e3*(pc_decision - pc_settled)
print idd_ua pc_peak_mv pc_100ns_mv pc_decision_mv
.endc
.end
