// ------------------------------------------------------------------------------
// sources.f    control logic sources in compile order
// ------------------------------------------------------------------------------
snepll_pkg.sv
snepll_regs.sv
snepll_sequencer.sv
snepll_edge_count.sv
snepll_lock_monitor.sv
snepll_watchdog.sv
snepll_stall_check.sv
snepll_duty_trim.sv
snepll_launch.sv
snepll_ctrl.sv
