// ------------------------------------------------------------------------------
// registers.sv             host registers and status of the synthesizer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        reset,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [23:0] write_data,
    output logic [23:0] read_data,

    output logic [23:0] channel,
    output logic        channel_changed,
    output logic        standby,
    output logic        trim_dither,
    output logic        icp_by_band,
    output logic [2:0]  icp_fixed,
    output logic [3:0]  release_cycles,
    output logic        lms_enable,
    output logic        early_lag,
    output logic [23:0] icp_table,
    output logic        gain_load,
    output logic        trim_load,

    input  logic        lock,
    input  logic        fail_event,
    input  logic [2:0]  fail_cause,
    input  logic        lost_event,
    input  logic        swap,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [11:0] gain,
    input  logic [3:0]  trim,
    output logic        calibration_fail,
    output logic        lock_lost,
    output logic        word_refused
);

    // ==========================================================================
    // Map
    // ==========================================================================

    localparam logic [2:0]  CHANNEL   = 3'd0;
    localparam logic [2:0]  CONTROL   = 3'd1;
    localparam logic [2:0]  ICP_TABLE = 3'd2;
    localparam logic [2:0]  GAIN      = 3'd3;
    localparam logic [2:0]  TRIM      = 3'd4;
    localparam logic [2:0]  STATUS    = 3'd5;

    // P = word / 2^20, and N = 16 + P runs from 29.6 to 30.8
    localparam logic [23:0] WORD_LOW   = 24'd14260634;
    localparam logic [23:0] WORD_HIGH  = 24'd15518924;
    localparam logic [23:0] WORD_RESET = 24'd14994637;   // N = 30.3

    logic [11:0] control;
    logic [2:0]  causes;
    logic        accepted;

    assign standby        = control[0];
    assign trim_dither    = control[1];
    assign icp_by_band    = control[2];
    assign icp_fixed      = control[5:3];
    assign release_cycles = control[9:6];
    assign lms_enable     = control[10];
    assign early_lag      = control[11];

    assign accepted  = write_data >= WORD_LOW && write_data <= WORD_HIGH;
    assign gain_load = write && address == GAIN;
    assign trim_load = write && address == TRIM;

    // ==========================================================================
    // Writes
    // ==========================================================================

    always_ff @(posedge clk) begin
        if (reset) begin
            channel          <= WORD_RESET;
            channel_changed  <= 1'b0;
            control          <= {1'b0, 1'b1, 4'd4, 3'd4, 1'b0, 1'b0, 1'b0};
            icp_table        <= {8{3'd4}};
            calibration_fail <= 1'b0;
            causes           <= '0;
            lock_lost        <= 1'b0;
            word_refused     <= 1'b0;
        end else begin
            channel_changed <= 1'b0;

            if (write) begin
                case (address)
                    CHANNEL: begin
                        if (accepted) begin
                            channel         <= write_data;
                            channel_changed <= 1'b1;
                            word_refused    <= 1'b0;
                        end else begin
                            word_refused <= 1'b1;
                        end
                    end
                    CONTROL:   control   <= write_data[11:0];
                    ICP_TABLE: icp_table <= write_data;
                    STATUS: begin
                        if (write_data[1]) begin
                            calibration_fail <= 1'b0;
                            causes           <= '0;
                        end
                        if (write_data[2]) lock_lost    <= 1'b0;
                        if (write_data[3]) word_refused <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // events win over a clear in the same cycle
            if (fail_event) begin
                calibration_fail <= 1'b1;
                causes           <= causes | fail_cause;
            end
            if (lost_event)
                lock_lost <= 1'b1;
        end
    end

    // ==========================================================================
    // Reads
    // ==========================================================================

    always_comb begin
        case (address)
            CHANNEL:   read_data = channel;
            CONTROL:   read_data = {12'd0, control};
            ICP_TABLE: read_data = icp_table;
            GAIN:      read_data = {12'd0, gain};
            TRIM:      read_data = {20'd0, trim};
            STATUS:    read_data = {7'd0, causes, band, state, swap, word_refused,
                                    lock_lost, calibration_fail, lock};
            default:   read_data = '0;
        endcase
    end

endmodule
