// ------------------------------------------------------------------------------
// pfd_model.sv    tri-state PFD with delayed reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// up rises with ref, dn with div, and both fall RESET_NS after both are high.
module pfd_model #(
    parameter real RESET_NS = 0.045
) (
    input  logic ref_in,
    input  logic div_in,
    output logic up,
    output logic dn
);

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_in)
        up = 1'b1;

    always @(posedge div_in)
        dn = 1'b1;

    always @(posedge up or posedge dn)
        if (up && dn) begin
            #(RESET_NS);
            up = 1'b0;
            dn = 1'b0;
        end

endmodule
