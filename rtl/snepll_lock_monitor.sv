// ------------------------------------------------------------------------------
// snepll_lock_monitor.sv    lock detector sampling, runs and manual lock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_lock_monitor
    import snepll_pkg::*;
(
    input  logic ref_clk,
    input  logic rst_n,
    input  logic lock_sample,
    input  logic manual,
    input  logic pump_launch,
    input  logic lost_seen,
    input  logic run_clear,
    input  logic n_restart,
    output logic in_full,
    output logic out_full,
    output logic manual_lock
);

    // ---------------------------------------------------------------------------
    // Detector capture
    // ---------------------------------------------------------------------------

    // The detector flop settles within 0.6 ns of the rising reference edge, but
    // with div_clk leading it can also toggle just before that edge. Capture it
    // on the falling edge (1.6 ns later) to stay clear of both.
    logic window_q;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            window_q <= 1'b0;
        else
            window_q <= lock_sample;
    end

    // ---------------------------------------------------------------------------
    // In-window runs
    // ---------------------------------------------------------------------------

    // Runs of consecutive in-window and out-of-window samples, one sample at
    // each rising edge while the pump runs. in_full and out_full mark the
    // sample that completes a run of LOCK_IN or LOCK_OUT. The pump is judged
    // from its launch flop and the synchronised loss, never from ref_lost
    // itself, which belongs to the divider domain.
    logic [4:0] in_run;
    logic [1:0] out_run;
    logic       sampling;

    assign sampling = pump_launch && (manual || !lost_seen);
    assign in_full  = sampling && !run_clear && window_q && (in_run == 5'(LOCK_IN - 1));
    assign out_full = sampling && !run_clear && !window_q && (out_run == 2'(LOCK_OUT - 1));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (!sampling || run_clear) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (window_q) begin
            out_run <= '0;
            if (!in_full)
                in_run <= in_run + 5'd1;
        end else begin
            in_run <= '0;
            if (!out_full)
                out_run <= out_run + 2'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Manual lock
    // ---------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            manual_lock <= 1'b0;
        else if (!sampling || n_restart)
            manual_lock <= 1'b0;
        else if (!manual_lock && in_full)
            manual_lock <= 1'b1;
        else if (manual_lock && out_full)
            manual_lock <= 1'b0;
    end

endmodule
