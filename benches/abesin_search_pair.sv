`timescale 1ns/1ps
// Two offset-trim searches on one clock, for the quadrature pair's benches.

// The port order is the bit order of the d_cosim vectors in the benches.
module abesin_search_pair (
    input  logic       clk,          // CLK, shared by both comparators
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_i,        // channel I's decision
    input  logic       cmp_q,        // channel Q's decision
    output logic [5:0] trim_i,
    output logic [4:0] copy_trim_i,
    output logic       copy_park_i,
    output logic       cmp_en_i,
    output logic       done_i,
    output logic [5:0] trim_q,
    output logic [4:0] copy_trim_q,
    output logic       copy_park_q,
    output logic       cmp_en_q,
    output logic       done_q
);

    abesin_search search_i (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp_i),
        .trim(trim_i), .copy_trim(copy_trim_i), .copy_park(copy_park_i),
        .cmp_en(cmp_en_i), .done(done_i)
    );

    abesin_search search_q (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp_q),
        .trim(trim_q), .copy_trim(copy_trim_q), .copy_park(copy_park_q),
        .cmp_en(cmp_en_q), .done(done_q)
    );

endmodule
