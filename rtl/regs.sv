// Register block. reg_rdata shows the register at reg_addr one cycle later,
// and a write to PRBS_ERRORS clears the checker's count.

module regs (
    input  logic               clk,
    input  logic               rst,

    // Bus
    input  logic [7:0]         reg_addr,
    input  logic               reg_write,
    input  logic [15:0]        reg_wdata,
    output logic [15:0]        reg_rdata,

    // Control
    output logic               run,
    output logic               bias_ready,
    output logic               dcc_track,
    output logic [1:0]         payload_select,
    output logic               check_long,
    output logic               pam4_select,
    output logic               override_ffe,
    output logic               override_dcc,
    output logic               override_iq,
    output logic               override_trim,
    output logic [3:0]         step_shift,
    output logic [9:0]         settle_cycles,
    output logic [3:0]         track_steps,
    output logic [15:0]        bias_wait_cycles,
    output logic [15:0]        bias_timeout_cycles,
    output logic [15:0]        dcc_trim_timeout_cycles,
    output logic [15:0]        dcc_lock_timeout_cycles,
    output logic [15:0]        iq_timeout_cycles,
    output logic [15:0]        ffe_timeout_blocks,
    output logic [7:0]         first_block_limit,
    output logic [7:0]         missing_limit,
    output logic [3:0]         missing_count_limit,
    output logic [3:0]         bc_latency,
    output logic [7:0]         min_updates,
    output logic [7:0]         converge_blocks,
    output logic [15:0]        r_threshold,
    output logic [15:0]        error_threshold,
    output logic [7:0]         level_floor,
    output logic [2:0]         level_fraction_shift,
    output logic [12:0]        start_pre,
    output logic [15:0]        start_main,
    output logic [13:0]        start_post,
    output logic [4:0]         manual_pre,
    output logic [7:0]         manual_main,
    output logic [5:0]         manual_post,
    output logic [5:0]         manual_dcc_i,
    output logic [5:0]         manual_dcc_q,
    output logic [4:0]         manual_iq,
    output logic [4:0]         manual_trim_i,
    output logic [4:0]         manual_trim_q,
    output logic [4:0]         manual_trim_iq,
    output logic               error_clear,

    // Status
    input  logic [2:0]         state,
    input  logic [6:0]         flags,
    input  logic [4:0]         code_pre,
    input  logic [7:0]         code_main,
    input  logic [5:0]         code_post,
    input  logic [5:0]         code_null,
    input  logic [5:0]         dcc_i_code,
    input  logic [5:0]         dcc_q_code,
    input  logic [4:0]         iq_code_q,
    input  logic [4:0]         trim_i,
    input  logic [4:0]         trim_q,
    input  logic [4:0]         trim_iq,
    input  logic [2:0]         shorts,
    input  logic [15:0]        update_count,
    input  logic [7:0]         converge_run,
    input  logic [3:0]         last_sequence,
    input  logic               have_sequence,
    input  logic signed [15:0] acc_pre_high,
    input  logic signed [15:0] acc_main_high,
    input  logic signed [15:0] acc_post_high,
    input  logic signed [15:0] r_post_before,
    input  logic signed [15:0] r_post_after,
    input  logic [15:0]        prbs_errors,
    input  logic               prbs_locked
);

    // Writes
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            run                     <= 1'b1;
            bias_ready              <= 1'b1;
            dcc_track               <= 1'b1;
            payload_select          <= 2'd1;
            check_long              <= 1'b0;
            pam4_select             <= 1'b0;
            override_ffe            <= 1'b0;
            override_dcc            <= 1'b0;
            override_iq             <= 1'b0;
            override_trim           <= 1'b0;
            step_shift              <= 4'd3;
            settle_cycles           <= 10'd128;
            track_steps             <= 4'd4;
            bias_wait_cycles        <= 16'd256;
            bias_timeout_cycles     <= 16'd1024;
            dcc_trim_timeout_cycles <= 16'd2048;
            dcc_lock_timeout_cycles <= 16'd4096;
            iq_timeout_cycles       <= 16'd2048;
            ffe_timeout_blocks      <= 16'd4096;
            first_block_limit       <= 8'd12;
            missing_limit           <= 8'd4;
            missing_count_limit     <= 4'd3;
            bc_latency              <= 4'd4;
            min_updates             <= 8'd64;
            converge_blocks         <= 8'd16;
            r_threshold             <= 16'd128;
            error_threshold         <= 16'd2048;
            level_floor             <= 8'd8;
            level_fraction_shift    <= 3'd2;
            start_pre               <= 13'd0;
            start_main              <= 16'h7800;
            start_post              <= 14'd0;
            manual_pre              <= 5'd0;
            manual_main             <= 8'd120;
            manual_post             <= 6'd0;
            manual_dcc_i            <= 6'd32;
            manual_dcc_q            <= 6'd32;
            manual_iq               <= 5'd16;
            manual_trim_i           <= 5'd16;
            manual_trim_q           <= 5'd16;
            manual_trim_iq          <= 5'd16;
            error_clear             <= 1'b0;
        end else begin
            error_clear <= reg_write && reg_addr == 8'h55;

            if (reg_write) begin
                case (reg_addr)
                    8'h00: begin
                        run            <= reg_wdata[0];
                        bias_ready     <= reg_wdata[1];
                        dcc_track      <= reg_wdata[2];
                        payload_select <= reg_wdata[4:3];
                        check_long     <= reg_wdata[5];
                        pam4_select    <= reg_wdata[6];
                    end
                    8'h01: begin
                        override_ffe  <= reg_wdata[0];
                        override_dcc  <= reg_wdata[1];
                        override_iq   <= reg_wdata[2];
                        override_trim <= reg_wdata[3];
                    end
                    8'h02: step_shift              <= reg_wdata[3:0];
                    8'h03: settle_cycles           <= reg_wdata[9:0];
                    8'h04: track_steps             <= reg_wdata[3:0];
                    8'h05: bias_wait_cycles        <= reg_wdata;
                    8'h06: bias_timeout_cycles     <= reg_wdata;
                    8'h07: dcc_trim_timeout_cycles <= reg_wdata;
                    8'h08: dcc_lock_timeout_cycles <= reg_wdata;
                    8'h09: iq_timeout_cycles       <= reg_wdata;
                    8'h0a: ffe_timeout_blocks      <= reg_wdata;
                    8'h0b: first_block_limit       <= reg_wdata[7:0];
                    8'h0c: missing_limit           <= reg_wdata[7:0];
                    8'h0d: missing_count_limit     <= reg_wdata[3:0];
                    8'h0e: bc_latency              <= reg_wdata[3:0];
                    8'h0f: min_updates             <= reg_wdata[7:0];
                    8'h10: converge_blocks         <= reg_wdata[7:0];
                    8'h11: r_threshold             <= reg_wdata;
                    8'h12: error_threshold         <= reg_wdata;
                    8'h13: level_floor             <= reg_wdata[7:0];
                    8'h14: level_fraction_shift    <= reg_wdata[2:0];
                    8'h15: start_pre               <= reg_wdata[12:0];
                    8'h16: start_main              <= reg_wdata;
                    8'h17: start_post              <= reg_wdata[13:0];
                    8'h18: manual_pre              <= reg_wdata[4:0];
                    8'h19: manual_main             <= reg_wdata[7:0];
                    8'h1a: manual_post             <= reg_wdata[5:0];
                    8'h1b: manual_dcc_i            <= reg_wdata[5:0];
                    8'h1c: manual_dcc_q            <= reg_wdata[5:0];
                    8'h1d: manual_iq               <= reg_wdata[4:0];
                    8'h1e: manual_trim_i           <= reg_wdata[4:0];
                    8'h1f: manual_trim_q           <= reg_wdata[4:0];
                    8'h20: manual_trim_iq          <= reg_wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // Reads
    logic [15:0] read_value;

    always_comb begin
        case (reg_addr)
            8'h00: read_value = {9'd0, pam4_select, check_long, payload_select, dcc_track, bias_ready, run};
            8'h01: read_value = {12'd0, override_trim, override_iq, override_dcc, override_ffe};
            8'h02: read_value = {12'd0, step_shift};
            8'h03: read_value = {6'd0, settle_cycles};
            8'h04: read_value = {12'd0, track_steps};
            8'h05: read_value = bias_wait_cycles;
            8'h06: read_value = bias_timeout_cycles;
            8'h07: read_value = dcc_trim_timeout_cycles;
            8'h08: read_value = dcc_lock_timeout_cycles;
            8'h09: read_value = iq_timeout_cycles;
            8'h0a: read_value = ffe_timeout_blocks;
            8'h0b: read_value = {8'd0, first_block_limit};
            8'h0c: read_value = {8'd0, missing_limit};
            8'h0d: read_value = {12'd0, missing_count_limit};
            8'h0e: read_value = {12'd0, bc_latency};
            8'h0f: read_value = {8'd0, min_updates};
            8'h10: read_value = {8'd0, converge_blocks};
            8'h11: read_value = r_threshold;
            8'h12: read_value = error_threshold;
            8'h13: read_value = {8'd0, level_floor};
            8'h14: read_value = {13'd0, level_fraction_shift};
            8'h15: read_value = {3'd0, start_pre};
            8'h16: read_value = start_main;
            8'h17: read_value = {2'd0, start_post};
            8'h18: read_value = {11'd0, manual_pre};
            8'h19: read_value = {8'd0, manual_main};
            8'h1a: read_value = {10'd0, manual_post};
            8'h1b: read_value = {10'd0, manual_dcc_i};
            8'h1c: read_value = {10'd0, manual_dcc_q};
            8'h1d: read_value = {11'd0, manual_iq};
            8'h1e: read_value = {11'd0, manual_trim_i};
            8'h1f: read_value = {11'd0, manual_trim_q};
            8'h20: read_value = {11'd0, manual_trim_iq};

            8'h40: read_value = {13'd0, state};
            8'h41: read_value = {9'd0, flags};
            8'h42: read_value = {11'd0, code_pre};
            8'h43: read_value = {8'd0, code_main};
            8'h44: read_value = {10'd0, code_post};
            8'h45: read_value = {10'd0, code_null};
            8'h46: read_value = {10'd0, dcc_i_code};
            8'h47: read_value = {10'd0, dcc_q_code};
            8'h48: read_value = {11'd0, iq_code_q};
            8'h49: read_value = {11'd0, trim_i};
            8'h4a: read_value = {11'd0, trim_q};
            8'h4b: read_value = {11'd0, trim_iq};
            8'h4c: read_value = {13'd0, shorts};
            8'h4d: read_value = update_count;
            8'h4e: read_value = {8'd0, converge_run};
            8'h4f: read_value = {11'd0, have_sequence, last_sequence};
            8'h50: read_value = acc_pre_high;
            8'h51: read_value = acc_main_high;
            8'h52: read_value = acc_post_high;
            8'h53: read_value = r_post_before;
            8'h54: read_value = r_post_after;
            8'h55: read_value = prbs_errors;
            8'h56: read_value = {15'd0, prbs_locked};
            default: read_value = 16'd0;
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
