`timescale 1ps/1ps

// Control logic of the Tunvik transmitter slice. It sends PRBS or the host's
// words in NRZ or PAM4 through the gearbox to the MSB and LSB ser16 trees,
// runs the bring-up sequence and the duty-cycle and I/Q loops, and trains the
// FFE codes in NRZ on the far end's back channel. Everything runs on clk
// except the gearbox's output registers.

module tunvik_logic (
    input  logic        clk,
    input  logic        clk_fast,
    input  logic        rst_n,

    // Payload
    input  logic [63:0] data_in,

    // Register bus
    input  logic [7:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Back channel
    input  logic        bc_valid,
    input  logic [15:0] bc_r_pre,
    input  logic [15:0] bc_r_main,
    input  logic [15:0] bc_r_post,
    input  logic [15:0] bc_mean_error,
    input  logic [7:0]  bc_level,
    input  logic [3:0]  bc_sequence,

    // Detectors
    input  logic        dcdet_i_dec,
    input  logic        dcdet_q_dec,
    input  logic        qdet_dec,

    // Serialiser
    output logic [15:0] ser_msb,
    output logic [15:0] ser_lsb,

    // FFE codes
    output logic [4:0]  code_pre,
    output logic [7:0]  code_main,
    output logic [5:0]  code_post,
    output logic [5:0]  code_null,

    // Clock codes and detectors
    output logic [5:0]  dcc_i_code,
    output logic [5:0]  dcc_q_code,
    output logic [4:0]  iq_code_i,
    output logic [4:0]  iq_code_q,
    output logic [4:0]  trim_i,
    output logic [4:0]  trim_q,
    output logic [4:0]  trim_iq,
    output logic        short_i,
    output logic        short_q,
    output logic        short_iq,
    output logic        sclk,

    // Status
    output logic [2:0]  state,
    output logic        bias_timeout,
    output logic        dcc_timeout,
    output logic        iq_timeout,
    output logic        ffe_timeout,
    output logic        bc_stuck,
    output logic        bias_enable
);

    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] DCC_TRIM  = 3'd2;
    localparam logic [2:0] DCC_LOCK  = 3'd3;
    localparam logic [2:0] IQ_TRIM   = 3'd4;
    localparam logic [2:0] FFE_TRAIN = 3'd5;
    localparam logic [2:0] DATA      = 3'd6;
    localparam logic [2:0] FAIL      = 3'd7;

    // Reset synchronisers, asynchronous assert
    logic [1:0] reset_chain;
    logic [1:0] reset_fast_chain;
    logic       rst;
    logic       rst_fast;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_chain <= 2'b11;
        else
            reset_chain <= {reset_chain[0], 1'b0};
    end

    always_ff @(posedge clk_fast or negedge rst_n) begin
        if (!rst_n)
            reset_fast_chain <= 2'b11;
        else
            reset_fast_chain <= {reset_fast_chain[0], 1'b0};
    end

    assign rst      = reset_chain[1];
    assign rst_fast = reset_fast_chain[1];

    // Registers
    logic        run;
    logic        bias_ready;
    logic        dcc_track;
    logic [1:0]  payload_select;
    logic        check_long;
    logic        pam4_select;
    logic        override_ffe;
    logic        override_dcc;
    logic        override_iq;
    logic        override_trim;
    logic [3:0]  step_shift;
    logic [9:0]  settle_cycles;
    logic [3:0]  track_steps;
    logic [15:0] bias_wait_cycles;
    logic [15:0] bias_timeout_cycles;
    logic [15:0] dcc_trim_timeout_cycles;
    logic [15:0] dcc_lock_timeout_cycles;
    logic [15:0] iq_timeout_cycles;
    logic [15:0] ffe_timeout_blocks;
    logic [7:0]  first_block_limit;
    logic [7:0]  missing_limit;
    logic [3:0]  missing_count_limit;
    logic [3:0]  bc_latency;
    logic [7:0]  min_updates;
    logic [7:0]  converge_blocks;
    logic [15:0] r_threshold;
    logic [15:0] error_threshold;
    logic [7:0]  level_floor;
    logic [2:0]  level_fraction_shift;
    logic [12:0] start_pre;
    logic [15:0] start_main;
    logic [13:0] start_post;
    logic [4:0]  manual_pre;
    logic [7:0]  manual_main;
    logic [5:0]  manual_post;
    logic [5:0]  manual_dcc_i;
    logic [5:0]  manual_dcc_q;
    logic [4:0]  manual_iq;
    logic [4:0]  manual_trim_i;
    logic [4:0]  manual_trim_q;
    logic [4:0]  manual_trim_iq;
    logic        error_clear;

    // Loop outputs
    logic               entered;
    logic               block_tick;
    logic               dcc_done;
    logic               ffe_passed;
    logic               ffe_stuck;
    logic               liveness_failed;
    logic [15:0]        update_count;
    logic [7:0]         converge_run;
    logic [3:0]         last_sequence;
    logic               have_sequence;
    logic signed [15:0] acc_pre_high;
    logic signed [15:0] acc_main_high;
    logic signed [15:0] acc_post_high;
    logic signed [15:0] r_post_before;
    logic signed [15:0] r_post_after;
    logic [5:0]         loop_dcc_i;
    logic [5:0]         loop_dcc_q;
    logic [4:0]         loop_iq;
    logic [4:0]         loop_trim_i;
    logic [4:0]         loop_trim_q;
    logic [4:0]         loop_trim_iq;
    logic [63:0]        prbs7_word;
    logic [63:0]        prbs31_word;
    logic [15:0]        prbs_errors;
    logic               prbs_locked;

    regs registers (
        .clk, .rst,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .run, .bias_ready, .dcc_track, .payload_select, .check_long, .pam4_select,
        .override_ffe, .override_dcc, .override_iq, .override_trim,
        .step_shift, .settle_cycles, .track_steps,
        .bias_wait_cycles, .bias_timeout_cycles, .dcc_trim_timeout_cycles,
        .dcc_lock_timeout_cycles, .iq_timeout_cycles, .ffe_timeout_blocks,
        .first_block_limit, .missing_limit, .missing_count_limit, .bc_latency,
        .min_updates, .converge_blocks, .r_threshold, .error_threshold,
        .level_floor, .level_fraction_shift,
        .start_pre, .start_main, .start_post,
        .manual_pre, .manual_main, .manual_post,
        .manual_dcc_i, .manual_dcc_q, .manual_iq,
        .manual_trim_i, .manual_trim_q, .manual_trim_iq,
        .error_clear,
        .state,
        .flags({bias_enable, liveness_failed, bc_stuck, ffe_timeout, iq_timeout, dcc_timeout, bias_timeout}),
        .code_pre, .code_main, .code_post, .code_null,
        .dcc_i_code, .dcc_q_code, .iq_code_q, .trim_i, .trim_q, .trim_iq,
        .shorts({short_iq, short_q, short_i}),
        .update_count, .converge_run, .last_sequence, .have_sequence,
        .acc_pre_high, .acc_main_high, .acc_post_high,
        .r_post_before, .r_post_after,
        .prbs_errors, .prbs_locked
    );

    // Sequencer
    sequencer sequence_control (
        .clk, .rst,
        .run, .bias_ready,
        .bias_wait_cycles, .bias_timeout_cycles, .dcc_trim_timeout_cycles,
        .dcc_lock_timeout_cycles, .iq_timeout_cycles, .ffe_timeout_blocks,
        .dcc_done, .ffe_passed, .ffe_stuck,
        .state, .entered, .block_tick, .bias_enable,
        .bias_timeout, .dcc_timeout, .iq_timeout, .ffe_timeout, .bc_stuck
    );

    // FFE loop
    ffe_loop ffe (
        .clk, .rst,
        .preload(state < FFE_TRAIN),
        .train_start(entered && state == FFE_TRAIN),
        .train(state == FFE_TRAIN),
        .track(state == DATA),
        .block_tick,
        .step_shift, .start_pre, .start_main, .start_post,
        .override(override_ffe), .manual_pre, .manual_main, .manual_post,
        .first_block_limit, .missing_limit, .missing_count_limit, .bc_latency,
        .min_updates, .converge_blocks, .r_threshold, .error_threshold,
        .level_floor, .level_fraction_shift,
        .bc_valid,
        .bc_r_pre($signed(bc_r_pre)), .bc_r_main($signed(bc_r_main)), .bc_r_post($signed(bc_r_post)),
        .bc_mean_error, .bc_level, .bc_sequence,
        .code_pre, .code_main, .code_post, .code_null,
        .passed(ffe_passed), .stuck(ffe_stuck), .liveness_failed,
        .update_count, .converge_run, .last_sequence, .have_sequence,
        .acc_pre_high, .acc_main_high, .acc_post_high, .r_post_before, .r_post_after
    );

    // Duty-cycle and I/Q loops
    dcc_loop duty (
        .clk, .rst,
        .restart(state == RESET),
        .halt(state == FAIL),
        .start_trim(entered && state == DCC_TRIM),
        .start_lock(entered && state == DCC_LOCK),
        .start_iq(entered && state == IQ_TRIM),
        .track_enable(state == DATA && dcc_track),
        .done(dcc_done),
        .settle_cycles, .track_steps,
        .dcdet_i_dec, .dcdet_q_dec, .qdet_dec,
        .trim_i(loop_trim_i), .trim_q(loop_trim_q), .trim_iq(loop_trim_iq),
        .short_i, .short_q, .short_iq, .sclk,
        .dcc_i_code(loop_dcc_i), .dcc_q_code(loop_dcc_q), .iq_code(loop_iq)
    );

    // Manual overrides
    assign dcc_i_code = override_dcc ? manual_dcc_i : loop_dcc_i;
    assign dcc_q_code = override_dcc ? manual_dcc_q : loop_dcc_q;
    assign iq_code_q  = override_iq ? manual_iq : loop_iq;
    assign iq_code_i  = ~iq_code_q;
    assign trim_i     = override_trim ? manual_trim_i : loop_trim_i;
    assign trim_q     = override_trim ? manual_trim_q : loop_trim_q;
    assign trim_iq    = override_trim ? manual_trim_iq : loop_trim_iq;

    // Mode, PAM4 only in DATA
    // Training runs in NRZ. The mode changes at a clk edge, and the PRBS, its
    // checker and the gearbox's mapping all take it in the same cycle, so the
    // sequence runs on across a switch with no symbol lost or doubled.
    logic pam4;

    assign pam4 = pam4_select && state == DATA;

    // Payload, PRBS and checker
    logic [63:0] payload;

    prbs pattern (
        .clk, .rst, .wide(pam4),
        .check_word(data_in), .check_long, .error_clear,
        .prbs7_word, .prbs31_word,
        .error_count(prbs_errors), .locked(prbs_locked)
    );

    always_comb begin
        case (payload_select)
            2'd0:    payload = data_in;
            2'd2:    payload = prbs31_word;
            default: payload = prbs7_word;
        endcase
    end

    tx_gearbox gearbox (
        .clk, .rst, .clk_fast, .rst_fast,
        .word(payload), .pam4,
        .ser_msb, .ser_lsb
    );

endmodule
