// Livfold regulator model

`timescale 1ns / 1ps

module livfold_model #(
    parameter real IQ_A         = 5.2e-6,   // quiescent current
    parameter real RDROP_OHM    = 10.0,     // dropout resistance
    parameter real BANDWIDTH_HZ = 3.6e7,    // loop bandwidth at 2 mA
    parameter real SLEW_PER_S   = 2.4e7,    // pass-gate slew at a 50 mV dip, as e-folds of pass current per second
    parameter real REJECTION_DB = 48.0,     // supply rejection
    parameter real STEP_NS      = 0.5
) (
    input  logic en,
    input  real  vin,
    input  real  iload,
    output real  vout,
    output real  iin
);

    localparam real PI = 3.141592653589793;

    // design constants
    localparam real COUT_F     = 100.25e-12;  // cap_mim_m3_1 bank and the vout wiring
    localparam real VOUT_SET_V = 1.2;
    localparam real VIN_SET_V  = 1.8;         // input at which the output sits at VOUT_SET_V
    localparam real I_FULL_A   = 2.0e-3;      // load at which BANDWIDTH_HZ is taken
    localparam real I_FLOOR_A  = 2.0e-6;      // divider and floor sink on vout, part of IQ_A
    localparam real OUTER_HZ   = 3.0e4;       // OTA integrator crossover
    localparam real SLEW_DIP_V = 0.05;        // dip at which SLEW_PER_S is taken

    real dt;
    real vset;
    real error;
    real ipass;
    real ifloor;
    real g_loop;
    real dvout;
    real dipass;
    real dip;
    real slew_limit;
    real ipass_max;

    initial begin
        vout    = 0.0;
        iin     = 0.0;
        ipass   = 0.0;
    end

    always begin
        #(STEP_NS);
        dt = STEP_NS * 1e-9;

        // divider and floor sink, resistive to vout
        ifloor = I_FLOOR_A * vout / VOUT_SET_V;

        if (en === 1'b1) begin
            // set point moved by the input through the supply rejection
            vset  = VOUT_SET_V + (vin - VIN_SET_V) * 10.0 ** (-REJECTION_DB / 20.0);
            error = vset - vout;

            // charge balance on Cout
            dvout = (ipass - iload - ifloor) / COUT_F * dt;

            // FVF loop: its transconductance, 2 pi BW Cout at the full load, scales with the
            // pass current as gm(MP) does
            g_loop = 2.0 * PI * BANDWIDTH_HZ * COUT_F * (ipass + I_FLOOR_A) / I_FULL_A;
            dipass = -g_loop * dvout;

            // Cc path
            // While vout falls, Cc drags the fold node down and the cascode discharges the pass
            // gate, so the pass current rises by a share of itself per second that grows with the
            // dip from zero, SLEW_PER_S at SLEW_DIP_V.
            dip = (error > 0.0) ? error : 0.0;
            if (dvout < 0.0) dipass = dipass + SLEW_PER_S * dip / SLEW_DIP_V * (ipass + I_FLOOR_A) * dt;

            // OTA integrates the remaining error
            // The transistors' starvation sink also pulls the gate down while vout sits below its
            // target, so their recovery is faster than this term. The model leaves the recovery
            // to the loop and the OTA, because only the undershoot is compared.
            dipass = dipass + g_loop * 2.0 * PI * OUTER_HZ * error * dt;

            // gate slew bound
            // The rate taken at SLEW_DIP_V already holds the loop's own answer, so the sum may not
            // pass it there, nor the Cc path's rate at a deeper dip.
            slew_limit = SLEW_PER_S * (ipass + I_FLOOR_A) * dt;
            if (dip > SLEW_DIP_V) slew_limit = slew_limit * dip / SLEW_DIP_V;
            if (dipass > slew_limit) dipass = slew_limit;
            if (dipass < -slew_limit) dipass = -slew_limit;
            ipass = ipass + dipass;

            // dropout: the pass device fully on is a resistor
            ipass_max = (vin - vout) / RDROP_OHM;
            if (ipass > ipass_max) ipass = ipass_max;
            if (ipass < 0.0) ipass = 0.0;

            vout = vout + dvout;
            iin  = ipass + IQ_A - I_FLOOR_A;
        end else begin
            ipass   = 0.0;
            vout    = vout - (iload + ifloor) / COUT_F * dt;
            iin     = 0.0;
        end

        // body diode of the pass device above, ground below
        if (vout > vin) vout = vin;
        if (vout < 0.0) vout = 0.0;
    end

endmodule
