// =============================================================================
// sequencer_cosim.v  vector ports of the sequencer for d_cosim
// =============================================================================

// vlnggen reorders scalar ports, so the pins go through one vector each way.
// In the d_cosim instance a vector is listed from its left bit to its right
// bit: [pd clk] and [ready rst_n chop_en bias_en].

// d_cosim starts every output at zero, so rst leaves inverted. The operating
// point and the first delay of a run then see rst high, as in power-down.

module sequencer_cosim (
    input  wire [1:0] inputs,
    output wire [3:0] outputs
);

    wire rst;

    sequencer core (
        .clk     (inputs[0]),
        .pd      (inputs[1]),
        .bias_en (outputs[0]),
        .chop_en (outputs[1]),
        .rst     (rst),
        .ready   (outputs[3])
    );

    assign outputs[2] = ~rst;

endmodule
