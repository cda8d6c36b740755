// PRBS7 and PRBS31 generators with a loopback checker, 32 bits a cycle in
// NRZ and 64 in PAM4, so a PAM4 word is 64 consecutive bits of the sequence.
// Both generators are Fibonacci LFSRs whose output bit is the feedback bit,
// started from all ones, so PRBS7 opens 0000001000001100 with bit 0 first.
// The checker seeds itself from the received words until 16 of them in a row
// match, then runs on its own prediction and counts the bits that differ.

module prbs (
    input  logic        clk,
    input  logic        rst,
    input  logic        wide,
    input  logic [63:0] check_word,
    input  logic        check_long,
    input  logic        error_clear,
    output logic [63:0] prbs7_word,
    output logic [63:0] prbs31_word,
    output logic [15:0] error_count,
    output logic        locked
);

    // Next 64 bits from the last 31, history[30] the newest
    // A whole tap distance at a time, since no bit of a chunk feeds another
    // in it, which keeps the simulation of the 64-bit words quick.
    function automatic logic [63:0] next_word(input logic [30:0] history, input logic long_pattern);
        logic [122:0] bits;
        bits = {92'd0, history};
        if (long_pattern) begin
            for (int position = 31; position < 95; position += 28)
                bits[position +: 28] = bits[position - 31 +: 28] ^ bits[position - 28 +: 28];
        end else begin
            for (int position = 31; position < 95; position += 6)
                bits[position +: 6] = bits[position - 7 +: 6] ^ bits[position - 6 +: 6];
        end
        return bits[94:31];
    endfunction

    // Generators
    logic [6:0]  history7;
    logic [30:0] history31;

    assign prbs7_word  = next_word({history7, 24'd0}, 1'b0);
    assign prbs31_word = next_word(history31, 1'b1);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history7  <= '1;
            history31 <= '1;
        end else begin
            history7  <= wide ? prbs7_word[63:57] : prbs7_word[31:25];
            history31 <= wide ? prbs31_word[63:33] : prbs31_word[31:1];
        end
    end

    // Checker
    logic [30:0] check_history;
    logic [63:0] expected;
    logic [63:0] mismatch;
    logic [6:0]  mismatch_count;
    logic [3:0]  match_run;
    logic        pattern_last;
    logic [16:0] error_sum;

    assign expected = next_word(check_history, check_long);
    assign mismatch  = check_word ^ expected;
    assign error_sum = {1'b0, error_count} + {10'd0, mismatch_count};

    // Bits that differ, the upper half only in PAM4
    logic [5:0] lower_count;
    logic [5:0] upper_count;

    assign lower_count    = 6'($countones(mismatch[31:0]));
    assign upper_count    = 6'($countones(mismatch[63:32]));
    assign mismatch_count = {1'b0, lower_count} + {1'b0, upper_count & {6{wide}}};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            check_history <= '1;
            match_run     <= '0;
            locked        <= 1'b0;
            pattern_last  <= 1'b0;
            error_count   <= '0;
        end else begin
            pattern_last <= check_long;

            // Searching: seed from the received bits
            if (!locked || pattern_last != check_long) begin
                check_history <= wide ? check_word[63:33] : check_word[31:1];
                locked        <= 1'b0;
                if (mismatch_count != 7'd0 || pattern_last != check_long)
                    match_run <= '0;
                else if (match_run == 4'd15)
                    locked <= 1'b1;
                else
                    match_run <= match_run + 4'd1;

            // Locked: free-run and count errors
            end else begin
                check_history <= wide ? expected[63:33] : expected[31:1];

                // More than 8 errors in a word is a slip, not noise
                if (mismatch_count > 7'd8) begin
                    locked    <= 1'b0;
                    match_run <= '0;
                end
            end

            if (error_clear)
                error_count <= '0;
            else if (locked && pattern_last == check_long) begin
                if (error_sum[16])
                    error_count <= 16'hffff;
                else
                    error_count <= error_sum[15:0];
            end
        end
    end

endmodule
