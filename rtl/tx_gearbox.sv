// 64-bit words at clk to two 16-bit streams at clk_fast, symbols 0 to 15 first.
// In NRZ both streams carry data[31:0], bit k as symbol k, and in PAM4 symbol
// k, the Gray pair data[2k] and data[2k+1], goes out as m = g1 on the MSB
// stream and l = g1 xor g0 on the LSB stream. The mapping comes before the
// word registers, so the two halves of a word never mix modes. We take each
// word into the fast domain on the fast edge half-way through the clk cycle,
// where it has been stable for 640 ps, and send its upper half on the next
// fast edge from holding registers.

module tx_gearbox (
    input  logic        clk,
    input  logic        rst,
    input  logic        clk_fast,
    input  logic        rst_fast,
    input  logic [63:0] word,
    input  logic        pam4,
    output logic [15:0] ser_msb,
    output logic [15:0] ser_lsb
);

    // Gray pairs to binary streams
    logic [31:0] msb_word;
    logic [31:0] lsb_word;

    always_comb begin
        for (int symbol = 0; symbol < 32; symbol++) begin
            msb_word[symbol] = pam4 ? word[2 * symbol] : word[symbol];
            lsb_word[symbol] = pam4 ? word[2 * symbol] ^ word[2 * symbol + 1] : word[symbol];
        end
    end

    // Word registers and phase marker
    logic [31:0] msb_held;
    logic [31:0] lsb_held;
    logic        word_toggle;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            msb_held    <= '0;
            lsb_held    <= '0;
            word_toggle <= 1'b0;
        end else begin
            msb_held    <= msb_word;
            lsb_held    <= lsb_word;
            word_toggle <= ~word_toggle;
        end
    end

    // Mid-cycle edge detect
    logic        toggle_seen;
    logic        mid_edge;
    logic [15:0] upper_msb;
    logic [15:0] upper_lsb;

    assign mid_edge = word_toggle != toggle_seen;

    always_ff @(posedge clk_fast or posedge rst_fast) begin
        if (rst_fast) begin
            toggle_seen <= 1'b0;
            upper_msb   <= '0;
            upper_lsb   <= '0;
            ser_msb     <= '0;
            ser_lsb     <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (mid_edge) begin
                ser_msb   <= msb_held[15:0];
                ser_lsb   <= lsb_held[15:0];
                upper_msb <= msb_held[31:16];
                upper_lsb <= lsb_held[31:16];
            end else begin
                ser_msb <= upper_msb;
                ser_lsb <= upper_lsb;
            end
        end
    end

endmodule
