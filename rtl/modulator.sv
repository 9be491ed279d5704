// ------------------------------------------------------------------------------
// modulator.sv             first-order modulator with DTC code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module modulator (
    input  logic        clk,
    input  logic        reset,
    input  logic        enable,
    input  logic [3:0]  p_int,
    input  logic [19:0] frac,
    input  logic [11:0] gain,
    output logic [3:0]  p,
    output logic [9:0]  code,
    output logic [19:0] residue
);

    // ==========================================================================
    // Accumulator
    // ==========================================================================

    logic [20:0] sum;
    logic [19:0] accumulator;
    logic        carry;

    assign sum = {1'b0, accumulator} + {1'b0, frac};

    always_ff @(posedge clk) begin
        if (reset) begin
            accumulator <= '0;
            carry       <= 1'b0;
        end else if (enable) begin
            accumulator <= sum[19:0];
            carry       <= sum[20];
        end
    end

    // ==========================================================================
    // Divider word and DTC code
    // ==========================================================================

    // The divider edge that ends a count of p_int + carry comes early by
    // residue / 2^20 oscillator periods, the residue being the accumulator
    // after the add, so the DTC delays it by residue x gain (gain / 4 codes
    // a period).
    logic [9:0]  scaled;
    logic [3:0]  p_next;
    logic [9:0]  code_next;
    logic [19:0] residue_next;
    logic [9:0]  code_late;
    logic [19:0] residue_late;

    assign scaled = 10'((32'(accumulator) * 32'(gain)) >> 22);

    always_ff @(posedge clk) begin
        if (reset) begin
            p_next       <= p_int;
            code_next    <= '0;
            residue_next <= '0;
            code_late    <= '0;
            residue_late <= '0;
        end else if (enable) begin
            p_next       <= p_int + {3'b000, carry};
            code_next    <= scaled;
            residue_next <= accumulator;
            code_late    <= code_next;
            residue_late <= residue_next;
        end
    end

    // ==========================================================================
    // Outputs on the falling edge
    // ==========================================================================

    // P and the code change half a period from the divider and DTC edges,
    // which sit on the rising reference edge in lock. The divider reads P at
    // the edge that opens a count, one edge before the DTC times the end of
    // that count, so P leaves one reference period ahead of its code.
    always_ff @(negedge clk) begin
        p       <= p_next;
        code    <= code_late;
        residue <= residue_late;
    end

endmodule
