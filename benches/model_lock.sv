// ------------------------------------------------------------------------------
// model_lock.sv    cold start lock time of the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The loop starts from enable at the N of +n with every band's frequency
// scaled by +scale. +fallback=1 hides the detector from the logic while the
// TA is enabled, so the sequence takes its fallback path. Prints the time
// from enable to lock and the flags.
module model_lock;

    logic       ref_in, stopped = 1'b0;
    logic       rst_n = 1'b0, enable = 1'b0, reg_write = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00, reg_rdata;
    logic [2:0] band;
    logic [3:0] div_n;
    logic [4:0] trim;
    logic       ta_en, cp_hi, preset_en, pump_en, cmp_clk, cmp_swap, lock;
    logic       ref_clk, div_clk, lock_sample, cmp_out, seen;
    real        vctrl, freq_ghz, ring_scale, enabled_ns;
    int         ratio, fallback;

    ref_source source (.modulation_ps(0.0), .modulation_mhz(0.0), .step_ps(0.0), .step_at_ns(1e9),
                       .stopped(stopped), .ref_clk(ref_in));
    snepll_model core (.*);
    snepll_ctrl ctrl (.lock_sample(seen), .*);

    assign seen = lock_sample && !(fallback != 0 && ta_en);

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(posedge ref_clk) #0.2;
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk) #0.2;
        reg_write = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "+n= is missing");
        if (!$value$plusargs("scale=%f", ring_scale)) $fatal(1, "+scale= is missing");
        if (!$value$plusargs("fallback=%d", fallback)) $fatal(1, "+fallback= is missing");

        #10 rst_n = 1'b1;
        write_register(4'h1, 8'(ratio));
        reg_addr   = 4'h4;
        enabled_ns = $realtime;
        enable     = 1'b1;
        fork
            @(posedge lock);
            #12000;
        join_any
        disable fork;
        $display("lock_ns = %.1f", lock ? $realtime - enabled_ns : -1.0);
        $display("band = %0d", band);
        $display("ta_en = %0d", ta_en);
        $display("status = %0d", reg_rdata);
        $display("freq_ghz = %.5f", freq_ghz);
        $finish;
    end

endmodule
