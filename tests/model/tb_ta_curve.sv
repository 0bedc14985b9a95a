// ------------------------------------------------------------------------------
// tb_ta_curve.sv    TA model transfer curve from a fit
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// Both chains wired as in snepll_model, from the TA lines of ta_fit.svh.
// Each cycle offsets the div edge by dt from the ref edge and prints
// "y DT_PS OUT_PS", the time from ta_ref's rise to ta_div's.
module tb_ta_curve;

    `include "ta_fit.svh"

    localparam real PERIOD_NS = 3.2;
    localparam real LIMIT_PS  = 100.0;
    localparam real STEP_PS   = 0.5;

    logic ref_buf = 1'b0, div = 1'b0, ta_en = 1'b1;
    logic ta_ref, ta_div;
    real  ref_out, div_out;

    ta_chain #(.POINTS(TA_POINTS), .DT_PS(TA_DT_PS), .Y_PS(TA_Y_PS), .SLOW_NS(TA_SLOW_NS),
               .FAST_NS(TA_FAST_NS), .BYPASS_NS(TA_BYPASS_NS), .BASE_NS(TA_BASE_NS))
        ref_chain (.in(ref_buf), .other(div), .ta_en(ta_en), .out(ta_ref));

    ta_chain #(.POINTS(TA_POINTS), .DT_PS(TA_DIV_DT_PS), .Y_PS(TA_DIV_Y_PS), .SLOW_NS(TA_SLOW_NS),
               .FAST_NS(TA_FAST_NS), .BYPASS_NS(TA_BYPASS_NS + TA_BYPASS_OFFSET_NS), .BASE_NS(TA_BASE_NS))
        div_chain (.in(div), .other(ref_buf), .ta_en(ta_en), .out(ta_div));

    always @(posedge ta_ref) ref_out = $realtime;
    always @(posedge ta_div) div_out = $realtime;

    // One cycle: the earlier edge 1 ns in, both falling half a period later
    task automatic offset_cycle(input real dt_ps);
        real start;
        start = $realtime;
        if (dt_ps >= 0.0) begin
            #1.0 ref_buf = 1'b1;
            #(1e-3 * dt_ps) div = 1'b1;
        end else begin
            #1.0 div = 1'b1;
            #(-1e-3 * dt_ps) ref_buf = 1'b1;
        end
        #(start + 1.0 + PERIOD_NS / 2 - $realtime);
        ref_buf = 1'b0;
        div     = 1'b0;
        #(start + PERIOD_NS - $realtime);
        $display("y %.3f %.6f", dt_ps, 1e3 * (div_out - ref_out));
    endtask

    // Exactly zero would leave the order of the two rises to the scheduler,
    // so zero is taken 0.01 ps either side.
    initial begin
        offset_cycle(-LIMIT_PS);
        offset_cycle(-0.01);
        offset_cycle(0.01);
        for (real dt = -LIMIT_PS; dt <= LIMIT_PS + 1e-9; dt += STEP_PS)
            if (dt < -1e-9 || dt > 1e-9)
                offset_cycle(dt);
        $finish;
    end

endmodule
