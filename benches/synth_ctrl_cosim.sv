// ------------------------------------------------------------------------------
// synth_ctrl_cosim.sv      control logic with one input and output vector
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes each vector most significant bit first. Verilator passes no
// plusargs through the ngspice shim, so the channel scripts are selected by
// the scenario bits and the initial gain is a parameter (-GGAIN=).
//
// Scenario 9 starts as if from a wake: the first cycle after reset loads the
// band from drive[16:12] into the sequencer as already searched, and no
// channel word is written, so the start skips the band search and goes
// through the wake path to lock at the reset channel (N = 30.3). Its
// release_cycles come from drive[20:17].
module synth_ctrl_cosim #(
    parameter int GAIN = 2464
) (
    input  logic [20:0] drive,
    output logic [31:0] word
);

    logic        clk;
    logic        reset;
    logic        standby;
    logic [3:0]  scenario;
    logic [4:0]  preload_band;
    logic        preload;
    logic [3:0]  release_cycles;
    logic        write;
    logic [2:0]  address;
    logic [23:0] write_data;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0] read_data;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  band;
    logic        qvco_enable;
    logic        swap;
    logic        preset;
    logic        loop_enable;
    logic [2:0]  icp;
    logic [3:0]  trim;
    logic        divider_enable;
    logic [3:0]  p;
    logic [9:0]  code;
    logic        lock;
    logic        calibration_fail;
    logic        lock_lost;
    logic        word_refused;

    assign clk            = drive[0];
    assign reset          = drive[6];
    assign standby        = drive[7];
    assign scenario       = drive[11:8];
    assign preload_band   = drive[16:12];
    assign preload        = scenario == 4'd9;
    assign release_cycles = preload ? drive[20:17] : 4'd4;

    // ==========================================================================
    // Core
    // ==========================================================================

    synth_ctrl core (
        .clk              (clk),
        .reset            (reset),
        .write            (write),
        .address          (address),
        .write_data       (write_data),
        .read_data        (read_data),
        .divided          (drive[1]),
        .early            (drive[2]),
        .sense            (drive[3]),
        .tune_low         (drive[4]),
        .tune_high        (drive[5]),
        .band             (band),
        .qvco_enable      (qvco_enable),
        .swap             (swap),
        .preset           (preset),
        .loop_enable      (loop_enable),
        .icp              (icp),
        .trim             (trim),
        .divider_enable   (divider_enable),
        .p                (p),
        .code             (code),
        .lock             (lock),
        .calibration_fail (calibration_fail),
        .lock_lost        (lock_lost),
        .word_refused     (word_refused)
    );

    assign word = {band, qvco_enable, swap, preset, loop_enable, icp, trim,
                   divider_enable, p, code, lock};

    // ==========================================================================
    // Channel scripts
    // ==========================================================================

    // P = word / 2^20
    localparam logic [23:0] N_29_6 = 24'd14260634;
    localparam logic [23:0] N_30_0 = 24'd14680064;
    localparam logic [23:0] N_30_3 = 24'd14994637;
    localparam logic [23:0] N_30_8 = 24'd15518924;
    localparam logic [23:0] N_31_0 = 24'd15728640;

    function automatic logic [23:0] first_word(input logic [3:0] choice);
        case (choice)
            4'd1, 4'd5: return N_29_6;
            4'd2:       return N_30_8;
            4'd3:       return N_30_0;
            4'd4:       return N_30_0 + 24'd3;
            default:    return N_30_3;
        endcase
    endfunction

    logic [31:0] cycle;
    logic [31:0] locked_at;
    logic        standby_last;
    logic        standby_seen;
    logic        late_written;

    always_ff @(posedge clk) begin
        if (reset) begin
            cycle        <= '0;
            locked_at    <= '0;
            standby_last <= 1'b0;
            standby_seen <= 1'b0;
            late_written <= 1'b0;
            write        <= 1'b0;
            address      <= '0;
            write_data   <= '0;
        end else begin
            cycle        <= cycle + 32'd1;
            write        <= 1'b0;
            standby_last <= standby;
            if (standby)
                standby_seen <= 1'b1;
            if (lock && locked_at == 0)
                locked_at <= cycle;

            if (cycle == 32'd1) begin
                if (preload) begin
                    core.control.held_band <= preload_band;
                    core.control.searched  <= 1'b1;
                    core.control.waking    <= 1'b1;
                end
                write      <= 1'b1;
                address    <= 3'd3;
                write_data <= 24'(GAIN);
            end else if (cycle == 32'd2 || standby != standby_last) begin
                write      <= 1'b1;
                address    <= 3'd1;
                write_data <= {12'd0, 1'b0, 1'b1, release_cycles, 3'd4, 1'b0, scenario == 4'd8, standby};
            end else if (cycle == 32'd3 && !preload) begin
                write      <= 1'b1;
                address    <= 3'd0;
                write_data <= first_word(scenario);
            end else if (!late_written &&
                         ((scenario == 4'd5 && locked_at != 0 && cycle == locked_at + 32'd4096) ||
                          (scenario == 4'd6 && cycle == 32'd1000) ||
                          (scenario == 4'd7 && standby_seen && standby))) begin
                late_written <= 1'b1;
                write        <= 1'b1;
                address      <= 3'd0;
                write_data   <= scenario == 4'd5 ? N_30_8 : scenario == 4'd6 ? N_31_0 : N_29_6;
            end
        end
    end

    // ==========================================================================
    // Status report
    // ==========================================================================

    logic [31:0] reported;
    logic [31:0] status;
    logic [11:0] gain;

    assign gain   = core.lms.gain;
    assign status = {lock, calibration_fail, lock_lost, word_refused, band, trim, swap, gain, 2'd0, core.state};

    // each count of the band search, as it is decided
    always_ff @(posedge clk) begin
        if (!reset && core.search.state == 3'd4)
            $display("synth_ctrl_search cycle=%0d band=%0d count=%0d", cycle, core.search.band,
                     core.search.measured);
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            reported <= '1;
        end else if (status != reported) begin
            reported <= status;
            $display("synth_ctrl cycle=%0d lock=%0d calibration_fail=%0d lock_lost=%0d word_refused=%0d band=%0d trim=%0d swap=%0d gain=%0d state=%0d",
                     cycle, lock, calibration_fail, lock_lost, word_refused, band, trim, swap, gain, core.state);
        end
    end

endmodule
