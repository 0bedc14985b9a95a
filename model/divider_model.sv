// ------------------------------------------------------------------------------
// divider_model.sv    multi-modulus divider on the ring's phase
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// div rises each time the ring's phase passes another N cycles and stays
// high for N - 6 of them. The edge inside the coming tick is placed from the
// present frequency, so it is not held to the tick grid. While stopped is
// high no edge is started and div_out holds its level.
module divider_model #(
    parameter real TICK_NS  = 0.005,
    parameter real DELAY_NS = 0.0
) (
    input  real        cycles,
    input  real        freq_ghz,
    input  logic [3:0] div_n,
    input  logic       stopped,
    output logic       div_out
);

    real target, ratio, lead;

    initial begin
        div_out = 1'b0;
        target  = 20.0;
    end

    // Woken by the ring's phase rather than by the tick, so the phase is read
    // after the ring has advanced it, whatever order the simulator gives two
    // processes on the same tick.
    always @(cycles) begin
        ratio = 16.0 + div_n;
        lead  = (target - cycles) / freq_ghz;
        if (lead < TICK_NS) begin
            target += ratio;
            if (!stopped) fork
                begin
                    #(DELAY_NS + (lead > 0.0 ? lead : 0.0)) div_out = 1'b1;
                    #((ratio - 6.0) / freq_ghz) div_out = 1'b0;
                end
            join_none
        end
    end

endmodule
