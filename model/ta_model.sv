// ------------------------------------------------------------------------------
// ta_model.sv    one TA chain as a delay set by the other input
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// A chain runs fast until the other input rises and slow after it. An edge
// whose other input rises x later leaves after D(x):
//   D(x) = slow                      x <= 0 (other input already high)
//   D(x) = x + slow - y(x)           0 < x < fast, y the measured transfer
//   D(x) = fast                      x >= fast
// so a pair of chains reproduces y(dt) for either sign. The fit places FAST
// on a sampled point where y meets x + SLOW - FAST, so D has no step there.
// With ta_en low every cell is held fast and the chain is a plain delay. The
// transfer curve is a table of (dt, y) points in ps, dt rising, taken at this
// chain's own side.
module ta_chain #(
    parameter int  POINTS             = 2,
    parameter real DT_PS [POINTS]     = '{-1.0, 1.0},
    parameter real Y_PS [POINTS]      = '{-1.0, 1.0},
    parameter real SLOW_NS            = 0.4,
    parameter real FAST_NS            = 0.1,
    parameter real BYPASS_NS          = 0.1,
    parameter real BASE_NS            = 0.0
) (
    input  logic in,
    input  logic other,
    input  logic ta_en,
    output logic out
);

    function automatic real transfer_ps(input real dt_ps);
        if (dt_ps <= DT_PS[0])
            return Y_PS[0] + (dt_ps - DT_PS[0]);
        for (int point = 1; point < POINTS; point++)
            if (dt_ps <= DT_PS[point])
                return Y_PS[point - 1] + (Y_PS[point] - Y_PS[point - 1]) * (dt_ps - DT_PS[point - 1])
                       / (DT_PS[point] - DT_PS[point - 1]);
        return Y_PS[POINTS - 1] + (dt_ps - DT_PS[POINTS - 1]);
    endfunction

    function automatic real delay_ns(input real x_ns);
        real value;
        if (x_ns <= 0.0)
            return SLOW_NS;
        value = x_ns + SLOW_NS - 1e-3 * transfer_ps(1e3 * x_ns);
        return (value < FAST_NS) ? FAST_NS : value;
    endfunction

    real arrival;

    initial out = 1'b0;

    // The output edge waits for the other input for at most the fast delay.
    always @(posedge in) begin
        arrival = $realtime;
        if (!ta_en) begin
            #(BASE_NS + BYPASS_NS) out = 1'b1;
        end else if (other) begin
            #(BASE_NS + SLOW_NS) out = 1'b1;
        end else begin
            fork
                begin
                    #(FAST_NS);
                end
                begin
                    @(posedge other);
                end
            join_any
            disable fork;
            if ($realtime - arrival < FAST_NS)
                #(arrival + delay_ns($realtime - arrival) - $realtime);
            #(BASE_NS) out = 1'b1;
        end
    end

    always @(negedge in)
        #(BASE_NS + (ta_en ? FAST_NS : BYPASS_NS)) out = 1'b0;

endmodule
