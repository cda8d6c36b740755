// 32-bit words at clk to 16-bit words at clk_fast, data[15:0] first.
// The two clocks come from one divider with coincident rising edges. We take
// each word into the fast domain only on the fast edge half-way through the
// clk cycle, where it has been stable for 640 ps, and send its upper half on
// the following fast edge from a holding register.

module tx_gearbox (
    input  logic        clk,
    input  logic        rst,
    input  logic        clk_fast,
    input  logic        rst_fast,
    input  logic [31:0] word,
    output logic [15:0] ser_data
);

    // Word register and phase marker
    logic [31:0] word_held;
    logic        word_toggle;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            word_held   <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_held   <= word;
            word_toggle <= ~word_toggle;
        end
    end

    // Mid-cycle edge detect
    logic        toggle_seen;
    logic        mid_edge;
    logic [15:0] upper_half;

    assign mid_edge = word_toggle != toggle_seen;

    always_ff @(posedge clk_fast or posedge rst_fast) begin
        if (rst_fast) begin
            toggle_seen <= 1'b0;
            upper_half  <= '0;
            ser_data    <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (mid_edge) begin
                ser_data   <= word_held[15:0];
                upper_half <= word_held[31:16];
            end else begin
                ser_data   <= upper_half;
            end
        end
    end

endmodule
