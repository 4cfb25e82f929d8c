// Self-test sequencer for d_cosim

`timescale 1ns / 1ns

// Keep one input vector and one output vector, because Verilator reorders
// separate ports. d_cosim maps the first node of a SPICE vector to the
// most significant bit.
module selftest_cosim (
    input  wire [4:0]  pins_in,
    output wire [11:0] pins_out
);

    selftest sequencer (
        .clk    (pins_in[4]),
        .rst_n  (pins_in[3]),
        .start  (pins_in[2]),
        .under  (pins_in[1]),
        .over   (pins_in[0]),
        .test_on(pins_out[11]),
        .leg    (pins_out[10:7]),
        .busy   (pins_out[6]),
        .done   (pins_out[5]),
        .pass   (pins_out[4]),
        .status (pins_out[3:0])
    );

endmodule
