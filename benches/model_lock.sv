// ------------------------------------------------------------------------------
// model_lock.sv    cold start lock time of the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The loop starts from enable at the N of +n with every band's frequency
// scaled by +scale. +fallback=1 hides the detector from the logic while the
// TA is enabled, so the sequence takes its fallback path. Prints the time
// from enable to lock and the flags.
module model_lock;

    `include "snepll_testbed.svh"

    real enabled_ns;
    int  ratio, fallback;

    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "+n= is missing");
        if (!$value$plusargs("scale=%f", ring_scale)) $fatal(1, "+scale= is missing");
        if (!$value$plusargs("fallback=%d", fallback)) $fatal(1, "+fallback= is missing");
        hidden_in_ta = fallback != 0;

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
