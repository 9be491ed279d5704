// ------------------------------------------------------------------------------
// arbiter_trim.sv          trim loop that balances the early arbiter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module arbiter_trim #(
    parameter int WINDOW    = 64,      // cycles a decision
    parameter int TOLERANCE = 8,       // early highs either side of half
    parameter int START     = 8
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       run,
    input  logic       restart,
    input  logic       dither,
    input  logic       load,
    input  logic [3:0] load_value,
    input  logic       early,
    input  logic       steady,
    output logic [3:0] trim,
    output logic       settled,
    output logic       fail
);

    logic [7:0] cycles;
    logic [7:0] highs;
    logic [1:0] reversals;
    logic       last_up;
    logic       stepped;
    logic       slipped;
    logic       too_early;
    logic       too_late;
    logic [7:0] highs_now;

    assign highs_now = highs + {7'd0, early};
    assign too_early = highs_now > 8'(WINDOW / 2 + TOLERANCE);
    assign too_late  = highs_now < 8'(WINDOW / 2 - TOLERANCE);

    // trim delays the reference side of the arbiter, so a larger code makes
    // early more likely
    always_ff @(posedge clk) begin
        if (reset) begin
            trim      <= 4'(START);
            cycles    <= '0;
            highs     <= '0;
            reversals <= '0;
            last_up   <= 1'b0;
            stepped   <= 1'b0;
            slipped   <= 1'b0;
            settled   <= 1'b0;
            fail      <= 1'b0;
        end else if (load) begin
            trim <= load_value;
        end else if (restart) begin
            cycles    <= '0;
            highs     <= '0;
            reversals <= '0;
            stepped   <= 1'b0;
            slipped   <= 1'b0;
            settled   <= 1'b0;
            fail      <= 1'b0;
        end else if (run) begin
            cycles  <= cycles + 8'd1;
            highs   <= highs_now;
            slipped <= slipped || !steady;

            if (cycles == 8'(WINDOW - 1)) begin
                cycles  <= '0;
                highs   <= '0;
                slipped <= 1'b0;
            end

            // A window with a cycle slip or a window flag is dropped, because
            // early means nothing while the loop still pulls in.
            if (cycles == 8'(WINDOW - 1) && !slipped && steady) begin
                if (!too_early && !too_late) begin
                    settled <= 1'b1;
                end else if ((too_early && trim == 4'd0) || (too_late && trim == 4'd15)) begin
                    fail <= 1'b1;
                end else if (!settled || dither) begin
                    trim    <= too_early ? trim - 4'd1 : trim + 4'd1;
                    last_up <= too_late;
                    stepped <= 1'b1;
                    if (stepped && last_up != too_late) begin
                        if (reversals == 2'd1)
                            settled <= 1'b1;
                        else
                            reversals <= reversals + 2'd1;
                    end
                end
            end
        end
    end

endmodule
