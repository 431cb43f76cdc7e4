`timescale 1ns/1ps
// Reset test of abesin_search, counting unknown outputs.

module abesin_search_reset_tb;

    localparam real TCLK = 1000.0;  // ns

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

    int reset_unknowns = 0;
    int reset_wrong    = 0;
    int checks         = 0;
    int mode           = 0;  // cmp held 0, held 1, toggling

    // unknown output bits and reset values
    task automatic check_outputs();
        logic [13:0] v;
        v = {trim, copy_trim, copy_park, cmp_en, done};
        checks++;
        for (int i = 0; i < 14; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
                reset_unknowns++;
                if (reset_unknowns <= 10)
                    $display("unknown output bit %0d at %t (mode %0d): %b",
                             i, $time, mode, v);
            end
        if (rst_n === 1'b0 && v !== 14'b100000_10000_0_0_0) begin
            reset_wrong++;
            if (reset_wrong <= 10)
                $display("not in reset state at %t (mode %0d): %b",
                         $time, mode, v);
        end
    endtask

    // n clock periods, checked at both edges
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
            // power-up in reset
            clk   = 1'b0;
            rst_n = 1'b0;
            start = 1'b0;
            cmp   = (mode == 1);
            // Outputs are checked before any CLK edge, so the asynchronous reset alone
            // must set them.
            #1;
            check_outputs();
            clocks(8);

            // idle out of reset
            rst_n = 1'b1;
            clocks(8);

            // search with a known comparator
            start = 1'b1;
            clocks(16);
            start = 1'b0;
            clocks(2);

            // reset again, mid CLK low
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
        $finish(0);  // no closing message, so the count is the last line
    end

endmodule
