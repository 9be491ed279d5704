// ------------------------------------------------------------------------------
// band_search.sv           binary band search on divided-edge counts
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module band_search #(
    parameter int WINDOW  = 2048,      // reference cycles a count, also the target
    parameter int SETTLE  = 16,        // cycles after a band change
    parameter int REACH   = 16,        // counts a band reaches from the preset
    parameter int TIMEOUT = 64         // cycles for the divider domain to answer
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       divided,
    input  logic       clear,
    input  logic       start,
    input  logic       abort,
    output logic [4:0] band,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WAITING, DECIDE} state_t;
    typedef enum logic [1:0] {BINARY, LOWER, UPPER} phase_t;

    state_t      state;
    phase_t      phase;
    logic [11:0] timer;
    logic [2:0]  bit_index;
    logic [4:0]  code;
    logic [4:0]  lower;
    logic [11:0] count_lower;
    logic [11:0] measured;
    logic        run;
    logic        counter_busy;
    logic        answered;
    logic [11:0] count;

    // ==========================================================================
    // Counter in the divider domain and its handshake
    // ==========================================================================

    edge_counter counter (
        .divided (divided),
        .clear   (clear),
        .run     (run),
        .count   (count),
        .busy    (counter_busy)
    );

    synchronizer answer (
        .clk   (clk),
        .reset (reset),
        .in    (counter_busy),
        .out   (answered)
    );

    // ==========================================================================
    // Distances from the target
    // ==========================================================================

    function automatic logic [11:0] distance(input logic [11:0] value);
        return value >= 12'(WINDOW) ? value - 12'(WINDOW) : 12'(WINDOW) - value;
    endfunction

    logic keep_lower;
    logic [4:0] chosen;
    logic [11:0] count_chosen;

    assign keep_lower   = distance(count_lower) <= distance(measured);
    assign chosen       = keep_lower ? lower : lower + 5'd1;
    assign count_chosen = keep_lower ? count_lower : measured;

    // ==========================================================================
    // Search
    // ==========================================================================

    always_ff @(posedge clk) begin
        if (reset) begin
            state       <= IDLE;
            phase       <= BINARY;
            timer       <= '0;
            bit_index   <= 3'd4;
            code        <= '0;
            lower       <= '0;
            count_lower <= '0;
            measured    <= '0;
            band        <= 5'd16;
            run         <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (abort) begin
                state <= IDLE;
                run   <= 1'b0;
                busy  <= 1'b0;
            end else case (state)
                IDLE: if (start) begin
                    state     <= SETTLING;
                    phase     <= BINARY;
                    bit_index <= 3'd4;
                    code      <= '0;
                    band      <= 5'd16;
                    timer     <= '0;
                    busy      <= 1'b1;
                end

                SETTLING: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(SETTLE - 1)) begin
                        state <= COUNTING;
                        timer <= '0;
                        run   <= 1'b1;
                    end
                end

                COUNTING: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(WINDOW - 1)) begin
                        state <= WAITING;
                        timer <= '0;
                        run   <= 1'b0;
                    end
                end

                // A stopped divider never answers, and its count reads as zero.
                WAITING: begin
                    timer <= timer + 12'd1;
                    if (!answered) begin
                        state    <= DECIDE;
                        measured <= count;
                    end else if (timer == 12'(TIMEOUT - 1)) begin
                        state    <= DECIDE;
                        measured <= '0;
                    end
                end

                DECIDE: begin
                    state <= SETTLING;
                    timer <= '0;

                    case (phase)
                        BINARY: begin
                            // A count over the target is an oscillator too fast,
                            // which a higher code slows.
                            logic [4:0] next_code;
                            next_code = measured > 12'(WINDOW) ? band : code;
                            code <= next_code;
                            if (bit_index == 3'd0) begin
                                phase <= LOWER;
                                lower <= next_code == 5'd31 ? 5'd30 : next_code;
                                band  <= next_code == 5'd31 ? 5'd30 : next_code;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                band      <= next_code | (5'd1 << (bit_index - 3'd1));
                            end
                        end

                        LOWER: begin
                            phase       <= UPPER;
                            count_lower <= measured;
                            band        <= lower + 5'd1;
                        end

                        default: begin
                            state <= IDLE;
                            band  <= chosen;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            if ((chosen == 5'd0  && count_chosen + 12'(REACH) < 12'(WINDOW)) ||
                                (chosen == 5'd31 && count_chosen > 12'(WINDOW + REACH)))
                                fail <= 1'b1;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
