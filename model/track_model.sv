// ------------------------------------------------------------------------------
// track_model.sv    tracking path as a held, slew-limited integrator
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The transconductor's output is TAIL_A tanh((vctrl - centre) / span), with
// span = TAIL_A / GM_S so that the slope at the centre is GM_S. It charges
// C_F while track_hold is low, and vtrack stays inside LOW_V..HIGH_V, where
// the output mirrors keep their current. While preset_en is high vtrack
// relaxes to PRESET_V with PRESET_NS, as the preset switches pull it.
module track_model #(
    parameter real TAIL_A    = 2.0e-9,
    parameter real GM_S      = 50e-9,
    parameter real C_F       = 80e-12,
    parameter real CENTRE_V  = 0.35,
    parameter real LOW_V     = 0.1,
    parameter real HIGH_V    = 0.6,
    parameter real PRESET_V  = 0.35,
    parameter real PRESET_NS = 200.0
) (
    input  real  vctrl,
    input  logic track_hold,
    input  logic preset_en,
    input  logic tick,
    output real  vtrack
);

    localparam real SPAN_V = TAIL_A / GM_S;

    real last, dt, current;

    initial begin
        vtrack = PRESET_V;
        last   = 0.0;
    end

    always @(posedge tick) begin
        dt   = $realtime - last;
        last = $realtime;
        if (preset_en)
            vtrack += (PRESET_V - vtrack) * (1.0 - $exp(-dt / PRESET_NS));
        else if (!track_hold) begin
            current = TAIL_A * $tanh((vctrl - CENTRE_V) / SPAN_V);
            vtrack += current * dt * 1e-9 / C_F;
            vtrack  = vtrack < LOW_V ? LOW_V : vtrack > HIGH_V ? HIGH_V : vtrack;
        end
    end

endmodule
