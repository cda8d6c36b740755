// Delayed-LMS loop of the three FFE taps, driven by the far end's correlations.
// Each new back-channel message adds its shifted correlations to signed
// accumulators with 12 fraction bits, and the codes are their rounded
// magnitudes, clamped post first, then pre, then main, with the accumulators
// saturated to match and scaled by 1 -+ 1/64 every 32 updates while null is
// outside 2 to 10. In training we also watch the back channel, judge
// convergence, and step post up by 4 units as a liveness check before DATA.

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

    localparam logic signed [23:0] MAIN_RESET = 24'sd491520;

    // Whole units clipped to 0 to 255
    function automatic logic [7:0] saturate_units(input logic signed [12:0] whole);
        if (whole < 0)
            return 8'd0;
        else if (whole > 13'sd255)
            return 8'd255;
        else
            return whole[7:0];
    endfunction

    // round(x), halves up
    function automatic logic [7:0] positive_units(input logic [12:0] upper);
        return saturate_units({upper[12], upper[12:1]} + {12'd0, upper[0]});
    endfunction

    // round(-x), halves up, as -(floor((x + 2047) / 4096))
    function automatic logic [7:0] negative_units(input logic signed [23:0] value);
        logic signed [12:0] whole;
        whole = {value[23], value[23:12]} + {12'd0, value[11:0] >= 12'd2049};
        return saturate_units(-whole);
    endfunction

    // Saturation to whole-unit bounds, compared on the integer part
    function automatic logic signed [23:0] limit(input logic signed [23:0] value,
                                                 input logic signed [11:0] low,
                                                 input logic signed [11:0] high);
        logic signed [11:0] whole;
        whole = value[23:12];
        if (whole < low)
            return {low, 12'd0};
        else if (whole > high || (whole == high && value[11:0] != 12'd0))
            return {high, 12'd0};
        else
            return value;
    endfunction

    // Correlation to accumulator step, (r <<< 4) >>> s
    function automatic logic signed [23:0] step_of(input logic signed [15:0] correlation,
                                                   input logic [3:0] shift);
        logic signed [19:0] scaled;
        logic signed [19:0] shifted;
        scaled  = {correlation, 4'd0};
        shifted = scaled >>> shift;
        return {{4{shifted[19]}}, shifted};
    endfunction

    logic signed [23:0] acc_pre;
    logic signed [23:0] acc_main;
    logic signed [23:0] acc_post;

    assign acc_pre_high  = acc_pre[23:8];
    assign acc_main_high = acc_main[23:8];
    assign acc_post_high = acc_post[23:8];

    // Update sequence
    typedef enum logic [1:0] {
        PHASE_IDLE,
        PHASE_WAIT,
        PHASE_SATURATE,
        PHASE_SCALE
    } phase_t;

    phase_t     phase;
    logic       scale_due;
    logic [4:0] scale_count;
    logic       override_held;
    logic       step_on;

    // Raw codes
    logic [7:0] raw_pre;
    logic [7:0] raw_main;
    logic [8:0] raw_post;


    // Clamps, post then pre then main
    logic [5:0] clamp_post;
    logic [5:0] clamp_pre_limit;
    logic [4:0] clamp_pre;
    logic [7:0] clamp_main_limit;
    logic [7:0] clamp_main;
    logic [5:0] clamp_null;

    always @(*) begin
        clamp_post = (raw_post > 9'd48) ? 6'd48 : raw_post[5:0];

        clamp_pre_limit = 6'd48 - clamp_post;
        if (clamp_pre_limit > 6'd16)
            clamp_pre_limit = 6'd16;
        clamp_pre = ({2'd0, raw_pre} > {4'd0, clamp_pre_limit}) ? clamp_pre_limit[4:0] : raw_pre[4:0];

        clamp_main_limit = 8'd128 - {3'd0, clamp_pre} - {2'd0, clamp_post};
        if (raw_main < 8'd80)
            clamp_main = 8'd80;
        else if (raw_main > clamp_main_limit)
            clamp_main = clamp_main_limit;
        else
            clamp_main = raw_main;

        clamp_null = 6'(clamp_main_limit - clamp_main);
    end

    // Accumulator ranges from the registered codes
    logic [5:0]         held_pre_limit;
    logic [7:0]         held_main_limit;
    logic signed [11:0] pre_floor;
    logic signed [11:0] main_ceiling;

    always @(*) begin
        held_pre_limit = 6'd48 - code_post;
        if (held_pre_limit > 6'd16)
            held_pre_limit = 6'd16;
        held_main_limit = 8'd128 - {3'd0, code_pre} - {2'd0, code_post};
        pre_floor    = -$signed({6'd0, held_pre_limit});
        main_ceiling = $signed({4'd0, held_main_limit});
    end

    // Message judgement
    logic               message_new;
    logic               apply;
    logic               judged_good;
    logic               qualifies;
    logic [7:0]         run_next;
    logic [15:0]        updates_next;

    // |r| <= threshold as -threshold <= r <= threshold
    logic signed [16:0] threshold_high;
    logic signed [16:0] threshold_low;

    assign threshold_high = $signed({1'b0, r_threshold});
    assign threshold_low  = -threshold_high;

    function automatic logic within_threshold(input logic signed [15:0] correlation,
                                              input logic signed [16:0] low,
                                              input logic signed [16:0] high);
        logic signed [16:0] wide;
        wide = {correlation[15], correlation};
        return wide >= low && wide <= high;
    endfunction

    logic pre_settled;
    logic main_settled;
    logic post_settled;
    logic [15:0] level_fraction;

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
    logic [7:0]         level_after;
    logic signed [16:0] live_difference;
    logic signed [17:0] live_partial;
    logic signed [17:0] product_high;
    logic [7:0]         product_low;
    logic signed [25:0] live_product;
    logic               live_ok;

    // Difference times main by shift and add, low bits first
    assign live_difference = {r_post_after[15], r_post_after} - {r_post_before[15], r_post_before};
    assign live_partial    = product_high + (product_low[0] ? {live_difference[16], live_difference} : 18'sd0);
    assign live_product    = {product_high, product_low};
    assign live_ok         = live_product >= $signed({9'd0, level_after, 9'd0});

    // Watchdog and finish
    logic [7:0] blocks_waiting;
    logic [3:0] missing_count;
    logic       finished;

    always @(*) begin
        message_new = bc_valid && phase == PHASE_IDLE && !train_start
                      && ((train && !finished) || track)
                      && (!have_sequence || bc_sequence != last_sequence);
        apply       = message_new && !override_held && (track || live == LIVE_OFF);

        pre_settled  = within_threshold(bc_r_pre, threshold_low, threshold_high)
                       || (code_pre == 5'd0 && bc_r_pre > 0)
                       || ({1'b0, code_pre} == held_pre_limit && bc_r_pre < 0);
        post_settled = within_threshold(bc_r_post, threshold_low, threshold_high)
                       || (code_post == 6'd0 && bc_r_post > 0)
                       || (code_post == 6'd48 && bc_r_post < 0);
        main_settled = within_threshold(bc_r_main, threshold_low, threshold_high)
                       || (code_main == 8'd80 && bc_r_main < 0)
                       || (code_main == held_main_limit && bc_r_main > 0);

        level_fraction = {bc_level, 8'd0} >> level_fraction_shift;
        // The scale loop must be idle too, so null sits in its band
        judged_good    = pre_settled && main_settled && post_settled
                         && code_null >= 6'd2 && code_null <= 6'd10
                         && bc_mean_error <= error_threshold
                         && bc_level >= level_floor
                         && bc_mean_error < level_fraction;

        updates_next = (update_count == 16'hffff) ? update_count : update_count + 16'd1;
        qualifies    = judged_good && updates_next >= {8'd0, min_updates};
        run_next     = (converge_run == 8'hff) ? converge_run : converge_run + 8'd1;
    end

    // One adder a tap for the update and the scale step
    logic               shrink;
    logic               grow;
    logic signed [23:0] pre_addend;
    logic signed [23:0] main_addend;
    logic signed [23:0] post_addend;
    logic signed [23:0] pre_sum;
    logic signed [23:0] main_sum;
    logic signed [23:0] post_sum;

    function automatic logic signed [23:0] scale_addend(input logic signed [23:0] value,
                                                        input logic down, input logic up);
        if (down)
            return ~(value >>> 6);
        else if (up)
            return value >>> 6;
        else
            return 24'sd0;
    endfunction

    always @(*) begin
        shrink = phase == PHASE_SCALE && code_null < 6'd2;
        grow   = phase == PHASE_SCALE && code_null > 6'd10;
        if (phase == PHASE_SCALE) begin
            pre_addend  = scale_addend(acc_pre, shrink, grow);
            main_addend = scale_addend(acc_main, shrink, grow);
            post_addend = scale_addend(acc_post, shrink, grow);
        end else begin
            pre_addend  = step_of(bc_r_pre, step_shift);
            main_addend = step_of(bc_r_main, step_shift);
            post_addend = step_of(bc_r_post, step_shift);
        end

        // Subtraction by the inverted addend and a carry in
        pre_sum  = acc_pre + pre_addend + {23'd0, shrink};
        main_sum = acc_main + main_addend + {23'd0, shrink};
        post_sum = acc_post + post_addend + {23'd0, shrink};
    end

    // The codes take the new sums at the same edge as the accumulators, so an
    // update reaches the DAC one word after its message. The onset rows assume
    // exactly this timing, and the logic bench measures it.
    logic signed [23:0] next_pre;
    logic [12:0]        next_main_high;
    logic signed [23:0] next_post;

    // Icarus 13 objects to part-selects inside always_comb, so this module's
    // combinational blocks are written always @(*)
    always @(*) begin
        if ((phase == PHASE_IDLE && apply) || phase == PHASE_SCALE) begin
            next_pre       = pre_sum;
            next_main_high = main_sum[23:11];
            next_post      = post_sum;
        end else begin
            next_pre       = acc_pre;
            next_main_high = acc_main[23:11];
            next_post      = acc_post;
        end

        if (override_held) begin
            raw_pre  = {3'd0, manual_pre};
            raw_main = manual_main;
            raw_post = {3'd0, manual_post};
        end else begin
            raw_pre  = negative_units(next_pre);
            raw_main = positive_units(next_main_high);
            raw_post = {1'b0, negative_units(next_post)} + (step_on ? 9'd4 : 9'd0);
        end
    end

    // Codes follow the accumulators, the step or the manual set
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            code_pre  <= 5'd0;
            code_main <= 8'd120;
            code_post <= 6'd0;
            code_null <= 6'd8;
        end else begin
            code_pre  <= clamp_pre;
            code_main <= clamp_main;
            code_post <= clamp_post;
            code_null <= clamp_null;
        end
    end

    // Accumulators
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc_pre       <= '0;
            acc_main      <= MAIN_RESET;
            acc_post      <= '0;
            phase         <= PHASE_IDLE;
            scale_due     <= 1'b0;
            override_held <= 1'b0;
        end else if (preload) begin
            acc_pre       <= -$signed({7'd0, start_pre, 4'd0});
            acc_main      <= $signed({4'd0, start_main, 4'd0});
            acc_post      <= -$signed({6'd0, start_post, 4'd0});
            phase         <= PHASE_IDLE;
            scale_due     <= 1'b0;
            override_held <= override;
        end else begin
            if (phase == PHASE_IDLE)
                override_held <= override;

            case (phase)
                PHASE_IDLE: begin
                    if (apply) begin
                        acc_pre   <= pre_sum;
                        acc_main  <= main_sum;
                        acc_post  <= post_sum;
                        scale_due <= scale_count == 5'd31;
                        phase     <= PHASE_WAIT;
                    end
                end

                // Saturation waits for the codes
                PHASE_WAIT:
                    phase <= PHASE_SATURATE;

                PHASE_SATURATE: begin
                    acc_post <= limit(acc_post, -12'sd48, 12'sd0);
                    acc_pre  <= limit(acc_pre, pre_floor, 12'sd0);
                    acc_main <= limit(acc_main, 12'sd80, main_ceiling);
                    if (scale_due)
                        phase <= PHASE_SCALE;
                    else
                        phase <= PHASE_IDLE;
                end

                // Scale loop on null outside 2 to 10
                PHASE_SCALE: begin
                    acc_pre  <= pre_sum;
                    acc_main <= main_sum;
                    acc_post <= post_sum;
                    scale_due <= 1'b0;
                    phase     <= PHASE_WAIT;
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
            level_after     <= '0;
            r_post_before   <= '0;
            r_post_after    <= '0;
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
            level_after     <= '0;
            r_post_before   <= '0;
            r_post_after    <= '0;
        end else begin
            passed <= 1'b0;
            stuck  <= 1'b0;

            if (message_new) begin
                last_sequence <= bc_sequence;
                have_sequence <= 1'b1;
            end

            if (apply) begin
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
                        if (apply && qualifies && run_next >= converge_blocks) begin
                            live          <= LIVE_PENDING;
                            r_post_before <= bc_r_post;
                            r_post_after  <= bc_r_post;
                            level_after   <= bc_level;
                        end

                    // Step once the last update has settled
                    LIVE_PENDING:
                        if (phase == PHASE_IDLE) begin
                            live       <= LIVE_STEP;
                            step_on    <= 1'b1;
                            live_timer <= {{1'b0, bc_latency} + 5'd2, 5'd0} - 10'd1;
                        end

                    LIVE_STEP: begin
                        if (message_new) begin
                            r_post_after <= bc_r_post;
                            level_after  <= bc_level;
                        end
                        if (live_timer != 10'd0) begin
                            live_timer <= live_timer - 10'd1;
                        end else begin
                            live         <= LIVE_MULTIPLY;
                            live_timer   <= 10'd8;
                            product_high <= '0;
                            product_low  <= code_main;
                        end
                    end

                    LIVE_MULTIPLY: begin
                        if (live_timer != 10'd0) begin
                            live_timer                  <= live_timer - 10'd1;
                            {product_high, product_low} <= {live_partial[17], live_partial, product_low[7:1]};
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
