// Top of the clock bench's loop runs: dcc_loop alone, its detectors modelled in cocotb
`timescale 1ps/1ps

module tb_clock (
    input  logic       clk,
    input  logic       rst,
    input  logic       start_trim,
    input  logic       start_lock,
    input  logic       start_iq,
    input  logic [9:0] settle_cycles,
    input  logic [3:0] track_steps,
    input  logic       dcdet_i_dec,
    input  logic       dcdet_q_dec,
    input  logic       qdet_dec,
    output logic       done,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_iq,
    output logic       short_i,
    output logic       short_q,
    output logic       short_iq,
    output logic       sclk,
    output logic [5:0] dcc_i_code,
    output logic [5:0] dcc_q_code,
    output logic [4:0] iq_code
);

    dcc_loop loop (
        .clk(clk), .rst(rst),
        .restart(1'b0), .halt(1'b0),
        .start_trim(start_trim), .start_lock(start_lock), .start_iq(start_iq), .track_enable(1'b0),
        .done(done),
        .settle_cycles(settle_cycles), .track_steps(track_steps),
        .dcdet_i_dec(dcdet_i_dec), .dcdet_q_dec(dcdet_q_dec), .qdet_dec(qdet_dec),
        .trim_i(trim_i), .trim_q(trim_q), .trim_iq(trim_iq),
        .short_i(short_i), .short_q(short_q), .short_iq(short_iq), .sclk(sclk),
        .dcc_i_code(dcc_i_code), .dcc_q_code(dcc_q_code), .iq_code(iq_code)
    );

endmodule
