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
    parameter real PREAMP_GAIN        = 8.646,           // (OUTP - OUTN) / (INP - INN)
    parameter real PREAMP_POLE_HZ     = 1.908e+06,
    parameter real INPUT_OFFSET_V     = 0.0,             // added to INP - INN
    parameter real GAIN_STAGE_GAIN    = 23.42,           // (VOUT - VCM) / (OUTP - OUTN)
    parameter real GAIN_STAGE_POLE_HZ = 8.927e+05,
    parameter real VCM_V              = 0.8666,
    parameter real VOUT_LOW_V         = 0.03118,
    parameter real VOUT_HEADROOM_V    = 0.001243,        // VDD less the highest VOUT

    // ------------------------------------------------------------------------
    // Balance loop
    // ------------------------------------------------------------------------
    parameter real LOOP_GM_S          = 2.855e-08,       // gate A current per (OUTP - OUTN)
    parameter real LOOP_CURRENT_A     = 2.525e-09,       // largest gate current
    parameter real GATE_LEAK_S        = 8.155e-11,       // loopgm output conductance
    parameter real GATE_CAP_F         = 2.12e-11,
    parameter real GATE_CM_VSG_V      = 1.008,           // VBR - VG_CM
    parameter real GATE_LOW_V         = 0.04325,
    parameter real GATE_HEADROOM_V    = 0.09315,         // VDD less the highest gate

    // ------------------------------------------------------------------------
    // Balancing pair, triode law, and the bridge branch it feeds
    // ------------------------------------------------------------------------
    parameter real PAIR_BETA_A_V2     = 0.5285,
    parameter real PAIR_VTH_V         = 0.8034,
    parameter real PAIR_VSD_FACTOR    = -0.01805,        // 1 for the square law
    parameter real BRANCH_OHM         = 2000.0,
    parameter real BIAS_MIN_A         = 5e-6,            // IBIAS below this turns the channel off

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
    real vsg_difference = 0.0;     // Vsg(MPA) - Vsg(MPB), held by the MIMs
    real vsg_a, vsg_b, gate_a, gate_b, gate_current;
    real vsd_a, vsd_b;
    bit  powered;

    // ------------------------------------------------------------------------
    // Balancing device into its branch
    // ------------------------------------------------------------------------
    // Source-drain voltage of a triode PMOS feeding BRANCH_OHM from VBR:
    // (VBR - Vsd) / R = beta ((Vsg - Vth) Vsd - k Vsd^2 / 2), smaller root.
    function automatic real drain_drop(input real vbr, input real vsg);
        real overdrive, a, b, discriminant;
        overdrive = vsg - PAIR_VTH_V;
        if (overdrive <= 0.0)
            return vbr;
        a = PAIR_BETA_A_V2 * PAIR_VSD_FACTOR;
        b = PAIR_BETA_A_V2 * overdrive + 1.0 / BRANCH_OHM;
        discriminant = b * b - 2.0 * a * vbr / BRANCH_OHM;
        // Saturated: the drain current is beta Vov^2 / 2k
        if (discriminant < 0.0)
            return vbr - BRANCH_OHM * PAIR_BETA_A_V2 * overdrive * overdrive / (2.0 * PAIR_VSD_FACTOR);
        return (b - $sqrt(discriminant)) / a;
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

        if (!powered) begin
            preamp_out = 0.0;
            gain_stage_out = 0.0;
            vsg_difference = 0.0;
        end else begin
            // signal path
            preamp_out += PREAMP_ALPHA
                * (PREAMP_GAIN * (INP - INN + INPUT_OFFSET_V) - preamp_out);
            gain_stage_out += GAIN_STAGE_ALPHA
                * (GAIN_STAGE_GAIN * preamp_out - gain_stage_out);

            // Balance loop: loopgm charges the gate capacitors, and gatecm
            // holds the gates' mean at VG_CM, which tracks VBR.
            gate_current = LOOP_CURRENT_A * $tanh(LOOP_GM_S * preamp_out / LOOP_CURRENT_A);
            vsg_difference -= TIME_STEP_S / GATE_CAP_F
                * (2.0 * gate_current + GATE_LEAK_S * vsg_difference);
        end

        // gates within their range
        gate_a = clip(VBR - GATE_CM_VSG_V - vsg_difference / 2.0, GATE_LOW_V, VDD - GATE_HEADROOM_V);
        gate_b = clip(VBR - GATE_CM_VSG_V + vsg_difference / 2.0, GATE_LOW_V, VDD - GATE_HEADROOM_V);
        vsg_a = VBR - gate_a;
        vsg_b = VBR - gate_b;
        vsg_difference = vsg_a - vsg_b;

        // outputs
        vsd_a = drain_drop(VBR - VSS, vsg_a);
        vsd_b = drain_drop(VBR - VSS, vsg_b);
        BRA = VBR - vsd_a;
        BRB = VBR - vsd_b;
        VCM = powered ? VSS + VCM_V : VSS;
        VOUT = powered
            ? clip(VCM + gain_stage_out, VSS + VOUT_LOW_V, VDD - VOUT_HEADROOM_V)
            : VSS;
    end

endmodule
