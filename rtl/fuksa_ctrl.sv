// ============================================================================
// fuksa_ctrl.sv           FUKSA sequencer, SAR register and range control
// ============================================================================

// The SAR trial outputs are named bits because bit is a SystemVerilog keyword.
module fuksa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sel_ref,
    input  logic       force_range,
    input  logic [3:0] range_in,
    input  logic [1:0] settle,
    input  logic       comp,
    output logic [8:0] en,
    output logic       selref,
    output logic       track,
    output logic       sample,
    output logic [9:0] bits,
    output logic       preen,
    output logic       latch,
    output logic [9:0] code,
    output logic [3:0] range,
    output logic       over,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [9:0] CODE_OVER  = 10'd1020;
    localparam logic [9:0] CODE_HIGH  = 10'd1000;
    localparam logic [9:0] CODE_LOW   = 10'd450;
    localparam int         STEP_LIMIT = 900;
    localparam logic [3:0] RANGE_TOP  = 4'd8;

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        RELEASE,
        WARMUP,
        TRIALS
    } state_t;

    typedef enum logic [1:0] {
        MOVE_HOLD,
        MOVE_UP,
        MOVE_DOWN
    } move_t;

    state_t      state;
    move_t       last_move;
    logic [8:0]  over_mask;
    logic [3:0]  present_range;
    logic [3:0]  active_range;
    logic        active_forced;
    logic [12:0] settle_count;
    logic [3:0]  trial;
    logic [2:0]  start_sync;
    logic        latch_rise;
    logic        latch_fall;

    // ------------------------------------------------------------------------
    // START synchroniser and edge detect
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};
    end

    wire start_edge = start_sync[1] & ~start_sync[2];

    // ------------------------------------------------------------------------
    // Conversion range and settling time
    // ------------------------------------------------------------------------
    wire [3:0] range_limited = (range_in > RANGE_TOP) ? RANGE_TOP : range_in;
    wire [3:0] start_range   = force_range ? range_limited : present_range;

    logic [9:0]  settle_base;
    logic [12:0] settle_cycles;

    always_comb begin
        case (start_range)
            4'd0:    settle_base = 10'd512;
            4'd1:    settle_base = 10'd256;
            4'd2:    settle_base = 10'd128;
            4'd3:    settle_base = 10'd64;
            4'd4:    settle_base = 10'd32;
            default: settle_base = 10'd16;
        endcase
        settle_cycles = 13'(settle_base) << settle;
    end

    function automatic logic [8:0] groups(input logic [3:0] level);
        for (int j = 0; j < 9; j++)
            groups[j] = (j <= int'(level));
    endfunction

    // ------------------------------------------------------------------------
    // Next range
    // ------------------------------------------------------------------------
    wire [9:0] result = {bits[9:1], comp};

    logic [3:0] step_size;
    logic [3:0] step_target;
    logic       blocked;
    logic [3:0] next_range;
    move_t      next_move;
    logic [8:0] next_mask;

    always_comb begin
        step_size = 4'd1;
        for (int j = 2; j <= 9; j++)
            if ((int'(result) + 1) * (1 << j) <= STEP_LIMIT)
                step_size = 4'(j);

        // Stop below the first range that was over range since the last hold
        step_target = active_range;
        blocked     = 1'b0;
        for (int j = 1; j <= 8; j++)
            if (!blocked && j <= int'(step_size) && int'(active_range) + j <= 8) begin
                if (over_mask[int'(active_range) + j])
                    blocked = 1'b1;
                else
                    step_target = 4'(int'(active_range) + j);
            end

        next_range = active_range;
        next_move  = last_move;
        next_mask  = over_mask;

        if (force_range) begin
            next_range = range_limited;
            next_move  = MOVE_HOLD;
            next_mask  = '0;
        end else if (result >= CODE_OVER) begin
            next_mask[active_range] = 1'b1;
            if (active_range == 4'd0) begin
                next_range = 4'd0;
                next_move  = MOVE_HOLD;
                next_mask  = '0;
            end else if (active_forced || last_move == MOVE_HOLD) begin
                next_range = 4'd0;
                next_move  = MOVE_DOWN;
            end else begin
                next_range = active_range - 4'd1;
                next_move  = MOVE_DOWN;
            end
        end else if (result > CODE_HIGH) begin
            if (active_range == 4'd0) begin
                next_move = MOVE_HOLD;
                next_mask = '0;
            end else begin
                next_range = active_range - 4'd1;
                next_move  = MOVE_DOWN;
            end
        end else if (result < CODE_LOW && active_range != RANGE_TOP) begin
            // A step blocked by the mask keeps the mask, so that the blocked
            // range is not tried again on the next conversion.
            if (step_target != active_range) begin
                next_range = step_target;
                next_move  = MOVE_UP;
            end
        end else begin
            next_move = MOVE_HOLD;
            next_mask = '0;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            last_move     <= MOVE_HOLD;
            over_mask     <= '0;
            present_range <= 4'd0;
            active_range  <= 4'd0;
            active_forced <= 1'b0;
            settle_count  <= '0;
            trial         <= 4'd0;
            en            <= '0;
            selref        <= 1'b0;
            track         <= 1'b0;
            sample        <= 1'b0;
            bits          <= '0;
            preen         <= 1'b0;
            code          <= '0;
            range         <= 4'd0;
            over          <= 1'b0;
            done          <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state         <= SETTLING;
                        active_range  <= start_range;
                        active_forced <= force_range;
                        settle_count  <= settle_cycles - 13'd1;
                        en            <= groups(start_range);
                        selref        <= sel_ref;
                        track         <= 1'b1;
                        sample        <= 1'b1;
                        bits          <= 10'b10_0000_0000;
                        done          <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (settle_count == '0) begin
                        state  <= RELEASE;
                        sample <= 1'b0;
                        preen  <= 1'b1;
                    end else begin
                        settle_count <= settle_count - 13'd1;
                    end
                end

                RELEASE: begin
                    state <= WARMUP;
                    track <= 1'b0;
                    en    <= '0;
                end

                WARMUP: begin
                    state      <= TRIALS;
                    trial      <= 4'd9;
                end

                TRIALS: begin
                    bits[trial] <= comp;
                    if (trial != 4'd0) begin
                        trial              <= trial - 4'd1;
                        bits[trial - 4'd1] <= 1'b1;
                    end else begin
                        state         <= IDLE;
                        preen         <= 1'b0;
                        code          <= result;
                        range         <= active_range;
                        over          <= (result >= CODE_OVER);
                        done          <= 1'b1;
                        present_range <= next_range;
                        last_move     <= next_move;
                        over_mask     <= next_mask;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Latch pulse
    // ------------------------------------------------------------------------
    // The pulse covers the second half of each trial cycle, so that the cdac
    // has half a cycle to settle after the bits change on the rising edge.
    // Two toggles on opposite edges keep it free of glitches.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_fall <= 1'b0;
        else if (state == TRIALS)
            latch_fall <= ~latch_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_rise <= 1'b0;
        else
            latch_rise <= latch_fall;
    end

    assign latch = latch_rise ^ latch_fall;

endmodule
