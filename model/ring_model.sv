// ------------------------------------------------------------------------------
// ring_model.sv    banded ring as its measured tuning curves
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// f = scale F(band, vctrl) G(vtrack), each linear between its bench's points
// and extended by the end slopes, and the ring's phase in cycles is the
// integral of f, advanced at every tick. G is the frequency against the
// tracking input at the window centre in one band, as a ratio to its value at
// the preset, and is taken to hold in every band. scale moves every band at
// once, as a shift of process or temperature would.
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

    function automatic real tuning(input logic [2:0] code, input real volts);
        int point;
        point = 1;
        while (point < POINTS - 1 && volts > VCTRL_V[point])
            point++;
        return FREQ_GHZ[code][point - 1] + (FREQ_GHZ[code][point] - FREQ_GHZ[code][point - 1])
               * (volts - VCTRL_V[point - 1]) / (VCTRL_V[point] - VCTRL_V[point - 1]);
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
