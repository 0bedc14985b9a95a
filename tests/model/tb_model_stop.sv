// ------------------------------------------------------------------------------
// tb_model_stop.sv    divider stopped while the model is locked
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_model_stop;

    `include "snepll_testbed.svh"

    real stopped_ns, lock_low_ns, vctrl_low, vctrl_high;

    initial begin
        reg_addr = 4'h4;
        #10 rst_n = 1'b1;
        #10 enable = 1'b1;
        @(posedge lock);
        #1000;
        $display("locked_before = %0d", lock);

        // Stop the divider, then watch lock and vctrl for 3 us
        stopped_ns      = $realtime;
        lock_low_ns     = -1.0;
        vctrl_low       = vctrl;
        vctrl_high      = vctrl;
        divider_stopped = 1'b1;
        fork
            begin
                @(negedge lock);
                lock_low_ns = $realtime - stopped_ns;
            end
            repeat (3000) begin
                #1;
                if (vctrl < vctrl_low) vctrl_low = vctrl;
                if (vctrl > vctrl_high) vctrl_high = vctrl;
            end
        join_any
        wait fork;
        $display("lock_low_ns = %.1f", lock_low_ns);
        $display("lock = %0d", lock);
        $display("vctrl_low = %.4f", vctrl_low);
        $display("vctrl_high = %.4f", vctrl_high);
        $display("freq_ghz = %.5f", freq_ghz);
        $finish;
    end

    initial begin
        #20000;
        $fatal(1, "the stop case ran past 20 us");
    end

endmodule
