// ------------------------------------------------------------------------------
// sequencer.sv             start-up, standby and relock sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES    = 250,    // 2 us for the bias to settle
    parameter int START_CYCLES   = 32,     // QVCO start before the sense is read
    parameter int PRESET_CYCLES  = 64,     // vtune to the preset before a search
    parameter int SETTLE_CYCLES  = 512,    // loop settling before the trim loop runs
    parameter int ACQUIRE_CYCLES = 8192    // acquisition that takes longer is a loss of lock
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       standby,
    input  logic       channel_changed,
    input  logic       sense,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [4:0] search_band,
    input  logic       search_busy,
    input  logic       trim_fail,
    input  logic       lms_fail,
    input  logic       lock,
    input  logic       lost,
    input  logic       step_up,
    input  logic       step_down,

    output logic [3:0] state,
    output logic [4:0] band,
    output logic       qvco_enable,
    output logic       swap,
    output logic       preset,
    output logic       divider_enable,
    output logic       release_next,
    output logic       loop_enable,
    output logic       search_start,
    output logic       search_abort,
    output logic       tracking,
    output logic       trim_run,
    output logic       trim_restart,
    output logic       lock_restart,
    output logic       fail_event,
    output logic [2:0] fail_cause,
    output logic       lost_event
);

    typedef enum logic [3:0] {
        BIAS, START, SENSE, PRESET, SEARCH, SETTLE, ALIGN, RELEASE,
        TRACK, LOCKED, STANDBY, FAILED
    } state_t;

    state_t      current;
    logic [12:0] timer;
    logic [4:0]  held_band;
    logic        pending;
    logic        searched;
    logic        waking;
    logic        failed;

    assign state = current;
    assign band  = search_busy ? search_band : held_band;

    // ==========================================================================
    // Steps
    // ==========================================================================

    task automatic enter(input state_t next);
        current <= next;
        timer   <= '0;
    endtask

    // FAILED stops short of lock from every state that enters it
    task automatic fail(input logic [2:0] cause);
        enter(FAILED);
        failed       <= 1'b1;
        fail_event   <= 1'b1;
        fail_cause   <= cause;
        preset       <= 1'b1;
        loop_enable  <= 1'b0;
        tracking     <= 1'b0;
        trim_run     <= 1'b0;
        lock_restart <= 1'b1;
    endtask

    always_ff @(posedge clk) begin
        if (reset) begin
            current        <= BIAS;
            timer          <= '0;
            held_band      <= 5'd16;
            pending        <= 1'b0;
            searched       <= 1'b0;
            waking         <= 1'b0;
            failed         <= 1'b0;
            qvco_enable    <= 1'b0;
            swap           <= 1'b0;
            preset         <= 1'b0;
            divider_enable <= 1'b0;
            release_next   <= 1'b0;
            loop_enable    <= 1'b0;
            search_start   <= 1'b0;
            search_abort   <= 1'b0;
            tracking       <= 1'b0;
            trim_run       <= 1'b0;
            trim_restart   <= 1'b0;
            lock_restart   <= 1'b0;
            fail_event     <= 1'b0;
            fail_cause     <= '0;
            lost_event     <= 1'b0;
        end else begin
            timer        <= timer + 13'd1;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            release_next <= 1'b0;
            trim_restart <= 1'b0;
            lock_restart <= 1'b0;
            fail_event   <= 1'b0;
            fail_cause   <= '0;
            lost_event   <= 1'b0;

            if (channel_changed)
                pending <= 1'b1;

            // Standby holds band, trim, gain and the modulator, and leaves the
            // pump at high impedance with vtune on the filter.
            if (standby && current != BIAS && current != STANDBY) begin
                enter(STANDBY);
                search_abort   <= 1'b1;
                if (current == PRESET || current == SEARCH)
                    pending <= 1'b1;
                qvco_enable    <= 1'b0;
                preset         <= 1'b0;
                divider_enable <= 1'b0;
                loop_enable    <= 1'b0;
                tracking       <= 1'b0;
                trim_run       <= 1'b0;
            end else begin
                case (current)
                    BIAS: if (timer == 13'(BIAS_CYCLES - 1)) begin
                        enter(START);
                        qvco_enable <= 1'b1;
                        preset      <= 1'b1;
                    end

                    START: if (timer == 13'(START_CYCLES - 1))
                        enter(SENSE);

                    // the sense is read at the buffer outputs, after the swap
                    SENSE: begin
                        if (!sense)
                            swap <= ~swap;
                        if (waking && failed && !pending) begin
                            enter(FAILED);
                            preset         <= 1'b1;
                            divider_enable <= 1'b1;
                        end else if (waking && searched && !pending) begin
                            enter(ALIGN);
                            divider_enable <= 1'b0;
                        end else begin
                            enter(PRESET);
                            failed         <= 1'b0;
                            preset         <= 1'b1;
                            divider_enable <= 1'b1;
                            trim_restart   <= 1'b1;
                            lock_restart   <= 1'b1;
                        end
                        waking <= 1'b0;
                    end

                    PRESET: if (timer == 13'(PRESET_CYCLES - 1)) begin
                        enter(SEARCH);
                        search_start <= 1'b1;
                        pending      <= channel_changed;
                    end

                    SEARCH: if (search_done) begin
                        held_band <= search_band;
                        searched  <= 1'b1;
                        if (pending) begin
                            enter(PRESET);
                        end else if (search_fail) begin
                            fail(3'b001);
                        end else begin
                            enter(ALIGN);
                            divider_enable <= 1'b0;
                        end
                    end

                    // a band step after lock: back to the preset, no search
                    SETTLE: if (timer == 13'(PRESET_CYCLES - 1)) begin
                        enter(ALIGN);
                        divider_enable <= 1'b0;
                    end

                    ALIGN: if (timer == 13'd0) begin
                        release_next <= 1'b1;
                    end else begin
                        enter(RELEASE);
                        divider_enable <= 1'b1;
                    end

                    RELEASE: begin
                        enter(TRACK);
                        preset       <= 1'b0;
                        loop_enable  <= 1'b1;
                        tracking     <= 1'b1;
                        lock_restart <= 1'b1;
                    end

                    // LOCKED keeps the timer of TRACK, so the trim loop starts
                    // also after a wake that declares lock within 512 cycles.
                    TRACK, LOCKED: begin
                        if (timer == 13'(SETTLE_CYCLES - 1))
                            trim_run <= 1'b1;

                        if (pending || lost ||
                            (current == TRACK && timer == 13'(ACQUIRE_CYCLES - 1))) begin
                            lost_event     <= !pending;
                            enter(PRESET);
                            preset         <= 1'b1;
                            loop_enable    <= 1'b0;
                            tracking       <= 1'b0;
                            trim_run       <= 1'b0;
                            trim_restart   <= 1'b1;
                            lock_restart   <= 1'b1;
                        end else if (trim_fail || lms_fail) begin
                            fail({trim_fail, lms_fail, 1'b0});
                        end else if (current == LOCKED && (step_up || step_down) &&
                                     !(step_up && held_band == 5'd31) &&
                                     !(step_down && held_band == 5'd0)) begin
                            held_band    <= step_up ? held_band + 5'd1 : held_band - 5'd1;
                            enter(SETTLE);
                            preset       <= 1'b1;
                            loop_enable  <= 1'b0;
                            tracking     <= 1'b0;
                            trim_run     <= 1'b0;
                            trim_restart <= 1'b1;
                            lock_restart <= 1'b1;
                        // lock is still the stale one in the first cycle of
                        // TRACK, until the restart from RELEASE has cleared it
                        end else if (current == TRACK && lock && timer != '0) begin
                            current <= LOCKED;
                        end
                    end

                    STANDBY: if (!standby) begin
                        enter(START);
                        qvco_enable <= 1'b1;
                        waking      <= 1'b1;
                    end

                    // held across standby and wake until a new channel word
                    FAILED: if (pending) begin
                        enter(PRESET);
                        failed         <= 1'b0;
                        preset         <= 1'b1;
                        loop_enable    <= 1'b0;
                        divider_enable <= 1'b1;
                        trim_restart   <= 1'b1;
                        lock_restart   <= 1'b1;
                    end

                    default: enter(BIAS);
                endcase
            end
        end
    end

endmodule
