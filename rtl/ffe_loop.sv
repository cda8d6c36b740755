// Delayed-LMS loop of the three FFE taps, driven by the far end's correlations.
// A new back-channel message is registered as it is taken, and one shared adder
// then adds its shifted correlations to the signed accumulators (12 fraction
// bits) one tap a cycle, post, pre, main. The codes take the rounded and clamped
// magnitudes in the next cycle, all four at one edge, the accumulators are then
// saturated to the clamped range one tap a cycle, and every 32nd update the same
// adder scales them by 1 -+ 1/64 while null is outside 2 to 10. In training we
// also watch the back channel, judge convergence on the codes after each update,
// and step post up by 4 units as a liveness check before DATA.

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
    // 24 of the arithmetic's definition.
    localparam int WIDTH = 22;
    localparam logic signed [WIDTH-1:0] MAIN_RESET = 22'sd491520;

    // Whole units clipped to 0 to 255
    function automatic logic [7:0] saturate_units(input logic signed [10:0] whole);
        if (whole < 0)
            return 8'd0;
        else if (whole > 11'sd255)
            return 8'd255;
        else
            return whole[7:0];
    endfunction

    // round(x), halves up
    function automatic logic [7:0] positive_units(input logic [10:0] upper);
        return saturate_units({upper[10], upper[10:1]} + {10'd0, upper[0]});
    endfunction

    // round(-x), halves up, as -(floor((x + 2047) / 4096)), with -(w + c) taken as ~w + 1 - c
    function automatic logic [7:0] negative_units(input logic signed [WIDTH-1:0] value);
        logic signed [10:0] whole;
        whole = ~{value[WIDTH-1], value[WIDTH-1:12]} + {10'd0, value[11:0] < 12'd2049};
        return saturate_units(whole);
    endfunction

    // Correlation to accumulator step, (r <<< 4) >>> s
    function automatic logic signed [WIDTH-1:0] step_of(input logic signed [15:0] correlation,
                                                        input logic [3:0] shift);
        logic signed [19:0] scaled;
        logic signed [19:0] shifted;
        scaled  = {correlation, 4'd0};
        shifted = scaled >>> shift;
        return {{(WIDTH - 20){shifted[19]}}, shifted};
    endfunction

    // |r| <= threshold, with a negative r's magnitude less one as ~r and the
    // sign appended so that it must then lie strictly under the threshold
    function automatic logic within_threshold(input logic signed [15:0] correlation,
                                              input logic [15:0] threshold);
        logic [14:0] magnitude;
        magnitude = correlation[14:0] ^ {15{correlation[15]}};
        return {1'b0, magnitude, correlation[15]} <= {threshold, 1'b0};
    endfunction

    logic signed [WIDTH-1:0] acc_pre;
    logic signed [WIDTH-1:0] acc_main;
    logic signed [WIDTH-1:0] acc_post;

    assign acc_pre_high  = 16'(acc_pre[WIDTH-1:8]);
    assign acc_main_high = 16'(acc_main[WIDTH-1:8]);
    assign acc_post_high = 16'(acc_post[WIDTH-1:8]);

    // Update sequence, one tap a cycle in the order post, pre, main
    typedef enum logic [1:0] {
        PHASE_IDLE,
        PHASE_ADD,
        PHASE_COMMIT,
        PHASE_SATURATE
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
    logic [2:0]         field_within;

    // Raw codes
    logic [7:0] raw_pre;
    logic [7:0] raw_main;
    logic [8:0] raw_post;

    always @(*) begin
        if (override_held) begin
            raw_pre  = {3'd0, manual_pre};
            raw_main = manual_main;
            raw_post = {3'd0, manual_post};
        end else begin
            raw_pre  = negative_units(acc_pre);
            raw_main = positive_units(acc_main[WIDTH-1:11]);
            raw_post = {1'b0, negative_units(acc_post)} + (step_on ? 9'd4 : 9'd0);
        end
    end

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
    logic [5:0] held_pre_limit;
    logic [7:0] held_main_limit;

    always @(*) begin
        held_pre_limit = 6'd48 - code_post;
        if (held_pre_limit > 6'd16)
            held_pre_limit = 6'd16;
        held_main_limit = 8'd128 - {3'd0, code_pre} - {2'd0, code_post};
    end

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

    // (r_after - r_before) times main by shift and add through the shared adder,
    // low bits first, r_after added and r_before subtracted in two cycles a bit
    assign multiply = live == LIVE_MULTIPLY && live_timer != 10'd0;

    // The product is {product_high, product_low}, and the bound's low 9 bits are
    // zero, so the product's upper 17 bits decide
    assign live_ok = product_high[17:1] >= $signed({9'd0, field_level});

    // Shared adder and saturation
    logic signed [WIDTH-1:0] tap_acc;
    logic signed [15:0]      tap_field;
    logic signed [9:0]       tap_low;
    logic signed [9:0]       tap_high;
    logic signed [WIDTH-1:0] addend;
    logic                    carry;
    logic signed [WIDTH-1:0] sum;
    logic signed [9:0]       whole;
    logic signed [WIDTH-1:0] saturated;

    always @(*) begin
        case (tap)
            TAP_POST: begin
                tap_acc   = acc_post;
                tap_field = field_post;
                tap_low   = -10'sd48;
                tap_high  = 10'sd0;
            end
            TAP_PRE: begin
                tap_acc   = acc_pre;
                tap_field = field_pre;
                tap_low   = -$signed({4'd0, held_pre_limit});
                tap_high  = 10'sd0;
            end
            default: begin
                tap_acc   = acc_main;
                tap_field = field_main;
                tap_low   = 10'sd80;
                tap_high  = $signed({2'd0, held_main_limit});
            end
        endcase

        // Subtraction by the inverted addend and a carry in
        if (multiply) begin
            tap_acc = WIDTH'(product_high);
            if (!product_low[0])
                addend = '0;
            else if (live_timer[0])
                addend = ~WIDTH'(r_post_before);
            else
                addend = WIDTH'(r_post_after);
        end else if (!scaling) begin
            addend = step_of(tap_field, step_shift);
        end else if (scale_down) begin
            addend = ~(tap_acc >>> 6);
        end else begin
            addend = tap_acc >>> 6;
        end
        carry = multiply ? product_low[0] && live_timer[0] : scaling && scale_down;
        sum   = tap_acc + addend + WIDTH'(carry);

        // Saturation to whole-unit bounds, compared on the integer part
        whole = tap_acc[WIDTH-1:12];
        if (whole < tap_low)
            saturated = {tap_low, 12'd0};
        else if (whole > tap_high || (whole == tap_high && tap_acc[11:0] != 12'd0))
            saturated = {tap_high, 12'd0};
        else
            saturated = tap_acc;
    end

    // Message judgement
    logic       ahead;
    logic       message_new;
    logic       apply;
    logic       judge;
    logic       pre_settled;
    logic       main_settled;
    logic       post_settled;
    logic       judged_good;
    logic       qualifies;
    logic [7:0] run_next;
    logic [15:0] updates_next;
    logic [3:0] sequence_step;

    // Watchdog and finish
    logic [7:0] blocks_waiting;
    logic [3:0] missing_count;
    logic       finished;

    always @(*) begin
        // A repeat or a number from before a gap of more than 10 lost messages is not new
        sequence_step = bc_sequence - last_sequence;
        ahead         = sequence_step != 4'd0 && sequence_step <= 4'd11;
        message_new   = bc_valid && phase == PHASE_IDLE && !train_start
                        && ((train && !finished) || track)
                        && (!have_sequence || ahead);
        apply         = message_new && !override_held && (track || live == LIVE_OFF);

        // The judgement sees the codes that this update left, before any scale step
        judge = phase == PHASE_SATURATE && tap == TAP_POST && !scaling;

        pre_settled  = field_within[TAP_PRE]
                       || (code_pre == 5'd0 && field_pre > 0)
                       || ({1'b0, code_pre} == held_pre_limit && field_pre < 0);
        post_settled = field_within[TAP_POST]
                       || (code_post == 6'd0 && field_post > 0)
                       || (code_post == 6'd48 && field_post < 0);
        main_settled = field_within[TAP_MAIN]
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

    // Codes, held while the taps are part way through an update
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            code_pre  <= 5'd0;
            code_main <= 8'd120;
            code_post <= 6'd0;
            code_null <= 6'd8;
        end else if (phase != PHASE_ADD) begin
            code_pre  <= clamp_pre;
            code_main <= clamp_main;
            code_post <= clamp_post;
            code_null <= clamp_null;
        end
    end

    // Fields
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            field_pre    <= '0;
            field_main   <= '0;
            field_post   <= '0;
            field_error  <= '0;
            field_level  <= '0;
            field_within <= '0;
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
            if (phase == PHASE_ADD && !scaling)
                field_within[tap] <= within_threshold(tap_field, r_threshold);
        end
    end

    // Accumulators and the update sequence
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc_pre       <= '0;
            acc_main      <= MAIN_RESET;
            acc_post      <= '0;
            phase         <= PHASE_IDLE;
            tap           <= TAP_POST;
            scaling       <= 1'b0;
            scale_down    <= 1'b0;
            scale_pending <= 1'b0;
            override_held <= 1'b0;
        end else if (preload) begin
            acc_pre       <= -$signed({5'd0, start_pre, 4'd0});
            acc_main      <= $signed({2'd0, start_main, 4'd0});
            acc_post      <= -$signed({4'd0, start_post, 4'd0});
            phase         <= PHASE_IDLE;
            tap           <= TAP_POST;
            scaling       <= 1'b0;
            scale_down    <= 1'b0;
            scale_pending <= 1'b0;
            override_held <= override;
        end else begin
            if (phase == PHASE_IDLE)
                override_held <= override;

            if (phase == PHASE_ADD || phase == PHASE_SATURATE) begin
                case (tap)
                    TAP_POST: acc_post <= phase == PHASE_ADD ? sum : saturated;
                    TAP_PRE:  acc_pre  <= phase == PHASE_ADD ? sum : saturated;
                    default:  acc_main <= phase == PHASE_ADD ? sum : saturated;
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
                        phase <= PHASE_ADD;

                PHASE_ADD:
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
                            phase   <= PHASE_ADD;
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
        end else begin
            passed <= 1'b0;
            stuck  <= 1'b0;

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
