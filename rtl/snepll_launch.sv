// ------------------------------------------------------------------------------
// snepll_launch.sv    falling-edge launch of the core controls, reset values
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_launch
    import snepll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic [3:0] div_n_register,

    // manual mode, from the registers
    input  logic [2:0] manual_band,
    input  logic       manual_ta_en,
    input  logic       manual_cp_hi,
    input  logic       manual_preset_en,
    input  logic       manual_pump_en,
    input  logic [4:0] manual_trim,
    input  logic       manual_lock,

    // automatic mode, from the sequencer and the duty trim
    input  logic [2:0] auto_band,
    input  logic       auto_ta_en,
    input  logic       auto_cp_hi,
    input  logic       auto_preset_en,
    input  logic       auto_pump_en,
    input  logic [4:0] auto_trim,
    input  logic       auto_cmp_clk,
    input  logic       auto_cmp_swap,
    input  logic       auto_lock,
    input  logic       loop_closed,

    input  logic       watchdog_stop,

    // launched values for the registers and the lock monitor
    output logic [2:0] band_launch,
    output logic [4:0] trim_launch,
    output logic       pump_launch,
    output logic       lock_out,

    // outputs to the core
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
    // Launch flops
    // ---------------------------------------------------------------------------

    // Every control to the core changes on the falling edge of ref_clk, half a
    // cycle away from the TA and PFD comparing rising edges. In the automatic
    // mode div_n follows the register only a cycle after the pump has stopped.
    logic [3:0] div_n_launch;
    logic       ta_en_launch, cp_hi_launch, preset_launch, cmp_clk_launch, cmp_swap_launch;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band_launch     <= BAND_RESET;
            div_n_launch    <= N_RESET[3:0];
            ta_en_launch    <= 1'b0;
            cp_hi_launch    <= 1'b1;
            preset_launch   <= 1'b1;
            pump_launch     <= 1'b0;
            trim_launch     <= TRIM_RESET;
            cmp_clk_launch  <= 1'b0;
            cmp_swap_launch <= 1'b0;
        end else if (manual) begin
            div_n_launch    <= div_n_register;
            band_launch     <= manual_band;
            ta_en_launch    <= manual_ta_en;
            cp_hi_launch    <= manual_cp_hi;
            preset_launch   <= manual_preset_en;
            pump_launch     <= manual_pump_en;
            trim_launch     <= manual_trim;
            cmp_clk_launch  <= 1'b0;
            cmp_swap_launch <= 1'b0;
        end else begin
            if (!loop_closed && !pump_launch)
                div_n_launch <= div_n_register;
            band_launch     <= auto_band;
            ta_en_launch    <= auto_ta_en;
            cp_hi_launch    <= auto_cp_hi;
            preset_launch   <= auto_preset_en;
            pump_launch     <= auto_pump_en;
            trim_launch     <= auto_trim;
            cmp_clk_launch  <= auto_cmp_clk;
            cmp_swap_launch <= auto_cmp_swap;
        end
    end

    // ---------------------------------------------------------------------------
    // Watchdog stop
    // ---------------------------------------------------------------------------

    logic pump_out;

    assign pump_out = pump_launch && !watchdog_stop;
    assign lock_out = (manual ? manual_lock : auto_lock) && !watchdog_stop;

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    // Every output takes its reset value from rst_n alone, so it is known
    // while reset is held, before any flop has seen a clock edge.
    assign band       = rst_n ? band_launch  : BAND_RESET;
    assign div_n      = rst_n ? div_n_launch : N_RESET[3:0];
    assign ta_en      = rst_n && ta_en_launch;
    assign cp_hi      = !rst_n || cp_hi_launch;
    assign preset_en  = !rst_n || preset_launch;
    assign pump_en    = rst_n && pump_out;
    assign trim       = rst_n ? trim_launch  : TRIM_RESET;
    assign cmp_clk    = rst_n && cmp_clk_launch;
    assign cmp_swap   = rst_n && cmp_swap_launch;
    assign lock       = rst_n && lock_out;
    assign track_hold = !rst_n || !lock_out;

endmodule
