// ------------------------------------------------------------------------------
// modulator_tb.sv          self-checking testbench of the modulator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module modulator_tb;

    localparam real PERIOD = 8.0;

    logic        clk = 1'b0;
    logic        reset;
    logic        enable;
    logic [3:0]  p_int;
    logic [19:0] frac;
    logic [11:0] gain;
    logic [3:0]  p;
    logic [9:0]  code;
    logic [19:0] residue;

    int failures = 0;
    int checks   = 0;

    modulator dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Checks
    // ==========================================================================

    task automatic expect_equal(string what, logic [63:0] seen, logic [63:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d at %0t", what, seen, wanted, $time);
        end
    endtask

    task automatic expect_known(string what);
        checks++;
        // Icarus reads $isunknown of a concatenation as unknown, so each
        // output is tested on its own.
        if ($isunknown(p) || $isunknown(code) || $isunknown(residue)) begin
            failures++;
            $display("FAIL %s: unknown output p=%b code=%b residue=%b", what, p, code, residue);
        end
    endtask

    // outputs move on the falling edge only
    realtime last_fall;
    always @(negedge clk) last_fall = $realtime;
    always @(p or code or residue) begin
        if ($realtime > 0.0 && $realtime != last_fall) begin
            failures++;
            $display("FAIL outputs changed at %0t, not on a falling edge", $time);
        end
    end

    // ==========================================================================
    // Steps
    // ==========================================================================

    task automatic apply_reset(input logic [3:0] integer_part, input logic [19:0] fraction,
                               input logic [11:0] gain_word);
        p_int  = integer_part;
        frac   = fraction;
        gain   = gain_word;
        enable = 1'b1;
        reset  = 1'b1;
        repeat (2) @(posedge clk);
        #1 reset = 1'b0;
    endtask

    // P of count k (counted from 0 after reset) appears on the falling edge
    // after rising edge k + 1 with the carry of sum k + 1 of the fraction. The
    // residue and code of that count follow one period later, because the
    // divider reads P at the edge that opens the count. The expected values
    // come from the closed form of the accumulator rather than from a second
    // accumulator.
    task automatic run_channel(string name, input logic [3:0] integer_part,
                               input logic [19:0] fraction, input logic [11:0] gain_word,
                               input int cycles);
        longint total, wanted_residue, carries, wanted_code;
        longint swallowed = 0;

        apply_reset(integer_part, fraction, gain_word);
        @(negedge clk);
        expect_equal({name, " p in reset"}, p, integer_part);
        expect_equal({name, " code in reset"}, code, 0);
        @(posedge clk);

        for (int k = 0; k < cycles; k++) begin
            @(posedge clk);
            @(negedge clk);
            #1;
            total          = longint'(k + 1) * longint'(fraction);
            wanted_residue = (longint'(k) * longint'(fraction)) % (64'd1 << 20);
            carries        = (total >> 20) - ((longint'(k) * longint'(fraction)) >> 20);
            wanted_code    = (wanted_residue * longint'(gain_word)) >> 22;
            expect_equal({name, " p"}, p, longint'(integer_part) + carries);
            expect_equal({name, " residue"}, residue, wanted_residue);
            expect_equal({name, " code"}, code, wanted_code);
            swallowed += p - integer_part;
        end

        // the mean of P over the run is exact to one count
        expect_equal({name, " carries"}, swallowed, (longint'(cycles) * longint'(fraction)) >> 20);
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    initial begin
        // reset with every input known clears every output
        p_int  = 4'd14;
        frac   = 20'd314573;
        gain   = 12'd3520;
        enable = 1'b1;
        reset  = 1'b1;
        @(posedge clk);
        @(negedge clk);
        #1 expect_known("after one reset cycle");
        expect_equal("p after reset", p, 14);
        expect_equal("code after reset", code, 0);
        expect_equal("residue after reset", residue, 0);

        // channels across the band and at its edges
        run_channel("N 29.6",     4'd13, 20'd629146,  12'd3520, 1100);
        run_channel("N 30.3",     4'd14, 20'd314573,  12'd3520, 1100);
        run_channel("N 30.8",     4'd14, 20'd838861,  12'd3520, 1100);
        run_channel("N 30.0",     4'd14, 20'd0,       12'd3520, 64);
        run_channel("just over",  4'd14, 20'd1,       12'd4095, 64);
        run_channel("just under", 4'd13, 20'hfffff,   12'd4095, 300);
        run_channel("gain 0",     4'd14, 20'd314573,  12'd0,    64);
        run_channel("gain 1",     4'd14, 20'd777777,  12'd1,    64);

        // full-scale code stays inside ten bits
        apply_reset(4'd13, 20'hfffff, 12'hfff);
        repeat (4) @(negedge clk);
        #1 expect_equal("full-scale code", code, 1023);

        // enable low holds the state, then the sequence resumes unbroken
        run_channel("before hold", 4'd14, 20'd314573, 12'd3520, 10);
        begin
            logic [3:0]  p_held;
            logic [9:0]  code_held;
            logic [19:0] residue_held;
            @(posedge clk) #1 enable = 1'b0;
            @(negedge clk) #1;
            p_held       = p;
            code_held    = code;
            residue_held = residue;
            repeat (20) begin
                @(negedge clk) #1;
                expect_equal("held p", p, p_held);
                expect_equal("held code", code, code_held);
                expect_equal("held residue", residue, residue_held);
            end
            @(posedge clk) #1 enable = 1'b1;
            @(negedge clk) #1;
            expect_equal("resumed residue", residue, (10 * 314573) % (1 << 20));
            @(negedge clk) #1;
            expect_equal("next residue", residue, (11 * 314573) % (1 << 20));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
