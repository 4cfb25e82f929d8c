// Self-test load legs

`timescale 1ns / 1ps

module load_legs #(
    parameter real R_10U_OHM  = 1.2 / 10.0e-6,
    parameter real R_500U_OHM = 1.2 / 0.5e-3,
    parameter real R_1M_OHM   = 1.2 / 1.0e-3,
    parameter real R_1M5_OHM  = 1.2 / 1.5e-3
) (
    input  logic [3:0] leg,
    input  real        vout,
    output real        iload
);

    assign iload = (leg[0] ? vout / R_10U_OHM : 0.0)
                 + (leg[1] ? vout / R_500U_OHM : 0.0)
                 + (leg[2] ? vout / R_1M_OHM : 0.0)
                 + (leg[3] ? vout / R_1M5_OHM : 0.0);

endmodule
