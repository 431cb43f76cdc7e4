`timescale 1ns/1ps
// Successive-approximation search of the Abesin offset trim.

// The port order is the bit order of the d_cosim vectors in the benches.
module abesin_search (
    input  logic       clk,     // CLK, shared with the comparator
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       start,   // level, its rising edge starts a search
    input  logic       cmp,     // comparator's latched decision
    output logic [5:0] trim,    // trim code to the offset DAC
    output logic       cmp_en,  // gates the comparator clock
    output logic       done     // search finished, trim holds the result
);

    localparam logic [5:0] MID = 6'b100000;  // reset code and first trial

    logic [5:0] trial;    // one-hot bit on trial, zero when idle
    logic       start_q;  // start as seen on the previous falling edge
    logic       start_rise;

    assign start_rise = start & ~start_q;

    // Outputs move on CLK falling edges only, so the trim DAC settles for half a period
    // before each rising-edge decision and cmp_en never changes while CLK is high. The
    // asynchronous reset is the one exception.
    // The analog side adds half a code while cmp_en is high, so the search returns the
    // plain boundary code with no rounding of its own.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= MID;
            trial   <= 6'b000000;
            cmp_en  <= 1'b0;
            done    <= 1'b0;
            start_q <= 1'b0;  // a start already high at release counts as rising
        end else begin
            start_q <= start;
            if (start_rise) begin
                trim   <= MID;
                trial  <= MID;
                cmp_en <= 1'b1;
                done   <= 1'b0;
            end else if (cmp_en) begin
                // cmp = 1 (output still below zero) keeps the bit just decided, cmp = 0
                // clears it, and the next bit goes on trial.
                trim  <= (cmp ? trim : (trim & ~trial)) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
