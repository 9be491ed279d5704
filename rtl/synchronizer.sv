// ------------------------------------------------------------------------------
// synchronizer.sv          two-stage synchroniser for one bit
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module synchronizer (
    input  logic clk,
    input  logic reset,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk) begin
        if (reset) begin
            meta <= 1'b0;
            out  <= 1'b0;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end

endmodule
