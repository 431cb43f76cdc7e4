`timescale 1ns/1ps
// Self-checking bench of abesin_search.

module abesin_search_tb;

    localparam real TCLK = 1000.0;  // ns, the macro's 1 MHz CLK
    localparam int  MAX_CLOCKS = 8; // falling edges from start to done

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [5:0] trim;
    logic       cmp_en;
    logic       done;

    abesin_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .cmp_en(cmp_en), .done(done)
    );

    always #(TCLK / 2.0) clk = ~clk;

    int  failures  = 0;
    int  searches  = 0;
    int  decisions = 0;
    real null_code = 0.0;  // real code where the shaper output crosses zero
    // start phases after a CLK rise
    real phases [4] = '{0.1, 0.25, 0.6, 0.9};

    // X or Z in any bit
    // The outputs are gathered into one vector, because Icarus 13 gives a wrong
    // $isunknown of a concatenation.
    function automatic bit unknown(input logic [7:0] v);
        unknown = ((^v) === 1'bx);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %t: %s (trim=%b cmp_en=%b done=%b null=%0.2f)",
                     $time, what, trim, cmp_en, done, null_code);
    endtask

    // behavioural comparator, clocked by CLK AND cmp_en
    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            cmp <= ((real'(trim) - null_code) < 0.0);
            decisions++;
        end
    end

    // expected code, the largest one decided 1
    function automatic int expected_code(input real n);
        expected_code = 0;
        for (int c = 0; c < 64; c++)
            if ((real'(c) - n) < 0.0)
                expected_code = c;
    endfunction

    // no output change while CLK is high
    always @(trim or cmp_en or done) begin
        if (rst_n === 1'b1 && clk !== 1'b0)
            fail("output moved while CLK high");
    end

    // outputs held from rise to fall, and known
    logic [7:0] at_rise;
    logic       rise_seen = 1'b0;
    always @(posedge clk) begin
        at_rise   = {trim, cmp_en, done};
        rise_seen = (rst_n === 1'b1);
        if (rst_n === 1'b1 && unknown({trim, cmp_en, done}))
            fail("unknown output at CLK rise");
    end
    always @(negedge clk) begin
        if (rise_seen && rst_n === 1'b1 && {trim, cmp_en, done} !== at_rise)
            fail("output differs between CLK rise and fall");
        if (rst_n === 1'b1 && unknown({trim, cmp_en, done}))
            fail("unknown output at CLK fall");
        if (rst_n !== 1'b1)
            rise_seen = 1'b0;
    end

    task automatic check_reset_state(input string where);
        if (trim !== 6'b100000 || cmp_en !== 1'b0 || done !== 1'b0)
            fail({"not in reset state: ", where});
    endtask

    // one search, falling edges from start to done
    task automatic follow_search(input real phase, input bit hold_start,
                                 output int clocks);
        @(posedge clk);
        #(phase * TCLK);
        // cmp stays X until the first decision, so a search that samples it too
        // early ends on a wrong or unknown code.
        cmp       = 1'bx;
        decisions = 0;
        start     = 1'b1;
        clocks    = 0;
        while (clocks < MAX_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
            if (!hold_start)
                start = 1'b0;
            if (done === 1'b1) begin
                if (cmp_en !== 1'b0)
                    fail("cmp_en still high with done");
                break;
            end
            if (cmp_en !== 1'b1)
                fail("cmp_en low during the search");
        end
    endtask

    task automatic search_and_check(input real n, input real phase,
                                    input bit hold_start);
        int clocks;
        int want;
        null_code = n;
        want      = expected_code(n);
        if (cmp_en !== 1'b0)
            fail("cmp_en high before start");
        follow_search(phase, hold_start, clocks);
        searches++;
        if (done !== 1'b1)
            fail($sformatf("no done within %0d clocks", clocks));
        if (clocks > MAX_CLOCKS)
            fail($sformatf("done after %0d clocks", clocks));
        if (decisions != 6)
            fail($sformatf("%0d comparator decisions", decisions));
        if (trim !== 6'(want))
            fail($sformatf("code %0d, expected %0d", trim, want));
        // result and done hold
        repeat (3) @(negedge clk);
        #1;
        if (done !== 1'b1 || cmp_en !== 1'b0 || trim !== 6'(want))
            fail("result did not hold after done");
        start = 1'b0;
        @(negedge clk);
        #1;
    endtask

    // reset after `steps` falling edges of a search
    task automatic reset_mid_search(input int steps, input real phase);
        null_code = 37.3;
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
        search_and_check(37.3, 0.4, 1'b0);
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

        // SWEEP OF THE NULL CODE
        for (int i = 0; i < 640; i++)
            search_and_check(real'(i) / 10.0, phases[i % 4], i[0]);
        search_and_check(-5.0, 0.25, 1'b0);
        search_and_check(64.0, 0.6, 1'b1);
        search_and_check(70.0, 0.9, 1'b0);
        search_and_check(63.5, 0.1, 1'b0);
        search_and_check(0.5, 0.1, 1'b1);

        // BACK-TO-BACK STARTS
        null_code = 12.6;
        follow_search(0.25, 1'b0, clocks);
        if (trim !== 6'd12)
            fail("first of back-to-back searches");
        null_code = 50.2;
        cmp       = 1'bx;
        decisions = 0;
        start     = 1'b1;
        @(negedge clk);
        #1;
        start = 1'b0;
        if (cmp_en !== 1'b1 || done !== 1'b0)
            fail("back-to-back start not taken");
        clocks = 1;
        while (done !== 1'b1 && clocks < MAX_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
        end
        searches += 2;
        if (trim !== 6'd50 || decisions != 6 || clocks > MAX_CLOCKS)
            fail("second of back-to-back searches");
        repeat (2) @(negedge clk);

        // RESTART DURING A SEARCH
        null_code = 9.9;
        cmp       = 1'bx;
        @(posedge clk);
        #(0.25 * TCLK);
        start = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        start = 1'b0;
        @(negedge clk);
        #1;
        null_code = 44.4;
        start     = 1'b1;
        @(negedge clk);
        #1;
        clocks    = 1;
        cmp       = 1'bx;  // a stale decision must not be used
        decisions = 0;
        if (cmp_en !== 1'b1 || trim !== 6'b100000 || done !== 1'b0)
            fail("restart not taken");
        while (done !== 1'b1 && clocks < MAX_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
        end
        start = 1'b0;
        searches++;
        if (trim !== 6'd44 || decisions != 6 || clocks > MAX_CLOCKS)
            fail("restart during a search");
        repeat (2) @(negedge clk);

        // RESET DURING A SEARCH
        for (int s = 0; s <= 7; s++) begin
            reset_mid_search(s, 0.2);  // CLK high
            reset_mid_search(s, 0.7);  // CLK low
        end

        // START HELD ACROSS RESET
        null_code = 5.5;
        cmp       = 1'bx;
        @(posedge clk);
        #(0.25 * TCLK);
        rst_n = 1'b0;
        start = 1'b1;
        @(negedge clk);
        #(0.3 * TCLK);
        rst_n = 1'b1;
        @(negedge clk);
        #1;
        if (cmp_en !== 1'b1)
            fail("start held across reset not taken");
        decisions = 0;
        clocks    = 1;
        while (done !== 1'b1 && clocks < MAX_CLOCKS + 4) begin
            @(negedge clk);
            #1;
            clocks++;
        end
        searches++;
        if (trim !== 6'd5 || decisions != 6)
            fail("search after start held across reset");
        start = 1'b0;
        repeat (2) @(negedge clk);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish(0);  // no closing message, so the count is the last line
    end

endmodule
