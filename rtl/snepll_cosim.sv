// ------------------------------------------------------------------------------
// snepll_cosim.sv    d_cosim wrapper with one vector each way
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first listed node to the top bit of each vector.
module snepll_cosim (
    input  logic [18:0] in_bits,
    output logic [27:0] out_bits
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
    //   [27:20]  reg_rdata[7:0]
    //   [19:17]  band[2:0]
    //   [16:13]  div_n[3:0]
    //   [12]     ta_en
    //   [11]     cp_hi
    //   [10]     preset_en
    //   [9]      pump_en
    //   [8:4]    trim[4:0]
    //   [3]      cmp_clk
    //   [2]      cmp_swap
    //   [1]      lock
    //   [0]      track_hold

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
        .reg_rdata  (out_bits[27:20]),
        .band       (out_bits[19:17]),
        .div_n      (out_bits[16:13]),
        .ta_en      (out_bits[12]),
        .cp_hi      (out_bits[11]),
        .preset_en  (out_bits[10]),
        .pump_en    (out_bits[9]),
        .trim       (out_bits[8:4]),
        .cmp_clk    (out_bits[3]),
        .cmp_swap   (out_bits[2]),
        .lock       (out_bits[1]),
        .track_hold (out_bits[0])
    );

endmodule
