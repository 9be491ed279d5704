// ------------------------------------------------------------------------------
// synth_ctrl_reset_tb.sv   unknown outputs of the control logic after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module synth_ctrl_reset_tb;

    localparam real PERIOD = 8.0;
    localparam int  OUTPUTS = 15;

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic        write = 1'b0;
    logic [2:0]  address = '0;
    logic [23:0] write_data = '0;
    logic [23:0] read_data;
    logic        divided = 1'b0;
    logic        early = 1'b0;
    logic        sense = 1'b1;
    logic        tune_low = 1'b0;
    logic        tune_high = 1'b0;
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

    logic [OUTPUTS-1:0] unknown = '0;

    synth_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Sampling
    // ==========================================================================

    // Each output is tested on its own, because Icarus reads $isunknown of a
    // concatenation as unknown.
    task automatic sample();
        unknown[0]  |= $isunknown(read_data);
        unknown[1]  |= $isunknown(band);
        unknown[2]  |= $isunknown(qvco_enable);
        unknown[3]  |= $isunknown(swap);
        unknown[4]  |= $isunknown(preset);
        unknown[5]  |= $isunknown(loop_enable);
        unknown[6]  |= $isunknown(icp);
        unknown[7]  |= $isunknown(trim);
        unknown[8]  |= $isunknown(divider_enable);
        unknown[9]  |= $isunknown(p);
        unknown[10] |= $isunknown(code);
        unknown[11] |= $isunknown(lock);
        unknown[12] |= $isunknown(calibration_fail);
        unknown[13] |= $isunknown(lock_lost);
        unknown[14] |= $isunknown(word_refused);
    endtask

    // ==========================================================================
    // Reset and the cycles after it
    // ==========================================================================

    initial begin
        repeat (4) @(posedge clk);
        #(PERIOD * 0.75);
        for (int a = 0; a < 8; a++) begin
            address = 3'(a);
            #0.01 sample();
        end

        @(posedge clk);
        #1 reset = 1'b0;
        repeat (32) begin
            @(negedge clk);
            #(PERIOD / 4);
            for (int a = 0; a < 8; a++) begin
                address = 3'(a);
                #0.01 sample();
            end
        end

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i])
                $display("unknown output %0d", i);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
