// glosar logic reset test
`timescale 1ns/1ps

module glosar_reset_tb;

    localparam real BIT_PERIOD = 125.0;
    localparam real FRAME_PERIOD = 2000.0;
    localparam logic [16:0] TRACK = 17'h000FF;

    wire clkb, clks;
    reg rst_n = 1'bx;

    wire       trk, cmpclk, dvalid;
    wire [9:0] dout;

    glosar_model model (.*);

    integer failures = 0;
    integer unknown = 0;
    integer samples = 0;
    integer pulses = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("mismatch at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Run the bit and frame clocks
    frame_clocks #(.BIT_PERIOD(BIT_PERIOD), .FRAME_PERIOD(FRAME_PERIOD)) clocks (.clkb(clkb), .clks(clks));

    // Count unknown outputs one by one
    // Each output is reduced with XOR on its own, because Icarus 13 reports $isunknown of a concatenation holding a net as 1.
    task automatic count_unknown(input logic value, input string name);
        if (value === 1'bx) begin
            unknown++;
            $display("unknown output at %0.1f ns: %s", $realtime, name);
        end
    endtask

    task automatic sample_outputs();
        samples++;
        count_unknown(^model.sar.trk, "trk");
        count_unknown(^model.sar.cmpclk, "cmpclk");
        count_unknown(^model.sar.drive, "drive");
        count_unknown(^model.sar.dp, "dp");
        count_unknown(^model.sar.dn, "dn");
        count_unknown(^model.sar.dout, "dout");
        count_unknown(^model.sar.dvalid, "dvalid");
    endtask

    task automatic check_reset_levels(input string when);
        check(model.sar.trk === 1'b0, {"trk low ", when});
        check(model.sar.cmpclk === 1'b0, {"cmpclk low ", when});
        check(model.sar.drive === 1'b0, {"drive low ", when});
        check(model.sar.dvalid === 1'b0, {"dvalid low ", when});
        check(model.sar.dout === 10'd0, {"dout 0 ", when});
        check(model.sar.dp === TRACK && model.sar.dn === TRACK, {"dp and dn in the track state ", when});
    endtask

    // Sample just after every clkb edge once reset has been asserted, and check the reset levels while it is held
    always @(clkb) if (rst_n !== 1'bx) begin
        #1;
        sample_outputs();
        if (!rst_n)
            check_reset_levels($sformatf("in reset at %0.1f ns", $realtime));
    end

    // Reset acts at once, not at the next clock edge
    always @(negedge rst_n) begin
        #1;
        sample_outputs();
        check_reset_levels($sformatf("1 ns after reset is asserted at %0.1f ns", $realtime - 1.0));
    end

    // Convert one level and compare with the ideal code
    integer codes = 0;

    task automatic convert(input real position, input string what);
        real level;
        int ideal;
        level = position * model.lsb_v();
        @(posedge clks);
        model.vinp = model.vcm_in + level / 2.0;
        model.vinn = model.vcm_in - level / 2.0;
        ideal = model.ideal_code(level);
        @(posedge dvalid);
        #1;
        codes++;
        check(dout == ideal, $sformatf("%s: %0.3f LSB gives %0d, ideal %0d", what, position, dout, ideal));
        $display("reset test: %s, %0.3f LSB gives %0d, ideal %0d", what, position, dout, ideal);
    endtask

    initial begin
        // Assert reset as the supply comes up, before the first clkb edge
        #1 rst_n = 1'b0;

        // Hold it over three frame clocks, and release it in the high half of clks
        #(FRAME_PERIOD * 3.3 - 1.0);
        rst_n = 1'b1;
        convert(300.37, "first frame after power-up reset");
        convert(-200.61, "second frame");

        // Assert reset in the low half of clkb in cycle 8 of the next frame, while cmpclk is high
        @(posedge clks);
        model.vinp = model.vcm_in + 100.5 * model.lsb_v() / 2.0;
        model.vinn = model.vcm_in - 100.5 * model.lsb_v() / 2.0;
        repeat (9) @(posedge clkb);
        #(BIT_PERIOD * 0.5 + 20.0);
        check(cmpclk === 1'b1, "cmpclk high where reset is asserted in cycle 8");
        rst_n = 1'b0;

        // Hold it over one and a half frames, release it between edges, and convert again
        #(FRAME_PERIOD * 1.5 + 37.0);
        rst_n = 1'b1;
        convert(-450.2, "first frame after reset in mid-conversion");
        convert(511.6, "next frame");
        check(codes == 4 && pulses == 4, $sformatf("four codes and four dvalid pulses, saw %0d and %0d", codes, pulses));
        #(FRAME_PERIOD);
        $display("reset test: 7 outputs sampled %0d times, after every clkb edge and every assertion of reset", samples);
        $display("reset test: failures %0d", failures);
        $display("reset test: unknown outputs %0d", unknown);
        $finish;
    end

    // Count dvalid pulses: none may come from the frame that reset cut short
    always @(posedge dvalid) pulses++;

    initial begin
        #(FRAME_PERIOD * 20);
        $display("reset test: stopped at the limit of 20 frames with %0d codes", codes);
        $display("reset test: failures %0d", failures + 1);
        $display("reset test: unknown outputs %0d", unknown);
        $finish;
    end

endmodule
