`timescale 1ns/1ps
// Reset bench of abesin_search: no X or Z on any output.
//
// From power-up the inputs are driven to known values with rst_n low.
// Every output bit is checked 1 ns after power-up (before any CLK edge,
// so the asynchronous reset alone must set them), then 1 ns after every
// CLK edge: 8 clocks in reset, 8 clocks idle after reset, 10 clocks through
// a search with a known comparator decision, and 4 clocks of a second
// reset. This is repeated for the comparator held at 0, held at 1 and
// toggling; the second and third passes start from that second reset. During reset the outputs must also hold the reset state
// trim = 100000b, cmp_en = 0, done = 0.
// Each unknown output bit seen counts once in `reset_unknowns`, which is
// the last line printed; wrong reset values count in `reset_wrong`.

module abesin_search_reset_tb;

    localparam real TCLK = 1000.0;  // ns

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

    int reset_unknowns = 0;
    int reset_wrong    = 0;
    int checks         = 0;
    int mode           = 0;  // 0: cmp held 0, 1: held 1, 2: toggling

    // Count the X or Z bits of the outputs now.
    task automatic check_outputs();
        logic [7:0] v;
        v = {trim, cmp_en, done};
        checks++;
        for (int i = 0; i < 8; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
                reset_unknowns++;
                if (reset_unknowns <= 10)
                    $display("unknown output bit %0d at %t (mode %0d): %b",
                             i, $time, mode, v);
            end
        if (rst_n === 1'b0 && v !== 8'b100000_0_0) begin
            reset_wrong++;
            if (reset_wrong <= 10)
                $display("not in reset state at %t (mode %0d): %b",
                         $time, mode, v);
        end
    endtask

    // Run the clock for n periods, checking on both edges.
    task automatic clocks(input int n);
        repeat (n) begin
            #(TCLK / 2.0 - 1.0);
            clk = 1'b1;
            #1;
            check_outputs();
            if (mode == 2 && cmp_en === 1'b1)
                cmp = ~cmp;  // a known comparator that changes its mind
            #(TCLK / 2.0 - 1.0);
            clk = 1'b0;
            #1;
            check_outputs();
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);
        for (mode = 0; mode < 3; mode++) begin
            // Power-up: inputs known, reset asserted.
            clk   = 1'b0;
            rst_n = 1'b0;
            start = 1'b0;
            cmp   = (mode == 1);
            #1;
            check_outputs();
            clocks(8);
            // Out of reset, idle.
            rst_n = 1'b1;
            clocks(8);
            // A search with a known comparator.
            start = 1'b1;
            clocks(10);
            start = 1'b0;
            clocks(2);
            // Reset again, in the middle of the CLK low phase.
            #(TCLK / 4.0);
            rst_n = 1'b0;
            #1;
            check_outputs();
            clocks(4);
            #(TCLK);
        end
        $display("checks = %0d", checks);
        $display("reset_wrong = %0d", reset_wrong);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);  // 0: no closing message, so the count is the last line
    end

endmodule
