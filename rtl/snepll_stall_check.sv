// ------------------------------------------------------------------------------
// snepll_stall_check.sv    divider stall check in the reference domain
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The divider domain toggles a bit every fourth divider edge, and the
// reference domain counts the cycles in which it has not moved. A bit that
// toggled at every divider edge would alias to a constant with the divider
// at twice the reference, and band 0 at ff runs 2.2 times N fref at N = 16.
// Every fourth edge keeps each level longer than a reference cycle up to
// four times the reference. At r times the reference the bit moves every
// 4 / r cycles, so the check holds off down to an eighth of the reference,
// against 0.8 to 1.5 times on the search's path at the tt and ff fits.
module snepll_stall_check
    import snepll_pkg::*;
(
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic watch,
    output logic stall
);

    // ---------------------------------------------------------------------------
    // Divider domain
    // ---------------------------------------------------------------------------

    logic [2:0] div_edges;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_edges <= '0;
        else
            div_edges <= div_edges + 3'd1;
    end

    // ---------------------------------------------------------------------------
    // Reference domain
    // ---------------------------------------------------------------------------

    logic [2:0] toggle_sync;
    logic [5:0] quiet;
    logic       moved;

    assign moved = toggle_sync[2] != toggle_sync[1];
    assign stall = watch && quiet == 6'(STALL_CYCLES);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= '0;
            quiet       <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], div_edges[2]};
            if (!watch || moved)
                quiet <= '0;
            else if (quiet != 6'(STALL_CYCLES))
                quiet <= quiet + 6'd1;
        end
    end

endmodule
