// ------------------------------------------------------------------------------
// tb_model_cold.sv    cold start of the model around the control logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_model_cold;

    `include "snepll_testbed.svh"

    real lock_ns;

    initial begin
        lock_ns  = -1.0;
        reg_addr = 4'h4;
        #10 rst_n = 1'b1;
        #10 enable = 1'b1;
        @(posedge lock);
        lock_ns = $realtime - 20.0;
        #6000;
        $display("lock_ns = %.1f", lock_ns);
        $display("band = %0d", band);
        $display("ta_en = %0d", ta_en);
        $display("freq_ghz = %.5f", freq_ghz);
        $display("vctrl = %.4f", vctrl);
        $display("trim = %0d", trim);
        $display("status = %0d", reg_rdata);
        $finish;
    end

    initial begin
        #12000;
        $fatal(1, "no lock within 12 us");
    end

endmodule
