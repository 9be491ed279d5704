// ------------------------------------------------------------------------------
// edge_counter.sv          divided-edge counter in the divider domain
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module edge_counter (
    input  logic        divided,
    input  logic        clear,
    input  logic        run,
    output logic [11:0] count,
    output logic        busy
);

    logic run_meta;
    logic run_sync;

    // run is low whenever clear falls
    always_ff @(posedge divided or posedge clear) begin
        if (clear) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
            busy     <= 1'b0;
            count    <= '0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
            busy     <= run_sync;

            if (run_sync && !busy)
                count <= 12'd1;
            else if (run_sync && count != 12'hfff)
                count <= count + 12'd1;
        end
    end

endmodule
