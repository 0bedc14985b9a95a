// ------------------------------------------------------------------------------
// ref_source.sv    reference clock with phase modulation and step
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// Edge k lies at k T + a sin(2 pi fm k T) + a step once past step_at_ns. A
// stopped reference holds its level and resumes on the period grid.
module ref_source #(
    parameter real PERIOD_NS = 3.2
) (
    input  real  modulation_ps,
    input  real  modulation_mhz,
    input  real  step_ps,
    input  real  step_at_ns,
    input  logic stopped,
    output logic ref_clk
);

    localparam real TWO_PI = 6.283185307179586;

    int  cycle;
    real nominal, shift, edge_time;

    initial begin
        ref_clk = 1'b0;
        cycle   = 0;
        forever begin
            cycle++;
            nominal   = cycle * PERIOD_NS;
            shift     = modulation_ps * $sin(TWO_PI * modulation_mhz * 1e-3 * nominal);
            shift    += (nominal >= step_at_ns) ? step_ps : 0.0;
            edge_time = nominal + 1e-3 * shift;
            if (edge_time > $realtime)
                #(edge_time - $realtime);
            if (!stopped)
                ref_clk = 1'b1;
            #(PERIOD_NS / 2) ref_clk = 1'b0;
        end
    end

endmodule
