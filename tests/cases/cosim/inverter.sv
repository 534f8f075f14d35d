// ============================================================================
// inverter.sv             Inverter for the d_cosim path test
// ============================================================================
`timescale 1ns / 1ns

module inverter (
    input  logic [0:0] din,
    output logic [0:0] dout
);

    assign dout = ~din;

endmodule
