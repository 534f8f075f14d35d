// ============================================================================
// fuksa_ctrl_cosim.sv     fuksa_ctrl behind one vector each way for d_cosim
// ============================================================================
`timescale 100ns / 100ns

// The 1 MHz clock is made here. d_cosim shortens an analog step only when an
// output changes, so the clock costs no steps while a range settles.
// ngspice runs the logic up to every converged step before it judges that
// step's error, and the Icarus shim reports a time reversal when a rejected
// step then lands more than one time unit (100 ns) behind the logic. Every
// output changes on a clock edge, and fuksa_ctrl.spice puts an analog
// breakpoint less than 100 ns before each such edge.

// ngspice's Icarus shim hangs on an output vector wider than 32 bits, so the
// code, range, over and address_error outputs are left out. The trial bits
// hold the code while done is high, and en gives the range while TRACK is
// high.
module fuksa_ctrl_cosim (
    input  logic [15:0] din,
    output logic [29:0] dout
);

    logic clk = 1'b0;

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Inputs, first bridge node first
    // ------------------------------------------------------------------------
    wire       rst_n       = din[15];
    wire       start       = din[14];
    wire [5:0] address     = {din[8], din[9], din[10], din[11], din[12], din[13]};
    wire       force_range = din[7];
    wire [3:0] range_in    = {din[3], din[4], din[5], din[6]};
    wire [1:0] settle      = {din[1], din[2]};
    wire       comp        = din[0];

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------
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

    fuksa_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .address    (address),
        .force_range(force_range),
        .range_in   (range_in),
        .settle     (settle),
        .comp       (comp),
        .en         (en),
        .selref     (selref),
        .pin        (pin),
        .track      (track),
        .sample     (sample),
        .bits       (bits),
        .preen      (preen),
        .latch      (latch),
        .code       (code),
        .range      (range),
        .over       (over),
        .done       (done),
        .address_error(address_error)
    );

    // ------------------------------------------------------------------------
    // Outputs, first bridge node first
    // ------------------------------------------------------------------------
    function automatic logic [9:0] reversed10(input logic [9:0] value);
        for (int i = 0; i < 10; i++)
            reversed10[9 - i] = value[i];
    endfunction

    function automatic logic [8:0] reversed9(input logic [8:0] value);
        for (int i = 0; i < 9; i++)
            reversed9[8 - i] = value[i];
    endfunction

    function automatic logic [4:0] reversed5(input logic [4:0] value);
        for (int i = 0; i < 5; i++)
            reversed5[4 - i] = value[i];
    endfunction

    assign dout = {reversed9(en), selref, reversed5(pin), track, sample,
                   reversed10(bits), preen, latch, done};

endmodule
