// ------------------------------------------------------------------------------
// reset_test.sv    control logic outputs with reset held from time zero
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Reset is low from time zero while the reference, the divider and every
// input run. Every output is read at time zero and at each reference edge,
// for 64 cycles in reset and 32 after it is released, with reg_addr walking
// through all sixteen addresses.
module reset_test;

    logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic       enable = 1'b1, reg_write = 1'b0, lock_sample = 1'b0, cmp_out = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [3:0] div_n;
    logic [4:0] trim;
    logic       ta_en, cp_hi, preset_en, pump_en, cmp_clk, cmp_swap, lock, track_hold;

    snepll_ctrl dut (.*);

    always #1.6 ref_clk = !ref_clk;
    always #1.37 div_clk = !div_clk;
    always @(posedge ref_clk) begin
        lock_sample <= #0.5 !lock_sample;
        cmp_out     <= #0.5 !cmp_out;
    end

    // ---------------------------------------------------------------------------
    // Counting
    // ---------------------------------------------------------------------------

    // Reset values in port order: reg_rdata, band, div_n, ta_en, cp_hi,
    // preset_en, pump_en, trim, cmp_clk, cmp_swap, lock, track_hold
    localparam logic [31:0] HELD = {8'h00, 3'd3, 4'd4, 1'b0, 1'b1, 1'b1, 1'b0, 5'd16, 1'b0, 1'b0, 1'b0, 1'b1};

    int edges = 0, unknowns = 0, wrong = 0;

    function automatic int unknown_bits(input logic [31:0] value);
        int count;
        count = 0;
        for (int index = 0; index < 32; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic read_outputs(input bit held);
        logic [31:0] value;
        value = {reg_rdata, band, div_n, ta_en, cp_hi, preset_en, pump_en, trim, cmp_clk, cmp_swap, lock, track_hold};
        edges++;
        unknowns += unknown_bits(value);
        if (held && value !== HELD) begin
            wrong++;
            $display("held value %h at %0t ps, expected %h", value, $time, HELD);
        end
        reg_addr = reg_addr + 4'd1;
    endtask

    initial begin
        #0.001;
        read_outputs(1'b1);
        repeat (128) begin
            @(ref_clk) #0.01;
            read_outputs(1'b1);
        end
        rst_n = 1'b1;
        repeat (64) begin
            @(ref_clk) #0.01;
            read_outputs(1'b0);
        end
        $display("reset_edges = %0d", edges);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_wrong = %0d", wrong);
        $finish;
    end

endmodule
