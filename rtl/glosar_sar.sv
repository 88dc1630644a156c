// glosar SAR logic

module glosar_sar (
    input  wire        clkb,
    input  wire        clks,
    input  wire        rst_n,
    input  wire        cmp,
    output reg         trk,
    output wire        cmpclk,
    output reg         drive,
    output reg  [16:0] dp,
    output reg  [16:0] dn,
    output reg  [9:0]  dout,
    output reg         dvalid
);

    localparam logic [16:0] TRACK = 17'h000FF;
    localparam logic [16:0] FIRST = 17'h001FF;

    reg        clks_seen;
    reg        running;
    reg  [3:0] cycle;
    reg  [9:1] sar;
    reg        evaluate;

    logic       start;
    logic       next_running;
    logic [3:0] next_cycle;

    // Decode the cycle that the coming edge starts
    always_comb begin
        start = clks & ~clks_seen;
        if (start) begin
            next_running = 1'b1;
            next_cycle   = 4'd0;
        end else if (running && cycle != 4'd15) begin
            next_running = 1'b1;
            next_cycle   = cycle + 4'd1;
        end else begin
            next_running = 1'b0;
            next_cycle   = 4'd0;
        end
    end

    // Sequence the frame
    // clks_seen resets high so that the first frame needs a clks rising edge seen after reset.
    always_ff @(posedge clkb or negedge rst_n) begin
        if (!rst_n) begin
            clks_seen <= 1'b1;
            running   <= 1'b0;
            cycle     <= 4'd0;
            trk       <= 1'b0;
            drive     <= 1'b0;
            evaluate  <= 1'b0;
            dvalid    <= 1'b0;
        end else begin
            clks_seen <= clks;
            running   <= next_running;
            cycle     <= next_cycle;
            trk       <= next_running && next_cycle <= 4'd3;
            drive     <= next_running && next_cycle >= 4'd5 && next_cycle <= 4'd14;
            evaluate  <= next_running && next_cycle >= 4'd5 && next_cycle <= 4'd14;
            dvalid    <= next_running && next_cycle == 4'd15;
        end
    end

    // Switch the DAC and collect the bits
    always_ff @(posedge clkb or negedge rst_n) begin
        if (!rst_n) begin
            dp   <= TRACK;
            dn   <= TRACK;
            sar  <= 9'd0;
            dout <= 10'd0;
        end else if (!next_running || next_cycle <= 4'd4 || next_cycle == 4'd15) begin
            dp <= TRACK;
            dn <= TRACK;
            if (next_running && next_cycle == 4'd15)
                dout <= {sar[9:1], cmp};
        end else if (next_cycle == 4'd5) begin
            dp <= FIRST;
            dn <= FIRST;
        end else begin
            sar[4'd15 - next_cycle] <= cmp;
            for (int k = 1; k <= 8; k++) begin
                if (next_cycle == 4'(14 - k)) begin
                    if (cmp) begin
                        dp[k]     <= 1'b0;
                        dn[8 + k] <= 1'b1;
                    end else begin
                        dn[k]     <= 1'b0;
                        dp[8 + k] <= 1'b1;
                    end
                end
            end
            if (next_cycle == 4'd14) begin
                if (cmp)
                    dp[0] <= 1'b0;
                else
                    dn[0] <= 1'b0;
            end
        end
    end

    // Gate the comparator clock
    assign cmpclk = ~clkb & evaluate;

endmodule
