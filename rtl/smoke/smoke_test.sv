`timescale 1ps/1ps

// Self-checking smoke test of tunvik_logic for Icarus, run by lint.sh

module smoke_test;

    logic        clk = 1'b0;
    logic        clk_fast = 1'b0;
    logic        rst_n = 1'b1;
    logic [63:0] data_in = '0;
    logic [7:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        bc_valid = 1'b0;
    logic [15:0] bc_r_pre = '0;
    logic [15:0] bc_r_main = '0;
    logic [15:0] bc_r_post = '0;
    logic [15:0] bc_mean_error = '0;
    logic [7:0]  bc_level = '0;
    logic [3:0]  bc_sequence = '0;
    logic        dcdet_i_dec = 1'b0;
    logic        dcdet_q_dec = 1'b0;
    logic        qdet_dec = 1'b0;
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

    tunvik_logic dut (.*);

    always #640 clk = ~clk;
    always #320 clk_fast = ~clk_fast;

    integer failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    // Outputs known
    // Reduction XOR turns any X or Z into X
    function automatic logic outputs_known();
        return (^{reg_rdata, ser_msb, ser_lsb, code_pre, code_main, code_post, code_null,
                            dcc_i_code, dcc_q_code, iq_code_i, iq_code_q, trim_i, trim_q, trim_iq,
                            short_i, short_q, short_iq, sclk, state, bias_timeout, dcc_timeout,
                            iq_timeout, ffe_timeout, bc_stuck, bias_enable}) !== 1'bx;
    endfunction

    // Register bus
    task automatic write_register(input logic [7:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        value = reg_rdata;
    endtask

    task automatic restart();
        rst_n = 1'b0;
        #3000;
        check(outputs_known(), "unknown output in reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    // Ideal comparators, latched at sclk, with the settling wait checked
    localparam int DCC_I_TARGET = 40;
    localparam int DCC_Q_TARGET = 21;
    localparam int IQ_TARGET    = 9;
    integer last_change = 0;
    integer cycle = 0;

    always @(posedge clk) cycle <= cycle + 1;

    always @(dcc_i_code or dcc_q_code or iq_code_q or trim_i or trim_q or trim_iq or short_i)
        last_change = cycle;

    always @(posedge sclk) begin
        if (state >= 3'd2 && state <= 3'd6)
            check(cycle - last_change >= 128, "decision within 128 cycles of a code change");
        dcdet_i_dec <= short_i ? (trim_i > 5'd10) : (dcc_i_code > 6'(DCC_I_TARGET));
        dcdet_q_dec <= short_q ? (trim_q > 5'd25) : (dcc_q_code > 6'(DCC_Q_TARGET));
        qdet_dec    <= short_iq ? (trim_iq > 5'd3) : (iq_code_q > 5'(IQ_TARGET));
    end

    // Reference FFE arithmetic
    integer reference_pre;
    integer reference_main;
    integer reference_post;
    integer reference_count;
    integer expect_pre;
    integer expect_main;
    integer expect_post;
    integer expect_null;

    function automatic integer bounded(input integer value, input integer low, input integer high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    task automatic reference_codes();
        integer pre_limit;
        integer main_limit;
        expect_post = bounded((-reference_post + 2048) >>> 12, 0, 48);
        pre_limit   = bounded(48 - expect_post, 0, 16);
        expect_pre  = bounded((-reference_pre + 2048) >>> 12, 0, pre_limit);
        main_limit  = 128 - expect_pre - expect_post;
        expect_main = bounded((reference_main + 2048) >>> 12, 80, main_limit);
        expect_null = main_limit - expect_main;
        reference_post = bounded(reference_post, -48 * 4096, 0);
        reference_pre  = bounded(reference_pre, -pre_limit * 4096, 0);
        reference_main = bounded(reference_main, 80 * 4096, main_limit * 4096);
    endtask

    task automatic reference_update(input integer r_pre, input integer r_main, input integer r_post,
                                    input integer shift);
        reference_pre  = reference_pre + ((r_pre * 16) >>> shift);
        reference_main = reference_main + ((r_main * 16) >>> shift);
        reference_post = reference_post + ((r_post * 16) >>> shift);
        reference_count++;
        reference_codes();
        if (reference_count % 32 == 0 && (expect_null < 2 || expect_null > 10)) begin
            if (expect_null < 2) begin
                reference_pre  = reference_pre - (reference_pre >>> 6);
                reference_main = reference_main - (reference_main >>> 6);
                reference_post = reference_post - (reference_post >>> 6);
            end else begin
                reference_pre  = reference_pre + (reference_pre >>> 6);
                reference_main = reference_main + (reference_main >>> 6);
                reference_post = reference_post + (reference_post >>> 6);
            end
            reference_codes();
        end
    endtask

    // Back channel
    task automatic send(input integer r_pre, input integer r_main, input integer r_post,
                        input integer mean_error, input integer level, input integer sequence_number);
        @(negedge clk);
        bc_r_pre      = 16'(r_pre);
        bc_r_main     = 16'(r_main);
        bc_r_post     = 16'(r_post);
        bc_mean_error = 16'(mean_error);
        bc_level      = 8'(level);
        bc_sequence   = 4'(sequence_number);
        bc_valid      = 1'b1;
        @(negedge clk);
        bc_valid = 1'b0;
        repeat (30) @(negedge clk);
    endtask

    task automatic check_sum(input string where);
        check(code_null <= 6'd48 && 9'(code_pre) + 9'(code_main) + 9'(code_post) + 9'(code_null) == 9'd128,
              $sformatf("%s: codes %0d %0d %0d %0d break the sum", where, code_pre, code_main, code_post, code_null));
    endtask

    task automatic wait_state(input logic [2:0] wanted, input integer limit_cycles);
        integer count;
        count = 0;
        while (state != wanted && count < limit_cycles) begin
            @(negedge clk);
            count++;
        end
        check(state == wanted, $sformatf("state %0d, wanted %0d", state, wanted));
    endtask

    // Expected PRBS7 words
    function automatic logic [15:0] prbs7_half(input integer index);
        logic [6:0] history;
        logic       bit_out;
        logic [15:0] word;
        history = '1;
        for (int position = 0; position < 16 * (index + 1); position++) begin
            bit_out = history[0] ^ history[1];
            history = {bit_out, history[6:1]};
            if (position >= 16 * index)
                word[position - 16 * index] = bit_out;
        end
        return word;
    endfunction

    // Standalone PRBS block, checked against tunvik.prbs and looped into its checker
    logic        pattern_reset = 1'b1;
    logic        pattern_wide = 1'b0;
    logic [63:0] inject = '0;
    logic        pattern_clear = 1'b0;
    logic [63:0] pattern7;
    logic [63:0] pattern31;
    logic [15:0] pattern_errors;
    logic        pattern_locked;

    prbs pattern (
        .clk, .rst(pattern_reset), .wide(pattern_wide),
        .check_word(pattern31 ^ inject), .check_long(1'b1), .error_clear(pattern_clear),
        .prbs7_word(pattern7), .prbs31_word(pattern31),
        .error_count(pattern_errors), .locked(pattern_locked)
    );

    task automatic check_prbs();
        logic [31:0] words7 [4];
        logic [31:0] words31 [4];
        words7  = '{32'h4f143040, 32'h70be5734, 32'h637b5b24, 32'h7f54cee9};
        words31 = '{32'h70000000, 32'h3f000000, 32'h1c700000, 32'h0fff0000};
        @(negedge clk);
        pattern_reset = 1'b0;
        for (int index = 0; index < 4; index++) begin
            check(pattern7[31:0] == words7[index] && pattern31[31:0] == words31[index],
                  $sformatf("PRBS word %0d is %h %h", index, pattern7[31:0], pattern31[31:0]));
            @(negedge clk);
        end
        repeat (20) @(negedge clk);
        check(pattern_locked && pattern_errors == 16'd0, "checker did not lock on PRBS31");
        inject = 64'h00010000;
        @(negedge clk);
        inject = '0;
        repeat (3) @(negedge clk);
        check(pattern_locked && pattern_errors == 16'd1, $sformatf("checker counted %0d errors for one", pattern_errors));
        inject = 64'hf0f0f0f0_0f0f0f0f;
        @(negedge clk);
        inject = '0;
        @(negedge clk);
        check(!pattern_locked, "checker kept its lock through a 16-bit slip");
        pattern_clear = 1'b1;
        @(negedge clk);
        pattern_clear = 1'b0;
        @(negedge clk);
        check(pattern_errors == 16'd0, "error count not cleared");

        // 64 bits a cycle, the same words two at a time
        pattern_reset = 1'b1;
        pattern_wide  = 1'b1;
        @(negedge clk);
        pattern_reset = 1'b0;
        for (int index = 0; index < 2; index++) begin
            check(pattern7 == {words7[2 * index + 1], words7[2 * index]}
                  && pattern31 == {words31[2 * index + 1], words31[2 * index]},
                  $sformatf("wide PRBS word %0d is %h %h", index, pattern7, pattern31));
            @(negedge clk);
        end
        repeat (20) @(negedge clk);
        check(pattern_locked && pattern_errors == 16'd0, "checker did not lock on wide PRBS31");

        // An error in the upper half counts
        inject = 64'h00000100_00000000;
        @(negedge clk);
        inject = '0;
        repeat (3) @(negedge clk);
        check(pattern_locked && pattern_errors == 16'd1,
              $sformatf("wide checker counted %0d errors for one", pattern_errors));
        pattern_wide = 1'b0;
    endtask

    // PRBS7 stream at the serialiser, Gray-decoded
    // A PAM4 word of PRBS7 always has some symbol with l != m, since its g0
    // bits are PRBS7 again and never 16 zeros, so the word itself shows its mode.
    logic        watch_stream = 1'b0;
    logic        word_pam4;
    logic        stream_pam4 = 1'b0;
    logic [6:0]  stream_history = '0;
    integer      stream_bits = 0;
    integer      stream_breaks = 0;
    integer      stream_switches = 0;

    task automatic take_bit(input logic value);
        if (stream_bits >= 7 && value != (stream_history[6] ^ stream_history[5]))
            stream_breaks++;
        stream_history = {stream_history[5:0], value};
        stream_bits++;
    endtask

    always @(posedge clk_fast) begin
        #10;
        if (watch_stream) begin
            word_pam4 = ser_lsb != ser_msb;
            if (stream_bits > 0 && word_pam4 != stream_pam4)
                stream_switches++;
            stream_pam4 = word_pam4;
            for (int symbol = 0; symbol < 16; symbol++) begin
                take_bit(ser_msb[symbol]);
                if (word_pam4)
                    take_bit(ser_msb[symbol] ^ ser_lsb[symbol]);
            end
        end
    end

    integer sequence_number;
    integer r_pre;
    integer r_main;
    integer r_post;
    logic [15:0] value;

    initial begin
        // Reset and known outputs
        #100;
        rst_n = 1'b0;
        #100;
        check(outputs_known(), "unknown output just after reset assert");
        #3000;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(outputs_known(), "unknown output after reset");
        check(state == 3'd0 && code_main == 8'd120 && code_null == 8'd8, "reset codes");

        // PRBS7 words at the serialiser
        begin
            integer found;
            found = 0;
            for (int step = 0; step < 40 && found < 4; step++) begin
                @(posedge clk_fast);
                #10;
                if (found > 0 || ser_msb != 16'd0) begin
                    check(ser_msb == prbs7_half(found) && ser_lsb == ser_msb,
                          $sformatf("PRBS7 word %0d is %h %h, expected %h", found, ser_msb, ser_lsb,
                                    prbs7_half(found)));
                    found++;
                end
            end
            check(found == 4, "PRBS7 words did not appear");
            check(prbs7_half(0) == 16'h3040, "PRBS7 opening differs from 0000001000001100");
        end

        check_prbs();

        // Register defaults
        read_register(8'h00, value);
        check(value == 16'h000f, $sformatf("CONTROL reads %h", value));
        read_register(8'h11, value);
        check(value == 16'd128, $sformatf("R_THRESHOLD reads %h", value));

        // Duty-cycle and I/Q searches
        wait_state(3'd5, 20000);
        check(trim_i == 5'd10 || trim_i == 5'd11, $sformatf("trim_i %0d", trim_i));
        check(trim_q == 5'd25 || trim_q == 5'd26, $sformatf("trim_q %0d", trim_q));
        check(trim_iq == 5'd3 || trim_iq == 5'd4, $sformatf("trim_iq %0d", trim_iq));
        check(dcc_i_code >= 6'(DCC_I_TARGET) && dcc_i_code <= 6'(DCC_I_TARGET + 1), $sformatf("dcc_i %0d", dcc_i_code));
        check(dcc_q_code >= 6'(DCC_Q_TARGET) && dcc_q_code <= 6'(DCC_Q_TARGET + 1), $sformatf("dcc_q %0d", dcc_q_code));
        check(iq_code_q == 5'(IQ_TARGET) && iq_code_i == 5'(31 - IQ_TARGET), $sformatf("iq %0d", iq_code_q));
        check(!short_i && !short_q && !short_iq && bias_enable, "shorts or bias");

        // FFE arithmetic against the reference, never converging
        reference_pre   = 0;
        reference_main  = 120 * 4096;
        reference_post  = 0;
        reference_count = 0;
        sequence_number = 0;
        for (int message = 0; message < 400; message++) begin
            r_pre  = $urandom_range(0, 12000) - 5000;
            r_main = $urandom_range(0, 16000) - 8000;
            r_post = $urandom_range(0, 12000) - 7000;
            if (message % 50 == 49) begin
                // Repeated sequence number, not applied
                send(r_pre, r_main, r_post, 16'hffff, 20, sequence_number);
            end else begin
                sequence_number = (sequence_number + 1) % 16;
                send(r_pre, r_main, r_post, 16'hffff, 20, sequence_number);
                reference_update(r_pre, r_main, r_post, 3);
            end
            check(code_pre == 5'(expect_pre) && code_main == 8'(expect_main)
                  && code_post == 6'(expect_post) && code_null == 6'(expect_null),
                  $sformatf("message %0d codes %0d %0d %0d %0d, expected %0d %0d %0d %0d", message,
                            code_pre, code_main, code_post, code_null,
                            expect_pre, expect_main, expect_post, expect_null));
            check_sum("arithmetic");

            // Accumulators read back as bits 23:8, sign included
            read_register(8'h50, value);
            check(value == 16'(reference_pre >>> 8), $sformatf("message %0d ACC_PRE 0x%04h, expected 0x%04h",
                                                               message, value, 16'(reference_pre >>> 8)));
            read_register(8'h51, value);
            check(value == 16'(reference_main >>> 8), $sformatf("message %0d ACC_MAIN 0x%04h, expected 0x%04h",
                                                                message, value, 16'(reference_main >>> 8)));
            read_register(8'h52, value);
            check(value == 16'(reference_post >>> 8), $sformatf("message %0d ACC_POST 0x%04h, expected 0x%04h",
                                                                message, value, 16'(reference_post >>> 8)));
        end
        check(state == 3'd5, "left FFE_TRAIN with an error far above threshold");

        // Converging link to DATA
        restart();
        wait_state(3'd5, 20000);
        sequence_number = 0;
        for (int message = 0; message < 400 && state == 3'd5; message++) begin
            sequence_number = (sequence_number + 1) % 16;
            r_pre  = 128 * (32'(code_pre) - 6);
            r_main = 128 * (100 - 32'(code_main));
            r_post = 128 * (32'(code_post) - 16);
            send(r_pre, r_main, r_post, 300, 24, sequence_number);
            check_sum("converging");
        end
        wait_state(3'd6, 100);
        check(code_pre == 5'd6 && code_main == 8'd100 && code_post == 6'd16 && code_null == 6'd6,
              $sformatf("trained codes %0d %0d %0d %0d", code_pre, code_main, code_post, code_null));
        check(!bc_stuck && !ffe_timeout, "flags after a good training");

        // PAM4 in DATA and back, one unbroken PRBS7 stream
        watch_stream = 1'b1;
        repeat (8) @(negedge clk);
        write_register(8'h00, 16'h004f);
        read_register(8'h00, value);
        check(value == 16'h004f, $sformatf("CONTROL reads %h with PAM4 set", value));
        repeat (8) @(negedge clk);
        write_register(8'h00, 16'h000f);
        repeat (8) @(negedge clk);
        watch_stream = 1'b0;
        check(stream_breaks == 0 && stream_switches == 2 && stream_bits >= 1024,
              $sformatf("PAM4 stream: %0d bits, %0d breaks, %0d mode changes", stream_bits, stream_breaks,
                        stream_switches));

        // Stalled correlator behind a live sequence number
        restart();
        wait_state(3'd5, 20000);
        sequence_number = 0;
        for (int message = 0; message < 200 && state == 3'd5; message++) begin
            sequence_number = (sequence_number + 1) % 16;
            send(0, 0, 0, 300, 24, sequence_number);
            check_sum("stalled");
        end
        check(state == 3'd7 && bc_stuck && !ffe_timeout, "stalled correlator must end in FAIL with bc_stuck");
        read_register(8'h41, value);
        check(value[5], "liveness flag");

        // Frozen back channel, sequence number included
        restart();
        wait_state(3'd5, 20000);
        for (int message = 0; message < 40 && state == 3'd5; message++)
            send(1000, 0, 0, 300, 24, 5);
        check(state == 3'd7 && bc_stuck, "frozen back channel must end in FAIL with bc_stuck");

        // No message at all, fails after 12 block times
        restart();
        wait_state(3'd5, 20000);
        repeat (12 * 32 - 3) @(negedge clk);
        check(state == 3'd5, "first-block limit fired early");
        repeat (6) @(negedge clk);
        check(state == 3'd7 && bc_stuck, "first-block limit did not fire");

        if (failures == 0)
            $display("PASS smoke test");
        else
            $display("FAIL smoke test, %0d failures", failures);
        $finish;
    end

endmodule
