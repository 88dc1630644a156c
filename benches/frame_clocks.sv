// glosar bit and frame clocks
`timescale 1ns/1ps

// clks rises on a clkb falling edge, 16 clkb periods a frame, as in the transistor converter
module frame_clocks #(
    parameter real BIT_PERIOD = 125.0,
    parameter real FRAME_PERIOD = 2000.0
) (
    output reg clkb = 1'b0,
    output reg clks = 1'b0
);

    always #(BIT_PERIOD / 2) clkb = ~clkb;

    initial begin
        #(FRAME_PERIOD);
        forever begin
            clks = 1'b1;
            #(FRAME_PERIOD / 2) clks = 1'b0;
            #(FRAME_PERIOD / 2);
        end
    end

endmodule
