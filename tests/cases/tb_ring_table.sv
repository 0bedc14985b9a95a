// ------------------------------------------------------------------------------
// tb_ring_table.sv    ring model's table lookup at points and between them
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_ring_table;

    localparam real VCTRL_V [5]       = '{0.2, 0.21, 0.3, 0.45, 0.5};
    localparam real FREQ_GHZ [8][5]   = '{default: '{5.0, 5.1, 5.9, 6.2, 6.3}};
    localparam real VOLTS [9]         = '{0.1, 0.2, 0.205, 0.21, 0.25, 0.3, 0.449, 0.5, 0.6};

    real  vctrl = 0.2, vtrack = 0.35, scale = 1.0, freq_ghz, cycles;
    logic tick = 1'b0;
    logic [2:0] band = 3'd2;

    ring_model #(.POINTS(5), .VCTRL_V(VCTRL_V), .FREQ_GHZ(FREQ_GHZ))
        ring (.*);

    initial begin
        for (int point = 0; point < 9; point++) begin
            vctrl = VOLTS[point];
            #1 tick = 1'b1;
            #1 tick = 1'b0;
            $display("at %.4f %.6f", vctrl, freq_ghz);
        end
        $finish;
    end

endmodule
