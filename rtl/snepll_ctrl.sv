// ------------------------------------------------------------------------------
// snepll_ctrl.sv    PLL control logic top
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_ctrl
    import snepll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic       lock_sample,
    input  logic       div_clk,
    input  logic       cmp_out,
    output logic [2:0] band,
    output logic [3:0] div_n,
    output logic       ta_en,
    output logic       cp_hi,
    output logic       preset_en,
    output logic       pump_en,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       cmp_swap,
    output logic       lock,
    output logic       track_hold
);

    // ---------------------------------------------------------------------------
    // Nets between the blocks
    // ---------------------------------------------------------------------------

    // registers
    logic       manual, manual_ta_en, manual_cp_hi, manual_preset_en, manual_pump_en, n_restart;
    logic [4:0] manual_trim;
    logic [3:0] div_n_register;
    logic [2:0] manual_band;
    logic [7:0] threshold;

    // sequencer
    state_t     state;
    logic       run_clear, loop_closed, count_gate, seq_lock, band_fail, coarse_fail, fallback;
    logic       divider_stall, stall_watch, stall, trim_restart, trim_run;
    logic       auto_ta_en, auto_cp_hi, auto_preset_en, auto_pump_en;
    logic [2:0] auto_band;
    logic [9:0] div_count;

    // lock monitor, watchdog and duty trim
    logic       in_full, out_full, manual_lock;
    logic       lost_seen, watchdog_stop;
    logic       trim_done, auto_cmp_clk, auto_cmp_swap;
    logic [4:0] auto_trim;

    // launch
    logic [2:0] band_launch;
    logic [4:0] trim_launch;
    logic       pump_launch, lock_out;

    // ---------------------------------------------------------------------------
    // Blocks
    // ---------------------------------------------------------------------------

    snepll_regs regs (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata),
        .manual       (manual),
        .ta_en        (manual_ta_en),
        .cp_hi        (manual_cp_hi),
        .preset_en    (manual_preset_en),
        .pump_en      (manual_pump_en),
        .div_n        (div_n_register),
        .band         (manual_band),
        .trim         (manual_trim),
        .threshold    (threshold),
        .n_restart    (n_restart),
        .lost_seen    (lost_seen),
        .trim_done    (trim_done),
        .fallback     (fallback),
        .coarse_fail  (coarse_fail),
        .band_fail    (band_fail),
        .divider_stall(divider_stall),
        .lock         (lock_out),
        .band_in_use  (band_launch),
        .trim_in_use  (trim_launch),
        .state        (state)
    );

    snepll_sequencer sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .manual       (manual),
        .n_restart    (n_restart),
        .threshold    (threshold),
        .lost_seen    (lost_seen),
        .in_full      (in_full),
        .out_full     (out_full),
        .div_count    (div_count),
        .stall        (stall),
        .trim_done    (trim_done),
        .state        (state),
        .run_clear    (run_clear),
        .loop_closed  (loop_closed),
        .count_gate   (count_gate),
        .seq_lock     (seq_lock),
        .band_fail    (band_fail),
        .coarse_fail  (coarse_fail),
        .fallback     (fallback),
        .divider_stall(divider_stall),
        .stall_watch  (stall_watch),
        .trim_restart (trim_restart),
        .trim_run     (trim_run),
        .band         (auto_band),
        .ta_en        (auto_ta_en),
        .cp_hi        (auto_cp_hi),
        .preset_en    (auto_preset_en),
        .pump_en      (auto_pump_en)
    );

    snepll_edge_count edge_count (
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .count_gate(count_gate),
        .div_count (div_count)
    );

    snepll_lock_monitor lock_monitor (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .lock_sample(lock_sample),
        .manual     (manual),
        .pump_launch(pump_launch),
        .lost_seen  (lost_seen),
        .run_clear  (run_clear),
        .n_restart  (n_restart),
        .in_full    (in_full),
        .out_full   (out_full),
        .manual_lock(manual_lock)
    );

    snepll_watchdog watchdog (
        .ref_clk      (ref_clk),
        .div_clk      (div_clk),
        .rst_n        (rst_n),
        .manual       (manual),
        .lost_seen    (lost_seen),
        .watchdog_stop(watchdog_stop)
    );

    snepll_stall_check stall_check (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .rst_n  (rst_n),
        .watch  (stall_watch),
        .stall  (stall)
    );

    snepll_duty_trim duty_trim (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .cmp_out  (cmp_out),
        .restart  (trim_restart),
        .run      (trim_run),
        .trim_done(trim_done),
        .trim     (auto_trim),
        .cmp_clk  (auto_cmp_clk),
        .cmp_swap (auto_cmp_swap)
    );

    snepll_launch launch (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .manual          (manual),
        .div_n_register  (div_n_register),
        .manual_band     (manual_band),
        .manual_ta_en    (manual_ta_en),
        .manual_cp_hi    (manual_cp_hi),
        .manual_preset_en(manual_preset_en),
        .manual_pump_en  (manual_pump_en),
        .manual_trim     (manual_trim),
        .manual_lock     (manual_lock),
        .auto_band       (auto_band),
        .auto_ta_en      (auto_ta_en),
        .auto_cp_hi      (auto_cp_hi),
        .auto_preset_en  (auto_preset_en),
        .auto_pump_en    (auto_pump_en),
        .auto_trim       (auto_trim),
        .auto_cmp_clk    (auto_cmp_clk),
        .auto_cmp_swap   (auto_cmp_swap),
        .auto_lock       (seq_lock),
        .loop_closed     (loop_closed),
        .watchdog_stop   (watchdog_stop),
        .band_launch     (band_launch),
        .trim_launch     (trim_launch),
        .pump_launch     (pump_launch),
        .lock_out        (lock_out),
        .band            (band),
        .div_n           (div_n),
        .ta_en           (ta_en),
        .cp_hi           (cp_hi),
        .preset_en       (preset_en),
        .pump_en         (pump_en),
        .trim            (trim),
        .cmp_clk         (cmp_clk),
        .cmp_swap        (cmp_swap),
        .lock            (lock),
        .track_hold      (track_hold)
    );

endmodule
