// ------------------------------------------------------------------------------
// ring_model.sv    banded ring as its measured tuning curves
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// f = scale F(band, vctrl), linear between the tuning bench's points and
// extended by the end slopes, and the ring's phase in cycles is the integral
// of f, advanced at every tick. scale moves every band at once, as a shift of
// process or temperature would.
module ring_model #(
    parameter int  POINTS                 = 2,
    parameter real VCTRL_V [POINTS]       = '{0.2, 0.5},
    parameter real FREQ_GHZ [8][POINTS]   = '{default: '{6.0, 7.0}}
) (
    input  real      vctrl,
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

    real last;

    initial begin
        cycles = 0.0;
        last   = 0.0;
    end

    always @(posedge tick) begin
        cycles   += freq_ghz * ($realtime - last);
        last      = $realtime;
        freq_ghz  = scale * tuning(band, vctrl);
    end

endmodule
