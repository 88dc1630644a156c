// SAR sequence testbench
`timescale 1ns/1ps

module sar_sequence_tb;

    localparam real CLKB_HALF = 62.5;
    localparam logic [16:0] TRACK = 17'h000FF;

    reg  clkb = 1'b0;
    reg  clks = 1'b0;
    reg  rst_n = 1'b0;
    reg  cmp = 1'b0;
    wire trk, cmpclk, drive, dvalid;
    wire [16:0] dp, dn;
    wire [9:0] dout;

    glosar_sar dut (
        .clkb(clkb), .clks(clks), .rst_n(rst_n), .cmp(cmp),
        .trk(trk), .cmpclk(cmpclk), .drive(drive),
        .dp(dp), .dn(dn), .dout(dout), .dvalid(dvalid)
    );

    integer passed = 0;
    integer failed = 0;

    // Reduce with XOR to find X or Z, because Icarus 13 reports $isunknown of a concatenation holding a net as 1
    function automatic bit known(input logic [47:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Run the clocks
    // clks rises on a clkb falling edge, 16 clkb periods per frame.
    always #(CLKB_HALF) clkb = ~clkb;

    initial begin
        #(CLKB_HALF * 2 * 10);
        forever begin
            clks = 1'b1;
            #(CLKB_HALF * 16);
            clks = 1'b0;
            #(CLKB_HALF * 16);
        end
    end

    // Model the DAC and the comparator
    // The unit weight is one LSB of the differential input, so H_k and L_k weigh 2^(k-1) and the LSB unit weighs one.
    real vin = 0.0;
    real held = 0.0;

    function automatic real weight(input int index);
        if (index == 0)
            return 1.0;
        else if (index <= 8)
            return real'(1 << (index - 1));
        else
            return real'(1 << (index - 9));
    endfunction

    function automatic real residue();
        real sum = held;
        for (int index = 0; index < 17; index++)
            sum += weight(index) * ((real'(dp[index]) - real'(TRACK[index]))
                                  - (real'(dn[index]) - real'(TRACK[index])));
        return sum;
    endfunction

    always @(negedge trk) held = vin;
    always @(posedge cmpclk) cmp = residue() > 0.0;

    // Track the bench's own cycle count
    reg clks_before = 1'b1;
    integer cycle = -1;
    integer pulses = 0;
    integer frames = 0;
    integer codes = 0;

    always @(posedge clkb) begin
        if (clks && !clks_before)
            cycle = 0;
        else if (cycle >= 0 && cycle < 15)
            cycle = cycle + 1;
        else
            cycle = -1;
        clks_before = clks;
    end

    // Check the outputs after each edge
    always @(posedge clkb) if (rst_n) begin
        #1;
        check(known({trk, cmpclk, drive, dvalid, dout, dp, dn}), "outputs known");
        if (cycle >= 0) begin
            check(trk == (cycle <= 3), $sformatf("trk in cycle %0d", cycle));
            check(drive == (cycle >= 5 && cycle <= 14), $sformatf("drive in cycle %0d", cycle));
            check(dvalid == (cycle == 15), $sformatf("dvalid in cycle %0d", cycle));
            check(cmpclk == 1'b0, $sformatf("cmpclk low in high half of cycle %0d", cycle));
            if (cycle <= 4 || cycle == 15)
                check(dp == TRACK && dn == TRACK, $sformatf("track state in cycle %0d", cycle));
            if (cycle == 5)
                check(dp == 17'h001FF && dn == 17'h001FF, "H8 set in cycle 5");
            if (cycle == 0)
                pulses = 0;
        end
    end

    always @(negedge clkb) if (rst_n) begin
        #1;
        if (cycle >= 0)
            check(cmpclk == (cycle >= 5 && cycle <= 14), $sformatf("cmpclk in low half of cycle %0d", cycle));
        if (cmpclk)
            pulses++;
        if (cycle == 15) begin
            check(pulses == 10, $sformatf("ten comparisons per frame (saw %0d)", pulses));
            frames++;
        end
    end

    // Run the frames
    task automatic convert(input real level, input integer expected);
        do begin @(posedge clkb); #1; end while (cycle != 0);
        vin = level;
        do begin @(posedge clkb); #1; end while (cycle != 15);
        codes++;
        check(dout == expected, $sformatf("vin %0.2f LSB gives %0d (expected %0d)", level, dout, expected));
        $display("frame %0d: vin %8.2f LSB, dout %4d, expected %4d", frames + 1, level, dout, expected);
    endtask

    initial begin
        $display("checking reset state");
        #(CLKB_HALF * 3);
        check(known({trk, cmpclk, drive, dvalid, dout, dp, dn}), "outputs known in reset");
        check(trk == 0 && drive == 0 && cmpclk == 0 && dvalid == 0 && dout == 0, "reset levels");
        check(dp == TRACK && dn == TRACK, "track state in reset");
        #(CLKB_HALF);
        check(cmpclk == 0, "cmpclk low in reset");

        // Release reset while clks is low, so that the first frame starts at its rising edge
        #(CLKB_HALF * 8);
        rst_n = 1'b1;

        $display("converting");
        convert(0.5, 512);
        convert(-0.5, 511);
        convert(511.5, 1023);
        convert(-511.5, 0);
        convert(700.0, 1023);
        convert(-700.0, 0);
        convert(123.25, 635);
        convert(-300.75, 211);
        #(CLKB_HALF * 2);

        check(frames == codes, $sformatf("every frame after reset gives a code (%0d frames, %0d codes)", frames, codes));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
