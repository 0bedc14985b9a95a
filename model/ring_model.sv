// ------------------------------------------------------------------------------
// ring_model.sv    banded ring as its measured tuning curves
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// f = scale F(band, vctrl) G(vtrack), each linear between its table's points
// and extended by the end slopes, and the ring's phase in cycles is the
// integral of f, advanced at every tick. The fit tabulates F about every
// millivolt from a monotone cubic through the ring's survey points, so the
// slope that the loop sees has no step at a survey point. G is the frequency
// against the tracking input at the window centre in one band, as a ratio to
// its value at the preset, and is taken to hold in every band. scale moves
// every band at once, as a shift of process or temperature would.
module ring_model #(
    parameter int  POINTS                 = 2,
    parameter real VCTRL_V [POINTS]       = '{0.2, 0.5},
    parameter real FREQ_GHZ [8][POINTS]   = '{default: '{6.0, 7.0}},
    parameter int  TRACK_POINTS           = 2,
    parameter real TRACK_V [TRACK_POINTS] = '{0.1, 0.6},
    parameter real TRACK_RATIO [TRACK_POINTS] = '{1.0, 1.0}
) (
    input  real      vctrl,
    input  real      vtrack,
    input  real      scale,
    input  logic [2:0] band,
    input  logic     tick,
    output real      freq_ghz,
    output real      cycles
);

    // Bisection, because the fitted table has a few hundred points
    function automatic real tuning(input logic [2:0] code, input real volts);
        int low, high, middle;
        low  = 0;
        high = POINTS - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (volts > VCTRL_V[middle])
                low = middle;
            else
                high = middle;
        end
        return FREQ_GHZ[code][low] + (FREQ_GHZ[code][high] - FREQ_GHZ[code][low])
               * (volts - VCTRL_V[low]) / (VCTRL_V[high] - VCTRL_V[low]);
    endfunction

    function automatic real track_ratio(input real volts);
        int point;
        point = 1;
        while (point < TRACK_POINTS - 1 && volts > TRACK_V[point])
            point++;
        return TRACK_RATIO[point - 1] + (TRACK_RATIO[point] - TRACK_RATIO[point - 1])
               * (volts - TRACK_V[point - 1]) / (TRACK_V[point] - TRACK_V[point - 1]);
    endfunction

    real last;

    initial begin
        cycles = 0.0;
        last   = 0.0;
    end

    always @(posedge tick) begin
        cycles   += freq_ghz * ($realtime - last);
        last      = $realtime;
        freq_ghz  = scale * tuning(band, vctrl) * track_ratio(vtrack);
    end

endmodule
