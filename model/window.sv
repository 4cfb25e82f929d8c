// Self-test window

`timescale 1ns / 1ps

module window #(
    parameter real UNDER_TAP = 0.6 / 1.10,
    parameter real OVER_TAP  = 0.6 / 1.30,
    parameter real DELAY_S   = 2.0e-6
) (
    input  real  vout,
    input  real  vref,
    input  logic test_on,
    output logic under,
    output logic over
);

    logic under_now;
    logic over_now;

    // Read high without bias, as the weak pull-up does
    assign under_now = !test_on || vout * UNDER_TAP < vref;
    assign over_now  = !test_on || vout * OVER_TAP > vref;

    // Delay both outputs by the comparator's step response
    assign #(DELAY_S * 1.0e9) under = under_now;
    assign #(DELAY_S * 1.0e9) over  = over_now;

endmodule
