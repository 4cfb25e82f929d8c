// Model load step testbench

`timescale 1ns / 1ps

module step_tb #(
    parameter real IQ_A         = 5.2e-6,
    parameter real RDROP_OHM    = 40.0,
    parameter real BANDWIDTH_HZ = 3.0e7,
    parameter real SLEW_PER_S   = 2.0e7,
    parameter real REJECTION_DB = 40.0,
    parameter real VIN_V        = 1.8
);

    logic en = 1'b0;
    real  vin = VIN_V;
    real  iload = 0.0;
    real  vout;
    real  iin;
    real  vout_light;
    real  vout_min;
    real  sum;
    int   count;

    livfold_model #(
        .IQ_A(IQ_A),
        .RDROP_OHM(RDROP_OHM),
        .BANDWIDTH_HZ(BANDWIDTH_HZ),
        .SLEW_PER_S(SLEW_PER_S),
        .REJECTION_DB(REJECTION_DB)
    ) dut (
        .en(en),
        .vin(vin),
        .iload(iload),
        .vout(vout),
        .iin(iin)
    );

    // same load as the transistor step bench
    initial begin
        #1000 en = 1'b1;
        #29000;
        repeat (1000) begin
            #1 iload = iload + 10e-6 / 1000.0;
        end
        #119000;

        // settled output at the light load
        sum = 0.0;
        count = 0;
        repeat (20000) begin
            #1 sum = sum + vout;
            count = count + 1;
        end
        vout_light = sum / count;
        $display("model: vout at 10 uA %0.4f V", vout_light);

        vout_min = vout;
        repeat (1000) begin
            #1 iload = iload + (2e-3 - 10e-6) / 1000.0;
            if (vout < vout_min) vout_min = vout;
        end
        repeat (49000) begin
            #1 if (vout < vout_min) vout_min = vout;
        end
        $display("model: lowest output %0.4f V", vout_min);
        $display("undershoot_mv = %0.3f", 1000.0 * (vout_light - vout_min));
        $finish;
    end

endmodule
