// ------------------------------------------------------------------------------
// tb_pump_settle.sv    pump model start-up after pump_en
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_pump_settle;

    logic up = 1'b0, dn = 1'b0, cp_hi = 1'b1, pump_en = 1'b0;
    real  current;

    // 80 uA up and 60 uA dn, so a swapped side shows
    pump_model #(.UP_A('{'{20e-6, 20e-6}, '{80e-6, 80e-6}}), .DN_A('{'{20e-6, 20e-6}, '{60e-6, 60e-6}}),
                 .SETTLE_NS(4.0))
        dut (.up(up), .dn(dn), .cp_hi(cp_hi), .pump_en(pump_en), .vctrl(0.35), .current(current));

    // pump_en at 10 ns, then one pulse a cycle 1.6 ns into each
    initial begin
        #10 pump_en = 1'b1;
        for (int cycle = 0; cycle < 3; cycle++) begin
            #1.6 up = 1'b1;
            #0.01 $display("up %0d: %.4f uA", cycle, current * 1e6);
            up = 1'b0;
            #1.59;
        end
        #1.6 dn = 1'b1;
        #0.01 $display("dn 3: %.4f uA", current * 1e6);
        dn = 1'b0;
        #30 up = 1'b1;
        #0.01 $display("up late: %.4f uA", current * 1e6);
        $finish;
    end

endmodule
