// -----------------------------------------------------------------------------
// golif_ctrl_cosim.sv: control logic in d_cosim, with its own clock
// -----------------------------------------------------------------------------
// d_cosim takes ports by position, so the logic sees one input vector and one
// output vector. The first node of each bracket list in the deck is the
// vector's top bit.
//
// The clock runs inside Icarus. From an analog source, each of its edges would
// be an ngspice time point of the whole filter.
`timescale 1ns / 1ps

module golif_ctrl_cosim #(
    parameter real CLOCK_HZ = 40_000.0
) (
    input  wire [2:0] inputs,
    output wire [3:0] outputs
);

    logic clock = 1'b0;

    always #(0.5e9 / CLOCK_HZ) clock = ~clock;

    golif_ctrl ctrl (
        .clk     (clock),
        .rst_n   (inputs[2]),
        .mode_i  (inputs[1]),
        .test_i  (inputs[0]),
        .sel_g_o (outputs[3]),
        .sel_m_o (outputs[2]),
        .tm_o    (outputs[1]),
        .valid_o (outputs[0])
    );

endmodule
