`timescale 1ps/1ps

// Bench top for the cocotb logic bench. It makes both clocks in one process so that every clk
// edge falls in the same time step as a clk_fast edge, gathers the two ser_msb and the two
// ser_lsb words of each clk cycle into one 32-bit word each, latches the detector models'
// decisions at sclk, and packs the outputs that the bench reads every cycle into one vector.
module tb_logic;

    // Clocks, rising edges aligned
    logic clk = 1'b0;
    logic clk_fast = 1'b0;

    initial begin
        forever begin
            #320;
            clk_fast = 1'b1;
            clk = ~clk;
            #320;
            clk_fast = 1'b0;
        end
    end

    // Inputs driven by the bench
    logic        rst_n = 1'b0;
    logic [63:0] data_in = '0;
    logic [7:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic        bc_valid = 1'b0;
    logic [15:0] bc_r_pre = '0;
    logic [15:0] bc_r_main = '0;
    logic [15:0] bc_r_post = '0;
    logic [15:0] bc_mean_error = '0;
    logic [7:0]  bc_level = '0;
    logic [3:0]  bc_sequence = '0;

    // Comparator inputs of the detector models, 1 when positive
    logic compare_i = 1'b0;
    logic compare_q = 1'b0;
    logic compare_iq = 1'b0;
    logic dcdet_i_dec = 1'b0;
    logic dcdet_q_dec = 1'b0;
    logic qdet_dec = 1'b0;

    // Outputs
    logic [15:0] reg_rdata;
    logic [15:0] ser_msb;
    logic [15:0] ser_lsb;
    logic [4:0]  code_pre;
    logic [7:0]  code_main;
    logic [5:0]  code_post;
    logic [5:0]  code_null;
    logic [5:0]  dcc_i_code;
    logic [5:0]  dcc_q_code;
    logic [4:0]  iq_code_i;
    logic [4:0]  iq_code_q;
    logic [4:0]  trim_i;
    logic [4:0]  trim_q;
    logic [4:0]  trim_iq;
    logic        short_i;
    logic        short_q;
    logic        short_iq;
    logic        sclk;
    logic [2:0]  state;
    logic        bias_timeout;
    logic        dcc_timeout;
    logic        iq_timeout;
    logic        ffe_timeout;
    logic        bc_stuck;
    logic        bias_enable;

    tunvik_logic dut (
        .clk(clk), .clk_fast(clk_fast), .rst_n(rst_n), .data_in(data_in),
        .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .bc_valid(bc_valid), .bc_r_pre(bc_r_pre), .bc_r_main(bc_r_main), .bc_r_post(bc_r_post),
        .bc_mean_error(bc_mean_error), .bc_level(bc_level), .bc_sequence(bc_sequence),
        .dcdet_i_dec(dcdet_i_dec), .dcdet_q_dec(dcdet_q_dec), .qdet_dec(qdet_dec),
        .ser_msb(ser_msb), .ser_lsb(ser_lsb), .code_pre(code_pre), .code_main(code_main), .code_post(code_post),
        .code_null(code_null), .dcc_i_code(dcc_i_code), .dcc_q_code(dcc_q_code),
        .iq_code_i(iq_code_i), .iq_code_q(iq_code_q), .trim_i(trim_i), .trim_q(trim_q),
        .trim_iq(trim_iq), .short_i(short_i), .short_q(short_q), .short_iq(short_iq), .sclk(sclk),
        .state(state), .bias_timeout(bias_timeout), .dcc_timeout(dcc_timeout),
        .iq_timeout(iq_timeout), .ffe_timeout(ffe_timeout), .bc_stuck(bc_stuck),
        .bias_enable(bias_enable)
    );

    // Stream words of each clk cycle, the first in bits 15:0
    // The first is the upper half of one of the logic's words and the second the lower half of the
    // next, since the gearbox takes each word on the fast edge half-way through the clk cycle.
    logic [15:0] msb_first = '0;
    logic [15:0] lsb_first = '0;
    logic [31:0] word = '0;
    logic [31:0] word_lsb = '0;

    always @(posedge clk_fast) begin
        msb_first <= ser_msb;
        lsb_first <= ser_lsb;
    end

    always @(posedge clk) begin
        word     <= {ser_msb, msb_first};
        word_lsb <= {ser_lsb, lsb_first};
    end

    // Decisions latched at each rising edge of sclk
    logic [7:0] sclk_count = '0;

    always @(posedge sclk) begin
        dcdet_i_dec <= compare_i;
        dcdet_q_dec <= compare_q;
        qdet_dec <= compare_iq;
        sclk_count <= sclk_count + 8'd1;
    end

    // Everything the bench reads each cycle, least significant field last
    wire [145:0] probe = {
        word_lsb, sclk_count, bias_enable, short_iq, short_q, short_i, trim_iq, trim_q, trim_i,
        iq_code_q, iq_code_i, dcc_q_code, dcc_i_code,
        bc_stuck, ffe_timeout, iq_timeout, dcc_timeout, bias_timeout, state,
        code_null, code_post, code_main, code_pre, word
    };

endmodule
