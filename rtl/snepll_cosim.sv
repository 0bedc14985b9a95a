// ------------------------------------------------------------------------------
// snepll_cosim.sv    d_cosim wrapper with one vector each way
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first listed node to the top bit of each vector.
module snepll_cosim (
    input  logic [18:0] in_bits,
    output logic [26:0] out_bits
);

    // in_bits
    //   [18]     ref_clk
    //   [17]     rst_n
    //   [16]     enable
    //   [15:12]  reg_addr[3:0]
    //   [11:4]   reg_wdata[7:0]
    //   [3]      reg_write
    //   [2]      lock_sample
    //   [1]      div_clk
    //   [0]      cmp_out
    //
    // out_bits
    //   [26:19]  reg_rdata[7:0]
    //   [18:16]  band[2:0]
    //   [15:12]  div_n[3:0]
    //   [11]     ta_en
    //   [10]     cp_hi
    //   [9]      preset_en
    //   [8]      pump_en
    //   [7:3]    trim[4:0]
    //   [2]      cmp_clk
    //   [1]      cmp_swap
    //   [0]      lock

    // No block of the loop deck reads track_hold yet.
    /* verilator lint_off PINCONNECTEMPTY */
    snepll_ctrl ctrl (
        .ref_clk    (in_bits[18]),
        .rst_n      (in_bits[17]),
        .enable     (in_bits[16]),
        .reg_addr   (in_bits[15:12]),
        .reg_wdata  (in_bits[11:4]),
        .reg_write  (in_bits[3]),
        .lock_sample(in_bits[2]),
        .div_clk    (in_bits[1]),
        .cmp_out    (in_bits[0]),
        .reg_rdata  (out_bits[26:19]),
        .band       (out_bits[18:16]),
        .div_n      (out_bits[15:12]),
        .ta_en      (out_bits[11]),
        .cp_hi      (out_bits[10]),
        .preset_en  (out_bits[9]),
        .pump_en    (out_bits[8]),
        .trim       (out_bits[7:3]),
        .cmp_clk    (out_bits[2]),
        .cmp_swap   (out_bits[1]),
        .lock       (out_bits[0]),
        .track_hold ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
