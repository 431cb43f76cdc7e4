* Abesin sine bench
.include spice/abesin.spice
.include build/xschem/abesin_load.spice
.include benches/abesin_bench.spice
.include signoff/scale_code.spice

* supplies
* The load and the drivers have supplies of their own, so idd_ua counts the macro alone.
VDD vdd 0 {vdd}
VDNW vdnw 0 {vdd}
VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}

* IB through 100 MOhm // 0.2 pF
IB 0 ib 2u
RIB ib 0 100meg
CIB ib 0 0.2p

* IIN triangle, +-Ib/2 at 200 kHz
IIN 0 iin_s PWL(0 0 16u 0 17.25u 1u 19.75u -1u 21u 0 22.25u 1u 24.75u -1u 26u 0 27.25u 1u 29.75u -1u 31u 0 32.25u 1u 34.75u -1u 36u 0 37.25u 1u 39.75u -1u 41u 0)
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

* search at Iin = 0
* CLK gives sixteen 1 MHz pulses, past done at 15 us, then stays low during the triangle.
VCK cka 0 PWL(0 0 0.5u 0 0.505u {vdd} 1u {vdd} 1.005u 0 1.5u 0 1.505u {vdd} 2u {vdd} 2.005u 0 2.5u 0 2.505u {vdd} 3u {vdd} 3.005u 0 3.5u 0 3.505u {vdd} 4u {vdd} 4.005u 0 4.5u 0 4.505u {vdd} 5u {vdd} 5.005u 0 5.5u 0 5.505u {vdd} 6u {vdd} 6.005u 0 6.5u 0 6.505u {vdd} 7u {vdd} 7.005u 0 7.5u 0 7.505u {vdd} 8u {vdd} 8.005u 0 8.5u 0 8.505u {vdd} 9u {vdd} 9.005u 0 9.5u 0 9.505u {vdd} 10u {vdd} 10.005u 0 10.5u 0 10.505u {vdd} 11u {vdd} 11.005u 0 11.5u 0 11.505u {vdd} 12u {vdd} 12.005u 0 12.5u 0 12.505u {vdd} 13u {vdd} 13.005u 0 13.5u 0 13.505u {vdd} 14u {vdd} 14.005u 0 14.5u 0 14.505u {vdd} 15u {vdd} 15.005u 0 15.5u 0 15.505u {vdd} 16u {vdd} 16.005u 0)
XDCK vddd 0 cka ck abesin_drive
* reset and start
VRST rst_n 0 PWL(0 {vdd} 20n {vdd} 25n 0 2.3u 0 2.305u {vdd})
VSTART start 0 PWL(0 0 3.3u 0 3.305u {vdd})
* search logic in Icarus
Ain [ck rst_n start cmp] [d_clk d_rst_n d_start d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
Asearch [d_clk d_rst_n d_start d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_c4 d_c3 d_c2 d_c1 d_c0 d_park d_en d_done] search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/abesin_search.vvp"]
Aout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_c4 d_c3 d_c2 d_c1 d_c0 d_park d_en d_done] [t5a t4a t3a t2a t1a t0a c4a c3a c2a c1a c0a parka ena done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
XD5 vddd 0 t5a t5 abesin_drive
XD6 vddd 0 t4a t4 abesin_drive
XD7 vddd 0 t3a t3 abesin_drive
XD8 vddd 0 t2a t2 abesin_drive
XD9 vddd 0 t1a t1 abesin_drive
XD10 vddd 0 t0a t0 abesin_drive
XD11 vddd 0 ena en abesin_drive
XD12 vddd 0 c4a c4 abesin_drive
XD13 vddd 0 c3a c3 abesin_drive
XD14 vddd 0 c2a c2 abesin_drive
XD15 vddd 0 c1a c1 abesin_drive
XD16 vddd 0 c0a c0 abesin_drive
XD17 vddd 0 parka park abesin_drive

XDUT vdd 0 vdnw ib iin outp outn s3 s2 s1 s0 t5 t4 t3 t2 t1 t0 c4 c3 c2 c1 c0 park ck en cmp abesin

.control
set wr_singlescale
set wr_vecnames
save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(c4) v(c3) v(c2) v(c1) v(c0) v(park) v(en) v(done) i(VMI) i(VMP) i(VMN) i(VDD) i(VDNW) v(scode)
tran 5n 41u 0 10n

* missing scale code
let scale_code = vecmin(v(scode))
if scale_code < 0
  echo "Error: no stored scale code for this corner"
  quit
end

* output for the THD post
let iout = (i(VMP) - i(VMN))/2
let iin = i(VMI)
wrdata sine.txt iin iout

* supply current, and the search's state at the triangle's start
meas tran idd avg i(VDD) from=21u to=41u
meas tran idn avg i(VDNW) from=21u to=41u
let idd_ua = -(idd + idn)*1e6
let code = 32*(v(t5) gt 0.8) + 16*(v(t4) gt 0.8) + 8*(v(t3) gt 0.8) + 4*(v(t2) gt 0.8) + 2*(v(t1) gt 0.8) + (v(t0) gt 0.8)
let copy = 16*(v(c4) gt 0.8) + 8*(v(c3) gt 0.8) + 4*(v(c2) gt 0.8) + 2*(v(c1) gt 0.8) + (v(c0) gt 0.8)
meas tran trim_code find code at=16u
meas tran copy_code find copy at=16u
meas tran done_v find v(done) at=16u
meas tran park_v find v(park) at=16u
meas tran cmp_en_v find v(en) at=16u
print idd_ua
.endc
.end
