`timescale 1ns/1ps
// Two-phase successive-approximation search of the Abesin offset trim.

// The port order is the bit order of the d_cosim vectors in the benches.
module abesin_search (
    input  logic       clk,        // CLK, shared with the comparator
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       start,      // level, its rising edge starts a search
    input  logic       cmp,        // comparator's latched decision
    output logic [5:0] trim,       // input DAC code
    output logic [4:0] copy_trim,  // copy DAC code
    output logic       copy_park,  // copies parked, input DAC's half unit in its search position
    output logic       cmp_en,     // gates the comparator clock
    output logic       done        // search finished, both codes hold the result
);

    localparam logic [5:0] TRIM_MID = 6'b100000;  // reset code and first trial
    localparam logic [4:0] COPY_MID = 5'b10000;

    logic [5:0] trial;       // one-hot input DAC bit on trial
    logic [4:0] copy_trial;  // one-hot copy DAC bit on trial
    logic       start_q;     // start as seen on the previous falling edge
    logic       start_rise;

    assign start_rise = start & ~start_q;

    // Outputs move on CLK falling edges only, so both DACs settle for half a period
    // before each rising-edge decision and cmp_en never changes while CLK is high. The
    // asynchronous reset is the one exception.
    // The analog side shifts the output by half a code in each phase (the input DAC's
    // half unit on copy_park, the copy DAC's on cmp_en), so the search returns the plain
    // boundary code with no rounding of its own.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= TRIM_MID;
            copy_trim  <= COPY_MID;
            copy_park  <= 1'b0;
            trial      <= 6'b000000;
            copy_trial <= 5'b00000;
            cmp_en     <= 1'b0;
            done       <= 1'b0;
            start_q    <= 1'b0;  // a start already high at release counts as rising
        end else begin
            start_q <= start;
            if (start_rise) begin
                trim       <= TRIM_MID;
                copy_trim  <= COPY_MID;
                copy_park  <= 1'b1;
                trial      <= TRIM_MID;
                copy_trial <= COPY_MID;
                cmp_en     <= 1'b1;
                done       <= 1'b0;
            end else if (cmp_en) begin
                // cmp = 1 (output still below zero) keeps the bit just decided, cmp = 0
                // clears it, and the next bit goes on trial.
                if (copy_park) begin
                    // PHASE 1, INPUT DAC
                    trim  <= (cmp ? trim : (trim & ~trial)) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0])
                        copy_park <= 1'b0;  // copy_trim already holds its first trial
                end else begin
                    // PHASE 2, COPY DAC
                    copy_trim  <= (cmp ? copy_trim : (copy_trim & ~copy_trial)) | (copy_trial >> 1);
                    copy_trial <= copy_trial >> 1;
                    if (copy_trial[0]) begin
                        cmp_en <= 1'b0;
                        done   <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
