// ------------------------------------------------------------------------------
// model_scaled_ring.sv    cold start with the ring scaled, vctrl at lock
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// vctrl is printed at lock and 1 us later. Lock is declared while C1 is still
// settling, and after it the tracking path starts to pull vctrl to the centre.
module model_scaled_ring;

    `include "snepll_testbed.svh"

    real enabled_ns, lock_vctrl;
    int  ratio;

    initial begin
        if (!$value$plusargs("n=%d", ratio)) $fatal(1, "+n= is missing");
        if (!$value$plusargs("scale=%f", ring_scale)) $fatal(1, "+scale= is missing");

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
        lock_vctrl = vctrl;
        #1000;
        $display("lock_vctrl = %.5f", lock_vctrl);
        $display("vctrl = %.5f", vctrl);
        $display("lock = %0d", lock);
        $display("band = %0d", band);
        $display("ta_en = %0d", ta_en);
        $display("status = %0d", reg_rdata);
        $finish;
    end

endmodule
