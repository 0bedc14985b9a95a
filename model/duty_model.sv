// ------------------------------------------------------------------------------
// duty_model.sv    output duty against trim and the detector's decision
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The detector compares clk_t's duty with clk_c's, so its input is
// d = (duty_t - duty_c) at the code, and the comparator decides on
// d + offset, inverted while cmp_swap exchanges its inputs.
module duty_model #(
    parameter real DIFFERENCE_PCT = 0.0,
    parameter real STEP_PCT       = 1.25,
    parameter real OFFSET_PCT     = 0.0,
    parameter real DECIDE_NS      = 0.1
) (
    input  logic [4:0] trim,
    input  logic       cmp_clk,
    input  logic       cmp_swap,
    output logic       cmp_out,
    output real        difference_pct
);

    initial cmp_out = 1'b0;

    always @*
        difference_pct = DIFFERENCE_PCT + STEP_PCT * (real'(trim) - 16.0);

    always @(posedge cmp_clk)
        #(DECIDE_NS) cmp_out = cmp_swap ? (OFFSET_PCT - difference_pct > 0.0)
                                        : (difference_pct + OFFSET_PCT > 0.0);

endmodule
