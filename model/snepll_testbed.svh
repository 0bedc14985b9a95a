// ------------------------------------------------------------------------------
// snepll_testbed.svh    model and control logic wired for a testbench
// ------------------------------------------------------------------------------

// Included in the body of a testbench module. hidden_in_ta keeps the
// detector's samples from the logic while the TA is enabled, and
// divider_stopped holds the divider's output where it is.
logic       ref_in, stopped = 1'b0, hidden_in_ta = 1'b0, divider_stopped = 1'b0;
logic       rst_n = 1'b0, enable = 1'b0, reg_write = 1'b0;
logic [3:0] reg_addr = 4'h0;
logic [7:0] reg_wdata = 8'h00, reg_rdata;
logic [2:0] band;
logic [3:0] div_n;
logic [4:0] trim;
logic       ta_en, cp_hi, preset_en, pump_en, cmp_clk, cmp_swap, lock, track_hold;
logic       ref_clk, div_clk, lock_sample, cmp_out, seen;
real        vctrl, vtrack, freq_ghz, ring_scale = 1.0, modulation_ps = 0.0, modulation_mhz = 0.0;

ref_source source (.modulation_ps(modulation_ps), .modulation_mhz(modulation_mhz), .step_ps(0.0),
                   .step_at_ns(1e9), .stopped(stopped), .ref_clk(ref_in));
snepll_model core (.*);
snepll_ctrl ctrl (.lock_sample(seen), .*);

assign seen = lock_sample && !(hidden_in_ta && ta_en);

// Register write, taken on a rising ref_clk
task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge ref_clk) #0.2;
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk) #0.2;
    reg_write = 1'b0;
endtask
