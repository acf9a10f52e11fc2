// ============================================================================
// huab.sv: real-number model of the HUAB readout channel
// ============================================================================
// Parameter defaults are the tt figures of the model bench (signoff sim
// signoff/huab.toml model --corner tt), which writes a full set for each
// corner. Voltages are in volts, currents in amperes, against VSS.

`timescale 1ns / 1ps

module huab #(
    // ------------------------------------------------------------------------
    // Preamp and gain stage
    // ------------------------------------------------------------------------
    parameter real PREAMP_GAIN        = 7.762,         // (OUTP - OUTN) / (INP - INN), into the gain stage
    parameter real PREAMP_POLE_HZ     = 3.784e+06,
    parameter real PREAMP_CM_GAIN     = 1.128e-06,     // (OUTP - OUTN) per volt of input common mode
    parameter real PREAMP_SUPPLY_GAIN = -4.632e-08,    // (OUTP - OUTN) per volt of VDD
    parameter real INPUT_CM_V         = 0.8925,        // input common mode at balance
    parameter real SUPPLY_V           = 1.8,           // VDD at which the two terms above are taken
    parameter real INPUT_OFFSET_V     = 0.0,           // added to INP - INN
    parameter real GAIN_STAGE_GAIN    = 26.4,          // (VOUT - VCM) / (OUTP - OUTN)
    parameter real GAIN_STAGE_POLE_HZ = 8.182e+05,
    parameter real STAGE_SUPPLY_GAIN  = 0.0,           // gain stage VOUT per volt of VDD, in phase at the carrier
    parameter real STAGE_SUPPLY_S     = 0.0,           // and per volt/s of VDD, its quadrature part
    parameter real VCM_V              = 0.8095,
    parameter real VOUT_LOW_V         = 0.03937,
    parameter real VOUT_HEADROOM_V    = 0.00102,       // VDD less the highest VOUT

    // ------------------------------------------------------------------------
    // Balance loop and gate nodes
    // ------------------------------------------------------------------------
    parameter real LOOP_GM_S          = 3.362e-08,     // gate A current per (OUTP - OUTN)
    parameter real LOOP_CURRENT_A     = 2.985e-09,     // largest gate current
    parameter real GATE_LEAK_S        = 9.501e-11,     // loopgm output conductance
    parameter real GATE_CAP_F         = 2.336e-11,     // each gate, MIM and parasitics
    parameter real GATE_SUPPLY_SHARE  = 0.0005476,     // share of the gate capacitance not to VBR
    parameter real GATE_SHARE_SLOPE_V = -0.001193,     // change of that share per volt of Vsg
    parameter real GATE_SUPPLY_S      = 0.0,           // current into each gate per volt of VDD
    parameter real GATE_CM_GM_S       = 7.807e-08,     // gatecm's pull on the gates' mean
    parameter real GATE_CM_VSG_V      = 0.9992,        // VBR less the gates' mean at balance
    parameter real GATE_LOW_V         = 0.04386,
    parameter real GATE_HEADROOM_V    = 0.1157,        // VDD less the highest gate

    // ------------------------------------------------------------------------
    // Balancing pair and the bridge branch it feeds
    // ------------------------------------------------------------------------
    parameter real PAIR_BETA_A_V2     = 0.5709,
    parameter real PAIR_VTH_V         = 0.8233,
    parameter real PAIR_SMOOTHING_V   = 0.07304,       // s of the smoothed overdrive
    parameter real PAIR_VSD_FACTOR    = 0.6565,        // k, 1 for the square law
    parameter real BRANCH_OHM         = 2000.0,
    parameter real BIAS_MIN_A         = 5e-6,          // IBIAS below this turns the channel off

    parameter real TIME_STEP_S        = 0.25e-6
) (
    input  var real VDD,
    input  var real VBR,
    input  var real VSS,
    input  var real IBIAS,
    output var real BRA,
    output var real BRB,
    input  var real INP,
    input  var real INN,
    output var real VOUT,
    output var real VCM
);

    localparam real PI = 3.141592653589793;

    // One-pole sections, discretised exactly at the time step
    localparam real PREAMP_ALPHA     = 1.0 - $exp(-2.0 * PI * PREAMP_POLE_HZ * TIME_STEP_S);
    localparam real GAIN_STAGE_ALPHA = 1.0 - $exp(-2.0 * PI * GAIN_STAGE_POLE_HZ * TIME_STEP_S);

    real preamp_out = 0.0;         // OUTP - OUTN
    real gain_stage_out = 0.0;     // VOUT - VCM before clipping
    real gate_mean = 0.0;          // (GA + GB) / 2
    real gate_difference = 0.0;    // GA - GB
    real vbr_previous = 0.0;
    real vdd_previous = 0.0;
    real supply_out;               // gain stage's own response to VDD
    real vsg_a = GATE_CM_VSG_V;
    real vsg_b = GATE_CM_VSG_V;
    real preamp_target, gate_current, share_a, share_b, gate_a, gate_b, vsd_a, vsd_b;
    bit  powered;
    bit  started = 0;

    // ------------------------------------------------------------------------
    // Balancing device into its branch
    // ------------------------------------------------------------------------
    // Smoothed overdrive s ln(1 + exp((Vsg - Vth) / s)), which follows the
    // device into moderate inversion.
    function automatic real overdrive(input real vsg);
        real x;
        x = (vsg - PAIR_VTH_V) / PAIR_SMOOTHING_V;
        if (x > 40.0)
            return vsg - PAIR_VTH_V;
        return PAIR_SMOOTHING_V * $ln(1.0 + $exp(x));
    endfunction

    // Source-drain voltage of a triode PMOS feeding BRANCH_OHM from VBR:
    // (VBR - Vsd) / R = beta (Veff - k Vsd / 2) Vsd, smaller root.
    function automatic real drain_drop(input real vbr, input real vsg);
        real a, b, c, discriminant;
        a = PAIR_BETA_A_V2 * PAIR_VSD_FACTOR;
        b = PAIR_BETA_A_V2 * overdrive(vsg) + 1.0 / BRANCH_OHM;
        c = vbr / BRANCH_OHM;
        discriminant = b * b - 2.0 * a * c;
        // Saturated: the drain current is beta Veff^2 / 2k
        if (discriminant < 0.0)
            return vbr - BRANCH_OHM * PAIR_BETA_A_V2 * overdrive(vsg) * overdrive(vsg)
                / (2.0 * PAIR_VSD_FACTOR);
        return 2.0 * c / (b + $sqrt(discriminant));
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    always begin
        #(TIME_STEP_S * 1e9);
        powered = IBIAS >= BIAS_MIN_A && VDD - VSS > 0.0;
        if (!started) begin
            gate_mean = VBR - GATE_CM_VSG_V;
            vbr_previous = VBR;
            vdd_previous = VDD;
            started = 1;
        end

        if (!powered) begin
            preamp_out = 0.0;
            gain_stage_out = 0.0;
            gate_difference = 0.0;
            gate_mean = VBR - GATE_CM_VSG_V;
        end else begin
            // signal path
            preamp_target = PREAMP_GAIN * (INP - INN + INPUT_OFFSET_V)
                + PREAMP_CM_GAIN * ((INP + INN) / 2.0 - VSS - INPUT_CM_V)
                + PREAMP_SUPPLY_GAIN * (VDD - VSS - SUPPLY_V);
            preamp_out += PREAMP_ALPHA * (preamp_target - preamp_out);
            gain_stage_out += GAIN_STAGE_ALPHA
                * (GAIN_STAGE_GAIN * preamp_out - gain_stage_out);

            // Gates: the MIMs carry all but each gate's share of a VBR step
            // onto it, gatecm pulls their mean back to VBR less
            // GATE_CM_VSG_V, and loopgm charges their difference. The pull
            // is taken from the last step's VBR, since the present one
            // would add dt GATE_CM_GM_S / GATE_CAP_F of every step, more
            // than the share itself.
            share_a = GATE_SUPPLY_SHARE + GATE_SHARE_SLOPE_V * (vsg_a - GATE_CM_VSG_V);
            share_b = GATE_SUPPLY_SHARE + GATE_SHARE_SLOPE_V * (vsg_b - GATE_CM_VSG_V);
            gate_mean += (1.0 - (share_a + share_b) / 2.0) * (VBR - vbr_previous)
                + TIME_STEP_S / GATE_CAP_F * GATE_CM_GM_S * (vbr_previous - GATE_CM_VSG_V - gate_mean)
                + TIME_STEP_S / GATE_CAP_F * GATE_SUPPLY_S * (VDD - VSS - SUPPLY_V);
            gate_current = LOOP_CURRENT_A * $tanh(LOOP_GM_S * preamp_out / LOOP_CURRENT_A);
            gate_difference += TIME_STEP_S / GATE_CAP_F
                * (2.0 * gate_current - GATE_LEAK_S * gate_difference)
                - (share_a - share_b) * (VBR - vbr_previous);
        end
        vbr_previous = VBR;

        // gates within their range
        gate_a = clip(gate_mean + gate_difference / 2.0, VSS + GATE_LOW_V, VDD - GATE_HEADROOM_V);
        gate_b = clip(gate_mean - gate_difference / 2.0, VSS + GATE_LOW_V, VDD - GATE_HEADROOM_V);
        gate_difference = gate_a - gate_b;
        vsg_a = VBR - gate_a;
        vsg_b = VBR - gate_b;

        // outputs
        vsd_a = drain_drop(VBR - VSS, vsg_a);
        vsd_b = drain_drop(VBR - VSS, vsg_b);
        BRA = VBR - vsd_a;
        BRB = VBR - vsd_b;
        supply_out = STAGE_SUPPLY_GAIN * (VDD - VSS - SUPPLY_V)
            + STAGE_SUPPLY_S * (VDD - vdd_previous) / TIME_STEP_S;
        vdd_previous = VDD;
        VCM = powered ? VSS + VCM_V : VSS;
        VOUT = powered
            ? clip(VCM + gain_stage_out + supply_out, VSS + VOUT_LOW_V, VDD - VOUT_HEADROOM_V)
            : VSS;
    end

endmodule
