// ============================================================================
// fuksa_ctrl.sv           FUKSA sequencer, SAR register and range control
// ============================================================================

// The SAR trial outputs are named bits because bit is a SystemVerilog keyword.
module fuksa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] address,
    input  logic       force_range,
    input  logic [3:0] range_in,
    input  logic [1:0] settle,
    input  logic       comp,
    output logic [8:0] en,
    output logic       selref,
    output logic [4:0] pin,
    output logic       track,
    output logic       sample,
    output logic [9:0] bits,
    output logic       preen,
    output logic       latch,
    output logic [9:0] code,
    output logic [3:0] range,
    output logic       over,
    output logic       done,
    output logic       address_error
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [9:0] CODE_OVER   = 10'd1020;
    localparam logic [9:0] CODE_HIGH   = 10'd1000;
    localparam logic [9:0] CODE_LOW    = 10'd450;
    localparam int         STEP_MARGIN = 16;
    localparam int         STEP_LIMIT  = 940;
    localparam logic [3:0] RANGE_TOP   = 4'd8;
    localparam logic [9:0] RECOVERY_CYCLES = 10'd128;
    localparam int         PINS        = 24;
    localparam logic [5:0] REFRES      = 6'd63;
    localparam logic [4:0] PIN_NONE    = 5'd31;

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        RELEASE,
        WARMUP,
        TRIALS
    } state_t;

    state_t      state;
    logic [3:0]  pin_range [PINS];
    logic [3:0]  active_range;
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
    // Address decode
    // ------------------------------------------------------------------------
    wire       address_refres = (address == REFRES);
    wire       address_sensor = (address < 6'(PINS));
    wire       address_valid  = address_sensor | address_refres;
    wire [4:0] address_pin    = address_refres ? PIN_NONE : address[4:0];

    // ------------------------------------------------------------------------
    // Conversion range and settling time
    // ------------------------------------------------------------------------
    // REFRES is always read on range_in, and a sensor pin on its own stored
    // range unless force_range holds it at range_in.
    wire [3:0] range_limited = (range_in > RANGE_TOP) ? RANGE_TOP : range_in;
    wire [3:0] stored_range  = address_sensor ? pin_range[address[4:0]] : 4'd0;
    wire [3:0] start_range   = (force_range | address_refres) ? range_limited : stored_range;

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
        // After an over-range reading the force bus may have risen to VDD and
        // pulled VC, so the next conversion settles for at least 128 cycles.
        if (over && settle_base < RECOVERY_CYCLES)
            settle_base = RECOVERY_CYCLES;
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
    logic [4:0] step_target;
    logic [3:0] next_range;

    // A step up keeps 16 codes for the comparator offset and stops at 940
    // for two levels 3% off in opposite directions, so it never lands above
    // the hold band. Every over-range code restarts at range 0.
    always_comb begin
        step_size = 4'd1;
        for (int j = 2; j <= 8; j++)
            if ((int'(result) + STEP_MARGIN) * (1 << j) <= STEP_LIMIT)
                step_size = 4'(j);
        step_target = 5'(active_range) + 5'(step_size);

        if (force_range)
            next_range = range_limited;
        else if (result >= CODE_OVER)
            next_range = 4'd0;
        else if (result > CODE_HIGH)
            next_range = (active_range == 4'd0) ? 4'd0 : active_range - 4'd1;
        else if (result < CODE_LOW)
            next_range = (step_target > 5'(RANGE_TOP)) ? RANGE_TOP : 4'(step_target);
        else
            next_range = active_range;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            active_range  <= 4'd0;
            settle_count  <= '0;
            trial         <= 4'd0;
            en            <= '0;
            selref        <= 1'b0;
            pin           <= 5'd0;
            track         <= 1'b0;
            sample        <= 1'b0;
            bits          <= '0;
            preen         <= 1'b0;
            code          <= '0;
            range         <= 4'd0;
            over          <= 1'b0;
            done          <= 1'b0;
            address_error <= 1'b0;
        end else begin
            case (state)
                // A refused address leaves the last result in place
                IDLE: begin
                    if (start_edge && !address_valid) begin
                        address_error <= 1'b1;
                    end else if (start_edge) begin
                        state         <= SETTLING;
                        active_range  <= start_range;
                        settle_count  <= settle_cycles - 13'd1;
                        en            <= groups(start_range);
                        selref        <= address_refres;
                        pin           <= address_pin;
                        track         <= 1'b1;
                        sample        <= 1'b1;
                        bits          <= 10'b10_0000_0000;
                        done          <= 1'b0;
                        address_error <= 1'b0;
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
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Range of each sensor pin
    // ------------------------------------------------------------------------
    // The result sets only the converted pin's next range, taken from the pin
    // held since START, never from the live address. REFRES stores nothing.
    wire conversion_end = (state == TRIALS) && (trial == 4'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < PINS; index++)
                pin_range[index] <= 4'd0;
        end else if (conversion_end && !selref) begin
            pin_range[pin] <= next_range;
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
