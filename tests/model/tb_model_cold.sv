// ------------------------------------------------------------------------------
// tb_model_cold.sv    cold start of the model around the control logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_model_cold;

    logic       ref_in, stopped = 1'b0;
    logic       rst_n = 1'b0, enable = 1'b0, reg_write = 1'b0;
    logic [3:0] reg_addr = 4'h4;
    logic [7:0] reg_wdata = 8'h00, reg_rdata;
    logic [2:0] band;
    logic [3:0] div_n;
    logic [4:0] trim;
    logic       ta_en, cp_hi, preset_en, pump_en, cmp_clk, cmp_swap, lock;
    logic       ref_clk, div_clk, lock_sample, cmp_out;
    real        vctrl, freq_ghz, ring_scale = 1.0, lock_ns;

    ref_source source (.modulation_ps(0.0), .modulation_mhz(0.0), .step_ps(0.0), .step_at_ns(1e9),
                       .stopped(stopped), .ref_clk(ref_in));
    snepll_model core (.*);
    snepll_ctrl ctrl (.*);

    initial begin
        lock_ns = -1.0;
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
