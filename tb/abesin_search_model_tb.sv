`timescale 1ns/1ps
// Self-checking bench of abesin_search on the real-number model of the macro.

module abesin_search_model_tb;

    localparam real TCLK = 1000.0;    // ns, CLK rising at 0.5 us + k us
    localparam int  DONE_CLOCK = 12;  // falling edge that raises done, the one taking start is 1
    localparam int  PARK_CLOCK = 6;   // last falling edge with copy_park high
    localparam int  DECISIONS = 11;
    localparam int  PARKED_DECISIONS = 6;
    localparam real SETTLE_NS = 300.0;  // input node onto its source's 100 MOhm, 14 time constants

    real vdd = 1.8, ib = 2e-6, iin = 0.0;
    real outp, outn;
    logic [3:0] scale;
    logic [5:0] trim, trim_model;
    logic [4:0] copy_trim, copy_trim_model;
    logic       copy_park, copy_park_model;
    logic       clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic       cmp, cmp_en, cmp_en_model, done;

    abesin_model dut (.vdd(vdd), .ib(ib), .iin(iin), .outp(outp), .outn(outn), .scale(scale),
                      .trim(trim_model), .copy_trim(copy_trim_model), .copy_park(copy_park_model),
                      .clk(clk), .cmp_en(cmp_en_model), .cmp(cmp));

    abesin_search search (.clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .trim(trim),
                          .copy_trim(copy_trim), .copy_park(copy_park), .cmp_en(cmp_en), .done(done));

    // held codes take both DACs from the search, with the copy DAC's half unit off
    logic       hold = 1'b1;
    logic [5:0] held_code = 6'd0;
    logic [4:0] held_copy = 5'b10000;
    logic       held_park = 1'b1;
    assign trim_model = hold ? held_code : trim;
    assign copy_trim_model = hold ? held_copy : copy_trim;
    assign copy_park_model = hold ? held_park : copy_park;
    assign cmp_en_model = hold ? 1'b0 : cmp_en;

    always #(TCLK / 2.0) clk = ~clk;

    // ---- PLANTED OFFSETS ----

    // A current on one side's DAC zero stands for an input offset. The null moves
    // about 20 nA a code, and the comparator's threshold about 21 mV a code. The
    // copies' offset is a current at the output, about 20 mV a copy code; the copy
    // DAC holds +-310 nA.
    localparam int CASES = 36;
    localparam int D5 = 0;
    localparam int D6 = 1;
    int  plant_side [CASES] = '{D5, D5, D5, D6, D5, D5, D5, D6,
                                D6, D6, D5, D6, D5, D6, D5, D6,
                                D6, D5, D5, D5, D5, D6, D5, D6,
                                D5, D6,
                                D5, D5, D6, D5, D6, D5, D6, D5,
                                D5, D6};
    real plant_na [CASES] = '{0.0, 16.0, 10.0, 10.0, 630.0, 612.0, 900.0, 610.0,
                              622.0, 900.0, 310.0, 300.0, -470.0, -396.0, 500.0, 122.0,
                              -233.0, 230.0, 40.0, 612.0, 630.0, 612.0, 4.0, 80.0,
                              330.0, 612.0,
                              0.0, 0.0, 16.0, 310.0, -233.0, 40.0, 122.0, 0.0,
                              612.0, 900.0};
    real plant_mv [CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                              0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                              4.0, -6.0, 9.0, -6.0, 6.0, 8.0, -6.0, -9.0,
                              8.0, -8.0,
                              0.0, 0.0, 0.0, 0.0, 0.0, 4.0, -6.0, 8.0,
                              -9.0, 0.0};
    real plant_copy_na [CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                   0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                   0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                   0.0, 0.0,
                                   54.0, -54.0, 120.0, -191.0, 215.0, -250.0, 300.0, -330.0,
                                   160.0, -100.0};

    real design_zero [2];

    // ---- COUNTS ----

    int failures = 0;
    int searches = 0;
    int decisions = 0;
    int parked_decisions = 0;
    int case_index = -1;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %t, case %0d: %s (trim=%b copy_trim=%b copy_park=%b cmp_en=%b done=%b)",
                     $time, case_index, what, trim, copy_trim, copy_park, cmp_en, done);
    endtask

    // X or Z in any bit
    // The outputs are gathered into one vector, because Icarus 13 gives a wrong
    // $isunknown of a concatenation.
    function automatic bit unknown(input logic [13:0] v);
        unknown = ((^v) === 1'bx);
    endfunction

    function automatic real magnitude(input real x);
        magnitude = x < 0.0 ? -x : x;
    endfunction

    // ---- TIMING CHECKS ----

    realtime fall_time = -1.0;
    logic    reset_seen = 1'b0;
    always @(negedge clk) fall_time = $realtime;
    always @(negedge rst_n) reset_seen = 1'b1;

    // every output moves on CLK falling edges only, the reset aside
    always @(trim or copy_trim or copy_park or cmp_en or done)
        if (rst_n === 1'b1 && $realtime != fall_time)
            fail("output moved off a CLK falling edge");

    // cmp_en and copy_park never change while CLK is high
    always @(cmp_en or copy_park)
        if (clk === 1'b1)
            fail("cmp_en or copy_park changed while CLK was high");

    // no unknown output at any CLK edge after the first reset
    always @(clk)
        if (reset_seen && unknown({trim, copy_trim, copy_park, cmp_en, done}))
            fail("unknown output");

    // decisions of the search
    always @(posedge clk)
        if (cmp_en === 1'b1) begin
            decisions++;
            if (copy_park === 1'b1)
                parked_decisions++;
        end

    // ---- EXHAUSTIVE BEST ----

    real held [64];       // V(OUTP) - V(OUTN), each input code held with the copies parked
    real held_copies [32];  // each copy code held at the searched input code

    // Each code is settled by the model's own step with every lag at its target. The
    // input node is left as it stands, so it must have settled before.
    // The pins cannot park the copies with the input DAC's half unit on its use side, so
    // the model's half step is cleared by hand while the input codes are held.
    task automatic hold_every_code(output int best, output int threshold_best);
        real search_step [2];
        search_step[D5] = dut.dac_search[D5];
        search_step[D6] = dut.dac_search[D6];
        dut.dac_search[D5] = 0.0;
        dut.dac_search[D6] = 0.0;
        held_park = 1'b1;
        held_copy = 5'b10000;
        for (int c = 0; c < 64; c++) begin
            held_code = 6'(c);
            #1;
            dut.step(1'b1);
            held[c] = dut.v_outp - dut.v_outn;
        end
        dut.dac_search[D5] = search_step[D5];
        dut.dac_search[D6] = search_step[D6];
        best = 0;
        threshold_best = 0;
        for (int c = 1; c < 64; c++) begin
            if (magnitude(held[c]) < magnitude(held[best]))
                best = c;
            if (magnitude(held[c] + dut.cmp_offset) < magnitude(held[threshold_best] + dut.cmp_offset))
                threshold_best = c;
        end
    endtask

    // the copy codes at one input code, copies in use
    task automatic hold_every_copy(input logic [5:0] code, output int best, output int threshold_best);
        held_park = 1'b0;
        held_code = code;
        for (int c = 0; c < 32; c++) begin
            held_copy = 5'(c);
            #1;
            dut.step(1'b1);
            held_copies[c] = dut.v_outp - dut.v_outn;
        end
        best = 0;
        threshold_best = 0;
        for (int c = 1; c < 32; c++) begin
            if (magnitude(held_copies[c]) < magnitude(held_copies[best]))
                best = c;
            if (magnitude(held_copies[c] + dut.cmp_offset) < magnitude(held_copies[threshold_best] + dut.cmp_offset))
                threshold_best = c;
        end
    endtask

    // real code where a held output plus shift crosses zero, -1 or 64 when none does
    function automatic real crossing(input real shift);
        crossing = held[0] + shift > 0.0 ? 64.0 : -1.0;
        for (int c = 0; c < 63; c++)
            if ((held[c] + shift > 0.0) != (held[c+1] + shift > 0.0))
                crossing = c + (held[c] + shift) / (held[c] - held[c+1]);
    endfunction

    // the same over the copy codes, -1 or 32 when none does
    function automatic real copy_crossing(input real shift);
        copy_crossing = held_copies[0] + shift > 0.0 ? 32.0 : -1.0;
        for (int c = 0; c < 31; c++)
            if ((held_copies[c] + shift > 0.0) != (held_copies[c+1] + shift > 0.0))
                copy_crossing = c + (held_copies[c] + shift) / (held_copies[c] - held_copies[c+1]);
    endfunction

    // The comparator's offset moves its threshold by a fraction of a code, so the code
    // nearest that threshold is also taken when it is a neighbour of the best.
    function automatic bit accepted(input int result, input int best, input int threshold_best);
        accepted = result == best
                   || (result == threshold_best && (threshold_best - best == 1 || best - threshold_best == 1));
    endfunction

    // ---- ONE SEARCH ----

    // from just after a CLK falling edge to just after the one that follows done
    task automatic search_case(input int k);
        int best, threshold_best, copy_best, copy_threshold_best, clocks;
        logic [5:0] result;
        logic [4:0] copy_result;

        // plant and settle with the search in reset
        case_index = k;
        hold = 1'b1;
        rst_n = 1'b0;
        dut.dac_zero[D5] = design_zero[D5];
        dut.dac_zero[D6] = design_zero[D6];
        dut.dac_zero[plant_side[k]] += plant_na[k] * 1e-9;
        dut.cmp_offset = plant_mv[k] * 1e-3;
        dut.copy_offset = plant_copy_na[k] * 1e-9;
        dut.reset_state();
        #(SETTLE_NS);
        hold_every_code(best, threshold_best);

        // reset released, then start, both with CLK low
        #(0.4 * TCLK - SETTLE_NS - 64.0);
        hold = 1'b0;
        rst_n = 1'b1;
        @(negedge clk);
        #(0.3 * TCLK);
        decisions = 0;
        parked_decisions = 0;
        start = 1'b1;

        // copies parked to the sixth falling edge, done on the twelfth, cmp_en high until then
        for (clocks = 1; clocks <= DONE_CLOCK; clocks++) begin
            @(negedge clk);
            #1;
            if (clocks < DONE_CLOCK && (done !== 1'b0 || cmp_en !== 1'b1))
                fail($sformatf("done=%b cmp_en=%b at falling edge %0d of the search", done, cmp_en, clocks));
            if (copy_park !== (clocks <= PARK_CLOCK))
                fail($sformatf("copy_park=%b at falling edge %0d of the search", copy_park, clocks));
            if (clocks == PARK_CLOCK + 1)
                result = trim;  // its last bit is set as copy_park falls
            if (clocks > PARK_CLOCK + 1 && trim !== result)
                fail($sformatf("input code moved in phase 2, falling edge %0d", clocks));
            if (clocks <= PARK_CLOCK && copy_trim !== 5'b10000)
                fail($sformatf("copy code moved in phase 1, falling edge %0d", clocks));
        end
        if (done !== 1'b1 || cmp_en !== 1'b0 || copy_park !== 1'b0)
            fail($sformatf("no done at falling edge %0d", DONE_CLOCK));
        if (decisions != DECISIONS || parked_decisions != PARKED_DECISIONS)
            fail($sformatf("%0d comparator decisions, %0d parked", decisions, parked_decisions));
        searches++;
        result = trim;
        copy_result = copy_trim;

        // both codes equal to their exhaustive best, the copy code at the searched input code
        hold = 1'b1;
        hold_every_copy(result, copy_best, copy_threshold_best);
        hold = 1'b0;
        if (!accepted(result, best, threshold_best))
            fail($sformatf("input code %0d, best %0d, nearest the comparator's threshold %0d",
                           result, best, threshold_best));
        if (!accepted(copy_result, copy_best, copy_threshold_best))
            fail($sformatf("copy code %0d, best %0d, nearest the comparator's threshold %0d",
                           copy_result, copy_best, copy_threshold_best));
        $display("case %0d: %s %+7.1f nA, comparator %+5.1f mV, copies %+6.1f nA: null %6.2f, threshold %6.2f, best %0d, search %0d; copy null %6.2f, threshold %6.2f, best %0d, search %0d",
                 k, plant_side[k] == D5 ? "D5" : "D6", plant_na[k], plant_mv[k], plant_copy_na[k],
                 crossing(0.0), crossing(dut.cmp_offset), best, result,
                 copy_crossing(0.0), copy_crossing(dut.cmp_offset), copy_best, copy_result);

        // codes and done held one more clock
        start = 1'b0;
        @(negedge clk);
        #1;
        if (done !== 1'b1 || cmp_en !== 1'b0 || copy_park !== 1'b0 || trim !== result || copy_trim !== copy_result)
            fail("result did not hold after done");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);
        #1;
        // Every decision and every held code settles the model, so a 1 ns step is enough here.
        dut.step_ns = 1.0;
        scale = dut.scale_stored[3:0];
        design_zero[D5] = dut.dac_zero[D5];
        design_zero[D6] = dut.dac_zero[D6];
        @(negedge clk);
        #1;
        for (int k = 0; k < CASES; k++)
            search_case(k);
        $display("model_searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish(0);  // no closing message, so the count is the last line
    end

endmodule
