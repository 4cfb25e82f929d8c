// Self-test sequencer testbench

`timescale 1ns / 1ns

module selftest_tb;

    localparam int PERIOD_NS = 1000;
    localparam int COMPARATOR_NS = 5000;
    localparam int RUN_LIMIT = 200;
    localparam int TIMEOUT_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    wire        under;
    wire        over;
    wire        test_on;
    wire  [3:0] leg;
    wire        busy;
    wire        done;
    wire        pass;
    wire  [3:0] status;

    // Window faults, one bit for each leg
    logic [3:0] low_legs = '0;
    logic [3:0] high_legs = '0;
    logic       window_dead = 1'b0;

    int passed = 0;
    int failed = 0;
    int clock_count = 0;
    int start_clock = 0;
    int run_cycles = 0;
    int settle_cycles = 0;
    int leg_cycles[4];
    int leg_faults = 0;
    int leg_order[$];

    selftest dut (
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

    // Model the window with a slow comparator
    // An unbiased comparator reads high, as the transistor window does.
    wire under_now = !test_on || window_dead || |(leg & low_legs);
    wire over_now = !test_on || window_dead || |(leg & high_legs);
    assign #(COMPARATOR_NS) under = under_now;
    assign #(COMPARATOR_NS) over = over_now;

    // Watch the legs
    always @(posedge clk) begin
        clock_count <= clock_count + 1;
        if (test_on && leg == '0) settle_cycles <= settle_cycles + 1;
        if (leg != '0) begin
            if (!$onehot(leg) || !test_on) leg_faults <= leg_faults + 1;
            for (int i = 0; i < 4; i++) if (leg[i]) leg_cycles[i] <= leg_cycles[i] + 1;
        end
    end

    always @(leg) begin
        for (int i = 0; i < 4; i++) if (leg == 4'(1 << i)) leg_order.push_back(i);
    end

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    task automatic clear_watch();
        leg_faults = 0;
        settle_cycles = 0;
        leg_order.delete();
        for (int i = 0; i < 4; i++) leg_cycles[i] = 0;
    endtask

    // Raise start away from the clock edge
    task automatic pulse_start();
        @(negedge clk);
        #(PERIOD_NS / 5) start = 1'b1;
        start_clock = clock_count;
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 3) start = 1'b0;
    endtask

    // Wait for done to rise, since a finished run holds it high until the next start
    task automatic wait_done(output int cycles);
        bit cleared = 1'b0;
        cycles = -1;
        for (int i = 0; i < TIMEOUT_CYCLES; i++) begin
            @(posedge clk);
            #1;
            if (!done) cleared = 1'b1;
            else if (cleared) begin
                cycles = clock_count - start_clock;
                break;
            end
        end
    endtask

    task automatic check_outputs_clear(input string name);
        // Reduce with xor, because the $isunknown of Icarus 13 reads a concatenation as unknown.
        check({name, ": outputs known"}, (^{test_on, leg, busy, done, pass, status}) !== 1'bx);
        check({name, ": outputs low"}, {test_on, leg, busy, done, pass, status} == '0);
    endtask

    task automatic run_case(input string name, input logic [3:0] low, input logic [3:0] high,
                            input bit dead, input logic [3:0] expected_status);
        int cycles;
        low_legs = low;
        high_legs = high;
        window_dead = dead;
        clear_watch();
        $display("run   %s", name);
        fork
            pulse_start();
            wait_done(cycles);
        join
        run_cycles = cycles;
        check($sformatf("%s: done within %0d cycles (%0d)", name, RUN_LIMIT, cycles),
              cycles > 0 && cycles <= RUN_LIMIT);
        check($sformatf("%s: pass = %0d", name, expected_status == 0), pass === (expected_status == 0));
        check($sformatf("%s: status = %0d (got %0d)", name, expected_status, status), status === expected_status);
        check($sformatf("%s: legs in order, one at a time", name),
              leg_faults == 0 && leg_order.size() == 4 && leg_order[0] == 0 && leg_order[1] == 1
              && leg_order[2] == 2 && leg_order[3] == 3);
        check($sformatf("%s: settle for 16 cycles (%0d)", name, settle_cycles), settle_cycles == 16);
        check($sformatf("%s: each leg on for 32 cycles", name),
              leg_cycles[0] == 32 && leg_cycles[1] == 32 && leg_cycles[2] == 32 && leg_cycles[3] == 32);
        check($sformatf("%s: idle after the run", name), !busy && !test_on && leg == '0);
    endtask

    initial begin
        int cycles;

        // Reset
        $display("run   reset");
        #(3 * PERIOD_NS + 100);
        check_outputs_clear("reset");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        check_outputs_clear("after reset release");

        // Pass run
        run_case("pass run", 4'b0000, 4'b0000, 1'b0, 4'd0);

        // Fail at each leg
        for (int i = 0; i < 4; i++) begin
            run_case($sformatf("leg %0d under", i + 1), 4'(1 << i), 4'b0000, 1'b0, 4'(i + 1));
            run_case($sformatf("leg %0d over", i + 1), 4'b0000, 4'(1 << i), 1'b0, 4'(8 + i + 1));
        end

        // Report the first failure only
        run_case("legs 2 and 4 fail", 4'b0010, 4'b1000, 1'b0, 4'd2);
        run_case("legs 3 over and 4 under", 4'b1000, 4'b0100, 1'b0, 4'd11);

        // Fail a window that never wakes
        run_case("dead window", 4'b0000, 4'b0000, 1'b1, 4'd9);

        // Clear the status on the next run
        run_case("pass after a fail", 4'b0000, 4'b0000, 1'b0, 4'd0);

        // Ignore a start during a run
        $display("run   start during a run");
        low_legs = '0;
        high_legs = '0;
        window_dead = 1'b0;
        clear_watch();
        fork
            begin
                int first;
                pulse_start();
                first = start_clock;
                repeat (60) @(posedge clk);
                pulse_start();
                start_clock = first;
            end
            wait_done(cycles);
        join
        check($sformatf("start during a run: run length unchanged (%0d)", cycles), cycles == run_cycles);
        check("start during a run: legs stepped once", leg_order.size() == 4 && leg_cycles[3] == 32);
        check("start during a run: pass", pass === 1'b1 && status === 4'd0);
        repeat (40) @(posedge clk);
        check("start during a run: no second run", !busy && !test_on && done);

        // Reset in the middle of a run
        $display("run   reset during a run");
        low_legs = 4'b0001;
        fork
            pulse_start();
        join
        repeat (80) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #1;
        check_outputs_clear("reset during a run");
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        repeat (250) @(posedge clk);
        check_outputs_clear("after reset during a run");
        run_case("pass after reset", 4'b0000, 4'b0000, 1'b0, 4'd0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer testbench failed");
        $finish(0);
    end

endmodule
