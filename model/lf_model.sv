// ------------------------------------------------------------------------------
// lf_model.sv    R1 C1 C2 filter as its exact update
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// For a current i held over dt the charge q = C1 v1 + C2 v2 gains i dt, and
// the voltage d = v2 - v1 across R1 relaxes to i tau / C2 with
// tau = R1 C1 C2 / (C1 + C2):
//   d' = d_inf + (d - d_inf) exp(-dt / tau)
//   v1 = (q - C2 d) / (C1 + C2),   vctrl = v2 = v1 + d
// The filter is updated whenever the current changes and at every tick.
// While preset_en is high both capacitors relax to PRESET_V with PRESET_NS.
module lf_model #(
    parameter real R1_OHM    = 2.2e3,
    parameter real C1_F      = 100e-12,
    parameter real C2_F      = 3.5e-12,
    parameter real PRESET_V  = 0.35,
    parameter real PRESET_NS = 12.0
) (
    input  real  current,
    input  logic preset_en,
    input  logic tick,
    output real  vctrl
);

    localparam real TAU_NS = 1e9 * R1_OHM * C1_F * C2_F / (C1_F + C2_F);

    real v1, v2, held, last, dt, charge, across, settled, pull;

    initial begin
        v1    = PRESET_V;
        v2    = PRESET_V;
        vctrl = PRESET_V;
        held  = 0.0;
        last  = 0.0;
    end

    always @(current or preset_en or posedge tick) begin
        dt   = $realtime - last;
        last = $realtime;
        if (preset_en) begin
            pull = 1.0 - $exp(-dt / PRESET_NS);
            v1  += (PRESET_V - v1) * pull;
            v2  += (PRESET_V - v2) * pull;
        end else if (dt > 0.0) begin
            charge  = C1_F * v1 + C2_F * v2 + held * dt * 1e-9;
            settled = held * TAU_NS * 1e-9 / C2_F;
            across  = settled + (v2 - v1 - settled) * $exp(-dt / TAU_NS);
            v1      = (charge - C2_F * across) / (C1_F + C2_F);
            v2      = v1 + across;
        end
        held  = current;
        vctrl = v2;
    end

endmodule
