// glosar logic bench around the model
`timescale 1ns/1ps

module glosar_logic_tb;

    localparam real BIT_PERIOD = 125.0;
    localparam real FRAME_PERIOD = 2000.0;
    localparam int  RANDOM_FRAMES = 400;
    localparam int  RANDOM_BEYOND = 20;
    localparam real MARGIN = 0.01;
    localparam logic [16:0] TRACK = 17'h000FF;
    localparam logic [16:0] FIRST = 17'h001FF;

    reg clkb = 1'b0;
    reg clks = 1'b0;
    reg rst_n = 1'b0;

    wire       trk, cmpclk, dvalid;
    wire [9:0] dout;

    glosar_model model (.*);

    integer sent = 0;
    integer failures = 0;
    integer checks = 0;
    integer shown = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (shown < 20)
                $display("mismatch at %0.1f ns: %s", $realtime, what);
            shown++;
        end
    endtask

    // Reduce with XOR to find X or Z, because Icarus 13 reports $isunknown of a concatenation holding a net as 1
    function automatic bit known(input logic [47:0] value);
        return (^value) !== 1'bx;
    endfunction

    // Run the clocks
    // clks rises on a clkb falling edge, 16 clkb periods a frame, and stops after the frame of the last level.
    always #(BIT_PERIOD / 2) clkb = ~clkb;

    initial begin
        #(FRAME_PERIOD);
        while (!rst_n || sent < levels.size()) begin
            clks = 1'b1;
            #(FRAME_PERIOD / 2) clks = 1'b0;
            #(FRAME_PERIOD / 2);
        end
    end

    // Input levels, as differential volts
    real levels[$];
    integer planned[$];
    real lsb;

    // Add a level given in LSB from mid-scale; inside the range it must keep MARGIN from a threshold
    task automatic add_position(input real position);
        real fraction;
        fraction = position - $floor(position);
        if (position > -512.0 && position < 512.0 && (fraction < MARGIN - 1e-9 || fraction > 1.0 - MARGIN + 1e-9)) begin
            failures++;
            $display("bench level %0.4f LSB lies within %0.2f LSB of a threshold", position, MARGIN);
        end
        levels.push_back(position * lsb);
        planned.push_back(position < -512.0 ? 0 : position >= 512.0 ? 1023 : $rtoi($floor(position)) + 512);
    endtask

    task automatic add_code(input int code, input real fraction);
        add_position(real'(code - 512) + fraction);
    endtask

    integer seed = 11;
    real mids[6] = '{-0.99, -0.5, -0.01, 0.01, 0.5, 0.99};

    function automatic real uniform();
        return real'($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    task automatic plan();
        int carry;

        // Mid-scale on both sides of 0
        foreach (mids[index])
            add_position(mids[index]);

        // Both ends and their neighbours
        add_code(0, MARGIN);
        add_code(0, 0.5);
        add_code(0, 1.0 - MARGIN);
        add_code(1, 0.5);
        add_code(1023, MARGIN);
        add_code(1023, 0.5);
        add_code(1023, 1.0 - MARGIN);
        add_code(1022, 0.5);

        // Beyond full scale on both sides
        add_position(512.5);
        add_position(-512.5);
        add_position(1.3 / lsb);
        add_position(-1.3 / lsb);
        add_position(2.4 / lsb);
        add_position(-2.4 / lsb);

        // Both sides of every carry at a multiple of 32, and of the low carries near each end
        for (int code = 32; code < 1024; code += 32) begin
            add_code(code - 1, 1.0 - MARGIN);
            add_code(code, MARGIN);
        end
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            carry = 1 << bit_index;
            add_code(carry - 1, 1.0 - MARGIN);
            add_code(carry, MARGIN);
            add_code(1023 - carry, 1.0 - MARGIN);
            add_code(1024 - carry, MARGIN);
        end

        // Random codes with a fixed seed
        for (int frame = 0; frame < RANDOM_FRAMES; frame++)
            add_code($unsigned($random(seed)) % 1024, MARGIN + (1.0 - 2.0 * MARGIN) * uniform());
        for (int frame = 0; frame < RANDOM_BEYOND; frame++)
            add_position((frame % 2 ? -1.0 : 1.0) * (512.0 + 100.0 * uniform()));
    endtask

    // Track the bench's own cycle count
    reg clks_before = 1'b1;
    integer cycle = -1;
    integer pulses = 0;

    always @(posedge clkb) begin
        if (!rst_n)
            cycle = -1;
        else if (clks && !clks_before)
            cycle = 0;
        else if (cycle >= 0 && cycle < 15)
            cycle = cycle + 1;
        else
            cycle = -1;
        clks_before = rst_n ? clks : 1'b1;
    end

    // Check the sequence after each edge
    always @(posedge clkb) if (rst_n) begin
        #1;
        check(known({model.sar.trk, model.sar.cmpclk, model.sar.drive, model.sar.dvalid,
                     model.sar.dout, model.sar.dp, model.sar.dn}), "outputs known");
        if (cycle >= 0) begin
            check(model.sar.trk == (cycle <= 3), $sformatf("trk in cycle %0d", cycle));
            check(model.sar.drive == (cycle >= 5 && cycle <= 14), $sformatf("drive in cycle %0d", cycle));
            check(model.sar.dvalid == (cycle == 15), $sformatf("dvalid in cycle %0d", cycle));
            check(model.sar.cmpclk == 1'b0, $sformatf("cmpclk low in the high half of cycle %0d", cycle));
            if (cycle <= 4 || cycle == 15)
                check(model.sar.dp == TRACK && model.sar.dn == TRACK, $sformatf("track state in cycle %0d", cycle));
            if (cycle == 5)
                check(model.sar.dp == FIRST && model.sar.dn == FIRST, "H8 set on both sides in cycle 5");
            if (cycle == 0)
                pulses = 0;
        end else begin
            check(!model.sar.trk && !model.sar.drive && !model.sar.dvalid, "idle between frames");
        end
    end

    always @(negedge clkb) if (rst_n) begin
        #1;
        check(cmpclk == (cycle >= 5 && cycle <= 14), $sformatf("cmpclk in the low half of cycle %0d", cycle));
        if (cmpclk)
            pulses++;
        if (cycle == 15)
            check(pulses == 10, $sformatf("ten comparisons a frame, saw %0d", pulses));
    end

    // Set each level at the frame start, well ahead of the sampling instant

    always @(posedge clks) begin
        if (rst_n && sent < levels.size()) begin
            model.vinp = model.vcm_in + levels[sent] / 2.0;
            model.vinn = model.vcm_in - levels[sent] / 2.0;
            sent++;
        end
    end

    // Take the ideal code at the sampling instant
    real held[$];
    integer ideal[$];
    integer index[$];

    always @(negedge trk) if (rst_n) begin
        held.push_back(model.vinp - model.vinn);
        ideal.push_back(model.ideal_code(model.vinp - model.vinn));
        index.push_back(sent - 1);
    end

    // Compare each code as dvalid rises
    integer frames = 0;

    always @(posedge dvalid) begin
        #1;
        if (ideal.size() == 0) begin
            check(1'b0, "dvalid without a sampled level");
        end else begin
            check(dout == ideal[0], $sformatf("%0.6f V (%0.3f LSB) gives %0d, ideal %0d",
                                              held[0], held[0] / lsb, dout, ideal[0]));
            check(ideal[0] == planned[index[0]], $sformatf("level %0d: the model's ideal code %0d is not the planned %0d",
                                                           index[0], ideal[0], planned[index[0]]));
            void'(held.pop_front());
            void'(ideal.pop_front());
            void'(index.pop_front());
            frames++;
        end
    end

    // Run the frames and report
    initial begin
        #1;
        lsb = model.lsb_v();
        plan();
        $display("logic bench: %0d levels, LSB %0.4f mV from the model", levels.size(), lsb * 1e3);

        // Release reset while clks is low, so that the first frame starts at its next rising edge
        #(FRAME_PERIOD * 1.5 - 1.0);
        rst_n = 1'b1;

        // Stop two frames after the last level, or at the limit
        while (frames < levels.size() && $realtime < FRAME_PERIOD * (levels.size() + 6))
            #(FRAME_PERIOD);
        #(FRAME_PERIOD * 2);

        check(frames == levels.size(), $sformatf("%0d levels sent, %0d codes checked", sent, frames));
        $display("logic bench: %0d frames checked of %0d planned, %0d checks", frames, levels.size(), checks);
        $display("logic bench: failures %0d", failures);
        $finish;
    end

endmodule
