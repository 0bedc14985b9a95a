// ------------------------------------------------------------------------------
// duty_replay.sv    duty trim search replayed on simulated decisions
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The table holds the comparator's raw cmp_out for each trim code, straight
// (entries 0 to 31) and swapped (32 to 63), and x where no decision has been
// simulated yet. The replay stops at the first x it needs and names it, so
// the bench simulates only the codes that the search itself visits.
module duty_replay;
    import snepll_pkg::*;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       run     = 1'b0;
    logic       cmp_out = 1'b0;
    logic       trim_done, cmp_clk, cmp_swap;
    logic [4:0] trim;
    logic       decisions [64];
    logic       bit_read;
    string      path;

    snepll_duty_trim dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .cmp_out  (cmp_out),
        .restart  (1'b0),
        .run      (run),
        .trim_done(trim_done),
        .trim     (trim),
        .cmp_clk  (cmp_clk),
        .cmp_swap (cmp_swap)
    );

    always #1.6 ref_clk = !ref_clk;

    // Table
    initial begin
        for (int i = 0; i < 64; i++)
            decisions[i] = 1'bx;
        if (!$value$plusargs("decisions=%s", path)) begin
            $display("replay error: no +decisions file");
            $finish;
        end
        $readmemb(path, decisions);
    end

    // Start
    initial begin
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_clk);
        run = 1'b1;
        repeat (2000) @(negedge ref_clk);
        $display("replay error: no trim_done after 2000 cycles");
        $finish;
    end

    // Comparator
    always @(posedge cmp_clk) begin
        #0.1;
        bit_read = decisions[{cmp_swap, trim}];
        if (bit_read === 1'bx || bit_read === 1'bz) begin
            $display("need trim=%0d swap=%0d", trim, cmp_swap);
            $finish;
        end
        $display("decision trim=%0d swap=%0d out=%0d", trim, cmp_swap, bit_read);
        cmp_out = bit_read;
    end

    // Result
    always @(posedge trim_done) begin
        #0.1;
        $display("final trim=%0d first=%0d", trim, dut.trim_first);
        $finish;
    end

endmodule
