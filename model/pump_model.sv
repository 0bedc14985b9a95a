// ------------------------------------------------------------------------------
// pump_model.sv    charge pump current into vctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// Currents are tables against vctrl from the pump's own runs, in amperes
// into vctrl, row 0 for one leg (TA mode) and row 1 for four legs (bypass).
// up and dn fall to zero at the rails, so vctrl stays inside them when one
// switch is held on. IDLE_A flows with the pump enabled and both switches
// off, and OFF_A with the pump disabled. After pump_en rises the up and dn
// currents approach the tables as 1 - exp(-t / SETTLE_NS), t from the rise,
// which is the start-up of the pump's own transient runs. The factor is
// taken at every input event, so in a loop at each up and dn edge.
module pump_model #(
    parameter int  POINTS              = 2,
    parameter real VCTRL_V [POINTS]    = '{0.0, 0.7},
    parameter real UP_A [2][POINTS]    = '{'{20e-6, 0.0}, '{80e-6, 0.0}},
    parameter real DN_A [2][POINTS]    = '{'{0.0, 20e-6}, '{0.0, 80e-6}},
    parameter real IDLE_A [2][POINTS]  = '{default: '{default: 0.0}},
    parameter real OFF_A [POINTS]      = '{default: 0.0},
    parameter real SETTLE_NS           = 0.0
) (
    input  logic up,
    input  logic dn,
    input  logic cp_hi,
    input  logic pump_en,
    input  real  vctrl,
    output real  current
);

    // Linear between points and held flat beyond the ends
    function automatic real lookup(input real values [POINTS], input real volts);
        if (volts <= VCTRL_V[0])
            return values[0];
        for (int point = 1; point < POINTS; point++)
            if (volts <= VCTRL_V[point])
                return values[point - 1] + (values[point] - values[point - 1])
                       * (volts - VCTRL_V[point - 1]) / (VCTRL_V[point] - VCTRL_V[point - 1]);
        return values[POINTS - 1];
    endfunction

    int      mode;
    real     settled;
    realtime enabled_at = 0.0;

    always @(posedge pump_en)
        enabled_at = $realtime;

    always @* begin
        mode  = cp_hi ? 1 : 0;
        settled = SETTLE_NS > 0.0 ? 1.0 - $exp(-($realtime - enabled_at) / SETTLE_NS) : 1.0;
        if (!pump_en)
            current = lookup(OFF_A, vctrl);
        else if (up || dn)
            current = settled * ((up ? lookup(UP_A[mode], vctrl) : 0.0) - (dn ? lookup(DN_A[mode], vctrl) : 0.0));
        else
            current = lookup(IDLE_A[mode], vctrl);
    end

endmodule
