// ============================================================================
// fuksa_ctrl_reset_tb.sv  Unknown outputs of fuksa_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module fuksa_ctrl_reset_tb;

    localparam int PERIOD   = 1000;
    localparam int HALF     = PERIOD / 2;
    localparam int QUIET    = 300;
    localparam int WATCHDOG = 5000;

    localparam int SETTLING = 1;
    localparam int RELEASE  = 2;
    localparam int WARMUP   = 3;
    localparam int TRIAL    = 4;
    localparam int DONE     = 5;
    localparam int SHORT    = 6;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    // Every input but the clock starts unknown, as it may at power-up.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic [5:0] address;
    logic       force_range;
    logic [3:0] range_in;
    logic [1:0] settle;
    logic       comp;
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
    // Bookkeeping
    // ------------------------------------------------------------------------
    string  phase       = "start-up";
    logic   armed       = 1'b0;
    integer unknown     = 0;
    integer checks      = 0;
    integer resets      = 0;
    integer conversions = 0;
    integer errors      = 0;
    integer seed        = 7;
    integer busy_cycles = 0;
    integer latches     = 0;

    task automatic fail(input string what);
        $display("error phase=%s %s", phase, what);
        errors = errors + 1;
    endtask

    // Unknown bits go to the count of check, not to the errors
    function automatic logic known(input logic [45:0] value);
        known = ((^value) !== 1'bx);
    endfunction

    task automatic check(input string where);
        integer count;
        count = 0;
        for (int i = 0; i < 46; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count = count + 1;
        checks = checks + 1;
        if (count != 0) begin
            $display("unknown phase=%s at=%s time=%0t bits=%0d outputs=%b", phase, where, $time,
                     count, outputs);
            unknown = unknown + count;
        end
    endtask

    // Every output is checked on both clock edges once reset has been asserted
    always @(posedge clk) if (armed) begin
        #1;
        check("rise");
    end

    always @(negedge clk) if (armed) begin
        #1;
        check("fall");
    end

    always @(posedge clk) begin
        busy_cycles = busy_cycles + 1;
        if (busy_cycles > WATCHDOG) begin
            fail("no progress within the watchdog");
            $display("result unknown=%0d checks=%0d resets=%0d conversions=%0d errors=%0d",
                     unknown, checks, resets, conversions, errors);
            $finish(0);
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // COMP holds its last decision, and before the first one it is unknown.
    always @(posedge latch) begin
        latches = latches + 1;
        comp <= $random(seed);
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    task automatic assert_reset;
        rst_n = 1'b0;
        #1;
        check("assert");
        if (known(outputs) && outputs != '0)
            fail($sformatf("outputs %h one ns after rst_n fell", outputs));
        resets = resets + 1;
    endtask

    task automatic release_reset;
        @(negedge clk);
        #(QUIET);
        rst_n = 1'b1;
    endtask

    task automatic pulse_start;
        start = 1'b1;
        #(2 * PERIOD);
        start = 1'b0;
    endtask

    task automatic convert;
        busy_cycles = 0;
        @(posedge clk);
        #(QUIET);
        pulse_start;
        @(posedge done);
        #1;
        check("done");
        conversions = conversions + 1;
    endtask

    task automatic refuse;
        busy_cycles = 0;
        @(posedge clk);
        #(QUIET);
        pulse_start;
        repeat (4) @(posedge clk);
        #1;
        check("refused");
        if (address_error !== 1'b1 || track !== 1'b0)
            fail("a refused address started a conversion or raised no error");
    endtask

    // Every sensor pin and then REFRES, so that each stored range is read
    task automatic scan;
        for (int index = 0; index <= 24; index++) begin
            address = (index < 24) ? 6'(index) : 6'd63;
            convert;
        end
    endtask

    // Reset cuts a conversion short at the given point, then one whole
    // conversion must follow.
    function automatic string name_of(input integer kind, input integer point);
        case (kind)
            SETTLING: name_of = "settling";
            RELEASE:  name_of = "release";
            WARMUP:   name_of = "warmup";
            TRIAL:    name_of = $sformatf("trial_%0d", point);
            DONE:     name_of = "done";
            default:  name_of = "short";
        endcase
    endfunction

    task automatic reset_during(input integer kind, input integer point);
        phase       = name_of(kind, point);
        busy_cycles = 0;
        latches     = 0;
        @(posedge clk);
        #(QUIET);
        fork
            pulse_start;
            begin
                case (kind)
                    SETTLING: begin
                        @(posedge sample);
                        #(3 * PERIOD + QUIET);
                        if (sample !== 1'b1)
                            fail("SAMPLE low");
                    end
                    RELEASE: begin
                        @(negedge sample);
                        #(QUIET);
                        if (track !== 1'b1 || sample !== 1'b0)
                            fail("not in the release cycle");
                    end
                    WARMUP: begin
                        @(negedge track);
                        #(QUIET);
                        if (preen !== 1'b1 || latches != 0)
                            fail("not in the warm-up cycle");
                    end
                    TRIAL: begin
                        wait (latches == point);
                        #(QUIET / 2);
                        if (latch !== 1'b1)
                            fail("LATCH low");
                    end
                    DONE: begin
                        @(posedge done);
                        #(2 * PERIOD + QUIET);
                    end
                    SHORT: begin
                        @(posedge sample);
                        #(PERIOD + QUIET);
                    end
                    default: fail("unknown phase");
                endcase
            end
        join

        assert_reset;
        if (kind == SHORT) begin
            // Asserted and released between two clock edges
            #(HALF - QUIET - 100);
            rst_n = 1'b1;
        end else begin
            repeat (2) @(posedge clk);
            release_reset;
        end
        repeat (3) @(posedge clk);
        #1;
        if (known(outputs) && outputs != '0)
            fail($sformatf("outputs %h after reset without START", outputs));
        convert;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        rst_n       = 1'bx;
        start       = 1'bx;
        address     = 6'bx;
        force_range = 1'bx;
        range_in    = 4'bx;
        settle      = 2'bx;
        comp        = 1'bx;

        // Start-up with reset asserted and the inputs still unknown
        #(QUIET);
        armed = 1'b1;
        assert_reset;
        repeat (3) @(posedge clk);
        start       = 1'b0;
        address     = 6'd5;
        force_range = 1'b1;
        range_in    = 4'd8;
        settle      = 2'd0;
        release_reset;
        phase = "first";
        convert;

        // Reset in every state of the sequencer and at every trial
        reset_during(SETTLING, 0);
        reset_during(RELEASE, 0);
        reset_during(WARMUP, 0);
        for (int trial = 1; trial <= 10; trial++)
            reset_during(TRIAL, trial);
        reset_during(DONE, 0);
        reset_during(SHORT, 0);

        // Reset in idle, and once more on the range rule and the reference input
        phase = "idle";
        repeat (3) @(posedge clk);
        #(QUIET);
        assert_reset;
        release_reset;
        force_range = 1'b0;
        address     = 6'd63;
        settle      = 2'd3;
        convert;
        reset_during(SETTLING, 0);

        // The range of every pin after reset, a refused address, and reset
        // in the middle of a scan
        phase  = "scan";
        settle = 2'd0;
        scan;
        phase   = "refused";
        address = 6'd40;
        refuse;
        address = 6'd11;
        reset_during(SETTLING, 0);
        phase = "scan_after_reset";
        scan;

        $display("result unknown=%0d checks=%0d resets=%0d conversions=%0d errors=%0d",
                 unknown, checks, resets, conversions, errors);
        $finish(0);
    end

endmodule
