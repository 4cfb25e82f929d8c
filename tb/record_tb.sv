// Self-test record on the model

`timescale 1ns / 1ps

module record_tb #(
    parameter real DELAY_S = 0.5e-6,
    parameter int  PHASES = 10
);

    localparam real PERIOD_NS = 1000.0;
    localparam int POWER_UP_CYCLES = 30;
    localparam int RUN_LIMIT = 200;
    localparam int TIMEOUT_CYCLES = 250;
    localparam int HOLD_CYCLES = 4;
    localparam int SETTLE_LIMIT = 100;
    localparam real VIN_V = 1.8;
    localparam real VREF_V = 0.6;
    localparam real SETTLED_V = 0.01;
    localparam real SHORT_OHM = 2.0;
    localparam real BRIDGE_OHM = 100.0;
    localparam int FAULTS = 9;
    localparam real PHASE_STEP_NS = PERIOD_NS / PHASES;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    logic [3:0] short_legs = '0;
    logic [3:0] bridge_legs = '0;

    int  cases = 0;
    int  failed = 0;
    int  settle_most = 0;
    real release_peak = 0.0;
    real busy_time;
    real done_time;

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

    window #(.DELAY_S(DELAY_S)) comparators (
        .vout,
        .vref,
        .test_on,
        .under,
        .over
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Stop a bench that hangs
    initial begin
        #(real'(PHASES * FAULTS + 1) * (TIMEOUT_CYCLES + SETTLE_LIMIT + 20) * PERIOD_NS);
        $fatal(1, "record: bench did not finish");
    end

    // Inject the faults
    assign fault_current = (|(leg & short_legs) ? vout / SHORT_OHM : 0.0)
                         - (|(leg & bridge_legs) ? (vin - vout) / BRIDGE_OHM : 0.0);
    assign iload = leg_current + fault_current;

    // Time the run
    always @(posedge busy) busy_time = $realtime;
    always @(posedge done) done_time = $realtime;

    // Track the output's peak after the run
    // vout is polled every 10 ns for 2 us from the fall of test_on, because the peak comes before done rises.
    always @(negedge test_on) begin
        repeat (200) begin
            if (vout > release_peak) release_peak = vout;
            #10;
        end
    end

    // Name the fault
    function automatic string fault_name(input int fault);
        string level;

        if (fault == 0) return "fault-free";
        level = fault % 2 ? "low" : "high";
        return $sformatf("leg %0d %s", (fault + 1) / 2, level);
    endfunction

    // Expect the leg's number, with bit 3 for a high fault
    function automatic logic [3:0] expected_status(input int fault);
        if (fault == 0) return 4'd0;
        return 4'((fault + 1) / 2 + (fault % 2 ? 0 : 8));
    endfunction

    // Wait for vout to return to its set point
    // Every run ends by dropping the 1.5 mA leg at once, which throws the model's output far above its set point,
    // and only the floor sink brings it back. Each case waits for it, so that no case starts where the last one ended.
    task automatic recover(output bit settled);
        settled = 1'b0;
        for (int i = 1; i <= SETTLE_LIMIT; i++) begin
            @(posedge clk);
            if (vout > 1.2 - SETTLED_V && vout < 1.2 + SETTLED_V) begin
                settled = 1'b1;
                if (i > settle_most) settle_most = i;
                break;
            end
        end
    endtask

    task automatic run_case(input int phase, input int fault);
        logic [3:0] expected;
        bit         settled;
        bit         finished;
        bit         ok;
        real        raised;
        real        pin_cycles;
        int         sync_cycles;
        string      problems;

        expected = expected_status(fault);
        problems = "";

        // Reset the sequencer and settle the output
        @(negedge clk);
        rst_n = 1'b0;
        short_legs = '0;
        bridge_legs = '0;
        busy_time = -1.0;
        done_time = -1.0;
        recover(settled);
        if (!settled) problems = {problems, $sformatf(", vout not settled (%.3f V)", vout)};
        @(negedge clk);
        rst_n = 1'b1;

        // Arm the fault, which acts only while its leg is on
        if (fault % 2) short_legs = 4'(1 << ((fault - 1) / 2));
        else if (fault > 0) bridge_legs = 4'(1 << ((fault - 1) / 2));

        // Raise start at the phase after a rising clock edge
        // The pin is driven with a nonblocking assignment, so that at phase 0 the synchroniser samples its old
        // level at that edge, as it would for a pin that changes just after the edge.
        @(posedge clk);
        #(phase * PHASE_STEP_NS);
        raised = $realtime;
        start <= 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #(PERIOD_NS / 3.0) start = 1'b0;

        // Wait for done
        finished = 1'b0;
        while ($realtime - raised < TIMEOUT_CYCLES * PERIOD_NS) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                finished = 1'b1;
                break;
            end
        end

        // Judge the run
        if (finished) begin
            pin_cycles = (done_time - raised) / PERIOD_NS;
            sync_cycles = busy_time < 0.0 ? -1 : int'((done_time - busy_time) / PERIOD_NS);
            if (pin_cycles > RUN_LIMIT || sync_cycles < 0)
                problems = {problems, $sformatf(", not within %0d cycles", RUN_LIMIT)};
            if (pass !== (expected == 0)) problems = {problems, $sformatf(", pass should be %0d", expected == 0)};
            if (status !== expected) problems = {problems, $sformatf(", status should be %0d", expected)};
            if (test_on !== 1'b0 || leg !== 4'b0000) problems = {problems, ", test_on or leg high after done"};
            @(posedge clk);
            #1;
            if (test_on !== 1'b0 || leg !== 4'b0000) problems = {problems, ", test_on or leg high a cycle after done"};
        end else begin
            problems = {problems, $sformatf(", no done within %0d cycles", TIMEOUT_CYCLES)};
        end

        // Print the case
        ok = problems == "";
        cases++;
        if (!ok) failed++;
        if (finished)
            $display("%s  phase %0g ns, delay %.1f us, %s: %0d cycles from the synchronised edge, %.2f from the pin, pass %b, status %0d%s",
                     ok ? "PASS" : "FAIL", phase * PHASE_STEP_NS, DELAY_S * 1.0e6, fault_name(fault), sync_cycles,
                     pin_cycles, pass, status, problems);
        else
            $display("FAIL  phase %0g ns, delay %.1f us, %s: no done, pass %b, status %0d%s",
                     phase * PHASE_STEP_NS, DELAY_S * 1.0e6, fault_name(fault), pass, status, problems);
    endtask

    initial begin
        // Power up in reset
        en = 1'b1;
        repeat (POWER_UP_CYCLES) @(posedge clk);
        $display("record: window delay %.1f us, %0d phases in steps of %0g ns, %0d faults",
                 DELAY_S * 1.0e6, PHASES, PHASE_STEP_NS, FAULTS - 1);

        // Run every phase and fault
        for (int phase = 0; phase < PHASES; phase++)
            for (int fault = 0; fault < FAULTS; fault++)
                run_case(phase, fault);

        $display("record: vout peaked at %.3f V after test_on fell, and settled in %0d cycles at most",
                 release_peak, settle_most);
        $display("record: %0d cases, %0d failed", cases, failed);
        $finish;
    end

endmodule
