// Bring-up sequencer of the slice. It enables the bias, runs the duty-cycle
// jobs in turn, then trains the FFE and enters DATA. Every state before DATA
// has its own time-out, counted in cycles except FFE_TRAIN, which counts
// 32-cycle block times from its entry. A time-out or a stuck back channel
// ends in FAIL, which holds every code until reset or until run is cleared.

module sequencer (
    input  logic        clk,
    input  logic        rst,

    // Control
    input  logic        run,
    input  logic        bias_ready,
    input  logic [15:0] bias_wait_cycles,
    input  logic [15:0] bias_timeout_cycles,
    input  logic [15:0] dcc_trim_timeout_cycles,
    input  logic [15:0] dcc_lock_timeout_cycles,
    input  logic [15:0] iq_timeout_cycles,
    input  logic [15:0] ffe_timeout_blocks,

    // Loops
    input  logic        dcc_done,
    input  logic        ffe_passed,
    input  logic        ffe_stuck,

    output logic [2:0]  state,
    output logic        entered,
    output logic        block_tick,
    output logic        bias_enable,
    output logic        bias_timeout,
    output logic        dcc_timeout,
    output logic        iq_timeout,
    output logic        ffe_timeout,
    output logic        bc_stuck
);

    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] BIAS_WAIT = 3'd1;
    localparam logic [2:0] DCC_TRIM  = 3'd2;
    localparam logic [2:0] DCC_LOCK  = 3'd3;
    localparam logic [2:0] IQ_TRIM   = 3'd4;
    localparam logic [2:0] FFE_TRAIN = 3'd5;
    localparam logic [2:0] DATA      = 3'd6;
    localparam logic [2:0] FAIL      = 3'd7;

    // Time in state
    logic [2:0]  next_state;
    logic [15:0] cycle_count;
    logic [4:0]  block_phase;
    logic [15:0] block_count;

    assign block_tick = block_phase == 5'd31;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            cycle_count <= '0;
            block_phase <= '0;
            block_count <= '0;
        end else if (next_state != state) begin
            cycle_count <= '0;
            block_phase <= '0;
            block_count <= '0;
        end else begin
            if (cycle_count != 16'hffff)
                cycle_count <= cycle_count + 16'd1;
            block_phase <= block_phase + 5'd1;
            if (block_tick && block_count != 16'hffff)
                block_count <= block_count + 16'd1;
        end
    end

    // Next state
    logic       raise_bias;
    logic       raise_dcc;
    logic       raise_iq;
    logic       raise_ffe;
    logic       raise_stuck;

    always_comb begin
        next_state  = state;
        raise_bias  = 1'b0;
        raise_dcc   = 1'b0;
        raise_iq    = 1'b0;
        raise_ffe   = 1'b0;
        raise_stuck = 1'b0;

        case (state)
            RESET:
                if (run && cycle_count >= 16'd16)
                    next_state = BIAS_WAIT;

            BIAS_WAIT:
                if (bias_ready && cycle_count >= bias_wait_cycles)
                    next_state = DCC_TRIM;
                else if (cycle_count >= bias_timeout_cycles) begin
                    next_state = FAIL;
                    raise_bias = 1'b1;
                end

            DCC_TRIM:
                if (dcc_done && !entered)
                    next_state = DCC_LOCK;
                else if (cycle_count >= dcc_trim_timeout_cycles) begin
                    next_state = FAIL;
                    raise_dcc  = 1'b1;
                end

            DCC_LOCK:
                if (dcc_done && !entered)
                    next_state = IQ_TRIM;
                else if (cycle_count >= dcc_lock_timeout_cycles) begin
                    next_state = FAIL;
                    raise_dcc  = 1'b1;
                end

            IQ_TRIM:
                if (dcc_done && !entered)
                    next_state = FFE_TRAIN;
                else if (cycle_count >= iq_timeout_cycles) begin
                    next_state = FAIL;
                    raise_iq   = 1'b1;
                end

            FFE_TRAIN:
                if (ffe_stuck) begin
                    next_state  = FAIL;
                    raise_stuck = 1'b1;
                end else if (ffe_passed)
                    next_state = DATA;
                else if (block_tick && block_count + 16'd1 >= ffe_timeout_blocks) begin
                    next_state = FAIL;
                    raise_ffe  = 1'b1;
                end

            default: ;
        endcase

        if (!run)
            next_state = RESET;
    end

    // State and flags
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state        <= RESET;
            entered      <= 1'b1;
            bias_enable  <= 1'b0;
            bias_timeout <= 1'b0;
            dcc_timeout  <= 1'b0;
            iq_timeout   <= 1'b0;
            ffe_timeout  <= 1'b0;
            bc_stuck     <= 1'b0;
        end else begin
            state   <= next_state;
            entered <= next_state != state;

            if (next_state == RESET) begin
                bias_enable  <= 1'b0;
                bias_timeout <= 1'b0;
                dcc_timeout  <= 1'b0;
                iq_timeout   <= 1'b0;
                ffe_timeout  <= 1'b0;
                bc_stuck     <= 1'b0;
            end else begin
                if (state == RESET)
                    bias_enable <= 1'b1;
                bias_timeout <= bias_timeout | raise_bias;
                dcc_timeout  <= dcc_timeout | raise_dcc;
                iq_timeout   <= iq_timeout | raise_iq;
                ffe_timeout  <= ffe_timeout | raise_ffe;
                bc_stuck     <= bc_stuck | raise_stuck;
            end
        end
    end

endmodule
