// Delayed-LMS loop of the three FFE taps, driven by the far end's correlations.
// A new back-channel message is added to all three accumulators in its own cycle,
// and the codes take the rounded and clamped new sums at the same edge, so an
// update reaches the DAC one word after its message. The accumulators are kept
// half a unit off their values, which makes each rounded code the upper bits of
// its sum, and the clamps choose among candidates formed side by side. Saturation
// and the scale step by 1 -+ 1/64 follow one tap a cycle through a shared adder,
// and we judge the exit on the new codes in the cycle after the message.

module ffe_loop (
    input  logic               clk,
    input  logic               rst,

    // Sequencer
    input  logic               preload,
    input  logic               train_start,
    input  logic               train,
    input  logic               track,
    input  logic               block_tick,

    // Settings
    input  logic [3:0]         step_shift,
    input  logic [12:0]        start_pre,
    input  logic [15:0]        start_main,
    input  logic [13:0]        start_post,
    input  logic               override,
    input  logic [4:0]         manual_pre,
    input  logic [7:0]         manual_main,
    input  logic [5:0]         manual_post,
    input  logic [7:0]         first_block_limit,
    input  logic [7:0]         missing_limit,
    input  logic [3:0]         missing_count_limit,
    input  logic [3:0]         bc_latency,
    input  logic [7:0]         min_updates,
    input  logic [7:0]         converge_blocks,
    input  logic [15:0]        r_threshold,
    input  logic [15:0]        error_threshold,
    input  logic [7:0]         level_floor,
    input  logic [2:0]         level_fraction_shift,

    // Back channel
    input  logic               bc_valid,
    input  logic signed [15:0] bc_r_pre,
    input  logic signed [15:0] bc_r_main,
    input  logic signed [15:0] bc_r_post,
    input  logic [15:0]        bc_mean_error,
    input  logic [7:0]         bc_level,
    input  logic [3:0]         bc_sequence,

    // Codes
    output logic [4:0]         code_pre,
    output logic [7:0]         code_main,
    output logic [5:0]         code_post,
    output logic [5:0]         code_null,

    // Outcome and status
    output logic               passed,
    output logic               stuck,
    output logic               liveness_failed,
    output logic [15:0]        update_count,
    output logic [7:0]         converge_run,
    output logic [3:0]         last_sequence,
    output logic               have_sequence,
    output logic signed [15:0] acc_pre_high,
    output logic signed [15:0] acc_main_high,
    output logic signed [15:0] acc_post_high,
    output logic signed [15:0] r_post_before,
    output logic signed [15:0] r_post_after
);

    // Every accumulator lies within +-2^21 before its saturation: a start value
    // under 2^20 plus one step under 2^19, or a saturated value within 128 units
    // plus a step or a scale step. 22 bits therefore hold the same values as the
    // 24 of the arithmetic's definition, offsets included.
    localparam int WIDTH = 22;

    // Offsets. Main is held at acc + 2048, so round(acc), halves up, is its upper
    // bits. Pre and post are held at acc - 2049, whose inverted upper bits are
    // round(-acc), halves up, since ~(acc - 2049) = 2048 - acc.
    localparam logic signed [WIDTH-1:0] MAIN_OFFSET = 22'sd2048;
    localparam logic signed [WIDTH-1:0] SIDE_OFFSET = -22'sd2049;
    localparam logic signed [WIDTH-1:0] MAIN_RESET  = 22'sd491520 + MAIN_OFFSET;

    // Correlation to accumulator step, (r <<< 4) >>> s
    function automatic logic signed [WIDTH-1:0] step_of(input logic signed [15:0] correlation,
                                                        input logic [3:0] shift);
        logic signed [19:0] scaled;
        logic signed [19:0] shifted;
        scaled  = {correlation, 4'd0};
        shifted = scaled >>> shift;
        return {{(WIDTH - 20){shifted[19]}}, shifted};
    endfunction

    // |r| <= threshold as threshold - |r| >= 0, where a negative r's magnitude
    // is ~r + 1
    function automatic logic within_threshold(input logic signed [15:0] correlation,
                                              input logic [15:0] threshold);
        logic [14:0] magnitude;
        magnitude = correlation[14:0] ^ {15{correlation[15]}};
        return !1'(({1'b0, threshold} + {2'b11, ~magnitude} + {16'd0, !correlation[15]}) >> 16);
    endfunction

    logic signed [WIDTH-1:0] acc_pre;
    logic signed [WIDTH-1:0] acc_main;
    logic signed [WIDTH-1:0] acc_post;

    // Accumulator values without their offsets, bits 21:6
    logic signed [15:0] value_pre;
    logic signed [15:0] value_main;
    logic signed [15:0] value_post;

    always @(*) begin
        value_pre  = acc_pre[WIDTH-1:6] + 16'sd32 + 16'(acc_pre[5:0] == 6'h3f);
        value_main = acc_main[WIDTH-1:6] - 16'sd32;
        value_post = acc_post[WIDTH-1:6] + 16'sd32 + 16'(acc_post[5:0] == 6'h3f);
    end

    assign acc_pre_high  = {{2{value_pre[15]}}, value_pre[15:2]};
    assign acc_main_high = {{2{value_main[15]}}, value_main[15:2]};
    assign acc_post_high = {{2{value_post[15]}}, value_post[15:2]};

    // Update sequence: the message's own cycle, then saturation one tap a cycle
    // in the order post, pre, main, and the scale step when it is due
    typedef enum logic [1:0] {
        PHASE_IDLE,
        PHASE_SATURATE,
        PHASE_SCALE,
        PHASE_COMMIT
    } phase_t;

    localparam logic [1:0] TAP_POST = 2'd0;
    localparam logic [1:0] TAP_PRE  = 2'd1;
    localparam logic [1:0] TAP_MAIN = 2'd2;

    phase_t     phase;
    logic [1:0] tap;
    logic       scaling;
    logic       scale_down;
    logic       scale_pending;
    logic [4:0] scale_count;
    logic       override_held;
    logic       step_on;

    // Message fields, taken with the message
    logic signed [15:0] field_pre;
    logic signed [15:0] field_main;
    logic signed [15:0] field_post;
    logic [15:0]        field_error;
    logic [7:0]         field_level;

    // Liveness check
    typedef enum logic [2:0] {
        LIVE_OFF,
        LIVE_PENDING,
        LIVE_STEP,
        LIVE_MULTIPLY,
        LIVE_DONE
    } live_t;

    live_t              live;
    logic [9:0]         live_timer;
    logic               multiply;
    logic signed [17:0] product_high;
    logic [7:0]         product_low;
    logic               live_ok;

    // Message judgement
    logic        ahead;
    logic        message_new;
    logic        apply;
    logic [3:0]  sequence_step;

    // Watchdog and finish
    logic [7:0] blocks_waiting;
    logic [3:0] missing_count;
    logic       finished;

    // Frozen payload: a live far end answers a code change within D + 1 blocks, so a
    // payload repeated bit for bit across more code changes than that is stuck (R21)
    localparam logic [4:0] REPEAT_LIMIT = 5'd16;
    logic [71:0] last_payload;
    logic        have_payload;
    logic        codes_moved;
    logic [4:0]  repeat_count;
    logic        repeat_seen;
    logic        repeat_trip;
    logic        codes_change;

    always @(*) begin
        // A repeat or a number from before a gap of more than 10 lost messages is not new
        sequence_step = bc_sequence - last_sequence;
        ahead         = sequence_step != 4'd0 && sequence_step <= 4'd11;
        message_new   = bc_valid && phase == PHASE_IDLE && !train_start
                        && ((train && !finished) || track)
                        && (!have_sequence || ahead);
        repeat_seen   = have_payload && codes_moved
                        && {bc_r_pre, bc_r_main, bc_r_post, bc_mean_error, bc_level} == last_payload;

        // The message that finds the payload frozen is not applied, so FAIL holds the codes
        repeat_trip   = message_new && train && !finished && !override_held && live == LIVE_OFF
                        && repeat_seen && repeat_count + 5'd1 >= REPEAT_LIMIT;
        apply         = message_new && !override_held && (track || live == LIVE_OFF) && !repeat_trip;
    end

    // Update adders, one a tap
    logic signed [WIDTH-1:0] sum_pre;
    logic signed [WIDTH-1:0] sum_main;
    logic signed [WIDTH-1:0] sum_post;

    always @(*) begin
        sum_pre  = acc_pre + step_of(bc_r_pre, step_shift);
        sum_main = acc_main + step_of(bc_r_main, step_shift);
        sum_post = acc_post + step_of(bc_r_post, step_shift);
    end

    // Whole units before the clamps, from the new sums, the manual codes or the
    // accumulators (the liveness step adds 4 to post)
    logic signed [9:0] units_pre;
    logic signed [9:0] units_main;
    logic signed [9:0] units_post;
    logic signed [9:0] held_units_post;
    logic [6:0]        stepped_post;

    // Icarus 13 objects to part-selects inside always_comb, so this module's
    // combinational blocks are written always @(*)
    always @(*) begin
        held_units_post = ~acc_post[WIDTH-1:12];
        if (held_units_post < 0)
            stepped_post = 7'd4;
        else if (held_units_post > 10'sd63)
            stepped_post = 7'd67;
        else
            stepped_post = {1'b0, held_units_post[5:0]} + 7'd4;

        if (apply) begin
            units_pre  = ~sum_pre[WIDTH-1:12];
            units_main = sum_main[WIDTH-1:12];
            units_post = ~sum_post[WIDTH-1:12];
        end else if (override_held) begin
            units_pre  = $signed({5'd0, manual_pre});
            units_main = $signed({2'd0, manual_main});
            units_post = $signed({4'd0, manual_post});
        end else begin
            units_pre  = ~acc_pre[WIDTH-1:12];
            units_main = acc_main[WIDTH-1:12];
            units_post = step_on ? $signed({3'd0, stepped_post}) : held_units_post;
        end
    end

    // Clamps, post then pre then main, with the candidates formed side by side
    // rather than one clamped code after the other. For each candidate pre (0,
    // its own value, 16) we form fill = post + pre + max(main, 80) - 1: main sits
    // on its limit 128 - post - pre once fill passes 127, and null is 127 - fill.
    // A limit under 80 means that pre sits on 48 - post, and main is then 80.
    logic       post_under;
    logic       post_over;
    logic [5:0] post_units;
    logic       pre_under;
    logic       pre_over;
    logic       pre_fits;
    logic       main_under;
    logic       main_over;

    logic [7:0] post_wide;
    logic [7:0] pre_wide;
    logic [7:0] main_wide;
    logic [7:0] pair_sum;
    logic [7:0] pair_carry;
    logic [7:0] fill_none;
    logic [7:0] fill_pre;
    logic [7:0] fill_sixteen;
    logic [7:0] floor_none;
    logic [7:0] floor_pre;
    logic [7:0] floor_sixteen;
    logic [7:0] limit_none;
    logic [7:0] limit_pre;
    logic [7:0] limit_sixteen;
    logic [7:0] fill;
    logic [7:0] limit;

    logic [5:0] clamp_post;
    logic [4:0] clamp_pre;
    logic [7:0] clamp_main;
    logic [5:0] clamp_null;

    // a + b + c through one row of full adders and one carry chain
    function automatic logic [7:0] save_carry(input logic [7:0] a, input logic [7:0] b, input logic [7:0] c);
        logic [6:0] carry;
        carry = a[6:0] & b[6:0] | a[6:0] & c[6:0] | b[6:0] & c[6:0];
        return (a ^ b ^ c) + {carry, 1'b0};
    endfunction

    always @(*) begin
        // Post in 0 to 48
        post_under = units_post < 0;
        post_over  = units_post > 10'sd48;
        post_units = post_under ? 6'd0 : units_post[5:0];
        clamp_post = post_over ? 6'd48 : post_units;

        // Pre and main ranges
        pre_under  = units_pre < 0;
        pre_over   = units_pre > 10'sd16;
        pre_fits   = {2'd0, units_pre[4:0]} + {1'd0, post_units} < 7'd49;
        main_under = units_main < 10'sd81;
        main_over  = units_main > 10'sd127;

        // Fills, with main as it is and on 80, and limits
        post_wide     = {2'd0, post_units};
        pre_wide      = {3'd0, units_pre[4:0]};
        main_wide     = {1'd0, units_main[6:0]};
        pair_sum      = ~(post_wide ^ pre_wide);
        pair_carry    = {post_wide[6:0] | pre_wide[6:0], 1'b0};
        fill_none     = save_carry(post_wide, main_wide, 8'hff);
        fill_pre      = save_carry(pair_sum, pair_carry, main_wide);
        fill_sixteen  = save_carry(post_wide, main_wide, 8'd15);
        floor_none    = post_wide + 8'd79;
        floor_pre     = save_carry(post_wide, pre_wide, 8'd79);
        floor_sixteen = post_wide + 8'd95;
        limit_none    = 8'd128 - post_wide;
        limit_pre     = save_carry(~post_wide, ~pre_wide, 8'd130);
        limit_sixteen = 8'd112 - post_wide;

        if (pre_under) begin
            fill  = main_under ? floor_none : fill_none;
            limit = limit_none;
        end else if (pre_over) begin
            fill  = main_under ? floor_sixteen : fill_sixteen;
            limit = limit_sixteen;
        end else begin
            fill  = main_under ? floor_pre : fill_pre;
            limit = limit_pre;
        end

        if (post_over || pre_under)
            clamp_pre = 5'd0;
        else if (pre_over && post_units < 6'd33)
            clamp_pre = 5'd16;
        else if (!pre_over && pre_fits)
            clamp_pre = units_pre[4:0];
        else
            clamp_pre = 5'(6'd48 - post_units);

        // Every limit lies in 64 to 128, so one under 80 has bits 7, 5 and 4 clear
        if (post_over) begin
            clamp_main = 8'd80;
            clamp_null = 6'd0;
        end else if (fill[7] || main_over) begin
            clamp_main = (limit[7] || limit[5] || limit[4]) ? limit : 8'd80;
            clamp_null = 6'd0;
        end else begin
            clamp_main = main_under ? 8'd80 : main_wide;
            clamp_null = 6'(7'd127 - fill[6:0]);
        end
    end

    // Accumulator ranges from the registered codes
    logic [5:0] held_pre_limit;
    logic [7:0] held_main_limit;

    always @(*) begin
        held_pre_limit = 6'd48 - code_post;
        if (held_pre_limit > 6'd16)
            held_pre_limit = 6'd16;
        held_main_limit = 8'd128 - {3'd0, code_pre} - {2'd0, code_post};
    end

    // (r_after - r_before) times main by shift and add through the shared adder,
    // low bits first, r_after added and r_before subtracted in two cycles a bit
    assign multiply = live == LIVE_MULTIPLY && live_timer != 10'd0;

    // The product is {product_high, product_low}, and the bound's low 9 bits are
    // zero, so the product's upper 17 bits decide
    assign live_ok = product_high[17:1] >= $signed({9'd0, field_level});

    // Shared adder and saturation
    logic signed [WIDTH-1:0] tap_acc;
    logic signed [15:0]      tap_value;
    logic signed [9:0]       tap_low;
    logic signed [9:0]       tap_high;
    logic [11:0]             tap_edge;
    logic signed [WIDTH-1:0] addend;
    logic                    carry;
    logic signed [WIDTH-1:0] sum;
    logic signed [9:0]       whole;
    logic [11:0]             fraction;
    logic signed [WIDTH-1:0] saturated;
    logic                    below;
    logic                    above;

    always @(*) begin
        // Bounds with the offsets, whole units and a fraction: post -48 to 0 and
        // pre -min(16, 48 - post) to 0 less 2049, main 80 to 128 - pre - post plus 2048
        case (tap)
            TAP_POST: begin
                tap_acc   = acc_post;
                tap_value = value_post;
                tap_low   = -10'sd49;
                tap_high  = -10'sd1;
                tap_edge  = 12'h7ff;
            end
            TAP_PRE: begin
                tap_acc   = acc_pre;
                tap_value = value_pre;
                tap_low   = ~$signed({4'd0, held_pre_limit});
                tap_high  = -10'sd1;
                tap_edge  = 12'h7ff;
            end
            default: begin
                tap_acc   = acc_main;
                tap_value = value_main;
                tap_low   = 10'sd80;
                tap_high  = $signed({2'd0, held_main_limit});
                tap_edge  = 12'h800;
            end
        endcase

        // The scale step moves by the value without its offset, shifted by 6.
        // Subtraction by the inverted addend and a carry in.
        if (multiply) begin
            tap_acc = WIDTH'(product_high);
            if (!product_low[0])
                addend = '0;
            else if (live_timer[0])
                addend = ~WIDTH'(r_post_before);
            else
                addend = WIDTH'(r_post_after);
        end else if (scale_down) begin
            addend = ~WIDTH'(tap_value);
        end else begin
            addend = WIDTH'(tap_value);
        end
        carry = multiply ? product_low[0] && live_timer[0] : scale_down;
        sum   = tap_acc + addend + WIDTH'(carry);

        // Saturation, compared on the whole units and then on the fraction
        whole    = tap_acc[WIDTH-1:12];
        fraction = tap_acc[11:0];
        below    = tap == TAP_MAIN ? !fraction[11] : !(fraction[11] || &fraction[10:0]);
        above    = tap == TAP_MAIN ? fraction[11] && |fraction[10:0] : fraction[11];
        if (whole < tap_low || (whole == tap_low && below))
            saturated = {tap_low, tap_edge};
        else if (whole > tap_high || (whole == tap_high && above))
            saturated = {tap_high, tap_edge};
        else
            saturated = tap_acc;
    end

    // Exit judgement
    logic        judge;
    logic        pre_settled;
    logic        main_settled;
    logic        post_settled;
    logic        judged_good;
    logic        qualifies;
    logic [7:0]  run_next;
    logic [15:0] updates_next;

    always @(*) begin
        // The judgement sees the codes that this update left, before any scale step
        judge = phase == PHASE_SATURATE && tap == TAP_POST && !scaling;

        // The three threshold tests run side by side, one cycle after the message
        pre_settled  = within_threshold(field_pre, r_threshold)
                       || (code_pre == 5'd0 && field_pre > 0)
                       || ({1'b0, code_pre} == held_pre_limit && field_pre < 0);
        post_settled = within_threshold(field_post, r_threshold)
                       || (code_post == 6'd0 && field_post > 0)
                       || (code_post == 6'd48 && field_post < 0);
        main_settled = within_threshold(field_main, r_threshold)
                       || (code_main == 8'd80 && field_main < 0)
                       || (code_main == held_main_limit && field_main > 0);

        // The scale loop must be idle too, so null sits in its band. The error
        // must lie under (g << 8) >> shift, tested as (error << shift) < (g << 8).
        judged_good = pre_settled && main_settled && post_settled
                      && code_null >= 6'd2 && code_null <= 6'd10
                      && field_error <= error_threshold
                      && field_level >= level_floor
                      && ({8'd0, field_error} << level_fraction_shift) < {8'd0, field_level, 8'd0};

        updates_next = (update_count == 16'hffff) ? update_count : update_count + 16'd1;
        // updates_next >= min_updates on its low byte once the count is under 256
        qualifies    = judged_good
                       && (update_count[15:8] != 8'd0 || {1'b0, update_count[7:0]} + 9'd1 >= {1'b0, min_updates});
        run_next     = (converge_run == 8'hff) ? converge_run : converge_run + 8'd1;
    end

    // Codes, held while the scale step is part way through the taps
    assign codes_change = phase != PHASE_SCALE
                          && {clamp_pre, clamp_main, clamp_post} != {code_pre, code_main, code_post};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            code_pre  <= 5'd0;
            code_main <= 8'd120;
            code_post <= 6'd0;
            code_null <= 6'd8;
        end else if (phase != PHASE_SCALE) begin
            code_pre  <= clamp_pre;
            code_main <= clamp_main;
            code_post <= clamp_post;
            code_null <= clamp_null;
        end
    end

    // Fields
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            field_pre   <= '0;
            field_main  <= '0;
            field_post  <= '0;
            field_error <= '0;
            field_level <= '0;
        end else begin
            // In the post step only the level is taken, for the check at its end
            if (live == LIVE_STEP && message_new)
                field_level <= bc_level;

            if (apply) begin
                field_pre   <= bc_r_pre;
                field_main  <= bc_r_main;
                field_post  <= bc_r_post;
                field_error <= bc_mean_error;
                field_level <= bc_level;
            end
        end
    end

    // Accumulators and the update sequence
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc_pre       <= SIDE_OFFSET;
            acc_main      <= MAIN_RESET;
            acc_post      <= SIDE_OFFSET;
            phase         <= PHASE_IDLE;
            tap           <= TAP_POST;
            scaling       <= 1'b0;
            scale_down    <= 1'b0;
            scale_pending <= 1'b0;
            override_held <= 1'b0;
        end else if (preload) begin
            acc_pre       <= -$signed({5'd0, start_pre, 4'd0}) + SIDE_OFFSET;
            acc_main      <= $signed({2'd0, start_main, 4'd0}) + MAIN_OFFSET;
            acc_post      <= -$signed({4'd0, start_post, 4'd0}) + SIDE_OFFSET;
            phase         <= PHASE_IDLE;
            tap           <= TAP_POST;
            scaling       <= 1'b0;
            scale_down    <= 1'b0;
            scale_pending <= 1'b0;
            override_held <= override;
        end else begin
            if (phase == PHASE_IDLE)
                override_held <= override;

            // Update in the message's own cycle
            if (apply) begin
                acc_pre  <= sum_pre;
                acc_main <= sum_main;
                acc_post <= sum_post;
            end

            if (phase == PHASE_SCALE || phase == PHASE_SATURATE) begin
                case (tap)
                    TAP_POST: acc_post <= phase == PHASE_SCALE ? sum : saturated;
                    TAP_PRE:  acc_pre  <= phase == PHASE_SCALE ? sum : saturated;
                    default:  acc_main <= phase == PHASE_SCALE ? sum : saturated;
                endcase
            end

            // Scale loop on null outside 2 to 10, every 32nd update
            if (judge) begin
                scale_pending <= scale_count == 5'd31 && (code_null < 6'd2 || code_null > 6'd10);
                scale_down    <= code_null < 6'd2;
            end

            case (phase)
                PHASE_IDLE:
                    if (apply)
                        phase <= PHASE_SATURATE;

                PHASE_SCALE:
                    if (tap == TAP_MAIN) begin
                        tap   <= TAP_POST;
                        phase <= PHASE_COMMIT;
                    end else begin
                        tap <= tap + 2'd1;
                    end

                PHASE_COMMIT:
                    phase <= PHASE_SATURATE;

                default:
                    if (tap == TAP_MAIN) begin
                        tap <= TAP_POST;
                        if (scale_pending && !scaling) begin
                            scaling <= 1'b1;
                            phase   <= PHASE_SCALE;
                        end else begin
                            scaling <= 1'b0;
                            phase   <= PHASE_IDLE;
                        end
                    end else begin
                        tap <= tap + 2'd1;
                    end
            endcase
        end
    end

    // Training bookkeeping
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            update_count    <= '0;
            scale_count     <= '0;
            converge_run    <= '0;
            last_sequence   <= '0;
            have_sequence   <= 1'b0;
            blocks_waiting  <= '0;
            missing_count   <= '0;
            finished        <= 1'b0;
            passed          <= 1'b0;
            stuck           <= 1'b0;
            liveness_failed <= 1'b0;
            live            <= LIVE_OFF;
            live_timer      <= '0;
            product_high    <= '0;
            product_low     <= '0;
            step_on         <= 1'b0;
            r_post_before   <= '0;
            r_post_after    <= '0;
            last_payload    <= '0;
            have_payload    <= 1'b0;
            codes_moved     <= 1'b0;
            repeat_count    <= '0;
        end else if (train_start || preload) begin
            update_count    <= '0;
            scale_count     <= '0;
            converge_run    <= '0;
            last_sequence   <= '0;
            have_sequence   <= 1'b0;
            blocks_waiting  <= '0;
            missing_count   <= '0;
            finished        <= 1'b0;
            passed          <= 1'b0;
            stuck           <= 1'b0;
            liveness_failed <= 1'b0;
            live            <= LIVE_OFF;
            live_timer      <= '0;
            product_high    <= '0;
            product_low     <= '0;
            step_on         <= 1'b0;
            r_post_before   <= '0;
            r_post_after    <= '0;
            last_payload    <= '0;
            have_payload    <= 1'b0;
            codes_moved     <= 1'b0;
            repeat_count    <= '0;
        end else begin
            passed <= 1'b0;
            stuck  <= 1'b0;

            // Frozen payload, where a message's own update moves the codes at its edge
            if (repeat_trip) begin
                stuck    <= 1'b1;
                finished <= 1'b1;
            end else if (train && !finished && apply) begin
                last_payload <= {bc_r_pre, bc_r_main, bc_r_post, bc_mean_error, bc_level};
                have_payload <= 1'b1;
                codes_moved  <= codes_change;
                if (repeat_seen)
                    repeat_count <= repeat_count + 5'd1;
                else if (!have_payload || {bc_r_pre, bc_r_main, bc_r_post, bc_mean_error, bc_level} != last_payload) begin
                    repeat_count <= '0;
                end
            end else if (codes_change) begin
                codes_moved <= 1'b1;
            end

            if (message_new) begin
                last_sequence <= bc_sequence;
                have_sequence <= 1'b1;
            end

            if (judge) begin
                update_count <= updates_next;
                scale_count  <= scale_count + 5'd1;
                if (train)
                    converge_run <= qualifies ? run_next : 8'd0;
            end

            // Back-channel watchdog
            if (train && !finished) begin
                if (message_new) begin
                    blocks_waiting <= '0;
                    missing_count  <= '0;
                end else if (block_tick) begin
                    if (!have_sequence) begin
                        if (blocks_waiting + 8'd1 >= first_block_limit) begin
                            stuck    <= 1'b1;
                            finished <= 1'b1;
                        end else begin
                            blocks_waiting <= blocks_waiting + 8'd1;
                        end
                    end else if (blocks_waiting + 8'd1 >= missing_limit) begin
                        blocks_waiting <= '0;
                        if (missing_count + 4'd1 >= missing_count_limit) begin
                            stuck    <= 1'b1;
                            finished <= 1'b1;
                        end else begin
                            missing_count <= missing_count + 4'd1;
                        end
                    end else begin
                        blocks_waiting <= blocks_waiting + 8'd1;
                    end
                end
            end

            // Convergence, then the post step
            if (train && !finished) begin
                case (live)
                    LIVE_OFF:
                        if (judge && qualifies && run_next >= converge_blocks) begin
                            live          <= LIVE_PENDING;
                            r_post_before <= field_post;
                            r_post_after  <= field_post;
                        end

                    // Step once the last update has settled
                    LIVE_PENDING:
                        if (phase == PHASE_IDLE) begin
                            live       <= LIVE_STEP;
                            step_on    <= 1'b1;
                            live_timer <= {{1'b0, bc_latency} + 5'd2, 5'd0} - 10'd1;
                        end

                    LIVE_STEP: begin
                        if (message_new)
                            r_post_after <= bc_r_post;
                        if (live_timer != 10'd0) begin
                            live_timer <= live_timer - 10'd1;
                        end else begin
                            live         <= LIVE_MULTIPLY;
                            live_timer   <= 10'd16;
                            product_high <= '0;
                            product_low  <= code_main;
                        end
                    end

                    LIVE_MULTIPLY: begin
                        if (live_timer != 10'd0) begin
                            live_timer <= live_timer - 10'd1;
                            if (live_timer[0])
                                {product_high, product_low} <= {sum[17], sum[17:0], product_low[7:1]};
                            else
                                product_high <= sum[17:0];
                        end else begin
                            live     <= LIVE_DONE;
                            finished <= 1'b1;
                            if (live_ok) begin
                                step_on <= 1'b0;
                                passed  <= 1'b1;
                            end else begin
                                stuck           <= 1'b1;
                                liveness_failed <= 1'b1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
