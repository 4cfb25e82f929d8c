// Sequencer reset from unknown inputs

`timescale 1ns / 1ns

module reset_tb;

    localparam int PERIOD_NS = 1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       under;
    logic       over;
    logic       test_on;
    logic [3:0] leg;
    logic       busy;
    logic       done;
    logic       pass;
    logic [3:0] status;

    int unknowns = 0;

    selftest sequencer (
        .clk,
        .rst_n,
        .start,
        .under,
        .over,
        .test_on,
        .leg,
        .busy,
        .done,
        .pass,
        .status
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Count the output bits that are x or z
    // Test bit by bit, because the $isunknown of Icarus 13 reads a concatenation as unknown.
    task automatic check_outputs(input string point);
        logic [11:0] outputs;
        int          count;

        outputs = {test_on, leg, busy, done, pass, status};
        count = 0;
        for (int i = 0; i < 12; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        unknowns += count;
        $display("%-32s test_on %b leg %b busy %b done %b pass %b status %b: %0d unknown", point, test_on, leg,
                 busy, done, pass, status, count);
    endtask

    initial begin
        // Assert reset from power-up with every other input unknown
        rst_n = 1'b0;
        start = 1'bx;
        under = 1'bx;
        over = 1'bx;
        @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("reset at the first clock edge");
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("reset after four cycles");

        // Release reset while the inputs are still unknown
        rst_n = 1'b1;
        #1;
        check_outputs("reset released");
        @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("one cycle after release");
        repeat (8) @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("nine cycles of unknown inputs");

        // Give the inputs their idle levels
        start = 1'b0;
        under = 1'b1;
        over = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("one cycle of known inputs");
        repeat (8) @(posedge clk);
        #(PERIOD_NS / 4);
        check_outputs("nine cycles of known inputs");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
