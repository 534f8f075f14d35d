// ============================================================================
// fuksa_ctrl_tb.sv        Self-checking Icarus testbench of fuksa_ctrl
// ============================================================================
`timescale 1ns / 1ps

module fuksa_ctrl_tb;

    localparam int  PERIOD       = 1000;
    localparam int  HALF         = PERIOD / 2;
    localparam int  QUIET        = 300;
    localparam int  WATCHDOG     = 8000;
    localparam int  KILOHERTZ    = 1000 * PERIOD;
    localparam real UNIT_CURRENT = 100e-9;
    localparam real VREF         = 1.0;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk         = 1'b0;
    logic       rst_n       = 1'b0;
    logic       start       = 1'b0;
    logic       sel_ref     = 1'b0;
    logic       force_range = 1'b0;
    logic [3:0] range_in    = 4'd0;
    logic [1:0] settle      = 2'd0;
    logic       comp        = 1'b0;
    logic [8:0] en;
    logic       selref;
    logic       track;
    logic       sample;
    logic [9:0] bits;
    logic       preen;
    logic       latch;
    logic [9:0] code;
    logic [3:0] range;
    logic       over;
    logic       done;

    // every port meets the signal of its own name
    fuksa_ctrl dut (.*);

    wire [39:0] outputs = {en, selref, track, sample, bits, preen, latch, code, range, over, done};

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Case and bookkeeping
    // ------------------------------------------------------------------------
    real    sensor;
    real    reference;
    real    offset;
    real    level [0:8];
    integer force_code;
    integer release_force;
    integer select;
    integer extra;
    integer reset_phase;
    integer expect_range;
    integer expect_code;
    integer expect_over;
    integer expect_settle;
    integer case_number = 0;
    integer line_case   = 0;
    integer number      = 0;
    integer total       = 0;
    integer resets      = 0;
    integer errors      = 0;

    task automatic fail(input string what);
        $display("error case=%0d index=%0d %s", case_number, number, what);
        errors = errors + 1;
    endtask

    // ------------------------------------------------------------------------
    // Sensor and comparator
    // ------------------------------------------------------------------------
    // The cdac holds the selected pin's voltage from SAMPLE falling, and the
    // latch decides on the trial bits present when LATCH rises.
    real        vin = 0.0;
    logic [8:0] en_sampled;
    logic       selref_sampled;

    function automatic integer cells(input logic [8:0] groups);
        cells = 0;
        for (int j = 0; j < 9; j++)
            if (groups[j])
                cells = cells + ((j == 0) ? 1 : (1 << (j - 1)));
    endfunction

    function automatic integer top_group(input logic [8:0] groups);
        top_group = 0;
        for (int j = 0; j < 9; j++)
            if (groups[j])
                top_group = j;
    endfunction

    always @(negedge sample) begin
        en_sampled     = en;
        selref_sampled = selref;
        vin = (selref ? reference : sensor) * UNIT_CURRENT * cells(en) * level[top_group(en)];
    end

    always @(posedge latch)
        comp <= (vin * 1024.0 / VREF + offset > $itor(bits));

    // ------------------------------------------------------------------------
    // Edge records
    // ------------------------------------------------------------------------
    time    start_time;
    time    sample_rise_time;
    time    sample_fall_time;
    time    track_rise_time;
    time    track_fall_time;
    time    preen_rise_time;
    time    preen_fall_time;
    time    latch_rise_time;
    time    first_latch_time;
    time    last_latch_fall_time;
    time    done_time;
    integer sample_rises;
    integer preen_rises;
    integer latches;
    integer half_cycle_latches;
    integer track_cycles;
    integer sample_cycles;
    integer busy_cycles = 0;

    always @(posedge sample) begin
        sample_rise_time = $time;
        sample_rises     = sample_rises + 1;
    end

    always @(negedge sample) sample_fall_time = $time;
    always @(posedge done)   done_time        = $time;

    always @(posedge track) begin
        track_rise_time = $time;
        #1;
        if (en === 9'd0)
            fail("en not set with TRACK");
    end

    always @(negedge track) begin
        track_fall_time = $time;
        #1;
        if (en !== 9'd0)
            fail("en still set after TRACK fell");
    end

    always @(posedge preen) begin
        preen_rise_time = $time;
        preen_rises     = preen_rises + 1;
    end

    always @(negedge preen) preen_fall_time = $time;

    // Clock falls on multiples of PERIOD and rises half a period later
    always @(posedge latch) begin
        latch_rise_time = $time;
        latches         = latches + 1;
        if (latches == 1)
            first_latch_time = $time;
        if (preen !== 1'b1 || done !== 1'b0)
            fail("LATCH rose with PREEN low or done high");
    end

    always @(negedge latch) begin
        last_latch_fall_time = $time;
        if (latch_rise_time % PERIOD == 0 && $time - latch_rise_time == HALF)
            half_cycle_latches = half_cycle_latches + 1;
    end

    // Counted on the falling edge, away from the edge that moves them
    always @(negedge clk) begin
        if (track === 1'b1)
            track_cycles = track_cycles + 1;
        if (sample === 1'b1)
            sample_cycles = sample_cycles + 1;
    end

    always @(posedge clk) begin
        busy_cycles = busy_cycles + 1;
        if (busy_cycles > WATCHDOG) begin
            fail("no done within the watchdog");
            $display("result errors=%0d cases=%0d conversions=%0d resets=%0d",
                     errors, case_number, total, resets);
            $finish(0);
        end
    end

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    task automatic pulse_start;
        start = 1'b1;
        #(2 * PERIOD);
        start = 1'b0;
    endtask

    task automatic convert;
        logic [9:0] code_done;
        logic [9:0] bits_done;
        logic [3:0] range_done;
        logic       over_done;
        time        start_lag;

        // START and force_range change away from the clock edges
        @(posedge clk);
        #(QUIET);
        sample_rises       = 0;
        preen_rises        = 0;
        latches            = 0;
        half_cycle_latches = 0;
        track_cycles       = 0;
        sample_cycles      = 0;
        busy_cycles        = 0;
        force_range        = force_code[0];
        start_time         = $time;

        fork
            pulse_start;
            begin
                if (force_code != 0 && release_force != 0) begin
                    @(posedge sample);
                    #(2 * PERIOD + QUIET);
                    force_range = 1'b0;
                end
            end
            begin
                if (extra == 1) begin
                    @(posedge sample);
                    #(4 * PERIOD + QUIET);
                    pulse_start;
                    @(negedge sample);
                    #(4 * PERIOD + QUIET);
                    pulse_start;
                end
            end
            begin
                if (extra == 2) begin
                    @(posedge sample);
                    for (int edge_number = 1; edge_number < 8; edge_number++) begin
                        #(start_time + edge_number * KILOHERTZ - $time);
                        if (done === 1'b1)
                            break;
                        pulse_start;
                    end
                end
            end
            @(posedge done);
        join
        #1;

        // Result at done
        if ((^outputs) === 1'bx)
            fail("unknown output at done");
        if (code !== bits)
            fail($sformatf("code %0d differs from trial bits %0d", code, bits));
        code_done  = code;
        bits_done  = bits;
        range_done = range;
        over_done  = over;

        // Sequence
        start_lag = sample_rise_time - start_time;
        if (start_lag <= 2 * PERIOD || start_lag > 3 * PERIOD)
            fail($sformatf("SAMPLE rose %0d ns after START", start_lag));
        if (track_rise_time != sample_rise_time)
            fail("TRACK and SAMPLE rose apart");
        if (track_fall_time - sample_fall_time != PERIOD)
            fail($sformatf("TRACK fell %0d ns after SAMPLE", track_fall_time - sample_fall_time));
        if (preen_rise_time != sample_fall_time)
            fail("PREEN did not rise with SAMPLE falling");
        if (first_latch_time - preen_rise_time < 2 * PERIOD)
            fail($sformatf("first LATCH %0d ns after PREEN", first_latch_time - preen_rise_time));
        if (preen_fall_time != last_latch_fall_time || done_time != last_latch_fall_time)
            fail("PREEN fell or done rose apart from the last LATCH");
        if (preen_rises != 1)
            fail($sformatf("PREEN rose %0d times", preen_rises));
        if (half_cycle_latches != latches)
            fail($sformatf("%0d of %0d LATCH pulses outside the second half cycle",
                           latches - half_cycle_latches, latches));
        if (selref_sampled !== select[0])
            fail("selref differs from sel_ref");

        // Reading against the reference rule
        if (range_done !== 4'(expect_range) || code_done !== 10'(expect_code)
            || over_done !== expect_over[0])
            fail($sformatf("read range %0d code %0d over %0d, expected %0d %0d %0d",
                           range_done, code_done, over_done, expect_range, expect_code,
                           expect_over));
        if (en_sampled !== 9'((1 << (expect_range + 1)) - 1))
            fail($sformatf("en %0d on range %0d", en_sampled, expect_range));

        // TRACK stays high for the settling time and the release cycle after SAMPLE
        if (sample_cycles != expect_settle || track_cycles != expect_settle + 1)
            fail($sformatf("SAMPLE high %0d and TRACK high %0d cycles for %0d of settling",
                           sample_cycles, track_cycles, expect_settle));
        if (latches != 10)
            fail($sformatf("%0d LATCH pulses", latches));

        // Result must hold and no conversion may follow
        repeat (8) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== code_done || bits !== bits_done
            || range !== range_done || over !== over_done)
            fail("result changed while done was high");
        if (sample_rises != 1)
            fail($sformatf("%0d conversions for one START", sample_rises));

        total = total + 1;
        $display("conversion case=%0d index=%0d range=%0d code=%0d over=%0d",
                 case_number, number, range_done, code_done, over_done,
                 " en=%0d selref=%0d settle=%0d track=%0d latches=%0d", en_sampled,
                 selref_sampled, (sample_fall_time - sample_rise_time) / PERIOD,
                 track_cycles, latches);
    endtask

    // ------------------------------------------------------------------------
    // One conversion cut short by reset
    // ------------------------------------------------------------------------
    // rst_n falls away from the clock edges in the phase that reset_phase
    // names: 1 settling, 2 release, 3 warm-up, 4 trials, 5 done high.
    task automatic abort;
        @(posedge clk);
        #(QUIET);
        sample_rises = 0;
        latches      = 0;
        busy_cycles  = 0;
        force_range  = force_code[0];

        fork
            pulse_start;
            begin
                case (reset_phase)
                    1: begin
                        @(posedge sample);
                        #(3 * PERIOD + QUIET);
                    end
                    2: begin
                        @(negedge sample);
                        #(QUIET);
                    end
                    3: begin
                        @(negedge track);
                        #(QUIET);
                    end
                    4: begin
                        wait (latches == 5);
                        #(QUIET / 2);
                    end
                    default: begin
                        @(posedge done);
                        #(2 * PERIOD + QUIET);
                    end
                endcase
                if (!(reset_phase == 1 && sample === 1'b1 || reset_phase == 2 && track === 1'b1
                      && sample === 1'b0 || reset_phase == 3 && preen === 1'b1 && track === 1'b0
                      && latches == 0 || reset_phase == 4 && latch === 1'b1
                      || reset_phase == 5 && done === 1'b1))
                    fail($sformatf("phase %0d not reached before reset", reset_phase));
                rst_n = 1'b0;
            end
        join

        #(PERIOD);
        if (outputs !== '0)
            fail($sformatf("outputs %h in reset", outputs));
        @(negedge clk);
        rst_n = 1'b1;

        // Nothing may start again without START
        sample_rises = 0;
        repeat (4) @(posedge clk);
        #1;
        if (outputs !== '0 || sample_rises != 0)
            fail("outputs moved after reset without START");

        resets = resets + 1;
        $display("abort case=%0d index=%0d phase=%0d", case_number, number, reset_phase);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Each line of the case file is one conversion, with these fields:
    //   case force range_in release settle sel_ref extra reset sensor
    //   reference offset l0 l1 l2 l3 l4 l5 l6 l7 l8 range code over cycles
    // A new case number resets the logic first. force = 1 raises force_range
    // before START, and release = 1 then drops it while SAMPLE is high, so the
    // range rule acts on the code. extra = 1 pulses START once while settling
    // and once during the trials, and extra = 2 pulses it at 1 kHz from the
    // first START until done has risen. reset names the phase in which rst_n cuts
    // the conversion short, or is 0. offset is the comparator offset in LSB,
    // and l0 to l8 scale the level currents. range, code and over are the
    // reading that the reference rule expects, and cycles its settling time.
    string  path;
    integer file;
    integer fields;
    integer range_code;
    integer settle_code;
    integer select_code;

    task automatic reset_logic;
        rst_n       = 1'b0;
        start       = 1'b0;
        force_range = 1'b0;
        comp        = 1'b0;
        busy_cycles = 0;
        repeat (2) @(posedge clk);
        #1;
        if ((^outputs) === 1'bx)
            fail("unknown output in reset");
        if ({en, track, sample, preen, latch, done} !== '0)
            fail("control output high in reset");
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", path)) begin
            $display("error case=0 index=0 no +cases=PATH");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error case=0 index=0 cannot open %s", path);
            $finish(0);
        end

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %f %f %f %f %f %f %f %f %f %f %f %f %d %d %d %d\n",
                             line_case, force_code, range_code, release_force, settle_code,
                             select_code, extra, reset_phase, sensor, reference, offset,
                             level[0], level[1], level[2], level[3], level[4], level[5],
                             level[6], level[7], level[8], expect_range, expect_code,
                             expect_over, expect_settle);
            if (fields != 24) begin
                number = 0;
                case_number = case_number + 1;
                fail($sformatf("case line has %0d fields", fields));
                break;
            end

            range_in = 4'(range_code);
            settle   = 2'(settle_code);
            sel_ref  = select_code[0];
            select   = select_code;
            if (line_case != case_number) begin
                case_number = line_case;
                number      = 0;
                reset_logic;
            end

            number = number + 1;
            if (reset_phase != 0)
                abort;
            else
                convert;
        end

        $display("result errors=%0d cases=%0d conversions=%0d resets=%0d",
                 errors, case_number, total, resets);
        $finish(0);
    end

endmodule
