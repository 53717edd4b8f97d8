`timescale 1ns / 1ps

// Function of the kit's clock gate: a latch open while CLK is low, and an AND
module sky130_fd_sc_hd__dlclkp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);

    reg enabled;

    always @(CLK or GATE)
        if (!CLK)
            enabled <= GATE;

    assign GCLK = CLK & enabled;

endmodule
