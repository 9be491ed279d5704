// ------------------------------------------------------------------------------
// modulator_cosim.sv       modulator with one input and output vector
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes each vector most significant bit first.
module modulator_cosim (
    input  logic [2:0]  drive,
    output logic [13:0] word
);

    logic [3:0]  p_int;
    logic [19:0] frac;
    logic [11:0] gain;
    logic [3:0]  p;
    logic [9:0]  code;
    logic [19:0] residue;

    // ==========================================================================
    // Channel and gain from plusargs
    // ==========================================================================

    // A missing word prints an error that fails the ngspice run.
    initial begin
        if (!$value$plusargs("p_int=%d", p_int)) begin
            $display("Error: modulator_cosim needs +p_int=");
            $finish;
        end
        if (!$value$plusargs("frac=%d", frac)) begin
            $display("Error: modulator_cosim needs +frac=");
            $finish;
        end
        if (!$value$plusargs("gain=%d", gain)) begin
            $display("Error: modulator_cosim needs +gain=");
            $finish;
        end
    end

    // ==========================================================================
    // Core
    // ==========================================================================

    modulator core (
        .clk     (drive[0]),
        .reset   (drive[1]),
        .enable  (drive[2]),
        .p_int   (p_int),
        .frac    (frac),
        .gain    (gain),
        .p       (p),
        .code    (code),
        .residue (residue)
    );

    assign word = {p, code};

endmodule
