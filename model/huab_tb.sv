// ============================================================================
// huab_tb.sv: gauge bridge and supplies around the channel model
// ============================================================================
// Runs are set by plusargs and write one sample row per time step from
// +record_ms on: time, Vin, VOUT, OUTP - OUTN, GA, GB.

`timescale 1ns / 1ps

`ifndef HUAB_PARAMETERS
`define HUAB_PARAMETERS .TIME_STEP_S(0.25e-6)
`endif
`ifndef HUAB_INPUT_OFFSET
`define HUAB_INPUT_OFFSET 0.0
`endif

module huab_tb;

    localparam real PI      = 3.141592653589793;
    localparam real CARRIER = 22e3;
    localparam real GAUGE   = 1000.0;

    real vdd = 1.8, vbr = 1.8, vss = 0.0, ibias = 10e-6;
    real bra, brb, inp, inn, vout, vcm;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    real supply = 1.8;
    real imbalance = 0.01;
    real carrier_peak = 0.0;
    real ripple_peak = 0.0;
    real ripple_ms = 0.0;
    real step_ms = 1e9;
    real step_imbalance = 0.0;
    real record_ms = 0.0;
    real stop_ms = 20.0;
    real time_step = 0.25e-6;
    string out_path = "huab_tb.out";

    real now_s, carrier, r1, r3;
    integer out_file;

    huab #(`HUAB_PARAMETERS, .INPUT_OFFSET_V(`HUAB_INPUT_OFFSET)) dut (
        .VDD(vdd), .VBR(vbr), .VSS(vss), .IBIAS(ibias),
        .BRA(bra), .BRB(brb), .INP(inp), .INN(inn),
        .VOUT(vout), .VCM(vcm)
    );

    initial begin
        void'($value$plusargs("supply=%f", supply));
        void'($value$plusargs("imbalance=%f", imbalance));
        void'($value$plusargs("carrier=%f", carrier_peak));
        void'($value$plusargs("ripple=%f", ripple_peak));
        void'($value$plusargs("ripple_ms=%f", ripple_ms));
        void'($value$plusargs("step_ms=%f", step_ms));
        void'($value$plusargs("step_imbalance=%f", step_imbalance));
        void'($value$plusargs("record_ms=%f", record_ms));
        void'($value$plusargs("stop_ms=%f", stop_ms));
        void'($value$plusargs("out=%s", out_path));
        time_step = dut.TIME_STEP_S;

        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("huab_tb: cannot write %s", out_path);
            $finish(1);
        end
        $fdisplay(out_file, "time vin vout preamp gate_a gate_b");

        // Inputs change half a step away from the model's own updates
        #(time_step * 0.5e9);
        while ($realtime * 1e-9 < stop_ms * 1e-3) begin
            now_s = $realtime * 1e-9;

            // supplies, rippled together
            vdd = supply;
            if (now_s >= ripple_ms * 1e-3)
                vdd += ripple_peak * $sin(2.0 * PI * CARRIER * now_s);
            vbr = vdd;

            // Bridge: the carrier sources sit in series with R1 and R4
            r1 = GAUGE * (1.0 + (now_s >= step_ms * 1e-3 ? imbalance + step_imbalance : imbalance));
            r3 = GAUGE;
            carrier = carrier_peak * $sin(2.0 * PI * CARRIER * now_s);
            inp = (bra + carrier) * r3 / (r1 + r3);
            inn = (brb * GAUGE - carrier * GAUGE) / (2.0 * GAUGE);

            if (now_s >= record_ms * 1e-3)
                $fdisplay(out_file, "%.9e %.9e %.9e %.9e %.9e %.9e",
                          now_s, inp - inn, vout, dut.preamp_out, dut.gate_a, dut.gate_b);
            #(time_step * 1e9);
        end

        $fclose(out_file);
        $finish;
    end

endmodule
