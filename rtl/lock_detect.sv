// ------------------------------------------------------------------------------
// lock_detect.sv           lock, loss of lock and the tuning window
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES   = 256,
    parameter int LOSS_CYCLES   = 1024,
    parameter int WINDOW_CYCLES = 64
) (
    input  logic clk,
    input  logic reset,
    input  logic divided,
    input  logic clear,
    input  logic run,
    input  logic restart,
    input  logic freeze,
    input  logic trim_settled,
    input  logic tune_low,
    input  logic tune_high,
    output logic one_edge,
    output logic lock,
    output logic lost,
    output logic step_up,
    output logic step_down
);

    logic        toggle;
    logic        toggle_meta;
    logic        toggle_sync;
    logic        toggle_last;
    logic        seen;
    logic [8:0]  quiet;
    logic [10:0] window;
    logic [10:0] edges;
    logic [6:0]  low_cycles;
    logic [6:0]  high_cycles;

    // ==========================================================================
    // Divided edges seen from the reference
    // ==========================================================================

    always_ff @(posedge divided or posedge clear) begin
        if (clear)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    // Sampled on the falling edge, half a period from the divided edge in lock,
    // so every locked cycle shows exactly one change.
    always_ff @(negedge clk) begin
        if (reset) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
        end
    end

    assign seen     = toggle_sync ^ toggle_last;
    assign one_edge = seen;

    // ==========================================================================
    // Lock and loss of lock
    // ==========================================================================

    always_ff @(posedge clk) begin
        if (reset) begin
            lock   <= 1'b0;
            lost   <= 1'b0;
            quiet  <= '0;
            window <= '0;
            edges  <= '0;
        end else begin
            lost <= 1'b0;

            if (restart) begin
                lock   <= 1'b0;
                quiet  <= '0;
                window <= '0;
                edges  <= '0;
            end else if (run && !freeze) begin
                if (!lock) begin
                    if (!seen || tune_low || tune_high || !trim_settled)
                        quiet <= '0;
                    else if (quiet == 9'(LOCK_CYCLES - 1))
                        lock <= 1'b1;
                    else
                        quiet <= quiet + 9'd1;
                end else begin
                    window <= window + 11'd1;
                    edges  <= edges + {10'd0, seen};
                    if (window == 11'(LOSS_CYCLES - 1)) begin
                        window <= '0;
                        edges  <= '0;
                        if (edges + {10'd0, seen} != 11'(LOSS_CYCLES)) begin
                            lock <= 1'b0;
                            lost <= 1'b1;
                        end
                    end
                end
            end
        end
    end

    // ==========================================================================
    // Tuning window
    // ==========================================================================

    // tune_low asks for a lower frequency, which the next higher code gives.
    always_ff @(posedge clk) begin
        if (reset) begin
            low_cycles  <= '0;
            high_cycles <= '0;
            step_up     <= 1'b0;
            step_down   <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;

            if (restart || !lock || !run || freeze) begin
                low_cycles  <= '0;
                high_cycles <= '0;
            end else begin
                low_cycles  <= tune_low  ? low_cycles + 7'd1  : '0;
                high_cycles <= tune_high ? high_cycles + 7'd1 : '0;
                if (tune_low && low_cycles == 7'(WINDOW_CYCLES - 1)) begin
                    step_up    <= 1'b1;
                    low_cycles <= '0;
                end
                if (tune_high && high_cycles == 7'(WINDOW_CYCLES - 1)) begin
                    step_down   <= 1'b1;
                    high_cycles <= '0;
                end
            end
        end
    end

endmodule
