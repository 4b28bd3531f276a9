// Calibration sequencer and registers

module txclk_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pgood,
    input  logic       vwin_low,
    input  logic       vwin_high,
    input  logic       vwin_outer_low,
    input  logic       vwin_outer_high,
    input  logic [2:0] lockwin_group,
    input  logic [10:0] fb_gray,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic [3:0] band,
    output logic [6:0] trim,
    output logic [2:0] icp,
    output logic       vco_en,
    output logic       preset
);

    // Pump current for each band, from the generated table
    import icp_table_pkg::icp_for_band;

    // Windows in logic cycles; a window counts two fb/2 cycles a logic cycle when fb equals ref
    localparam logic [6:0] WINDOW_FINE = 7'd50;
    localparam logic [6:0] WINDOW_MONITOR = 7'd50;
    // Coarse and band windows count fb's own edges, four a cycle, so they resolve the same step as a count of fb/2
    // in twice the time: 1.9% in 104 ns for the coarse codes, which need one count in 50, and 1% in 200 ns for the
    // band probes. The drawn ILFD locks at least 7.5% beyond the band edges, so a probe needs no finer count than the
    // band step.
    localparam logic [6:0] WINDOW_COARSE = 7'd13;
    localparam logic [6:0] WINDOW_BAND = 7'd25;
    localparam logic [9:0] TARGET_COARSE = 10'd52;
    localparam logic [9:0] TARGET_FINE = 10'd100;
    localparam logic [9:0] TARGET_BAND = 10'd100;
    localparam logic [9:0] TARGET_HALVES = 10'd200;
    // fb's own cycles, half counts, in a 400 ns window
    localparam logic [9:0] TARGET_FINE_HALVES = 10'd200;
    localparam logic [9:0] TARGET_FINE_SUM = 10'd400;

    // Waits in logic cycles
    localparam logic [7:0] SETTLE_SWITCH = 8'd8;
    localparam logic [7:0] SETTLE_VCO = 8'd16;
    // After 64 ns the DAC's error averaged over the next 200 ns window is 17% of its step, so a free-running ring 4
    // counts from the first code still moves by 3.3 counts
    localparam logic [7:0] LOCK_TEST_SETTLE = 8'd8;
    // After a release from vmid the bench's loop model moves no vwin flag later than 0.49 us, in every band within 3%
    // of each target at each corner, lock points within 10 mV of a threshold left aside. With the pump's 97% of Icp
    // and the comparators' 100 ns that is 0.61 us.
    localparam logic [7:0] RELEASE_WAIT = 8'd76;
    localparam logic [6:0] LOCK_QUIET = 7'd64;
    localparam logic [8:0] LOCK_TIMEOUT = 9'd500;
    localparam logic [5:0] OUTER_HOLD = 6'd50;
    localparam logic [1:0] RETRIES = 2'd3;

    // Defaults of the lock-test and side-probe trim steps
    localparam logic [6:0] LOCK_STEP = 7'd8;
    localparam logic [6:0] SIDE_STEP = 7'd5;
    // A side probe walks out from the calibrated trim in steps that move the ring by about three counts (6 half
    // counts), by the slope of the ring that the trim search counted. With steps of 4.3% or less, two neighbouring
    // pairs of codes leave no gap for a VCO in the plan's 4.5% lock range, and a free-running ring still moves by
    // more than two counts with the slope 30% off. Four codes a side reach about 12% from target.
    localparam logic [9:0] SIDE_MOVE_HALVES = 10'd6;
    localparam logic [2:0] SIDE_CODES = 3'd4;
    // The DAC's error averaged over a 200 ns band window is 1.84 times that over 400 ns, so a band window waits
    // 0.61 time constants (7 cycles) more than the trim search to leave the same quarter code
    localparam logic [7:0] SETTLE_BAND = 8'd7;

    // A lock test moves a free-running ring by 4 to 12 counts of a 400 ns window (4 to 12%)
    localparam logic [9:0] LOCK_MOVE = 10'd4;
    localparam logic [9:0] LOCK_MOVE_MAX = 10'd12;
    // A band window ends after 10 of its 25 cycles when 2.5 times the edges so far lie at least four counts outside
    // target and the ring's count, because that differs from the whole window's count by less than four
    localparam logic [6:0] EARLY_LEFT = 7'd16;
    localparam logic [9:0] EARLY_MARGIN = 10'd4;
    // Two counts of the same free-running ring differ by at most this
    localparam logic [9:0] RING_NEAR = 10'd1;
    // Neighbouring bands differ by at most 1.5%, and the plan's narrowest lock range is 4.5%, both in half counts of
    // a 400 ns window
    localparam logic [9:0] BAND_STEP_HALVES = 10'd3;
    localparam logic [9:0] LOCK_RANGE_HALVES = 10'd9;

    // Register addresses
    localparam logic [3:0] ADDR_STATE = 4'd0;
    localparam logic [3:0] ADDR_FLAGS = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_TRIM = 4'd3;
    localparam logic [3:0] ADDR_ICP = 4'd4;
    localparam logic [3:0] ADDR_CONTROL = 4'd5;
    localparam logic [3:0] ADDR_COUNT_LOW = 4'd6;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'd7;
    localparam logic [3:0] ADDR_RETRIES = 4'd8;
    localparam logic [3:0] ADDR_LOCK_STEP = 4'd9;
    localparam logic [3:0] ADDR_SIDE_STEP = 4'd10;
    localparam logic [3:0] ADDR_CAUSE = 4'd11;

    typedef enum logic [4:0] {
        S_WAIT_PGOOD,
        S_SETTLE,
        S_WINDOW,
        S_COARSE,
        S_FINE,
        S_FINE_EVAL,
        S_CLOSE,
        S_CLOSE_EVAL,
        S_BAND,
        S_BAND_FIRST,
        S_BAND_SECOND,
        S_SIDE_FIRST,
        S_SIDE_SECOND,
        S_RELEASE,
        S_VWIN,
        S_KEEP,
        S_LOCK_WAIT,
        S_LOCKED,
        S_STOP
    } state_t;

    state_t state;
    state_t resume;

    // Applied codes
    logic [6:0] trim_code;
    logic [3:0] band_code;
    logic [2:0] icp_code;
    logic       locked;

    // Count windows
    logic [10:0] fb_edges;
    logic [9:0] fb_count;
    logic [9:0] window_start;
    logic [9:0] window_count;
    logic [10:0] window_edges_start;
    logic [10:0] window_halves;
    logic [9:0] count;
    logic [9:0] count_halves;
    logic [9:0] last_count;
    logic [7:0] wait_time;
    logic [6:0] window_length;
    logic [6:0] window_left;
    logic [9:0] estimate;
    logic       early_exit;
    logic       edge_window;

    // Trim search
    logic [1:0] coarse;
    logic [6:0] low;
    logic [9:0] low_count;
    logic [9:0] low_halves;
    logic       low_known;
    logic       low_exact;
    logic [6:0] up_code;
    logic [9:0] up_count;
    logic [9:0] up_halves;
    logic       up_exact;
    logic [2:0] bit_index;
    logic [6:0] trial;
    logic       closing_up;
    logic [1:0] recount;
    logic [9:0] low_sum;
    logic [9:0] up_sum;
    logic [6:0] trim_found;
    logic [9:0] ring_count;
    logic [6:0] test_up;
    logic [9:0] test_up_count;
    logic       test_up_known;
    logic [6:0] test_down;
    logic [9:0] test_down_count;
    logic       test_down_known;
    logic [6:0] test_code;
    logic [9:0] test_free;
    logic       test_free_known;
    logic       up_usable;
    logic       down_usable;
    logic       use_up;
    logic [9:0] free_count;
    logic       free_known;
    logic [9:0] between_low;
    logic [9:0] between_high;
    logic [3:0] anchor_band;
    logic [9:0] anchor_count;
    logic       anchor_known;
    logic       sure_locked;
    logic [9:0] found_halves;
    logic       found_known;
    logic [3:0] miss_band;
    logic [9:0] miss_halves;
    logic       miss_known;
    logic [3:0] band_pick;
    logic [9:0] probe_distance;
    logic [9:0] other_distance;
    logic       other_known;
    logic       close_call;

    // Band search
    logic [3:0] band_found;
    logic [3:0] band_trial;
    logic [1:0] band_index;
    logic       side_up;
    logic [6:0] side_code;
    logic [9:0] first_count;
    logic [9:0] centre_count;
    logic [4:0] side_move;
    logic [4:0] lock_move;
    logic       slope_known_move;
    logic [6:0] slope_test;
    logic [2:0] side_left;
    logic [6:0] side_next;
    logic [6:0] slope_code;
    logic [9:0] slope_halves;
    logic       slope_known;
    logic [6:0] high_code;
    logic [9:0] high_halves;
    logic       high_known;
    logic [5:0] slope_codes;
    logic [9:0] slope_moved;
    logic       slope_usable;

    // Release, band step and lock
    logic [7:0] timer;
    logic [1:0] steps;
    logic       moved;
    logic       last_up;
    logic [6:0] quiet;
    logic [8:0] lock_timer;
    logic [5:0] outer_time;
    logic [8:0] lockwin_history;
    logic [6:0] monitor_left;
    logic [9:0] monitor_start;

    // Status and registers
    logic [1:0] retries;
    logic       flag_no_fb;
    logic       flag_trim_end;
    logic       flag_band;
    logic       flag_end_band;
    logic       flag_lost;
    logic       flag_fail;
    logic       flag_rail;
    logic [7:0] cause;
    logic [3:0] band_override;
    logic [6:0] trim_override;
    logic [2:0] icp_override;
    logic [2:0] override_enable;
    logic [6:0] lock_step;
    logic [6:0] side_step;
    logic       restart_request;


    // Wait for the fine trim DAC with the drawn ILFD on vfine (at most 81 ns) until its error averaged over the next
    // 400 ns window is a quarter code or less, t = 81 ns x ln(4 x 0.201 x step), and at least 8 cycles. A quarter
    // code is about half a half count, the trim search's resolution.
    function automatic logic [7:0] settle_time(input logic [6:0] from, input logic [6:0] to);
        logic [4:0] step;
        if (to[4:0] > from[4:0]) step = to[4:0] - from[4:0];
        else step = from[4:0] - to[4:0];
        case (step)
            5'd0: settle_time = SETTLE_SWITCH;
            5'd1: settle_time = 8'd8;
            5'd2: settle_time = 8'd8;
            5'd3: settle_time = 8'd9;
            5'd4: settle_time = 8'd12;
            5'd5: settle_time = 8'd15;
            5'd6: settle_time = 8'd16;
            5'd7: settle_time = 8'd18;
            5'd8: settle_time = 8'd19;
            5'd9: settle_time = 8'd21;
            5'd10: settle_time = 8'd22;
            5'd11: settle_time = 8'd23;
            5'd12: settle_time = 8'd23;
            5'd13: settle_time = 8'd24;
            5'd14: settle_time = 8'd25;
            5'd15: settle_time = 8'd26;
            5'd16: settle_time = 8'd26;
            5'd17: settle_time = 8'd27;
            5'd18: settle_time = 8'd28;
            5'd19: settle_time = 8'd28;
            5'd20: settle_time = 8'd29;
            5'd21: settle_time = 8'd29;
            5'd22: settle_time = 8'd30;
            5'd23: settle_time = 8'd30;
            5'd24: settle_time = 8'd30;
            5'd25: settle_time = 8'd31;
            5'd26: settle_time = 8'd31;
            5'd27: settle_time = 8'd32;
            5'd28: settle_time = 8'd32;
            5'd29: settle_time = 8'd32;
            5'd30: settle_time = 8'd33;
            5'd31: settle_time = 8'd33;
        endcase
    endfunction

    // Second code of a lock test, toward the middle of the fine range, so that it never wraps and never crosses
    // a coarse boundary, where the fine range overlaps the next coarse step
    function automatic logic [6:0] toward_middle(input logic [6:0] code, input logic [6:0] step);
        logic [5:0] sum;
        sum = {1'b0, code[4:0]} + step[5:0];
        if (code[4]) toward_middle = {code[6:5], (code[4:0] > step[4:0]) ? code[4:0] - step[4:0] : 5'd0};
        else toward_middle = {code[6:5], sum[5] ? 5'd31 : sum[4:0]};
    endfunction

    // A code step down or up, within the coarse step
    function automatic logic [6:0] side_of(input logic [6:0] code, input logic [6:0] step, input logic up);
        logic [5:0] sum;
        sum = {1'b0, code[4:0]} + step[5:0];
        if (up) side_of = {code[6:5], sum[5] ? 5'd31 : sum[4:0]};
        else side_of = {code[6:5], (code[4:0] > step[4:0]) ? code[4:0] - step[4:0] : 5'd0};
    endfunction

    // Fewest codes that move the ring by want half counts at a slope of moved half counts over codes
    function automatic logic [4:0] codes_for_move(input logic [9:0] want, input logic [9:0] moved,
                                                  input logic [5:0] codes);
        codes_for_move = 5'd31;
        for (int step = 31; step >= 1; step--)
            if ({6'b0, moved} * step >= {6'b0, want} * codes) codes_for_move = step[4:0];
    endfunction

    // Half counts of a 400 ns window from the edges of a coarse window, x 200 / 52 within a half count
    function automatic logic [9:0] coarse_halves(input logic [9:0] edges);
        coarse_halves = {edges[7:0], 2'b0} - {3'b0, edges[9:3]} - {5'b0, edges[9:5]};
    endfunction

    function automatic logic [10:0] gray_to_binary(input logic [10:0] gray);
        for (int index = 10; index >= 0; index--) begin
            if (index == 10) gray_to_binary[index] = gray[index];
            else gray_to_binary[index] = gray_to_binary[index + 1] ^ gray[index];
        end
    endfunction

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        distance = (a > b) ? a - b : b - a;
    endfunction

    // Second code of a lock test: the nearest counted code on the VCO's side, else on the other side, else a
    // code that the ring's slope puts four counts away on the VCO's side, else the fixed step. Each lies in the
    // calibrated code's coarse step.
    assign up_usable = test_up_known && test_up[6:5] == trim_found[6:5];
    assign down_usable = test_down_known && test_down[6:5] == trim_found[6:5];
    assign use_up = up_usable && (count >= TARGET_BAND || !down_usable);
    assign slope_test = side_of(trim_found, {2'b0, lock_move}, count >= TARGET_BAND) != trim_found
        ? side_of(trim_found, {2'b0, lock_move}, count >= TARGET_BAND)
        : side_of(trim_found, {2'b0, lock_move}, count < TARGET_BAND);
    assign test_code = use_up ? test_up : down_usable ? test_down
        : slope_known_move ? slope_test : toward_middle(trim_found, lock_step);
    assign test_free = use_up ? test_up_count : test_down_count;
    assign test_free_known = use_up || down_usable;

    // A count between target and the free-running ring's count, or within RING_NEAR of them, may come from a ring
    // that the VCO pulls without locking it
    assign between_low = (free_count < TARGET_BAND ? free_count : TARGET_BAND) - RING_NEAR;
    assign between_high = (free_count > TARGET_BAND ? free_count : TARGET_BAND) + RING_NEAR;

    // A band near one that a lock test found locked holds its VCO within the lock range of the calibrated ring
    assign sure_locked = anchor_known && trim_code == trim_found && {distance(anchor_count, TARGET_BAND), 1'b0}
        + BAND_STEP_HALVES * {6'b0, (band_trial > anchor_band) ? band_trial - anchor_band : anchor_band - band_trial}
        <= LOCK_RANGE_HALVES;

    // Of the slowest band above target and the next band, which was counted below it, the nearer. A tie goes to the
    // band below target, because the VCO tunes faster above vmid than below it at every corner. Band 0 is not
    // counted when every probe lies below target, and the next band is then taken within half a count.
    assign band_pick = (miss_known && miss_band == band_found + 4'd1
                        && (found_known ? TARGET_HALVES - miss_halves <= found_halves - TARGET_HALVES
                                        : TARGET_HALVES - miss_halves <= 10'd1)) ? band_found + 4'd1 : band_found;

    // The last probe, counted once, and the other band about target lie so near each other's distance from target
    // that one count cannot tell which is nearer
    assign probe_distance = distance({count[8:0], 1'b0}, TARGET_HALVES);
    assign other_distance = (count > TARGET_BAND) ? distance(miss_halves, TARGET_HALVES)
                                                  : distance(found_halves, TARGET_HALVES);
    assign other_known = (count > TARGET_BAND) ? miss_known && miss_band == band_trial + 4'd1
                                               : found_known && band_found + 4'd1 == band_trial;
    assign close_call = band_index == 2'd0 && other_known && distance(count, TARGET_BAND) <= RING_NEAR
        && distance(probe_distance, other_distance) <= 10'd2;

    // Ring slope from the counted code furthest from the calibrated trim: the coarse code below it, or the highest
    // fine trial, which counted above target
    always_comb begin
        slope_codes = '0;
        slope_moved = '0;
        if (slope_known && trim_found >= slope_code && (!high_known || high_code <= trim_found
                || trim_found - slope_code >= high_code - trim_found)) begin
            slope_codes = (trim_found - slope_code > 7'd63) ? 6'd63 : 6'(trim_found - slope_code);
            slope_moved = distance(slope_halves, TARGET_FINE_HALVES);
        end else if (high_known && high_code > trim_found) begin
            slope_codes = (high_code - trim_found > 7'd63) ? 6'd63 : 6'(high_code - trim_found);
            slope_moved = distance(high_halves, TARGET_FINE_HALVES);
        end
    end
    assign slope_usable = slope_codes >= 6'd2 && slope_moved >= SIDE_MOVE_HALVES;
    assign side_next = side_of(side_code, {2'b0, side_move}, side_up);

    // fb's falling edges, and the counts of fb/2 that every window but the trim search's uses
    assign fb_edges = gray_to_binary(fb_gray);
    assign fb_count = fb_edges[10:1];
    assign window_count = fb_count - window_start;
    // The trim search counts fb's own cycles, which resolve half a count
    assign window_halves = fb_edges - window_edges_start;

    // Coarse and band windows count edges, the others fb/2
    assign edge_window = resume == S_COARSE || resume == S_BAND_FIRST || resume == S_BAND_SECOND
        || resume == S_SIDE_FIRST || resume == S_SIDE_SECOND;

    // A band probe whose first 10 cycles already lie clearly outside target and the ring's count ends there
    assign estimate = !edge_window ? ((window_left == 7'd1) ? window_count : {window_count[8:0], 1'b0})
        : (window_left == 7'd1) ? window_halves[9:0] : {window_halves[8:0], 1'b0} + {1'b0, window_halves[9:1]};
    assign early_exit = window_left == EARLY_LEFT && resume == S_BAND_FIRST
        && (estimate + EARLY_MARGIN <= between_low || estimate >= between_high + EARLY_MARGIN);

    // Outputs, with the register overrides
    assign lock = locked;
    assign band = override_enable[0] ? band_override : band_code;
    assign trim = override_enable[1] ? trim_override : trim_code;
    assign icp = override_enable[2] ? icp_override : icp_code;

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin : sequencer
        logic [9:0] deficit;
        logic [6:0] weight;
        logic [9:0] lockwin_sum;
        logic       fail;
        logic [9:0] halves;

        deficit = '0;
        halves = '0;
        weight = '0;
        lockwin_sum = '0;
        fail = 1'b0;

        if (!rst_n) begin
            state <= S_WAIT_PGOOD;
            resume <= S_WAIT_PGOOD;
            trim_code <= '0;
            band_code <= 4'd8;
            icp_code <= '0;
            vco_en <= 1'b0;
            preset <= 1'b1;
            locked <= 1'b0;
            window_start <= '0;
            window_edges_start <= '0;
            count <= '0;
            count_halves <= '0;
            last_count <= '0;
            wait_time <= '0;
            window_length <= '0;
            window_left <= '0;
            coarse <= '0;
            low <= '0;
            low_count <= '0;
            low_halves <= '0;
            low_known <= 1'b0;
            low_exact <= 1'b0;
            up_code <= '0;
            up_count <= '0;
            up_halves <= '0;
            up_exact <= 1'b0;
            bit_index <= '0;
            trial <= '0;
            closing_up <= 1'b0;
            recount <= '0;
            low_sum <= '0;
            up_sum <= '0;
            trim_found <= '0;
            band_found <= '0;
            band_trial <= '0;
            band_index <= '0;
            ring_count <= '0;
            test_up <= '0;
            test_up_count <= '0;
            test_up_known <= 1'b0;
            test_down <= '0;
            test_down_count <= '0;
            test_down_known <= 1'b0;
            free_count <= '0;
            free_known <= 1'b0;
            anchor_band <= '0;
            anchor_count <= '0;
            anchor_known <= 1'b0;
            found_halves <= '0;
            found_known <= 1'b0;
            miss_band <= '0;
            miss_halves <= '0;
            miss_known <= 1'b0;
            side_up <= 1'b0;
            side_code <= '0;
            first_count <= '0;
            centre_count <= '0;
            side_move <= '0;
            lock_move <= '0;
            slope_known_move <= 1'b0;
            side_left <= '0;
            slope_code <= '0;
            slope_halves <= '0;
            slope_known <= 1'b0;
            high_code <= '0;
            high_halves <= '0;
            high_known <= 1'b0;
            timer <= '0;
            steps <= '0;
            moved <= 1'b0;
            last_up <= 1'b0;
            quiet <= '0;
            lock_timer <= '0;
            outer_time <= '0;
            lockwin_history <= '0;
            monitor_left <= '0;
            monitor_start <= '0;
            retries <= '0;
            flag_no_fb <= 1'b0;
            flag_trim_end <= 1'b0;
            flag_band <= 1'b0;
            flag_end_band <= 1'b0;
            flag_lost <= 1'b0;
            flag_fail <= 1'b0;
            flag_rail <= 1'b0;
            cause <= '0;
        end else begin
            case (state)
                // A new attempt keeps the flags that ended the last one as its cause, and clears them
                S_WAIT_PGOOD: begin
                    if (pgood) begin
                        cause <= {flag_rail, 1'b0, flag_lost, flag_end_band, flag_band, flag_trim_end, flag_no_fb,
                                  1'b0};
                        flag_no_fb <= 1'b0;
                        flag_trim_end <= 1'b0;
                        flag_band <= 1'b0;
                        flag_end_band <= 1'b0;
                        flag_lost <= 1'b0;
                        flag_rail <= 1'b0;
                        coarse <= 2'd1;
                        low <= '0;
                        low_known <= 1'b0;
                        low_exact <= 1'b0;
                        up_exact <= 1'b0;
                        recount <= '0;
                        test_up_known <= 1'b0;
                        test_down_known <= 1'b0;
                        slope_known <= 1'b0;
                        high_known <= 1'b0;
                        wait_time <= settle_time(trim_code, 7'd32);
                        trim_code <= 7'd32;
                        window_length <= WINDOW_COARSE;
                        resume <= S_COARSE;
                        state <= S_SETTLE;
                    end
                end

                // Count one window once the codes have settled
                S_SETTLE: begin
                    if (wait_time == 8'd0) begin
                        window_start <= fb_count;
                        window_edges_start <= fb_edges;
                        window_left <= window_length;
                        state <= S_WINDOW;
                    end else begin
                        wait_time <= wait_time - 8'd1;
                    end
                end

                S_WINDOW: begin
                    if (window_left == 7'd1 || early_exit) begin
                        count <= estimate;
                        count_halves <= window_halves[9:0];
                        last_count <= estimate;
                        // Under half the target means no fb. The slower coarse codes can legitimately count
                        // near half at ss_hot, so a coarse window is judged only at the fastest coarse code.
                        if (estimate < (edge_window ? {2'b0, window_length, 1'b0} : {3'b0, window_length})
                                && !(resume == S_COARSE && coarse != 2'd3)) begin
                            flag_no_fb <= 1'b1;
                            vco_en <= 1'b0;
                            state <= S_STOP;
                        end else begin
                            state <= resume;
                        end
                    end else begin
                        window_left <= window_left - 7'd1;
                    end
                end

                // Coarse bits from the slow end, fine code 0
                // A coarse code that may lie above target is not taken. The fine range of the code below overlaps
                // it by about 2%, one edge of this window, so the target stays within reach.
                S_COARSE: begin
                    if (count >= TARGET_COARSE) begin
                        bit_index <= 3'd4;
                        state <= S_FINE;
                    end else begin
                        halves = coarse_halves(count);
                        low <= {coarse, 5'd0};
                        low_count <= {1'b0, halves[9:1]};
                        low_halves <= halves;
                        low_known <= 1'b1;
                        slope_code <= {coarse, 5'd0};
                        slope_halves <= halves;
                        slope_known <= 1'b1;
                        if (coarse == 2'd3) begin
                            bit_index <= 3'd4;
                            state <= S_FINE;
                        end else begin
                            coarse <= coarse + 2'd1;
                            wait_time <= settle_time(trim_code, {coarse + 2'd1, 5'd0});
                            trim_code <= {coarse + 2'd1, 5'd0};
                            window_length <= WINDOW_COARSE;
                            resume <= S_COARSE;
                            state <= S_SETTLE;
                        end
                    end
                end

                // Fine bits by successive approximation
                // Its windows count fb's own cycles, half counts, so that the closing comparison resolves the
                // ring's fine step (0.7 to 1.1% a code on the drawn ILFD).
                // A trial further above the last code below target than its deficit in half counts allows is
                // cleared without a window, so that the ring never runs far past its target where the dividers can
                // drop cycles. This assumes a fine step of at least 0.5%, half a count, and allows two counts more
                // while the last code below target is known only from a coarse window.
                S_FINE: begin
                    weight = 7'd1 << bit_index;
                    deficit = (low_halves < TARGET_FINE_HALVES) ? TARGET_FINE_HALVES - low_halves : 10'd0;
                    if (low_known && {3'b0, weight} > deficit + (low_exact ? 10'd2 : 10'd6)) begin
                        if (bit_index == 3'd0) state <= S_CLOSE;
                        else bit_index <= bit_index - 3'd1;
                    end else begin
                        trial <= low | weight;
                        wait_time <= settle_time(trim_code, low | weight);
                        trim_code <= low | weight;
                        window_length <= WINDOW_FINE;
                        resume <= S_FINE_EVAL;
                        state <= S_SETTLE;
                    end
                end

                // A higher code that counts less than the last code below target has overrun the dividers, which
                // then drop cycles, so it is taken as above target
                S_FINE_EVAL: begin
                    if (count_halves <= TARGET_FINE_HALVES
                            && count_halves + (low_exact ? 10'd2 : 10'd8) >= low_halves) begin
                        low <= trial;
                        low_count <= count;
                        low_halves <= count_halves;
                        low_known <= 1'b1;
                        low_exact <= 1'b1;
                    end else begin
                        up_code <= trial;
                        up_count <= count;
                        up_halves <= count_halves;
                        up_exact <= 1'b1;
                    end

                    // The first trial above target is the highest code that the search counts
                    if (count_halves > TARGET_FINE_HALVES && !high_known) begin
                        high_code <= trial;
                        high_halves <= count_halves;
                        high_known <= 1'b1;
                    end

                    // Keep the nearest codes whose ring counts a lock test's move from target
                    if (count >= TARGET_FINE + LOCK_MOVE && count <= TARGET_FINE + LOCK_MOVE_MAX) begin
                        test_up <= trial;
                        test_up_count <= count;
                        test_up_known <= 1'b1;
                    end else if (count + LOCK_MOVE <= TARGET_FINE && count + LOCK_MOVE_MAX >= TARGET_FINE
                            && count + (low_exact ? 10'd1 : 10'd4) >= low_count) begin
                        test_down <= trial;
                        test_down_count <= count;
                        test_down_known <= 1'b1;
                    end

                    // A kept trial that counts exactly target ends the search, since no code can count nearer
                    if (bit_index == 3'd0 || (count_halves == TARGET_FINE_HALVES
                            && count_halves + (low_exact ? 10'd2 : 10'd8) >= low_halves))
                        state <= S_CLOSE;
                    else begin
                        bit_index <= bit_index - 3'd1;
                        state <= S_FINE;
                    end
                end

                // End on the nearer of the last two codes, by their counts in half counts
                S_CLOSE: begin
                    if (!low_exact) begin
                        closing_up <= 1'b0;
                        wait_time <= settle_time(trim_code, low);
                        trim_code <= low;
                        window_length <= WINDOW_FINE;
                        resume <= S_CLOSE_EVAL;
                        state <= S_SETTLE;
                    end else if (!(up_exact && up_code == low + 7'd1) && low != 7'd127
                            && low_halves != TARGET_FINE_HALVES) begin
                        closing_up <= 1'b1;
                        wait_time <= settle_time(trim_code, low + 7'd1);
                        trim_code <= low + 7'd1;
                        window_length <= WINDOW_FINE;
                        resume <= S_CLOSE_EVAL;
                        state <= S_SETTLE;
                    end else if (recount == 2'd0 && up_exact && up_code == low + 7'd1
                            && distance(up_halves, TARGET_FINE_HALVES) == distance(low_halves, TARGET_FINE_HALVES)) begin
                        // The two codes lie equally far from target, which a count's quantisation decides as often
                        // as the ring does: count both once more and decide on the sums
                        recount <= 2'd1;
                        up_sum <= up_halves;
                        low_sum <= low_halves;
                        wait_time <= settle_time(trim_code, low + 7'd1);
                        trim_code <= low + 7'd1;
                        window_length <= WINDOW_FINE;
                        resume <= S_CLOSE_EVAL;
                        state <= S_SETTLE;
                    end else begin
                        if (up_exact && up_code == low + 7'd1
                                && (recount == 2'd3
                                    ? distance(up_sum, TARGET_FINE_SUM) < distance(low_sum, TARGET_FINE_SUM)
                                    : distance(up_halves, TARGET_FINE_HALVES) < distance(low_halves, TARGET_FINE_HALVES))) begin
                            trim_found <= low + 7'd1;
                            ring_count <= up_count;
                            if (low + 7'd1 == 7'd127 && distance(up_halves, TARGET_FINE_HALVES) > 10'd2) fail = 1'b1;
                        end else begin
                            trim_found <= low;
                            ring_count <= low_count;
                            if ((low == 7'd0 || low == 7'd127) && distance(low_halves, TARGET_FINE_HALVES) > 10'd2)
                                fail = 1'b1;
                        end
                        if (fail) begin
                            flag_trim_end <= 1'b1;
                        end else begin
                            // Band search from the most significant bit, VCO on, vctrl preset
                            vco_en <= 1'b1;
                            preset <= 1'b1;
                            band_found <= '0;
                            band_index <= 2'd3;
                            free_known <= 1'b0;
                            anchor_known <= 1'b0;
                            found_known <= 1'b0;
                            miss_known <= 1'b0;
                            state <= S_BAND;
                        end
                    end
                end

                S_CLOSE_EVAL: begin
                    if (recount == 2'd1) begin
                        up_sum <= up_sum + count_halves;
                        recount <= 2'd2;
                        wait_time <= settle_time(trim_code, low);
                        trim_code <= low;
                        window_length <= WINDOW_FINE;
                        resume <= S_CLOSE_EVAL;
                        state <= S_SETTLE;
                    end else if (recount == 2'd2) begin
                        low_sum <= low_sum + count_halves;
                        recount <= 2'd3;
                        state <= S_CLOSE;
                    end else if (closing_up) begin
                        up_code <= low + 7'd1;
                        up_count <= count;
                        up_halves <= count_halves;
                        up_exact <= 1'b1;
                        state <= S_CLOSE;
                    end else begin
                        low_count <= count;
                        low_halves <= count_halves;
                        low_exact <= 1'b1;
                        state <= S_CLOSE;
                    end
                end

                // Band probe at the trim that the last probe left, whose free-running count is known, else at the
                // calibrated trim
                S_BAND: begin
                    band_trial <= band_found | (4'd1 << band_index);
                    band_code <= band_found | (4'd1 << band_index);
                    if (free_known) begin
                        wait_time <= SETTLE_SWITCH;
                    end else begin
                        if (band_index == 2'd3) begin
                            side_move <= slope_usable ? codes_for_move(SIDE_MOVE_HALVES, slope_moved, slope_codes)
                                                      : side_step[4:0];
                            lock_move <= codes_for_move({LOCK_MOVE[8:0], 1'b0}, slope_moved, slope_codes);
                            slope_known_move <= slope_usable;
                        end
                        if (band_index == 2'd3 && settle_time(trim_code, trim_found) < SETTLE_VCO) wait_time <= SETTLE_VCO;
                        else wait_time <= settle_time(trim_code, trim_found);
                        trim_code <= trim_found;
                        free_count <= ring_count;
                        free_known <= 1'b1;
                    end
                    window_length <= WINDOW_BAND;
                    resume <= S_BAND_FIRST;
                    state <= S_SETTLE;
                end

                // A ring that the VCO pulls without locking counts between its own count and the VCO's, so a count
                // beyond target and the ring's count lies on the VCO's side. Any other count gets a lock test at a
                // second code: the calibrated trim, or a code counted a lock test's move away on the VCO's side.
                S_BAND_FIRST: begin
                    first_count <= count;
                    if (count < between_low || count > between_high || (sure_locked && !close_call)) begin
                        halves = {count[8:0], 1'b0};
                        if (halves > TARGET_HALVES) begin
                            band_found <= band_trial;
                            found_halves <= halves;
                            found_known <= 1'b1;
                        end else begin
                            miss_band <= band_trial;
                            miss_halves <= halves;
                            miss_known <= 1'b1;
                        end
                        if (band_index == 2'd0) state <= S_RELEASE;
                        else begin
                            band_index <= band_index - 2'd1;
                            state <= S_BAND;
                        end
                    end else if (sure_locked) begin
                        // Count again at the same code, so that the sum of two counts decides
                        wait_time <= 8'd0;
                        window_length <= WINDOW_BAND;
                        resume <= S_BAND_SECOND;
                        state <= S_SETTLE;
                    end else begin
                        // The lock test's window starts before the DAC has settled, because it only has to move a
                        // free-running ring. The next probe's window starts more than 300 ns later, when the
                        // error of a 31-code step averaged over it is 0.2 codes.
                        wait_time <= LOCK_TEST_SETTLE;
                        if (trim_code != trim_found) begin
                            trim_code <= trim_found;
                            free_count <= ring_count;
                            free_known <= 1'b1;
                        end else begin
                            trim_code <= test_code;
                            free_count <= test_free;
                            free_known <= test_free_known;
                        end
                        window_length <= WINDOW_BAND;
                        resume <= S_BAND_SECOND;
                        state <= S_SETTLE;
                    end
                end

                // Counts within one of each other mean the ILFD is locked
                // Both counts of a locked probe count the VCO, so their sum halves the quantisation
                S_BAND_SECOND: begin
                    if (distance(count, first_count) <= 10'd1) begin
                        halves = count + first_count;
                        if (halves > TARGET_HALVES) begin
                            band_found <= band_trial;
                            found_halves <= halves;
                            found_known <= 1'b1;
                        end else begin
                            miss_band <= band_trial;
                            miss_halves <= halves;
                            miss_known <= 1'b1;
                        end
                        anchor_band <= band_trial;
                        anchor_count <= count;
                        anchor_known <= 1'b1;
                        if (band_index == 2'd0) state <= S_RELEASE;
                        else begin
                            band_index <= band_index - 2'd1;
                            state <= S_BAND;
                        end
                    end else begin
                        // Unlocked: count the calibrated trim once settled, then walk the trim down and up
                        free_known <= 1'b0;
                        side_up <= 1'b0;
                        side_left <= SIDE_CODES;
                        side_code <= trim_found;
                        wait_time <= settle_time(trim_code, trim_found) + SETTLE_BAND;
                        trim_code <= trim_found;
                        window_length <= WINDOW_BAND;
                        resume <= S_SIDE_FIRST;
                        state <= S_SETTLE;
                    end
                end

                // Each further code of the walk lies one step out on its own side, toward the VCO it looks for. A
                // side with no room at the end of the fine range is left out, since a code counted twice would read
                // as locked.
                S_SIDE_FIRST: begin
                    first_count <= count;
                    centre_count <= count;
                    window_length <= WINDOW_BAND;
                    resume <= S_SIDE_SECOND;
                    if (side_next != side_code) begin
                        side_code <= side_next;
                        side_left <= side_left - 3'd1;
                        wait_time <= settle_time(trim_code, side_next) + SETTLE_BAND;
                        trim_code <= side_next;
                        state <= S_SETTLE;
                    end else if (side_of(trim_found, {2'b0, side_move}, 1'b1) != trim_found) begin
                        side_up <= 1'b1;
                        side_left <= SIDE_CODES - 3'd1;
                        side_code <= side_of(trim_found, {2'b0, side_move}, 1'b1);
                        wait_time <= settle_time(trim_code, side_of(trim_found, {2'b0, side_move}, 1'b1)) + SETTLE_BAND;
                        trim_code <= side_of(trim_found, {2'b0, side_move}, 1'b1);
                        state <= S_SETTLE;
                    end else begin
                        flag_band <= 1'b1;
                        fail = 1'b1;
                    end
                end

                // Two neighbouring codes that count alike hold the VCO, whose count gives its direction
                S_SIDE_SECOND: begin
                    if (distance(count, first_count) <= 10'd1) begin
                        halves = count + first_count;
                        if (halves > TARGET_HALVES) begin
                            band_found <= band_trial;
                            found_halves <= halves;
                            found_known <= 1'b1;
                        end else begin
                            miss_band <= band_trial;
                            miss_halves <= halves;
                            miss_known <= 1'b1;
                        end
                        if (band_index == 2'd0) state <= S_RELEASE;
                        else begin
                            band_index <= band_index - 2'd1;
                            state <= S_BAND;
                        end
                    end else if (side_left != 3'd0 && side_next != side_code) begin
                        first_count <= count;
                        side_code <= side_next;
                        side_left <= side_left - 3'd1;
                        wait_time <= settle_time(trim_code, side_next) + SETTLE_BAND;
                        trim_code <= side_next;
                        window_length <= WINDOW_BAND;
                        resume <= S_SIDE_SECOND;
                        state <= S_SETTLE;
                    end else if (!side_up && side_of(trim_found, {2'b0, side_move}, 1'b1) != trim_found) begin
                        // The up side starts from the calibrated trim's count
                        first_count <= centre_count;
                        side_up <= 1'b1;
                        side_left <= SIDE_CODES - 3'd1;
                        side_code <= side_of(trim_found, {2'b0, side_move}, 1'b1);
                        wait_time <= settle_time(trim_code, side_of(trim_found, {2'b0, side_move}, 1'b1)) + SETTLE_BAND;
                        trim_code <= side_of(trim_found, {2'b0, side_move}, 1'b1);
                        window_length <= WINDOW_BAND;
                        resume <= S_SIDE_SECOND;
                        state <= S_SETTLE;
                    end else begin
                        flag_band <= 1'b1;
                        fail = 1'b1;
                    end
                end

                // Release the preset and wait for the loop to pull in
                S_RELEASE: begin
                    if (preset) begin
                        band_code <= band_pick;
                        icp_code <= icp_for_band(band_pick);
                        trim_code <= trim_found;
                        preset <= 1'b0;
                        timer <= RELEASE_WAIT;
                        steps <= '0;
                        moved <= 1'b0;
                        quiet <= '0;
                    end else begin
                        // The lock window's quiet cycles count from the release. A loop that stays quiet that long
                        // with vctrl inside the window has settled, so it need not wait for the band step's read.
                        if (lockwin_group != 3'd0) quiet <= '0;
                        else if (quiet != LOCK_QUIET - 7'd1) quiet <= quiet + 7'd1;
                        if (timer == 8'd0 || (quiet == LOCK_QUIET - 7'd1 && !vwin_low && !vwin_high)) state <= S_VWIN;
                        else timer <= timer - 8'd1;
                    end
                end

                // Step the band toward the inner window, at most twice
                // A band code one higher runs slower, so vctrl above the window steps the band down.
                S_VWIN: begin
                    if (!vwin_low && !vwin_high) begin
                        lock_timer <= LOCK_TIMEOUT;
                        state <= S_LOCK_WAIT;
                    end else if (moved && vwin_low != last_up) begin
                        // The neighbour lies outside on the other side, so the band before it is kept
                        if (last_up) band_code <= band_code - 4'd1;
                        else band_code <= band_code + 4'd1;
                        if (last_up) icp_code <= icp_for_band(band_code - 4'd1);
                        else icp_code <= icp_for_band(band_code + 4'd1);
                        timer <= RELEASE_WAIT;
                        state <= S_KEEP;
                    end else if (steps != 2'd2 && !(vwin_low && band_code == 4'd15) && !(!vwin_low && band_code == 4'd0)) begin
                        if (vwin_low) band_code <= band_code + 4'd1;
                        else band_code <= band_code - 4'd1;
                        if (vwin_low) icp_code <= icp_for_band(band_code + 4'd1);
                        else icp_code <= icp_for_band(band_code - 4'd1);
                        steps <= steps + 2'd1;
                        moved <= 1'b1;
                        quiet <= '0;
                        last_up <= vwin_low;
                        timer <= RELEASE_WAIT;
                        state <= S_RELEASE;
                    end else begin
                        timer <= 8'd0;
                        state <= S_KEEP;
                    end
                end

                // Keep the band while vctrl stays within the outer thresholds
                S_KEEP: begin
                    if (timer != 8'd0) begin
                        timer <= timer - 8'd1;
                    end else if (!vwin_outer_low && !vwin_outer_high) begin
                        quiet <= '0;
                        lock_timer <= LOCK_TIMEOUT;
                        state <= S_LOCK_WAIT;
                    end else begin
                        flag_end_band <= 1'b1;
                        fail = 1'b1;
                    end
                end

                // Lock once the lock window stays quiet for 256 reference cycles
                S_LOCK_WAIT: begin
                    if (lockwin_group == 3'd0) begin
                        if (quiet == LOCK_QUIET - 7'd1) begin
                            locked <= 1'b1;
                            cause <= '0;
                            outer_time <= '0;
                            lockwin_history <= '0;
                            monitor_left <= WINDOW_MONITOR;
                            monitor_start <= fb_count;
                            state <= S_LOCKED;
                        end else begin
                            quiet <= quiet + 7'd1;
                        end
                    end else begin
                        quiet <= '0;
                    end
                    if (lock_timer == 9'd0) fail = 1'b1;
                    else lock_timer <= lock_timer - 9'd1;
                end

                // Loss of lock: an outer flag held for a window, the lock window set in most of 16 reference
                // cycles, or a count more than one off
                S_LOCKED: begin
                    lockwin_sum = {7'b0, lockwin_group} + {7'b0, lockwin_history[2:0]}
                        + {7'b0, lockwin_history[5:3]} + {7'b0, lockwin_history[8:6]};
                    lockwin_history <= {lockwin_history[5:0], lockwin_group};

                    if (vwin_outer_low || vwin_outer_high) outer_time <= outer_time + 6'd1;
                    else outer_time <= '0;

                    if (monitor_left == 7'd1) begin
                        monitor_left <= WINDOW_MONITOR;
                        monitor_start <= fb_count;
                        last_count <= fb_count - monitor_start;
                    end else begin
                        monitor_left <= monitor_left - 7'd1;
                    end

                    if (outer_time == OUTER_HOLD - 6'd1 || lockwin_sum > 10'd8
                            || (monitor_left == 7'd1 && distance(fb_count - monitor_start, TARGET_BAND) > 10'd1)) begin
                        locked <= 1'b0;
                        flag_lost <= 1'b1;
                        fail = 1'b1;
                    end
                end

                S_STOP: begin
                    locked <= 1'b0;
                end

                default: state <= S_STOP;
            endcase

            // Count a supply drop during calibration or lock as a failure
            if (!pgood && state != S_WAIT_PGOOD && state != S_STOP) begin
                flag_rail <= 1'b1;
                fail = 1'b1;
            end

            // Restart from the trim search, at most three times
            if (fail) begin
                locked <= 1'b0;
                vco_en <= 1'b0;
                preset <= 1'b1;
                if (retries == RETRIES) begin
                    flag_fail <= 1'b1;
                    state <= S_STOP;
                end else begin
                    retries <= retries + 2'd1;
                    state <= S_WAIT_PGOOD;
                end
            end

            // Leave a stop on a missing fb when the supply drops, since fb may have lacked the supply. A stop after the
            // retry limit is left only on reset or request, so that a rail that drops at every attempt ends there.
            if (!pgood && state == S_STOP && !flag_fail) begin
                locked <= 1'b0;
                vco_en <= 1'b0;
                preset <= 1'b1;
                state <= S_WAIT_PGOOD;
            end

            // Start again on request
            if (restart_request) begin
                locked <= 1'b0;
                vco_en <= 1'b0;
                preset <= 1'b1;
                state <= S_WAIT_PGOOD;
                retries <= '0;
                flag_no_fb <= 1'b0;
                flag_trim_end <= 1'b0;
                flag_band <= 1'b0;
                flag_end_band <= 1'b0;
                flag_lost <= 1'b0;
                flag_fail <= 1'b0;
                flag_rail <= 1'b0;
                cause <= '0;
            end
        end
    end

    // Register block
    assign restart_request = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_override <= '0;
            trim_override <= '0;
            icp_override <= '0;
            override_enable <= '0;
            lock_step <= LOCK_STEP;
            side_step <= SIDE_STEP;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_BAND: band_override <= reg_wdata[3:0];
                ADDR_TRIM: trim_override <= reg_wdata[6:0];
                ADDR_ICP: icp_override <= reg_wdata[2:0];
                ADDR_CONTROL: override_enable <= reg_wdata[2:0];
                ADDR_LOCK_STEP: lock_step <= reg_wdata[6:0];
                ADDR_SIDE_STEP: side_step <= reg_wdata[6:0];
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_STATE: reg_rdata <= {3'b0, state};
                ADDR_FLAGS: reg_rdata <= {flag_rail, flag_fail, flag_lost, flag_end_band, flag_band, flag_trim_end,
                                          flag_no_fb, locked};
                ADDR_BAND: reg_rdata <= {4'b0, band};
                ADDR_TRIM: reg_rdata <= {1'b0, trim};
                ADDR_ICP: reg_rdata <= {5'b0, icp};
                ADDR_CONTROL: reg_rdata <= {5'b0, override_enable};
                ADDR_COUNT_LOW: reg_rdata <= last_count[7:0];
                ADDR_COUNT_HIGH: reg_rdata <= {6'b0, last_count[9:8]};
                ADDR_RETRIES: reg_rdata <= {6'b0, retries};
                ADDR_LOCK_STEP: reg_rdata <= {1'b0, lock_step};
                ADDR_SIDE_STEP: reg_rdata <= {1'b0, side_step};
                ADDR_CAUSE: reg_rdata <= cause;
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
