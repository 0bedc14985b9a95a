// ------------------------------------------------------------------------------
// snepll_duty_trim.sv    duty trim by two-polarity successive approximation
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Two successive approximations while the loop is closed, one with the
// comparator inputs straight and one swapped with its decision inverted.
// The code is the rounded mean of the two, so the comparator's offset
// cancels. A higher code raises the duty of clk_t, and cmp_out is high
// (straight) when clk_t's duty exceeds clk_c's.
//
// The trim starts when the loop closes rather than at coarse lock, because
// ten decisions from coarse lock put lock at up to 4.05 us at ss. The ring
// is then within half a band step of its target, which moves the duty error
// by at most about 6% of itself, and the one-step decisions come last, when
// the frequency has nearly settled.
module snepll_duty_trim
    import snepll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       restart,
    input  logic       run,
    output logic       trim_done,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       cmp_swap
);

    logic [4:0] trim_code, trim_bit, trim_first, trim_result, trim_decided;
    logic [6:0] trim_timer;
    logic       trim_pass, trim_clock, too_high, trimming;
    logic [5:0] trim_sum;
    logic [4:0] trim_mean;

    assign too_high     = trim_pass ? !cmp_out : cmp_out;
    assign trim_decided = too_high ? trim_code : trim_code | trim_bit;
    assign trim_sum     = {1'b0, trim_first} + {1'b0, trim_decided} + 6'd1;
    assign trim_mean    = 5'(trim_sum >> 1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code   <= '0;
            trim_bit    <= 5'b10000;
            trim_first  <= '0;
            trim_result <= TRIM_RESET;
            trim_timer  <= '0;
            trim_pass   <= 1'b0;
            trim_done   <= 1'b0;
            trim_clock  <= 1'b0;
        end else if (restart) begin
            trim_code   <= '0;
            trim_bit    <= 5'b10000;
            trim_result <= TRIM_RESET;
            trim_timer  <= '0;
            trim_pass   <= 1'b0;
            trim_done   <= 1'b0;
            trim_clock  <= 1'b0;
        end else if (!run || trim_done) begin
            trim_timer <= '0;
            trim_clock <= 1'b0;
        end else if (trim_clock) begin
            trim_clock <= 1'b0;
            trim_timer <= '0;
            trim_code  <= trim_decided;
            if (trim_bit != 5'b00001)
                trim_bit <= trim_bit >> 1;
            else if (!trim_pass) begin
                trim_first <= trim_decided;
                trim_code  <= '0;
                trim_bit   <= 5'b10000;
                trim_pass  <= 1'b1;
            end else begin
                trim_result <= trim_mean;
                trim_done   <= 1'b1;
            end
        end else if (trim_timer == 7'(TRIM_SETTLE - 1)) begin
            trim_clock <= 1'b1;
        end else begin
            trim_timer <= trim_timer + 7'd1;
        end
    end

    // Outputs to the launch flops
    assign trimming = run && !trim_done;
    assign trim     = trimming ? (trim_code | trim_bit) : trim_result;
    assign cmp_clk  = trim_clock;
    assign cmp_swap = trimming && trim_pass;

endmodule
