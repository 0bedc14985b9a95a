// ------------------------------------------------------------------------------
// tb_lockdet.sv    lock detector model against known leads
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_lockdet;

    logic up = 1'b0, dn = 1'b0, lock_sample;

    // Windows of 40 ps with up leading and 70 ps with dn leading, so a
    // swapped side shows
    lockdet_model #(.RESET_NS(0.045), .WINDOW_PLUS_NS(0.040), .WINDOW_MINUS_NS(0.070), .SAMPLE_NS(0.12))
        dut (.up(up), .dn(dn), .lock_sample(lock_sample));

    // One PFD cycle: lead_ns > 0 when up rises first; both fall RESET after the later
    task automatic cycle(input real lead_ns);
        if (lead_ns >= 0.0) begin
            up = 1'b1;
            #(lead_ns) dn = 1'b1;
        end else begin
            dn = 1'b1;
            #(-lead_ns) up = 1'b1;
        end
        #0.045;
        up = 1'b0;
        dn = 1'b0;
        #3.0;
        $display("lead %0d ps: %0d", $rtoi(lead_ns * 1e3 + (lead_ns >= 0.0 ? 0.5 : -0.5)), lock_sample);
    endtask

    initial begin
        #1;
        cycle(0.0);
        cycle(0.030);
        cycle(0.050);
        cycle(-0.060);
        cycle(-0.080);
        cycle(0.010);

        // up held high, as with a stopped divider
        up = 1'b1;
        #10;
        $display("held: %0d", lock_sample);
        $finish;
    end

endmodule
