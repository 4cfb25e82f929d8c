// Sequencer around the regulator model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int POWER_UP_CYCLES = 30;
    localparam int RUN_LIMIT = 200;
    localparam int TIMEOUT_CYCLES = 300;
    localparam int GAP_CYCLES = 20;
    localparam real VIN_V = 1.8;
    localparam real VREF_V = 0.6;
    localparam real UNDER_V = 1.10;
    localparam real OVER_V = 1.30;

    // Fault elements, switched with the chosen legs
    // A shorted leg keeps only its switch and contacts, about 2 Ohm, which the pass device at
    // its dropout resistance of about 10 Ohm cannot hold above 1.10 V. The bridge from vin
    // pushes about 6 mA into vout at 1.2 V, far more than any leg takes away.
    localparam real SHORT_OHM = 2.0;
    localparam real BRIDGE_OHM = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       en = 1'b0;
    logic       under;
    logic       over;
    logic       test_on;
    logic [3:0] leg;
    logic       busy;
    logic       done;
    logic       pass;
    logic [3:0] status;

    real vin = VIN_V;
    real vref = VREF_V;
    real vout;
    real iin;
    real iload;
    real leg_current;
    real fault_current;

    // Faults, one bit for each leg
    logic [3:0] short_legs = '0;
    logic [3:0] bridge_legs = '0;
    logic       window_bias = 1'b1;
    logic       window_on;

    int  passed = 0;
    int  failed = 0;
    int  done_count = 0;
    int  leg_starts[4];
    real leg_vout[4];
    real done_time = 0.0;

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

    livfold_model regulator (
        .en,
        .vin,
        .iload,
        .vout,
        .iin
    );

    load_legs legs (
        .leg,
        .vout,
        .iload(leg_current)
    );

    window comparators (
        .vout,
        .vref,
        .test_on(window_on),
        .under,
        .over
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Stop a bench that hangs without printing its count
    initial begin
        #(10000.0 * PERIOD_NS);
        $fatal(1, "logic bench did not finish in 10000 cycles");
    end

    // Inject the faults
    assign fault_current = (|(leg & short_legs) ? vout / SHORT_OHM : 0.0)
                         - (|(leg & bridge_legs) ? (vin - vout) / BRIDGE_OHM : 0.0);
    assign iload = leg_current + fault_current;
    assign window_on = test_on & window_bias;

    // Watch the run
    always @(posedge done) begin
        done_count++;
        done_time = $realtime;
    end

    always @(posedge clk) begin
        for (int i = 0; i < 4; i++) if (leg[i] === 1'b1) leg_vout[i] = vout;
    end

    always @(leg) begin
        for (int i = 0; i < 4; i++) if (leg === 4'(1 << i)) leg_starts[i]++;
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
        for (int i = 0; i < 4; i++) begin
            leg_starts[i] = 0;
            leg_vout[i] = 0.0;
        end
    endtask

    // Raise start between clock edges and hold it for four cycles
    task automatic pulse_start(output real raised);
        @(negedge clk);
        #(PERIOD_NS / 5.0) start = 1'b1;
        raised = $realtime;
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 3.0) start = 1'b0;
    endtask

    // Wait for the next rising edge of done
    // A time-out returns -1, which every caller counts as a failure.
    task automatic wait_done(input real raised, input int count_before, output int cycles);
        cycles = -1;
        for (int i = 0; i < TIMEOUT_CYCLES; i++) begin
            @(posedge clk);
            #1;
            if (done_count > count_before) begin
                cycles = int'((done_time - raised) / PERIOD_NS + 0.5);
                break;
            end
        end
    endtask

    function automatic string leg_report();
        return $sformatf("vout at legs 1-4: %.3f %.3f %.3f %.3f V", leg_vout[0], leg_vout[1], leg_vout[2],
                         leg_vout[3]);
    endfunction

    task automatic check_idle(input string name);
        check($sformatf("%s: test_on and leg low", name), test_on === 1'b0 && leg === 4'b0000);
    endtask

    task automatic check_cleared(input string name);
        check($sformatf("%s: every output cleared", name),
              {test_on, leg, busy, done, pass, status} === 12'b0);
    endtask

    task automatic run_case(input string name, input logic [3:0] shorted, input logic [3:0] bridged,
                            input logic bias, input logic [3:0] expected, output int cycles);
        real raised;
        int  count_before;

        $display("run   %s", name);
        short_legs = shorted;
        bridge_legs = bridged;
        window_bias = bias;
        clear_watch();
        count_before = done_count;
        pulse_start(raised);
        wait_done(raised, count_before, cycles);
        $display("      %s", leg_report());

        check($sformatf("%s: done within %0d cycles (%0d)", name, RUN_LIMIT, cycles),
              cycles > 0 && cycles <= RUN_LIMIT);
        check($sformatf("%s: pass = %0d (got %b)", name, expected == 0, pass), pass === (expected == 0));
        check($sformatf("%s: status = %0d (got %0d)", name, expected, status), status === expected);
        check_idle(name);

        short_legs = '0;
        bridge_legs = '0;
        window_bias = 1'b1;
        repeat (GAP_CYCLES) @(posedge clk);
    endtask

    task automatic check_window(input string name);
        for (int i = 0; i < 4; i++)
            check($sformatf("%s: vout inside the window at leg %0d (%.3f V)", name, i + 1, leg_vout[i]),
                  leg_vout[i] > UNDER_V && leg_vout[i] < OVER_V);
    endtask

    initial begin
        int  cycles;
        int  normal_cycles;
        int  count_before;
        real raised;
        real second_raised;

        // Power up in reset
        $display("run   power-up");
        rst_n = 1'b0;
        en = 1'b1;
        repeat (POWER_UP_CYCLES) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check($sformatf("power-up: vout settled (%.3f V)", vout), vout > UNDER_V && vout < OVER_V);
        check_cleared("power-up");

        // Normal run
        run_case("normal run", 4'b0000, 4'b0000, 1'b1, 4'd0, normal_cycles);
        check_window("normal run");

        // Fail low and high at each leg
        for (int i = 0; i < 4; i++) begin
            run_case($sformatf("leg %0d shorted", i + 1), 4'(1 << i), 4'b0000, 1'b1, 4'(i + 1), cycles);
            run_case($sformatf("leg %0d bridged to vin", i + 1), 4'b0000, 4'(1 << i), 1'b1, 4'(8 + i + 1),
                     cycles);
        end

        // Report the first of two failures
        run_case("leg 2 shorted, leg 4 bridged", 4'b0010, 4'b1000, 1'b1, 4'd2, cycles);
        run_case("leg 3 bridged, leg 4 shorted", 4'b1000, 4'b0100, 1'b1, 4'd11, cycles);

        // Dead window
        // Both outputs stay high, so the first leg fails with the over bit set.
        run_case("dead window", 4'b0000, 4'b0000, 1'b0, 4'd9, cycles);

        // Ignore a start during a run
        $display("run   start during a run");
        clear_watch();
        count_before = done_count;
        pulse_start(raised);
        repeat (60) @(posedge clk);
        pulse_start(second_raised);
        wait_done(raised, count_before, cycles);
        $display("      %s", leg_report());
        check($sformatf("start during a run: done at the normal time (%0d, normal %0d)", cycles, normal_cycles),
              cycles > 0 && cycles == normal_cycles);
        check($sformatf("start during a run: pass, status 0 (got %b, %0d)", pass, status),
              pass === 1'b1 && status === 4'd0);
        check_idle("start during a run");
        repeat (normal_cycles) @(posedge clk);
        check($sformatf("start during a run: one run only (%0d done, leg 1 on %0d times)",
                        done_count - count_before, leg_starts[0]),
              done_count == count_before + 1 && leg_starts[0] == 1 && busy === 1'b0);
        check_window("start during a run");

        // Reset in the middle of a run
        $display("run   reset during a run");
        clear_watch();
        pulse_start(raised);
        repeat (90) @(posedge clk);
        $display("      leg %b busy %b before reset", leg, busy);
        check("reset during a run: run in progress", busy === 1'b1 && leg !== 4'b0000);
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #1;
        check_cleared("reset during a run");
        check($sformatf("reset during a run: no load (%.3g A)", iload), iload == 0.0);
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        repeat (GAP_CYCLES) @(posedge clk);
        check_cleared("after reset");
        run_case("normal run after reset", 4'b0000, 4'b0000, 1'b1, 4'd0, cycles);
        check_window("normal run after reset");

        $display("%0d checks passed", passed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
