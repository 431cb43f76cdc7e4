* abesin_search through d_cosim with a behavioural comparator
* The stand-in comparator has no half-code shifts, so each phase must end on the largest
* code with the output below zero: input codes 20 and 41, copy codes 10 and 24.

.param vdd   = 1.8
.param tclk  = 1u       $ 1 MHz CLK
.param tedge = 5n       $ CLK, rst_n and start edges
.param null1 = 20.4     $ null of the parked output in input codes, first search
.param null2 = 41.7     $ second search
.param copy1 = 9.5      $ copies' share of the output in copy codes, first search
.param copy2 = 23.0     $ second search
.param gain  = 2        $ copy codes at the output per input code

Vdd vdd 0 {vdd}

* CLK starts low; rising edges at 0.5 us + k*tclk, falling at 1 us + k*tclk.
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* rst_n: high at t = 0, asserted at 20 ns, released at 2.3 us (CLK high).
* The short high start is needed. ivlng sets every Verilog input to 0 as
* the Verilog simulation starts, and with rst_n low from t = 0 the
* asynchronous reset never fired: trim stayed X inside Icarus (0 V on
* the dac bridges) until the first CLK falling edge. A real falling edge
* of rst_n resets at once.
Vrst rst_n 0 PWL(0 {vdd}  20n {vdd}  {20n+tedge} 0  2.3u 0  {2.3u+tedge} {vdd})

* start: a level. First rise at 4.3 us (CLK low), held 2 us;
* second rise at 18.7 us (CLK high), held 1 us.
Vstart start 0 PWL(0 0  4.3u 0  {4.3u+tedge} {vdd}  6.3u {vdd}  {6.3u+tedge} 0
+                 18.7u 0  {18.7u+tedge} {vdd}  19.7u {vdd}  {19.7u+tedge} 0)

*---------------------------------------------------------------------------
* Digital hookup
*---------------------------------------------------------------------------

