// Duty-cycle and I/Q loops around the three clocked comparators.
// The sequencer starts three jobs in turn: the comparator trims by a 5-bit SAR
// with the inputs shorted, the two DCC codes by a 6-bit SAR and a few steps of
// +-1, and the I/Q code by a 5-bit SAR, after which the DCC codes track in DATA.
// Each decision pulses sclk for two cycles and reads dec three cycles after
// the rising edge, never sooner than settle_cycles after the last code change
// or short release, and a dec of 1 always lowers the code.

module dcc_loop (
    input  logic       clk,
    input  logic       rst,

    // Sequencer
    input  logic       restart,
    input  logic       halt,
    input  logic       start_trim,
    input  logic       start_lock,
    input  logic       start_iq,
    input  logic       track_enable,
    output logic       done,

    // Settings
    input  logic [9:0] settle_cycles,
    input  logic [3:0] track_steps,

    // Detectors
    input  logic       dcdet_i_dec,
    input  logic       dcdet_q_dec,
    input  logic       qdet_dec,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_iq,
    output logic       short_i,
    output logic       short_q,
    output logic       short_iq,
    output logic       sclk,

    // Codes
    output logic [5:0] dcc_i_code,
    output logic [5:0] dcc_q_code,
    output logic [4:0] iq_code
);

    // Decision synchronisers
    logic [2:0] dec_meta;
    logic [2:0] dec_sync;
    logic       dec_i;
    logic       dec_q;
    logic       dec_iq;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            dec_meta <= '0;
            dec_sync <= '0;
        end else begin
            dec_meta <= {qdet_dec, dcdet_q_dec, dcdet_i_dec};
            dec_sync <= dec_meta;
        end
    end

    assign {dec_iq, dec_q, dec_i} = dec_sync;

    // Jobs and decision timing
    typedef enum logic [2:0] {
        JOB_IDLE,
        JOB_TRIM,
        JOB_RELEASE,
        JOB_LOCK,
        JOB_LOCK_TRACK,
        JOB_IQ,
        JOB_TRACK
    } job_t;

    typedef enum logic {
        PHASE_SETTLE,
        PHASE_DECIDE
    } phase_t;

    localparam logic [2:0] DECIDE_LAST = 3'd4;

    job_t       job;
    phase_t     phase;
    logic [9:0] wait_count;
    logic [2:0] decide_count;
    logic [2:0] sar_bit;
    logic [3:0] track_count;
    logic       settled;

    assign settled = {1'b0, wait_count} + 11'd1 >= {1'b0, settle_cycles};

    // One SAR decision on a code, from its trial bit
    function automatic logic [5:0] sar_step(input logic [5:0] code, input logic [2:0] position,
                                            input logic lower);
        logic [5:0] result;
        result = code;
        if (lower)
            result[position] = 1'b0;
        if (position != 3'd0)
            result[position - 3'd1] = 1'b1;
        return result;
    endfunction

    function automatic logic [5:0] track_step(input logic [5:0] code, input logic lower);
        if (lower)
            return (code == 6'd0) ? code : code - 6'd1;
        else
            return (code == 6'd63) ? code : code + 6'd1;
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            job          <= JOB_IDLE;
            phase        <= PHASE_SETTLE;
            wait_count   <= '0;
            decide_count <= '0;
            sar_bit      <= '0;
            track_count  <= '0;
            done         <= 1'b0;
            sclk         <= 1'b0;
            trim_i       <= 5'd16;
            trim_q       <= 5'd16;
            trim_iq      <= 5'd16;
            short_i      <= 1'b0;
            short_q      <= 1'b0;
            short_iq     <= 1'b0;
            dcc_i_code   <= 6'd32;
            dcc_q_code   <= 6'd32;
            iq_code      <= 5'd16;
        end else if (restart) begin
            job          <= JOB_IDLE;
            phase        <= PHASE_SETTLE;
            wait_count   <= '0;
            decide_count <= '0;
            sar_bit      <= '0;
            track_count  <= '0;
            done         <= 1'b0;
            sclk         <= 1'b0;
            trim_i       <= 5'd16;
            trim_q       <= 5'd16;
            trim_iq      <= 5'd16;
            short_i      <= 1'b0;
            short_q      <= 1'b0;
            short_iq     <= 1'b0;
            dcc_i_code   <= 6'd32;
            dcc_q_code   <= 6'd32;
            iq_code      <= 5'd16;
        end else if (halt) begin
            job  <= JOB_IDLE;
            done <= 1'b0;
            sclk <= 1'b0;
        end else begin
            done <= 1'b0;

            // Job starts
            if (start_trim) begin
                job        <= JOB_TRIM;
                phase      <= PHASE_SETTLE;
                wait_count <= '0;
                sar_bit    <= 3'd4;
                trim_i     <= 5'd16;
                trim_q     <= 5'd16;
                trim_iq    <= 5'd16;
                short_i    <= 1'b1;
                short_q    <= 1'b1;
                short_iq   <= 1'b1;
            end else if (start_lock) begin
                job        <= JOB_LOCK;
                phase      <= PHASE_SETTLE;
                wait_count <= '0;
                sar_bit    <= 3'd5;
                dcc_i_code <= 6'd32;
                dcc_q_code <= 6'd32;
            end else if (start_iq) begin
                job        <= JOB_IQ;
                phase      <= PHASE_SETTLE;
                wait_count <= '0;
                sar_bit    <= 3'd4;
                iq_code    <= 5'd16;
            end else if (job == JOB_IDLE && track_enable) begin
                job        <= JOB_TRACK;
                phase      <= PHASE_SETTLE;
                wait_count <= '0;
            end else if (job == JOB_TRACK && !track_enable) begin
                job  <= JOB_IDLE;
                sclk <= 1'b0;

            // Settling wait
            end else if (job != JOB_IDLE && phase == PHASE_SETTLE) begin
                if (!settled) begin
                    wait_count <= wait_count + 10'd1;
                end else if (job == JOB_RELEASE) begin
                    job  <= JOB_IDLE;
                    done <= 1'b1;
                end else begin
                    phase        <= PHASE_DECIDE;
                    decide_count <= '0;
                    sclk         <= 1'b1;
                end

            // Comparator pulse and decision
            end else if (job != JOB_IDLE) begin
                decide_count <= decide_count + 3'd1;
                if (decide_count == 3'd1)
                    sclk <= 1'b0;

                if (decide_count == DECIDE_LAST) begin
                    phase      <= PHASE_SETTLE;
                    wait_count <= '0;
                    sar_bit    <= sar_bit - 3'd1;

                    case (job)
                        JOB_TRIM: begin
                            trim_i  <= 5'(sar_step({1'b0, trim_i}, sar_bit, dec_i));
                            trim_q  <= 5'(sar_step({1'b0, trim_q}, sar_bit, dec_q));
                            trim_iq <= 5'(sar_step({1'b0, trim_iq}, sar_bit, dec_iq));
                            if (sar_bit == 3'd0) begin
                                job      <= JOB_RELEASE;
                                short_i  <= 1'b0;
                                short_q  <= 1'b0;
                                short_iq <= 1'b0;
                            end
                        end

                        JOB_LOCK: begin
                            dcc_i_code <= sar_step(dcc_i_code, sar_bit, dec_i);
                            dcc_q_code <= sar_step(dcc_q_code, sar_bit, dec_q);
                            if (sar_bit == 3'd0) begin
                                track_count <= '0;
                                if (track_steps == 4'd0) begin
                                    job  <= JOB_IDLE;
                                    done <= 1'b1;
                                end else begin
                                    job <= JOB_LOCK_TRACK;
                                end
                            end
                        end

                        JOB_LOCK_TRACK: begin
                            dcc_i_code  <= track_step(dcc_i_code, dec_i);
                            dcc_q_code  <= track_step(dcc_q_code, dec_q);
                            track_count <= track_count + 4'd1;
                            if (track_count + 4'd1 >= track_steps) begin
                                job  <= JOB_IDLE;
                                done <= 1'b1;
                            end
                        end

                        JOB_IQ: begin
                            iq_code <= 5'(sar_step({1'b0, iq_code}, sar_bit, dec_iq));
                            if (sar_bit == 3'd0) begin
                                job  <= JOB_IDLE;
                                done <= 1'b1;
                            end
                        end

                        JOB_TRACK: begin
                            dcc_i_code <= track_step(dcc_i_code, dec_i);
                            dcc_q_code <= track_step(dcc_q_code, dec_q);
                        end

                        default: ;
                    endcase
                end
            end
        end
    end

endmodule
