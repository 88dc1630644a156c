// glosar SAR co-simulation wrapper
`timescale 1ns/1ps

// Split the outputs into two ports of 24 bits, because ivlng handles at most
// 32 bits of a port and a change in bit 16 or above of a 48-bit port hangs ngspice.
// d_cosim lays the ports end to end, so the instance line still lists one output
// vector of 48 nets with out_high[47] first.
module glosar_sar_cosim (
    input  wire [3:0]   in,
    output wire [47:24] out_high,
    output wire [23:0]  out_low
);

    wire        trk, cmpclk, drive, dvalid;
    wire [9:0]  dout;
    wire [16:0] dp, dn;

    glosar_sar sar (
        .clkb(in[1]),
        .clks(in[2]),
        .rst_n(in[3]),
        .cmp(in[0]),
        .trk(trk),
        .cmpclk(cmpclk),
        .drive(drive),
        .dp(dp),
        .dn(dn),
        .dout(dout),
        .dvalid(dvalid)
    );

    assign {out_high, out_low} = {trk, cmpclk, drive, dvalid, dout, dp, dn};

endmodule
