// ------------------------------------------------------------------------------
// snepll_model.sv    real-number model of the analog core
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// Blocks are wired as in the analog core's netlist. The parameters come from
// snepll_fit.svh, which the fit writes for one corner.
module snepll_model (
    input  logic       ref_in,
    input  real        ring_scale,
    input  logic [2:0] band,
    input  logic [3:0] div_n,
    input  logic       ta_en,
    input  logic       cp_hi,
    input  logic       preset_en,
    input  logic       pump_en,
    input  logic [4:0] trim,
    input  logic       cmp_clk,
    input  logic       cmp_swap,
    input  logic       divider_stopped,
    input  logic       track_hold,
    output logic       ref_clk,
    output logic       div_clk,
    output logic       lock_sample,
    output logic       cmp_out,
    output real        vctrl,
    output real        vtrack,
    output real        freq_ghz
);

    `include "snepll_fit.svh"

    // Time step of the ring and filter
    logic tick = 1'b0;
    always #(TICK_NS / 2) tick = !tick;

    logic ref_buf, div, ta_ref, ta_div, up, dn;
    real  current, cycles, duty_difference;

    assign #(REFBUF_NS) ref_buf = ref_in;
    assign #(REF_CLK_NS) ref_clk = ref_buf;
    assign #(DIV_CLK_NS) div_clk = div;

    ta_chain #(.POINTS(TA_POINTS), .DT_PS(TA_DT_PS), .Y_PS(TA_Y_PS), .SLOW_NS(TA_SLOW_NS),
               .FAST_NS(TA_FAST_NS), .BYPASS_NS(TA_BYPASS_NS), .BASE_NS(TA_BASE_NS))
        ref_chain (.in(ref_buf), .other(div), .ta_en(ta_en), .out(ta_ref));

    ta_chain #(.POINTS(TA_POINTS), .DT_PS(TA_DIV_DT_PS), .Y_PS(TA_DIV_Y_PS), .SLOW_NS(TA_SLOW_NS),
               .FAST_NS(TA_FAST_NS), .BYPASS_NS(TA_BYPASS_NS + TA_BYPASS_OFFSET_NS), .BASE_NS(TA_BASE_NS))
        div_chain (.in(div), .other(ref_buf), .ta_en(ta_en), .out(ta_div));

    pfd_model #(.RESET_NS(PFD_RESET_NS))
        pfd (.ref_in(ta_ref), .div_in(ta_div), .up(up), .dn(dn));

    lockdet_model #(.RESET_NS(PFD_RESET_NS), .WINDOW_PLUS_NS(WINDOW_PLUS_NS),
                    .WINDOW_MINUS_NS(WINDOW_MINUS_NS), .SAMPLE_NS(LOCKDET_SAMPLE_NS))
        lockdet (.up(up), .dn(dn), .lock_sample(lock_sample));

    pump_model #(.POINTS(PUMP_POINTS), .VCTRL_V(PUMP_VCTRL_V), .UP_A(PUMP_UP_A), .DN_A(PUMP_DN_A),
                 .IDLE_A(PUMP_IDLE_A), .OFF_A(PUMP_OFF_A), .SETTLE_NS(PUMP_SETTLE_NS))
        pump (.up(up), .dn(dn), .cp_hi(cp_hi), .pump_en(pump_en), .vctrl(vctrl), .current(current));

    lf_model #(.R1_OHM(LF_R1_OHM), .C1_F(LF_C1_F), .C2_F(LF_C2_F), .PRESET_V(LF_PRESET_V),
               .PRESET_NS(LF_PRESET_NS))
        lf (.current(current), .preset_en(preset_en), .tick(tick), .vctrl(vctrl));

    track_model #(.TAIL_A(TRACK_TAIL_A), .GM_S(TRACK_GM_S), .C_F(TRACK_C_F), .CENTRE_V(TRACK_CENTRE_V),
                  .LOW_V(TRACK_LOW_V), .HIGH_V(TRACK_HIGH_V), .PRESET_V(TRACK_PRESET_V),
                  .PRESET_NS(TRACK_PRESET_NS))
        track (.vctrl(vctrl), .track_hold(track_hold), .preset_en(preset_en), .tick(tick), .vtrack(vtrack));

    ring_model #(.POINTS(RING_POINTS), .VCTRL_V(RING_VCTRL_V), .FREQ_GHZ(RING_FREQ_GHZ),
                 .TRACK_POINTS(TRACK_POINTS), .TRACK_V(TRACK_V), .TRACK_RATIO(TRACK_RATIO))
        ring (.vctrl(vctrl), .vtrack(vtrack), .scale(ring_scale), .band(band), .tick(tick), .freq_ghz(freq_ghz),
              .cycles(cycles));

    divider_model #(.TICK_NS(TICK_NS), .DELAY_NS(DIVIDER_NS))
        divider (.cycles(cycles), .freq_ghz(freq_ghz), .div_n(div_n), .stopped(divider_stopped),
                 .div_out(div));

    duty_model #(.DIFFERENCE_PCT(DUTY_DIFFERENCE_PCT), .STEP_PCT(DUTY_STEP_PCT),
                 .OFFSET_PCT(DUTY_OFFSET_PCT), .DECIDE_NS(DUTY_DECIDE_NS),
                 .FILTER_NS(DUTY_FILTER_NS))
        duty (.trim(trim), .cmp_clk(cmp_clk), .cmp_swap(cmp_swap), .cmp_out(cmp_out),
              .difference_pct(duty_difference));

endmodule
