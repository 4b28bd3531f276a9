// txclk calibration logic, top level

module txclk_logic (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       pgood,
    input  logic       fb,
    input  logic       lockwin,
    input  logic       vwin_low,
    input  logic       vwin_high,
    input  logic       vwin_outer_low,
    input  logic       vwin_outer_high,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       clk_ctrl,
    output logic       lock,
    output logic [3:0] band,
    output logic [6:0] trim,
    output logic [2:0] icp,
    output logic       vco_en,
    output logic       preset
);

    logic       ref_rst_n;
    logic       ctrl_rst_n;
    logic [1:0] divider;
    logic       lockwin_sync;
    logic [2:0] lockwin_cycles;
    logic [2:0] lockwin_group;
    logic [10:0] fb_gray;
    logic [10:0] fb_gray_sync;
    logic [4:0] flags_sync;

    // Reset, asserted at once and released on the clock
    txclk_sync ref_reset (.clk(refclk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    txclk_sync ctrl_reset (.clk(clk_ctrl), .rst_n(rst_n), .d(1'b1), .q(ctrl_rst_n));

    // Divide ref by four for the logic clock
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) divider <= '0;
        else divider <= divider + 2'd1;
    end
    assign clk_ctrl = divider[1];

    // Count lock-window cycles in groups of four reference cycles
    // The group is taken when clk_ctrl falls, so it is steady at the logic's next rising edge.
    txclk_sync lockwin_meta (.clk(refclk), .rst_n(ref_rst_n), .d(lockwin), .q(lockwin_sync));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lockwin_cycles <= '0;
            lockwin_group  <= '0;
        end else if (divider == 2'd3) begin
            lockwin_group  <= lockwin_cycles + {2'b0, lockwin_sync};
            lockwin_cycles <= '0;
        end else begin
            lockwin_cycles <= lockwin_cycles + {2'b0, lockwin_sync};
        end
    end

    // Count fb and carry the Gray count into the logic domain
    txclk_fb_count fb_count (.fb(fb), .rst_n(rst_n), .gray(fb_gray));
    txclk_sync #(.WIDTH(11)) gray_meta (.clk(clk_ctrl), .rst_n(ctrl_rst_n), .d(fb_gray), .q(fb_gray_sync));

    // Synchronise the analog flags
    txclk_sync #(.WIDTH(5)) flag_meta (
        .clk(clk_ctrl),
        .rst_n(ctrl_rst_n),
        .d({pgood, vwin_low, vwin_high, vwin_outer_low, vwin_outer_high}),
        .q(flags_sync)
    );

    txclk_cal cal (
        .clk(clk_ctrl),
        .rst_n(ctrl_rst_n),
        .pgood(flags_sync[4]),
        .vwin_low(flags_sync[3]),
        .vwin_high(flags_sync[2]),
        .vwin_outer_low(flags_sync[1]),
        .vwin_outer_high(flags_sync[0]),
        .lockwin_group(lockwin_group),
        .fb_gray(fb_gray_sync),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .band(band),
        .trim(trim),
        .icp(icp),
        .vco_en(vco_en),
        .preset(preset)
    );

endmodule
