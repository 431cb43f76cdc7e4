`timescale 1ns/1ps
// abesin_search: offset-trim search of the Abesin sine shaper.
//
// A 6-bit successive-approximation search over the trim code. The
// comparator outside this block decides on CLK rising edges (it is
// clocked by CLK AND cmp_en); this block samples its decision and moves
// trim, cmp_en and done on CLK falling edges only, so the trim DAC
// settles for half a period before each decision and cmp_en never
// changes while CLK is high. The asynchronous reset is the one exception.
//
//   cmp = 1: the shaper output is still below zero at this code, so more
//            code is needed: keep the trial bit.
//   cmp = 0: clear the trial bit.
//
// Bit k (MSB first) is tried on one rising edge and resolved on the next
// falling edge, together with setting bit k-1 as the next trial. The
// result is the largest code c in 0..63 whose decision is cmp = 1, or 0
// if there is none: the boundary of a monotonic comparator.
//
// While cmp_en is high the analog side shifts the trim DAC by half a
// code. This block does no rounding of its own: it returns the plain
// boundary code.
//
// Timing, counted in CLK falling edges F0..F6:
//   F0      start seen high after low: trim = 100000b, cmp_en = 1, done = 0
//   F1..F5  resolve bit 5..1, set bit 4..0 as the trial
//   F6      resolve bit 0, cmp_en = 0, done = 1 (held until start or reset)
// From a rising start to done: 7 falling edges, six comparator decisions.
// A rising start during a search restarts it. A start already high when
// reset is released counts as a rising start.
//
// The port order is the bit order of the d_cosim vectors:
//   inputs  [clk rst_n start cmp], outputs [trim5 .. trim0 cmp_en done].

module abesin_search (
    input  logic       clk,     // CLK, shared with the comparator
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       start,   // level; its rising edge starts a search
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

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= MID;
            trial   <= 6'b000000;
            cmp_en  <= 1'b0;
            done    <= 1'b0;
            start_q <= 1'b0;
        end else begin
            start_q <= start;
            if (start_rise) begin
                trim   <= MID;
                trial  <= MID;
                cmp_en <= 1'b1;
                done   <= 1'b0;
            end else if (cmp_en) begin
                // Keep or clear the bit just decided, try the next one.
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
