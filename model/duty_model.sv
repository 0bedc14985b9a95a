// ------------------------------------------------------------------------------
// duty_model.sv    output duty against trim and the detector's decision
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The detector compares clk_t's duty with clk_c's, so its input is
// d = (duty_t - duty_c) at the code, and the comparator decides on
// d + offset, inverted while cmp_swap exchanges its inputs. The filters
// sit ahead of the swap, so the comparator reads d through one pole of
// FILTER_NS, the first-order filter that settles to 0.1% of duty in the
// time that the detector's settling check measures after the trim's
// longest step.
module duty_model #(
    parameter real DIFFERENCE_PCT = 0.0,
    parameter real STEP_PCT       = 1.25,
    parameter real OFFSET_PCT     = 0.0,
    parameter real DECIDE_NS      = 0.1,
    parameter real FILTER_NS      = 10.0
) (
    input  logic [4:0] trim,
    input  logic       cmp_clk,
    input  logic       cmp_swap,
    output logic       cmp_out,
    output real        difference_pct
);

    real held_pct, held_ns, seen_pct;

    function automatic real filtered(real now_ns);
        return difference_pct + (held_pct - difference_pct) * $exp(-(now_ns - held_ns) / FILTER_NS);
    endfunction

    initial begin
        cmp_out        = 1'b0;
        held_ns        = 0.0;
        difference_pct = DIFFERENCE_PCT + STEP_PCT * (real'(trim) - 16.0);
        held_pct       = difference_pct;
    end

    // Filter state carried across each code change
    always @(trim) begin
        held_pct       = filtered($realtime);
        held_ns        = $realtime;
        difference_pct = DIFFERENCE_PCT + STEP_PCT * (real'(trim) - 16.0);
    end

    always @(posedge cmp_clk) begin
        seen_pct = filtered($realtime);
        #(DECIDE_NS) cmp_out = cmp_swap ? (OFFSET_PCT - seen_pct > 0.0)
                                        : (seen_pct + OFFSET_PCT > 0.0);
    end

endmodule
