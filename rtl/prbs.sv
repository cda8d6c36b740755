// PRBS7 and PRBS31 generators with a loopback checker, 32 bits a cycle.
// Both generators are Fibonacci LFSRs whose output bit is the feedback bit,
// started from all ones, so PRBS7 opens 0000001000001100 with bit 0 first.
// The checker seeds itself from the received words until 16 of them in a row
// match, then runs on its own prediction and counts the bits that differ.

module prbs (
    input  logic        clk,
    input  logic        rst,
    input  logic [31:0] check_word,
    input  logic        check_long,
    input  logic        error_clear,
    output logic [31:0] prbs7_word,
    output logic [31:0] prbs31_word,
    output logic [15:0] error_count,
    output logic        locked
);

    // Next 32 bits from the last 31, history[30] the newest
    function automatic logic [31:0] next_word(input logic [30:0] history, input logic long_pattern);
        logic [62:0] bits;
        bits = {32'd0, history};
        for (int position = 31; position < 63; position++) begin
            if (long_pattern)
                bits[position] = bits[position - 31] ^ bits[position - 28];
            else
                bits[position] = bits[position - 7] ^ bits[position - 6];
        end
        return bits[62:31];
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
            history7  <= prbs7_word[31:25];
            history31 <= prbs31_word[31:1];
        end
    end

    // Checker
    logic [30:0] check_history;
    logic [31:0] expected;
    logic [31:0] mismatch;
    logic [5:0]  mismatch_count;
    logic [3:0]  match_run;
    logic        pattern_last;

    assign expected = next_word(check_history, check_long);
    assign mismatch = check_word ^ expected;

    always_comb begin
        mismatch_count = '0;
        for (int index = 0; index < 32; index++)
            mismatch_count = mismatch_count + {5'd0, mismatch[index]};
    end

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
                check_history <= check_word[31:1];
                locked        <= 1'b0;
                if (mismatch_count != 6'd0 || pattern_last != check_long)
                    match_run <= '0;
                else if (match_run == 4'd15)
                    locked <= 1'b1;
                else
                    match_run <= match_run + 4'd1;

            // Locked: free-run and count errors
            end else begin
                check_history <= expected[31:1];

                // More than 8 errors in a word is a slip, not noise
                if (mismatch_count > 6'd8) begin
                    locked    <= 1'b0;
                    match_run <= '0;
                end
            end

            if (error_clear)
                error_count <= '0;
            else if (locked && pattern_last == check_long) begin
                if ({10'd0, mismatch_count} > 16'hffff - error_count)
                    error_count <= 16'hffff;
                else
                    error_count <= error_count + {10'd0, mismatch_count};
            end
        end
    end

endmodule
