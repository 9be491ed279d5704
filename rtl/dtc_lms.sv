// ------------------------------------------------------------------------------
// dtc_lms.sv               sign-sign LMS on the DTC gain
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module dtc_lms #(
    parameter int WINDOW    = 64,      // cycles an update
    parameter int BALANCE   = 16,      // residues above half may differ from half by this
    parameter int START     = 2048
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        run,
    input  logic        restart,
    input  logic        load,
    input  logic [11:0] load_value,
    input  logic        early,
    input  logic        upper,
    output logic [11:0] gain,
    output logic        fail
);

    logic [7:0] cycles;
    logic [7:0] uppers;
    logic signed [8:0] correlation;
    logic [7:0] uppers_now;
    logic signed [8:0] correlation_now;
    logic       balanced;

    // An early edge that carried a large residue was delayed too little, so
    // the gain goes up when early agrees with the residue above half.
    assign uppers_now      = uppers + {7'd0, upper};
    assign correlation_now = correlation + ((early == upper) ? 9'sd1 : -9'sd1);
    assign balanced        = uppers_now >= 8'(WINDOW / 2 - BALANCE) &&
                             uppers_now <= 8'(WINDOW / 2 + BALANCE);

    always_ff @(posedge clk) begin
        if (reset) begin
            gain        <= 12'(START);
            cycles      <= '0;
            uppers      <= '0;
            correlation <= '0;
            fail        <= 1'b0;
        end else if (load) begin
            gain <= load_value;
        end else if (restart) begin
            cycles      <= '0;
            uppers      <= '0;
            correlation <= '0;
            fail        <= 1'b0;
        end else if (run) begin
            cycles      <= cycles + 8'd1;
            uppers      <= uppers_now;
            correlation <= correlation_now;

            if (cycles == 8'(WINDOW - 1)) begin
                cycles      <= '0;
                uppers      <= '0;
                correlation <= '0;

                if (balanced && correlation_now > 0) begin
                    if (gain == 12'hfff)
                        fail <= 1'b1;
                    else
                        gain <= gain + 12'd1;
                end else if (balanced && correlation_now < 0) begin
                    if (gain == 12'h000)
                        fail <= 1'b1;
                    else
                        gain <= gain - 12'd1;
                end
            end
        end
    end

endmodule
