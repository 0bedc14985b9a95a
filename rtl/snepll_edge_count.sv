// ------------------------------------------------------------------------------
// snepll_edge_count.sv    divider edges counted for the band search
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Divider edges are counted in the divider's own domain while the gate from
// the reference domain is high. The sequencer reads the count only after
// the gate has been low for COUNT_SETTLE cycles, when it no longer moves,
// so the count needs no synchroniser.
module snepll_edge_count (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       count_gate,
    output logic [9:0] div_count
);

    logic [1:0] gate_sync;
    logic       gate_last;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= '0;
            gate_sync <= '0;
            gate_last <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], count_gate};
            gate_last <= gate_sync[1];
            if (gate_sync[1])
                div_count <= gate_last ? div_count + 10'd1 : 10'd1;
        end
    end

endmodule
