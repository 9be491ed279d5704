// ------------------------------------------------------------------------------
// synth_ctrl.sv            control logic of the synthesizer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module synth_ctrl #(
    parameter logic [11:0] GAIN_RESET = 12'd2048
) (
    input  logic        clk,
    input  logic        reset,

    input  logic        write,
    input  logic [2:0]  address,
    input  logic [23:0] write_data,
    output logic [23:0] read_data,

    input  logic        divided,
    input  logic        early,
    input  logic        sense,
    input  logic        tune_low,
    input  logic        tune_high,

    output logic [4:0]  band,
    output logic        qvco_enable,
    output logic        swap,
    output logic        preset,
    output logic        loop_enable,
    output logic [2:0]  icp,
    output logic [3:0]  trim,
    output logic        divider_enable,
    output logic [3:0]  p,
    output logic [9:0]  code,

    output logic        lock,
    output logic        calibration_fail,
    output logic        lock_lost,
    output logic        word_refused
);

    logic [23:0] channel;
    logic        channel_changed;
    logic        standby;
    logic        trim_dither;
    logic        icp_by_band;
    logic [2:0]  icp_fixed;
    logic [3:0]  release_cycles;
    logic        lms_enable;
    logic        early_lag;
    logic [23:0] icp_table;
    logic        gain_load;
    logic        trim_load;

    logic [3:0]  state;
    logic        release_next;
    logic        loop_request;
    logic        search_start;
    logic        search_abort;
    logic        search_busy;
    logic        search_done;
    logic        search_fail;
    logic [4:0]  search_band;
    logic        tracking;
    logic        trim_run;
    logic        trim_restart;
    logic        trim_settled;
    logic        trim_fail;
    logic        one_edge;
    logic        lock_restart;
    logic        lost;
    logic        step_up;
    logic        step_down;
    logic        fail_event;
    logic [2:0]  fail_cause;
    logic        lost_event;
    logic        lms_fail;
    logic [11:0] gain;

    logic        sense_sync;
    logic        tune_low_sync;
    logic        tune_high_sync;

    // ==========================================================================
    // Registers
    // ==========================================================================

    registers host (
        .clk              (clk),
        .reset            (reset),
        .write            (write),
        .address          (address),
        .write_data       (write_data),
        .read_data        (read_data),
        .channel          (channel),
        .channel_changed  (channel_changed),
        .standby          (standby),
        .trim_dither      (trim_dither),
        .icp_by_band      (icp_by_band),
        .icp_fixed        (icp_fixed),
        .release_cycles   (release_cycles),
        .lms_enable       (lms_enable),
        .early_lag        (early_lag),
        .icp_table        (icp_table),
        .gain_load        (gain_load),
        .trim_load        (trim_load),
        .lock             (lock),
        .fail_event       (fail_event),
        .fail_cause       (fail_cause),
        .lost_event       (lost_event),
        .swap             (swap),
        .state            (state),
        .band             (band),
        .gain             (gain),
        .trim             (trim),
        .calibration_fail (calibration_fail),
        .lock_lost        (lock_lost),
        .word_refused     (word_refused)
    );

    // ==========================================================================
    // Analog status inputs
    // ==========================================================================

    synchronizer sense_synchronizer (
        .clk (clk), .reset (reset), .in (sense), .out (sense_sync)
    );

    synchronizer low_synchronizer (
        .clk (clk), .reset (reset), .in (tune_low), .out (tune_low_sync)
    );

    synchronizer high_synchronizer (
        .clk (clk), .reset (reset), .in (tune_high), .out (tune_high_sync)
    );

    // The arbiter decides within its reset pulse of the rising edge, so early
    // is taken on the falling edge. The residue taken on the same edge is still
    // that of the count whose feedback edge was judged, because the modulator
    // moves it on this edge too.
    logic early_taken;
    logic upper_taken;
    logic upper_next;
    logic upper_late;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0] residue;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(negedge clk) begin
        if (reset) begin
            early_taken <= 1'b0;
            upper_next  <= 1'b0;
            upper_late  <= 1'b0;
        end else begin
            early_taken <= early;
            upper_next  <= residue[19];
            upper_late  <= upper_next;
        end
    end

    // An arbiter whose decision comes a cycle late is paired one residue
    // further back (CONTROL bit 11).
    assign upper_taken = early_lag ? upper_late : upper_next;

    // ==========================================================================
    // Sequencer and calibration loops
    // ==========================================================================

    // The divider-domain flops clear asynchronously from a registered copy of
    // reset, because the divided clock may be stopped.
    logic divider_clear;

    always_ff @(posedge clk)
        divider_clear <= reset;

    sequencer control (
        .clk             (clk),
        .reset           (reset),
        .standby         (standby),
        .channel_changed (channel_changed),
        .sense           (sense_sync),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .search_band     (search_band),
        .search_busy     (search_busy),
        .trim_fail       (trim_fail),
        .lms_fail        (lms_fail),
        .lock            (lock),
        .lost            (lost),
        .step_up         (step_up),
        .step_down       (step_down),
        .state           (state),
        .band            (band),
        .qvco_enable     (qvco_enable),
        .swap            (swap),
        .preset          (preset),
        .divider_enable  (divider_enable),
        .release_next    (release_next),
        .loop_enable     (loop_request),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .tracking        (tracking),
        .trim_run        (trim_run),
        .trim_restart    (trim_restart),
        .lock_restart    (lock_restart),
        .fail_event      (fail_event),
        .fail_cause      (fail_cause),
        .lost_event      (lost_event)
    );

    band_search search (
        .clk     (clk),
        .reset   (reset),
        .divided (divided),
        .clear   (divider_clear),
        .start   (search_start),
        .abort   (search_abort),
        .band    (search_band),
        .busy    (search_busy),
        .done    (search_done),
        .fail    (search_fail)
    );

    arbiter_trim trimmer (
        .clk        (clk),
        .reset      (reset),
        .run        (trim_run),
        .restart    (trim_restart),
        .dither     (trim_dither),
        .load       (trim_load),
        .load_value (write_data[3:0]),
        .early      (early_taken),
        .steady     (one_edge && !tune_low_sync && !tune_high_sync),
        .trim       (trim),
        .settled    (trim_settled),
        .fail       (trim_fail)
    );

    dtc_lms #(.START(int'(GAIN_RESET))) lms (
        .clk        (clk),
        .reset      (reset),
        .run        (trim_run && trim_settled && lms_enable),
        .restart    (trim_restart),
        .load       (gain_load),
        .load_value (write_data[11:0]),
        .early      (early_taken),
        .upper      (upper_taken),
        .gain       (gain),
        .fail       (lms_fail)
    );

    lock_detect detector (
        .clk          (clk),
        .reset        (reset),
        .divided      (divided),
        .clear        (divider_clear),
        .run          (tracking),
        .restart      (lock_restart),
        .freeze       (standby),
        .trim_settled (trim_settled),
        .tune_low     (tune_low_sync),
        .tune_high    (tune_high_sync),
        .one_edge     (one_edge),
        .lock         (lock),
        .lost         (lost),
        .step_up      (step_up),
        .step_down    (step_down)
    );

    // ==========================================================================
    // Modulator and divider word
    // ==========================================================================

    // The modulator steps with the edge that releases the divider, so the
    // count after the first reads the next word.
    logic [3:0] p_modulator;
    logic       shorten;

    modulator fraction (
        .clk     (clk),
        .reset   (reset),
        .enable  (divider_enable || release_next),
        .p_int   (channel[23:20]),
        .frac    (channel[19:0]),
        .gain    (gain),
        .p       (p_modulator),
        .code    (code),
        .residue (residue)
    );

    // The PFD and pump are enabled and disabled on the falling edge, half a
    // period from the reference and feedback edges. Enabled on the rising edge,
    // the PFD missed the reference edge but caught the feedback edge just after
    // it, and started a whole period out.
    always_ff @(negedge clk) begin
        if (reset)
            loop_enable <= 1'b0;
        else
            loop_enable <= loop_request;
    end

    // The first count after a release is shortened by the release latency of
    // the divider and DTC, in oscillator periods. The held P and its code span
    // N plus the residue of the count before, which the modulator shows until
    // the release, so one more period is taken off when that residue is at
    // least one half. The first feedback edge then stays within half a period
    // of the latency's rounding, whatever residue standby held.
    always_ff @(negedge clk) begin
        if (reset)
            shorten <= 1'b0;
        else
            shorten <= release_next;
    end

    // A shortening past P holds the first count at 16 cycles, since P
    // wrapped below zero would lengthen the count by up to 16.
    logic [4:0] shortening;

    assign shortening = {1'b0, release_cycles} + {4'd0, residue[19]};

    assign p   = !shorten                          ? p_modulator :
                 shortening > {1'b0, p_modulator}  ? 4'd0        : p_modulator - shortening[3:0];
    assign icp = icp_by_band ? icp_table[3 * band[4:2] +: 3] : icp_fixed;

endmodule
