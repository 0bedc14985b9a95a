// ------------------------------------------------------------------------------
// model_bandwidth.sv    phase transfer of the model by reference modulation
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The loop is closed in the control logic's manual mode at the N of +n, in
// band +band with every band's frequency scaled by +scale, so the lock point
// lies where the bench wants it. +ta=1 enables the TA with one pump leg, and
// +ta=0 bypasses it with four. The filter is preset before the pump starts,
// and the tracking path is held throughout, so vtrack stays at its preset.
// The reference is phase modulated at each frequency in turn, and after
// +settle_ns, or one modulation period where that is longer, the divider's
// edge times are projected on the modulation over whole periods. Each
// frequency prints "point F_MHZ GAIN PHASE_DEG": the divider's phase
// deviation over the modulation's amplitude, and the phase of the
// divider's projection less that of the reference edges, taken over the
// same span and basis. lock_vctrl is C1's voltage before the first
// frequency and end_vctrl its mean over the last projection.
module model_bandwidth;

    localparam real PERIOD_NS     = 3.2;
    localparam real TWO_PI        = 6.283185307179586;
    localparam int  FREQUENCIES   = 15;
    localparam real MHZ [FREQUENCIES] = '{0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 8.0, 10.0, 12.0,
                                          14.0, 20.0, 25.0};

    `include "snepll_testbed.svh"

    // Tracking path held
    initial force track_hold = 1'b1;

    // Projection of the divider's and the reference's edge times on the modulation
    bit  projecting = 1'b0;
    real in_phase, quadrature, ref_in_phase, ref_quadrature, omega, origin, ref_origin, level;
    int  edges, ref_edges;

    always @(posedge div_clk)
        if (projecting) begin
            in_phase   += ($realtime - origin - edges * PERIOD_NS) * $sin(omega * ($realtime - origin));
            quadrature += ($realtime - origin - edges * PERIOD_NS) * $cos(omega * ($realtime - origin));
            level      += core.lf.v1;
            edges++;
        end

    // The reference's deviation is taken from its own first edge, because
    // that edge lies up to a period from the divider's origin.
    always @(posedge ref_in)
        if (projecting) begin
            if (ref_edges == 0)
                ref_origin = $realtime;
            ref_in_phase   += ($realtime - ref_origin - ref_edges * PERIOD_NS) * $sin(omega * ($realtime - origin));
            ref_quadrature += ($realtime - ref_origin - ref_edges * PERIOD_NS) * $cos(omega * ($realtime - origin));
            ref_edges++;
        end

    int  ratio, ta_mode, band_code, periods;
    real settle_ns, least_ns, gain, phase_deg, amplitude;
    logic [7:0] mode;

    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "+n= is missing");
        if (!$value$plusargs("ta=%d", ta_mode)) $fatal(1, "+ta= is missing");
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "+band= is missing");
        if (!$value$plusargs("scale=%f", ring_scale)) $fatal(1, "+scale= is missing");
        if (!$value$plusargs("amplitude_ps=%f", amplitude)) $fatal(1, "+amplitude_ps= is missing");
        if (!$value$plusargs("settle_ns=%f", least_ns)) $fatal(1, "+settle_ns= is missing");

        // Manual mode: preset, then the pump on in the chosen mode
        mode = (ta_mode != 0) ? 8'h88 : 8'h84;
        #10 rst_n = 1'b1;
        write_register(4'h1, 8'(ratio));
        write_register(4'h2, 8'(band_code));
        write_register(4'h0, mode | 8'h02);
        #300;
        write_register(4'h0, mode | 8'h01);
        fork
            @(posedge lock);
            begin
                #8000;
                $fatal(1, "no lock within 8 us of the pump start");
            end
        join_any
        disable fork;
        #2000;
        $display("lock_vctrl = %.6f", core.lf.v1);
        $display("lock_freq_ghz = %.5f", freq_ghz);

        for (int point = 0; point < FREQUENCIES; point++) begin
            modulation_ps  = amplitude;
            modulation_mhz = MHZ[point];
            omega = TWO_PI * MHZ[point] * 1e-3;
            settle_ns = (least_ns > 1e3 / MHZ[point]) ? least_ns : 1e3 / MHZ[point];
            #(settle_ns);

            // Whole modulation periods, from a divider edge
            periods = (MHZ[point] < 1.5) ? 1 : (MHZ[point] < 5.0) ? 2 : 4;
            @(posedge div_clk);
            origin     = $realtime;
            in_phase       = 0.0;
            quadrature     = 0.0;
            ref_in_phase   = 0.0;
            ref_quadrature = 0.0;
            level          = 0.0;
            edges          = 0;
            ref_edges      = 0;
            projecting     = 1'b1;
            #(periods * 1e3 / MHZ[point]);
            projecting = 1'b0;

            gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / edges / (amplitude * 1e-3);
            phase_deg = 360.0 / TWO_PI * ($atan2(quadrature, in_phase) - $atan2(ref_quadrature, ref_in_phase));
            phase_deg -= 360.0 * $floor((phase_deg + 180.0) / 360.0);
            $display("point %.3f %.6f %.4f", MHZ[point], gain, phase_deg);
        end
        $display("end_vctrl = %.6f", level / edges);
        $display("in_window %0d", lock_sample);
        $finish;
    end

endmodule
