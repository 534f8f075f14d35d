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
    logic       rst_n       = 1'b1;
    logic       start       = 1'b0;
    logic [5:0] address     = 6'd0;
    logic       force_range = 1'b0;
    logic [3:0] range_in    = 4'd0;
    logic [1:0] settle      = 2'd0;
    logic       comp        = 1'b0;
    logic [8:0] en;
    logic       selref;
    logic [4:0] pin;
    logic       track;
    logic       sample;
    logic [9:0] bits;
    logic       preen;
    logic       latch;
    logic [9:0] code;
    logic [3:0] range;
    logic       over;
    logic       done;
    logic       address_error;

    // every port meets the signal of its own name
    fuksa_ctrl dut (.*);

    wire [45:0] outputs = {en, selref, pin, track, sample, bits, preen, latch, code, range, over,
                           done, address_error};

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Case and bookkeeping
    // ------------------------------------------------------------------------
    real    sensor;
    real    reference;
    real    offset;
    real    level [0:8];
    integer force_code;
    integer start_address;
    integer extra;
    integer reset_phase;
    integer change;
    integer force_after;
    integer range_after;
    integer settle_after;
    integer address_after;
    integer expect_range;
    integer expect_code;
    integer expect_over;
    integer expect_settle;
    integer expect_refused;
    integer case_number = 0;
    integer line_case   = 0;
    integer number      = 0;
    integer total       = 0;
    integer resets      = 0;
    integer refusals    = 0;
    integer errors      = 0;

    task automatic fail(input string what);
        $display("error case=%0d index=%0d %s", case_number, number, what);
        errors = errors + 1;
    endtask

    function automatic logic [8:0] groups_of(input integer range_index);
        groups_of = 9'((1 << (range_index + 1)) - 1);
    endfunction

    // ------------------------------------------------------------------------
    // Sensor and comparator
    // ------------------------------------------------------------------------
    // The cdac holds the selected pin's voltage from SAMPLE falling, and the
    // latch decides on the trial bits present when LATCH rises.
    real        vin = 0.0;
    logic [8:0] en_sampled;
    logic       selref_sampled;
    logic [4:0] pin_sampled;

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
        pin_sampled    = pin;
        vin = (selref ? reference : sensor) * UNIT_CURRENT * cells(en) * level[top_group(en)];
    end

    always @(posedge latch)
        comp <= (vin * 1024.0 / VREF + offset > $itor(bits));

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------
    // cycle counts rising clock edges from the one that takes START (cycle 0),
    // which is the third rising edge after START rises. With N cycles of
    // settling, SAMPLE falls and PREEN rises at cycle N, TRACK and the groups
    // fall at N + 1, LATCH fills the second half of cycles N + 2 to N + 11,
    // each following rising edge takes one trial, and done rises with PREEN
    // falling at N + 12. Inputs are read only at cycle 0, except force_range
    // and range_in, which set the next range at done. A START on a refused
    // address raises address_error at cycle 0 and starts nothing, and the
    // next START that converts clears it. selref and pin come from the
    // address of the case line, which the bench holds until START is taken.
    logic [2:0]  start_seen;
    logic        busy;
    integer      cycle;
    integer      span;
    integer      trial_bit;
    logic [8:0]  ref_en;
    logic        ref_selref;
    logic [4:0]  ref_pin;
    logic        ref_track;
    logic        ref_sample;
    logic [9:0]  ref_bits;
    logic        ref_preen;
    logic        ref_latch;
    logic [9:0]  ref_code;
    logic [3:0]  ref_range;
    logic        ref_over;
    logic        ref_done;
    logic        ref_address_error;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen = 3'b000;
            busy       = 1'b0;
            cycle      = 0;
            span       = 0;
            ref_en     = '0;
            ref_selref = 1'b0;
            ref_pin    = '0;
            ref_track  = 1'b0;
            ref_sample = 1'b0;
            ref_bits   = '0;
            ref_preen  = 1'b0;
            ref_latch  = 1'b0;
            ref_code   = '0;
            ref_range  = '0;
            ref_over   = 1'b0;
            ref_done   = 1'b0;
            ref_address_error = 1'b0;
        end else begin
            ref_latch = 1'b0;
            if (busy) begin
                cycle = cycle + 1;
                if (cycle == span) begin
                    ref_sample = 1'b0;
                    ref_preen  = 1'b1;
                end
                if (cycle == span + 1) begin
                    ref_track = 1'b0;
                    ref_en    = '0;
                end
                if (cycle >= span + 3 && cycle <= span + 12) begin
                    trial_bit           = span + 12 - cycle;
                    ref_bits[trial_bit] = comp;
                    if (trial_bit > 0)
                        ref_bits[trial_bit - 1] = 1'b1;
                end
                if (cycle == span + 12) begin
                    busy      = 1'b0;
                    ref_preen = 1'b0;
                    ref_done  = 1'b1;
                    ref_code  = ref_bits;
                    ref_range = 4'(expect_range);
                    ref_over  = (ref_bits >= 10'd1020);
                end
            end else if (start_seen[1] && !start_seen[2] && expect_refused != 0) begin
                ref_address_error = 1'b1;
            end else if (start_seen[1] && !start_seen[2]) begin
                busy       = 1'b1;
                cycle      = 0;
                span       = expect_settle;
                ref_en     = groups_of(expect_range);
                ref_selref = (start_address == 63);
                ref_pin    = (start_address == 63) ? 5'd31 : 5'(start_address);
                ref_track  = 1'b1;
                ref_sample = 1'b1;
                ref_bits   = 10'b10_0000_0000;
                ref_done   = 1'b0;
                ref_address_error = 1'b0;
            end
            start_seen = {start_seen[1:0], start};
        end
    end

    always @(negedge clk)
        if (busy && cycle >= span + 2 && cycle <= span + 11)
            ref_latch = 1'b1;

    // ------------------------------------------------------------------------
    // Comparison at every clock edge
    // ------------------------------------------------------------------------
    localparam int SIGNALS = 13;

    logic [SIGNALS-1:0] mismatched = '0;
    time                first_mismatch;
    integer             edges = 0;

    function automatic string signal_name(input integer index);
        case (index)
            0:       signal_name = "en";
            1:       signal_name = "selref";
            2:       signal_name = "pin";
            3:       signal_name = "track";
            4:       signal_name = "sample";
            5:       signal_name = "bits";
            6:       signal_name = "preen";
            7:       signal_name = "latch";
            8:       signal_name = "code";
            9:       signal_name = "range";
            10:      signal_name = "over";
            11:      signal_name = "done";
            default: signal_name = "address_error";
        endcase
    endfunction

    task automatic compare_signal(input integer index, input logic [9:0] found,
                                  input logic [9:0] wanted);
        if (found !== wanted) begin
            if (mismatched == '0)
                first_mismatch = $time;
            mismatched[index] = 1'b1;
        end
    endtask

    wire [45:0] expected = {ref_en, ref_selref, ref_pin, ref_track, ref_sample, ref_bits,
                            ref_preen, ref_latch, ref_code, ref_range, ref_over, ref_done,
                            ref_address_error};

    always @(clk) begin
        #1;
        edges = edges + 1;
        if (outputs !== expected)
            compare_signals;
    end

    task automatic compare_signals;
        compare_signal(0, en, ref_en);
        compare_signal(1, selref, ref_selref);
        compare_signal(2, pin, ref_pin);
        compare_signal(3, track, ref_track);
        compare_signal(4, sample, ref_sample);
        compare_signal(5, bits, ref_bits);
        compare_signal(6, preen, ref_preen);
        compare_signal(7, latch, ref_latch);
        compare_signal(8, code, ref_code);
        compare_signal(9, range, ref_range);
        compare_signal(10, over, ref_over);
        compare_signal(11, done, ref_done);
        compare_signal(12, address_error, ref_address_error);
    endtask

    // One error for each conversion or reset whose outputs left the sequence
    task automatic report_sequence;
        string names;
        if (mismatched != '0) begin
            names = "";
            for (int index = 0; index < SIGNALS; index++)
                if (mismatched[index])
                    names = {names, (names == "") ? "" : ",", signal_name(index)};
            fail($sformatf("%s left the reference sequence at %0t", names, first_mismatch));
            mismatched = '0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Edge records
    // ------------------------------------------------------------------------
    time    start_time;
    integer sample_rises;
    integer latches;
    integer track_cycles;
    integer sample_cycles;
    integer busy_cycles = 0;

    always @(posedge sample) sample_rises = sample_rises + 1;
    always @(posedge latch)  latches      = latches + 1;

    // Counted on the falling edge, away from the edge that moves them
    always @(negedge clk) begin
        if (track === 1'b1)
            track_cycles = track_cycles + 1;
        if (sample === 1'b1)
            sample_cycles = sample_cycles + 1;
    end

    task automatic finish_run;
        report_sequence;
        $display("result errors=%0d cases=%0d conversions=%0d resets=%0d refusals=%0d edges=%0d",
                 errors, case_number, total, resets, refusals, edges);
        $finish(0);
    endtask

    always @(posedge clk) begin
        busy_cycles = busy_cycles + 1;
        if (busy_cycles > WATCHDOG) begin
            fail("no done within the watchdog");
            finish_run;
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

    // The inputs change in the phase that change names: 1 settling,
    // 2 release, 3 trials.
    task automatic change_inputs;
        case (change)
            1: begin
                @(posedge sample);
                #(2 * PERIOD + QUIET);
            end
            2: begin
                @(negedge sample);
                #(QUIET);
            end
            default: begin
                wait (latches == 3);
                #(QUIET / 2);
            end
        endcase
        force_range = force_after[0];
        range_in    = 4'(range_after);
        settle      = 2'(settle_after);
        address     = 6'(address_after);
    endtask

    task automatic convert;
        logic [9:0] code_done;
        logic [3:0] range_done;
        logic       over_done;

        // START and force_range change away from the clock edges
        @(posedge clk);
        #(QUIET);
        sample_rises  = 0;
        latches       = 0;
        track_cycles  = 0;
        sample_cycles = 0;
        busy_cycles   = 0;
        force_range   = force_code[0];
        start_time    = $time;

        fork
            pulse_start;
            begin
                if (change != 0)
                    change_inputs;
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
            begin
                if (extra == 3) begin
                    wait (latches == 8);
                    #(QUIET / 2);
                    pulse_start;
                end
            end
            @(posedge done);
        join
        #1;
        code_done  = code;
        range_done = range;
        over_done  = over;

        // Reading against the reference rule
        if (range_done !== 4'(expect_range) || code_done !== 10'(expect_code)
            || over_done !== expect_over[0])
            fail($sformatf("read range %0d code %0d over %0d, expected %0d %0d %0d",
                           range_done, code_done, over_done, expect_range, expect_code,
                           expect_over));

        // Result must hold and no conversion may follow
        repeat (8) @(posedge clk);
        #2;
        if (sample_rises != 1)
            fail($sformatf("%0d conversions for one START", sample_rises));
        report_sequence;

        total = total + 1;
        $display("conversion case=%0d index=%0d range=%0d code=%0d over=%0d",
                 case_number, number, range_done, code_done, over_done,
                 " en=%0d selref=%0d pin=%0d settle=%0d track=%0d latches=%0d", en_sampled,
                 selref_sampled, pin_sampled, sample_cycles, track_cycles, latches);
    endtask

    // ------------------------------------------------------------------------
    // One START on a refused address
    // ------------------------------------------------------------------------
    task automatic refuse;
        @(posedge clk);
        #(QUIET);
        sample_rises = 0;
        busy_cycles  = 0;
        force_range  = force_code[0];
        pulse_start;
        repeat (4) @(posedge clk);
        #2;
        if (sample_rises != 0)
            fail("a refused address started a conversion");
        report_sequence;

        refusals = refusals + 1;
        $display("refusal case=%0d index=%0d error=%0d", case_number, number, address_error);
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
        #2;
        if (sample_rises != 0)
            fail("a conversion started after reset without START");
        report_sequence;

        resets = resets + 1;
        $display("abort case=%0d index=%0d phase=%0d", case_number, number, reset_phase);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Each line of the case file is one conversion, with these fields:
    //   case force range_in settle address extra reset change force_after
    //   range_after settle_after address_after sensor reference offset
    //   l0 l1 l2 l3 l4 l5 l6 l7 l8 range code over cycles refused
    // A new case number resets the logic first. force sets force_range
    // before START. extra = 1 pulses START once while settling and once
    // during the trials, and extra = 2 pulses it at 1 kHz from the first
    // START until done has risen, and extra = 3 pulses it so that the logic
    // sees its edge in the last trial. reset names the phase in which rst_n cuts
    // the conversion short, or is 0. change names the phase in which
    // force_range, range_in, settle and the address take their after values,
    // or is 0. sensor is the resistance of the addressed pin and reference
    // that of REFRES. offset is the comparator offset in LSB, and l0 to l8
    // scale the level currents. range, code and over are the reading that the
    // reference rule expects, and cycles its settling time. refused is 1 when
    // the logic must refuse the address, and the reading is then 0.
    string  path;
    integer file;
    integer fields;
    integer range_code;
    integer settle_code;
    integer address_code;

    task automatic reset_logic;
        rst_n       = 1'b0;
        start       = 1'b0;
        force_range = 1'b0;
        comp        = 1'b0;
        busy_cycles = 0;
        repeat (2) @(posedge clk);
        #2;
        if ((^outputs) === 1'bx)
            fail("unknown output in reset");
        report_sequence;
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
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %f %f %f %f %f %f %f %f %f %f %f %f %d %d %d %d %d\n",
                             line_case, force_code, range_code, settle_code, address_code,
                             extra, reset_phase, change, force_after, range_after,
                             settle_after, address_after, sensor, reference, offset,
                             level[0], level[1], level[2], level[3], level[4], level[5],
                             level[6], level[7], level[8], expect_range, expect_code,
                             expect_over, expect_settle, expect_refused);
            if (fields != 29) begin
                number = 0;
                case_number = case_number + 1;
                fail($sformatf("case line has %0d fields", fields));
                break;
            end

            range_in = 4'(range_code);
            settle   = 2'(settle_code);
            address  = 6'(address_code);
            start_address = address_code;
            if (line_case != case_number) begin
                case_number = line_case;
                number      = 0;
                reset_logic;
            end

            number = number + 1;
            if (expect_refused != 0)
                refuse;
            else if (reset_phase != 0)
                abort;
            else
                convert;
        end

        finish_run;
    end

endmodule
