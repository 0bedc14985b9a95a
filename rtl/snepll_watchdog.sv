// ------------------------------------------------------------------------------
// snepll_watchdog.sv    reference watchdog on divider edges, Gray crossing
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The watchdog trips on the WATCHDOG_EDGES-th divider edge after a
// reference edge with no reference edge between. The synchronised Gray
// count shows a reference edge at the third divider edge after it, which
// stands for the first, so the count of edges on which it has not moved
// runs two behind. Up to 1.6 times the reference in the band search, or
// at lock with the order of the edges flipping, at most two divider edges
// fall between two reference edges. A synchroniser that resolves late
// delays only a reference edge just before a divider edge, and the gap
// ending there holds at most one divider edge.
//
// ref_lost stops the pump without the reference clock and is cleared only
// once the reference domain has seen it (lost_ack), so lock and the pump
// cannot return before the sequencer has restarted.
//
// The Gray pipeline and the count reset to equal values, so the first
// divider edges after reset see no change although no reference edge is
// missing. The watchdog is therefore armed only at the first Gray change.
module snepll_watchdog
    import snepll_pkg::*;
(
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic manual,
    output logic lost_seen,
    output logic watchdog_stop
);

    // ---------------------------------------------------------------------------
    // Reference domain
    // ---------------------------------------------------------------------------

    // The Gray count is launched from its own flops.
    logic [2:0] ref_count, ref_count_next, ref_gray;
    logic [1:0] lost_sync;
    logic       lost_ack, ref_lost;

    assign ref_count_next = ref_count + 3'd1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
            lost_sync <= '0;
        end else begin
            ref_count <= ref_count_next;
            ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
            lost_sync <= {lost_sync[0], ref_lost};
        end
    end

    assign lost_seen = lost_sync[1];
    assign lost_ack  = lost_seen;

    // ---------------------------------------------------------------------------
    // Divider domain
    // ---------------------------------------------------------------------------

    logic [2:0] ref_gray_meta, ref_gray_sync, ref_gray_last;
    logic [1:0] ack_sync, quiet_edges;
    logic       armed;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_gray_meta <= '0;
            ref_gray_sync <= '0;
            ref_gray_last <= '0;
            ack_sync      <= '0;
            quiet_edges   <= '0;
            armed         <= 1'b0;
            ref_lost      <= 1'b0;
        end else begin
            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_gray_last <= ref_gray_sync;
            ack_sync      <= {ack_sync[0], lost_ack};
            if (ref_gray_sync != ref_gray_last) begin
                armed       <= 1'b1;
                quiet_edges <= '0;
                if (ack_sync[1])
                    ref_lost <= 1'b0;
            end else if (armed && quiet_edges == 2'(WATCHDOG_EDGES - 2)) begin
                ref_lost <= 1'b1;
            end else if (armed) begin
                quiet_edges <= quiet_edges + 2'd1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Stop
    // ---------------------------------------------------------------------------

    // The watchdog acts without the reference clock: with the reference gone
    // the pump stops and lock falls at once, in the automatic mode.
    assign watchdog_stop = ref_lost && !manual;

endmodule
