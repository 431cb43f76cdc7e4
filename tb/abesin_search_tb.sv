`timescale 1ns/1ps
// Self-checking bench of abesin_search.

module abesin_search_tb;

    localparam real TCLK = 1000.0;       // ns, the macro's 1 MHz CLK
    localparam int  SEARCH_CLOCKS = 12;  // falling edges from the one taking start to done
    localparam int  PARK_CLOCKS = 6;     // falling edges with copy_park high
    localparam real CORE_GAIN = 2.0;     // copy codes at the output per input code

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [5:0] trim;
    logic [4:0] copy_trim;
    logic       copy_park;
    logic       cmp_en;
    logic       done;

    abesin_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .copy_trim(copy_trim), .copy_park(copy_park),
        .cmp_en(cmp_en), .done(done)
    );

    always #(TCLK / 2.0) clk = ~clk;

    int  failures  = 0;
    int  searches  = 0;
    int  decisions = 0;
    int  parked_decisions = 0;
    real null_code = 0.0;  // real input code where the core's output crosses zero
    real copy_null = 0.0;  // real copy code where the output crosses zero at the null
    // start phases after a CLK rise
    real phases [4] = '{0.1, 0.25, 0.6, 0.9};

    // X or Z in any bit
    // The outputs are gathered into one vector, because Icarus 13 gives a wrong
    // $isunknown of a concatenation.
    function automatic bit unknown(input logic [13:0] v);
        unknown = ((^v) === 1'bx);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %t: %s (trim=%b copy_trim=%b copy_park=%b cmp_en=%b done=%b null=%0.2f copy_null=%0.2f)",
                     $time, what, trim, copy_trim, copy_park, cmp_en, done, null_code, copy_null);
    endtask

    // ---- BEHAVIOURAL COMPARATOR ----

    // Output in copy codes. The parked copies add nothing, so phase 1 sees the core alone.
    function automatic real output_code(input logic [5:0] t, input logic [4:0] c, input logic park);
        output_code = park ? real'(t) - null_code
                           : CORE_GAIN * (real'(t) - null_code) + real'(c) - copy_null;
    endfunction

    // clocked by CLK AND cmp_en
    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            cmp <= output_code(trim, copy_trim, copy_park) < 0.0;
            decisions++;
            if (copy_park === 1'b1)
                parked_decisions++;
        end
    end

    // ---- EXHAUSTIVE BEST ----

    // the largest input code with the parked output below zero
    function automatic int best_trim();
        best_trim = 0;
        for (int t = 0; t < 64; t++)
            if (output_code(6'(t), 5'b10000, 1'b1) < 0.0)
                best_trim = t;
    endfunction

    // the largest copy code with the output below zero, at a given input code
    function automatic int best_copy(input int t);
        best_copy = 0;
        for (int c = 0; c < 32; c++)
            if (output_code(6'(t), 5'(c), 1'b0) < 0.0)
                best_copy = c;
    endfunction

    // ---- TIMING CHECKS ----

    // no output change while CLK is high
    always @(trim or copy_trim or copy_park or cmp_en or done) begin
        if (rst_n === 1'b1 && clk !== 1'b0)
            fail("output moved while CLK high");
    end

    // outputs held from rise to fall, and known
    logic [13:0] at_rise;
    logic        rise_seen = 1'b0;
    always @(posedge clk) begin
        at_rise   = {trim, copy_trim, copy_park, cmp_en, done};
        rise_seen = (rst_n === 1'b1);
        if (rst_n === 1'b1 && unknown({trim, copy_trim, copy_park, cmp_en, done}))
            fail("unknown output at CLK rise");
    end
    always @(negedge clk) begin
        if (rise_seen && rst_n === 1'b1 && {trim, copy_trim, copy_park, cmp_en, done} !== at_rise)
            fail("output differs between CLK rise and fall");
        if (rst_n === 1'b1 && unknown({trim, copy_trim, copy_park, cmp_en, done}))
            fail("unknown output at CLK fall");
        if (rst_n !== 1'b1)
            rise_seen = 1'b0;
    end

    task automatic check_reset_state(input string where);
        if (trim !== 6'b100000 || copy_trim !== 5'b10000 || copy_park !== 1'b0
            || cmp_en !== 1'b0 || done !== 1'b0)
            fail({"not in reset state: ", where});
    endtask

    // Outputs just after falling edge `clocks` of a search, the one taking start being 1.
    // The input code must be final before copy_park falls, and the copy code must wait at
    // its first trial until then.
    task automatic check_step(input int clocks, input int want_trim);
        if (clocks < SEARCH_CLOCKS) begin
            if (cmp_en !== 1'b1 || done !== 1'b0)
                fail($sformatf("cmp_en=%b done=%b at falling edge %0d", cmp_en, done, clocks));
        end else if (done !== 1'b1 || cmp_en !== 1'b0)
            fail($sformatf("no done at falling edge %0d", clocks));
        if (copy_park !== (clocks <= PARK_CLOCKS))
            fail($sformatf("copy_park=%b at falling edge %0d", copy_park, clocks));
        if (clocks <= PARK_CLOCKS && copy_trim !== 5'b10000)
            fail($sformatf("copy code moved in phase 1, falling edge %0d", clocks));
        if (clocks > PARK_CLOCKS && trim !== 6'(want_trim))
            fail($sformatf("input code %0d in phase 2, expected %0d", trim, want_trim));
    endtask

    // ---- SEARCHES ----

    // one search, falling edges from start to done
    task automatic follow_search(input real phase, input bit hold_start,
                                 output int clocks);
        int want_trim;
        want_trim = best_trim();
        @(posedge clk);
        #(phase * TCLK);
        // cmp stays X until the first decision, so a search that samples it too
        // early ends on a wrong or unknown code.
        cmp       = 1'bx;
        decisions = 0;
        parked_decisions = 0;
        start     = 1'b1;
        clocks    = 0;
        while (clocks < SEARCH_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
            if (!hold_start)
                start = 1'b0;
            if (clocks <= SEARCH_CLOCKS)
                check_step(clocks, want_trim);
            if (done === 1'b1)
                break;
        end
    endtask

    // the rest of a search already started, from just after falling edge `clocks`
    task automatic finish_search(inout int clocks);
        int want_trim;
        want_trim = best_trim();
        while (done !== 1'b1 && clocks < SEARCH_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
            if (clocks <= SEARCH_CLOCKS)
                check_step(clocks, want_trim);
        end
    endtask

    // both codes against their exhaustive best, the counts, and the result held
    task automatic check_result(input int clocks, input string what);
        int want_trim, want_copy;
        want_trim = best_trim();
        want_copy = best_copy(want_trim);
        searches++;
        if (done !== 1'b1)
            fail($sformatf("%s: no done within %0d clocks", what, clocks));
        if (clocks != SEARCH_CLOCKS)
            fail($sformatf("%s: done after %0d clocks", what, clocks));
        if (decisions != 11 || parked_decisions != 6)
            fail($sformatf("%s: %0d comparator decisions, %0d parked", what, decisions, parked_decisions));
        if (trim !== 6'(want_trim))
            fail($sformatf("%s: input code %0d, expected %0d", what, trim, want_trim));
        if (copy_trim !== 5'(want_copy))
            fail($sformatf("%s: copy code %0d, expected %0d", what, copy_trim, want_copy));
    endtask

    task automatic search_and_check(input real n, input real n_copy, input real phase,
                                    input bit hold_start);
        int clocks;
        logic [5:0] result_trim;
        logic [4:0] result_copy;
        null_code = n;
        copy_null = n_copy;
        if (cmp_en !== 1'b0)
            fail("cmp_en high before start");
        follow_search(phase, hold_start, clocks);
        check_result(clocks, "search");
        result_trim = trim;
        result_copy = copy_trim;
        // result and done hold, copies in use
        repeat (3) @(negedge clk);
        #1;
        if (done !== 1'b1 || cmp_en !== 1'b0 || copy_park !== 1'b0
            || trim !== result_trim || copy_trim !== result_copy)
            fail("result did not hold after done");
        start = 1'b0;
        @(negedge clk);
        #1;
    endtask

    // reset after `steps` falling edges of a search
    task automatic reset_mid_search(input int steps, input real phase);
        null_code = 37.3;
        copy_null = 11.8;
        cmp       = 1'bx;
        @(posedge clk);
        #(0.25 * TCLK);
        start = 1'b1;
        repeat (steps) @(negedge clk);
        @(posedge clk);
        #(phase * TCLK);
        rst_n = 1'b0;
        #1;
        check_reset_state($sformatf("reset after %0d steps", steps));
        start = 1'b0;
        repeat (2) begin
            @(negedge clk);
            #1;
            check_reset_state("reset held");
        end
        @(posedge clk);
        #(0.3 * TCLK);
        rst_n = 1'b1;
        repeat (2) begin
            @(negedge clk);
            #1;
            check_reset_state("after reset, start low");
        end
        // new search after the reset
        search_and_check(37.3, 11.8, 0.4, 1'b0);
    endtask

    // a second start after `steps` falling edges of a search
    task automatic restart_mid_search(input int steps);
        int clocks;
        null_code = 9.9;
        copy_null = 28.6;
        cmp       = 1'bx;
        @(posedge clk);
        #(0.25 * TCLK);
        start = 1'b1;
        repeat (steps) @(negedge clk);
        #1;
        start = 1'b0;
        @(negedge clk);
        #1;
        null_code = 44.4;
        copy_null = 3.2;
        start     = 1'b1;
        @(negedge clk);
        #1;
        clocks    = 1;
        cmp       = 1'bx;  // a stale decision must not be used
        decisions = 0;
        parked_decisions = 0;
        if (cmp_en !== 1'b1 || copy_park !== 1'b1 || trim !== 6'b100000
            || copy_trim !== 5'b10000 || done !== 1'b0)
            fail($sformatf("restart after %0d steps not taken", steps));
        finish_search(clocks);
        start = 1'b0;
        check_result(clocks, $sformatf("restart after %0d steps", steps));
        repeat (2) @(negedge clk);
    endtask

    initial begin
        int clocks;

        $timeformat(-9, 0, " ns", 12);
        rst_n = 1'b0;
        start = 1'b0;
        cmp   = 1'b0;
        #1;
        check_reset_state("power-up");
        repeat (3) @(negedge clk);
        #(0.3 * TCLK);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1;
        check_reset_state("idle after reset");

        // SWEEP OF BOTH NULLS
        for (int i = 0; i < 640; i++)
            search_and_check(real'(i) / 10.0, real'((i * 37) % 350) / 10.0 - 1.5,
                             phases[i % 4], i[0]);
        search_and_check(-5.0, 15.5, 0.25, 1'b0);
        search_and_check(64.0, 15.5, 0.6, 1'b1);
        search_and_check(70.0, 40.0, 0.9, 1'b0);
        search_and_check(63.5, -8.0, 0.1, 1'b0);
        search_and_check(0.5, 31.5, 0.1, 1'b1);
        search_and_check(31.7, 0.5, 0.6, 1'b0);
        search_and_check(31.7, 32.1, 0.25, 1'b1);

        // BACK-TO-BACK STARTS
        null_code = 12.6;
        copy_null = 20.3;
        follow_search(0.25, 1'b0, clocks);
        check_result(clocks, "first of back-to-back searches");
        null_code = 50.2;
        copy_null = 7.7;
        cmp       = 1'bx;
        decisions = 0;
        parked_decisions = 0;
        start     = 1'b1;
        @(negedge clk);
        #1;
        start = 1'b0;
        if (cmp_en !== 1'b1 || copy_park !== 1'b1 || done !== 1'b0)
            fail("back-to-back start not taken");
        clocks = 1;
        finish_search(clocks);
        check_result(clocks, "second of back-to-back searches");
        repeat (2) @(negedge clk);

        // RESTART DURING A SEARCH, IN EACH PHASE
        restart_mid_search(3);
        restart_mid_search(9);

        // RESET DURING A SEARCH
        for (int s = 0; s <= SEARCH_CLOCKS; s++) begin
            reset_mid_search(s, 0.2);  // CLK high
            reset_mid_search(s, 0.7);  // CLK low
        end

        // START HELD ACROSS RESET
        null_code = 5.5;
        copy_null = 16.4;
        cmp       = 1'bx;
        @(posedge clk);
        #(0.25 * TCLK);
        rst_n = 1'b0;
        start = 1'b1;
        @(negedge clk);
        #(0.3 * TCLK);
        rst_n = 1'b1;
        decisions = 0;
        parked_decisions = 0;
        @(negedge clk);
        #1;
        if (cmp_en !== 1'b1 || copy_park !== 1'b1)
            fail("start held across reset not taken");
        clocks = 1;
        finish_search(clocks);
        check_result(clocks, "search after start held across reset");
        start = 1'b0;
        repeat (2) @(negedge clk);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish(0);  // no closing message, so the count is the last line
    end

endmodule