* Analog to digital. One threshold (in_low = in_high): between two
* different thresholds the bridge outputs X, and Verilog takes 1->X and
* X->0 as two falling edges, so each slow CLK edge would step the search
* twice.
Ain [clk rst_n start cmp] [d_clk d_rst_n d_start d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=1n fall_delay=1n

* The search logic in Icarus Verilog.
* - One input vector and one output vector; their bits follow the Verilog
*   port order (inputs clk rst_n start cmp, then outputs trim[5:0] and
*   copy_trim[4:0] MSB first, copy_park, cmp_en, done). A vector of the
*   wrong width is only a warning.
* - sim_args names the compiled design, relative to the directory ngspice
*   runs in. ngspice lowers the case of this string, so the path is kept
*   lower-case. A missing file is reported by vvp ("Unable to open input
*   file"), but ngspice runs on and exits 0.
* - The design needs a `timescale: compiled without one (Icarus then
*   counts in 1 s units), done never rose in this deck.
* - ivlng.so and ivlng.vpi come with ngspice; ivlng also needs libvvp.so
*   from an Icarus built with --enable-libvvp (here beside ivlng.so in
*   /usr/local/lib/ngspice).
* - One Icarus instance and one transient per ngspice process: a second
*   instance crashed ngspice, and a second tran printed "This VVP
*   simulation has already run and can not be reused". Run corners and
*   sweeps as separate ngspice runs.
Asearch [d_clk d_rst_n d_start d_cmp]
+       [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+        d_copy4 d_copy3 d_copy2 d_copy1 d_copy0 d_copy_park d_cmp_en d_done]
+       search_rtl
.model search_rtl d_cosim simulation="ivlng"
+                         sim_args=["build/rtl/abesin_search.vvp"]

* Digital to analog, 2 ns edges (the XSPICE default is 1 ns).
Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+     d_copy4 d_copy3 d_copy2 d_copy1 d_copy0 d_copy_park d_cmp_en d_done]
+    [trim5 trim4 trim3 trim2 trim1 trim0
+     copy4 copy3 copy2 copy1 copy0 copy_park cmp_en done]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=2n t_fall=2n

*---------------------------------------------------------------------------
* Stand-in comparator (demo only)
*---------------------------------------------------------------------------

* Both codes as voltages, 1 V per code.
Bcode code 0 V = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2)
+               + 2*v(trim1) + v(trim0)) / {vdd}
Bcopy copy 0 V = (16*v(copy4) + 8*v(copy3) + 4*v(copy2) + 2*v(copy1)
+               + v(copy0)) / {vdd}

* Both nulls, 1 V per code; they move between the two searches.
Vnull vnull 0 PWL(0 {null1}  17u {null1}  17.01u {null2})
Vcnull cnull 0 PWL(0 {copy1}  17u {copy1}  17.01u {copy2})

* The output in copy codes, the copies adding nothing while parked.
Bout out 0 V = v(copy_park) > {vdd/2} ? v(code) - v(vnull)
+            : {gain}*(v(code) - v(vnull)) + v(copy) - v(cnull)

* Decision: 1 while the output is below zero, i.e. more code is needed.
Abelow [%vd(0 out)] [c_below] decide
.model decide adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

* Latched on the rising edges of CLK AND cmp_en, held while cmp_en is low.
Acclk [clk cmp_en] [c_clk c_en] to_digital
Agate [c_clk c_en] c_gclk and2
.model and2 d_and rise_delay=1n fall_delay=1n
Alatch c_below c_gclk null null c_q c_qn latch
.model latch d_dff clk_delay=1n ic=0

* The decision as an analog output, as a transistor comparator gives it.
Acmp [c_q] [cmp] to_analog

*---------------------------------------------------------------------------

.control
set num_threads=1
tran 2n 32u

let half = 0.9
let tc = 1e-6
* Printed as -1 if a measurement fails (no .vvp, a stuck design, ...):
* ngspice carries on and exits 0 in that case.
let v_null1 = -1
let result1 = -1
let copy_result1 = -1
let clocks1 = -1
let v_null2 = -1
let result2 = -1
let copy_result2 = -1
let clocks2 = -1

* First search: from the first rise of start to the first rise of done.
meas tran t_start1 when v(start)=half rise=1
meas tran t_done1  when v(done)=half rise=1
* The first CLK falling edge after start is the one that begins the search.
meas tran t_f1 when v(clk)=half fall=1 td=$&t_start1
let t_read1 = t_done1 + 100n
meas tran code1 find v(code) at=$&t_read1
meas tran copy_code1 find v(copy) at=$&t_read1
meas tran v_null1 find v(vnull) at=$&t_done1

* Second search.
meas tran t_start2 when v(start)=half rise=2
meas tran t_done2  when v(done)=half rise=2
meas tran t_f2 when v(clk)=half fall=1 td=$&t_start2
let t_read2 = t_done2 + 100n
meas tran code2 find v(code) at=$&t_read2
meas tran copy_code2 find v(copy) at=$&t_read2
meas tran v_null2 find v(vnull) at=$&t_done2

* Clocks from start to done: CLK falling edges from start up to and
* including the one that sets done (done follows its edge by a few ns).
let clocks1 = floor((t_done1 - t_f1) / tc + 0.5) + 1
let clocks2 = floor((t_done2 - t_f2) / tc + 0.5) + 1
let result1 = floor(code1 + 0.5)
let result2 = floor(code2 + 0.5)
let copy_result1 = floor(copy_code1 + 0.5)
let copy_result2 = floor(copy_code2 + 0.5)

echo
echo "null_code = $&v_null1"
echo "search_code = $&result1"
echo "search_copy_code = $&copy_result1"
echo "search_clocks = $&clocks1"
echo "null2_code = $&v_null2"
echo "search2_code = $&result2"
echo "search2_copy_code = $&copy_result2"
echo "search2_clocks = $&clocks2"
.endc

.end
