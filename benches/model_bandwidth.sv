// ------------------------------------------------------------------------------
// model_bandwidth.sv    phase transfer of the model by reference modulation
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The control logic locks the loop from enable at the N of +n. For +ta=0 it
// is then switched to its manual mode in the same band with the TA bypassed
// and four pump legs. The reference is phase modulated at each frequency in
// turn, and after settling the divider's edge times are projected on the
// modulation over whole periods. Each frequency prints "point F_MHZ GAIN",
// the divider's phase deviation over the reference's.
module model_bandwidth;

    localparam real PERIOD_NS     = 3.2;
    localparam real TWO_PI        = 6.283185307179586;
    localparam int  FREQUENCIES   = 16;
    localparam real MHZ [FREQUENCIES] = '{0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0,
                                          14.0, 17.0, 20.0, 25.0};

    `include "snepll_testbed.svh"

    // Projection of the divider's edge times on the modulation
    bit  projecting = 1'b0;
    real in_phase, quadrature, omega, origin;
    int  edges;

    always @(posedge div_clk)
        if (projecting) begin
            in_phase   += ($realtime - origin - edges * PERIOD_NS) * $sin(omega * ($realtime - origin));
            quadrature += ($realtime - origin - edges * PERIOD_NS) * $cos(omega * ($realtime - origin));
            edges++;
        end

    int  ratio, ta_mode, periods;
    real settle_ns, gain, amplitude;

    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "+n= is missing");
        if (!$value$plusargs("ta=%d", ta_mode)) $fatal(1, "+ta= is missing");
        if (!$value$plusargs("amplitude_ps=%f", amplitude)) $fatal(1, "+amplitude_ps= is missing");

        #10 rst_n = 1'b1;
        write_register(4'h1, 8'(ratio));
        enable = 1'b1;
        fork
            @(posedge lock);
            begin
                #12000;
                $fatal(1, "no lock within 12 us");
            end
        join_any
        disable fork;
        if (ta_mode == 0) begin
            write_register(4'h2, {5'b00000, band});
            write_register(4'h0, 8'h85);
        end
        #3000;

        for (int point = 0; point < FREQUENCIES; point++) begin
            modulation_ps  = amplitude;
            modulation_mhz = MHZ[point];
            omega = TWO_PI * MHZ[point] * 1e-3;
            settle_ns = (1000.0 > 2e3 / MHZ[point]) ? 1000.0 : 2e3 / MHZ[point];
            #(settle_ns);

            // Whole modulation periods, from a divider edge
            periods = (MHZ[point] < 2.0) ? 2 : 4;
            @(posedge div_clk);
            origin     = $realtime;
            in_phase   = 0.0;
            quadrature = 0.0;
            edges      = 0;
            projecting = 1'b1;
            #(periods * 1e3 / MHZ[point]);
            projecting = 1'b0;

            gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / edges / (amplitude * 1e-3);
            $display("point %.3f %.6f", MHZ[point], gain);
        end
        $display("in_window %0d", lock_sample);
        $finish;
    end

endmodule
