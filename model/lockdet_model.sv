// ------------------------------------------------------------------------------
// lockdet_model.sv    lock detector sampling up OR dn
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// As in the cell, the flop is clocked a fixed delay after the rising edge of
// up OR dn and takes up OR dn as its data, so lock_sample is high when both
// pulses have reset by then. The clock comes RESET_NS plus the measured
// window after the first edge, which reproduces the cell's window on the
// model's PFD, and lock_sample changes SAMPLE_NS after that first edge (or at
// the clock, if that is later). A pulse that never resets (a stopped divider
// or reference) is sampled high and clears lock_sample until the next edge.
module lockdet_model #(
    parameter real RESET_NS        = 0.045,
    parameter real WINDOW_PLUS_NS  = 0.06,
    parameter real WINDOW_MINUS_NS = 0.06,
    parameter real SAMPLE_NS       = 0.12
) (
    input  logic up,
    input  logic dn,
    output logic lock_sample
);

    logic any;
    real  clock_ns, rest_ns;
    bit   busy;

    assign any = up || dn;

    initial begin
        lock_sample = 1'b0;
        busy        = 1'b0;
    end

    // The window is read on the side of the first edge: plus when up leads.
    always @(posedge any)
        if (!busy) begin
            busy     = 1'b1;
            clock_ns = RESET_NS + (up ? WINDOW_PLUS_NS : WINDOW_MINUS_NS);
            rest_ns  = SAMPLE_NS - clock_ns;
            fork
                begin
                    logic sampled;
                    #(clock_ns) sampled = any;
                    if (rest_ns > 0.0)
                        #(rest_ns);
                    lock_sample = !sampled;
                    busy        = 1'b0;
                end
            join_none
        end

endmodule
