// glosar model on a list of levels
`timescale 1ns/1ps

module model_run;

    localparam real BIT_PERIOD = 125.0;
    localparam real FRAME_PERIOD = 2000.0;

    wire clkb, clks;
    reg rst_n = 1'b0;

    wire       trk, cmpclk, dvalid;
    wire [9:0] dout;

    glosar_model model (.*);

    // Run the bit and frame clocks
    frame_clocks #(.BIT_PERIOD(BIT_PERIOD), .FRAME_PERIOD(FRAME_PERIOD)) clocks (.clkb(clkb), .clks(clks));

    // Read every level first, then convert one a frame
    real levels[$];
    integer codes_file, count, late;

    initial begin
        string levels_path, codes_path;
        integer file;
        real level;

        if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_run: give +levels=FILE and +codes=FILE");
        file = $fopen(levels_path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open %s", levels_path);
        while ($fscanf(file, "%f\n", level) == 1)
            levels.push_back(level);
        if (!$feof(file))
            $fatal(1, "model_run: unreadable line after level %0d in %s", levels.size(), levels_path);
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "model_run: no levels in %s", levels_path);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_run: cannot write %s", codes_path);

        // Release reset in the middle of a frame, so that the first conversion is a whole frame
        #1530 rst_n = 1'b1;
    end

    // Set each level in the frame's first cycle, well ahead of the sampling instant
    integer frame = 0;
    integer written = 0;

    always @(posedge clks) begin
        if (rst_n && frame < levels.size()) begin
            model.vinp = model.vcm_in + levels[frame] / 2.0;
            model.vinn = model.vcm_in - levels[frame] / 2.0;
            frame = frame + 1;
        end
    end

    // Write each code as dvalid rises
    always @(posedge dvalid) begin
        $fdisplay(codes_file, "%0d", dout);
        written = written + 1;
        if (written == levels.size()) begin
            $fclose(codes_file);
            $display("model_run: %0d codes written", written);
            $finish;
        end
    end

endmodule
