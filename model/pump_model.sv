// ------------------------------------------------------------------------------
// pump_model.sv    charge pump current into vctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// i = legs (up Iup - dn Idn) + leakage, with one leg in TA mode and four in
// bypass. Currents are the measured ones at the window centre, in amperes.
module pump_model #(
    parameter real UP_A   = 20e-6,
    parameter real DN_A   = 20e-6,
    parameter real LEAK_A = 0.0
) (
    input  logic up,
    input  logic dn,
    input  logic cp_hi,
    input  logic pump_en,
    output real  current
);

    real legs;

    always @* begin
        legs    = cp_hi ? 4.0 : 1.0;
        current = pump_en ? legs * ((up ? UP_A : 0.0) - (dn ? DN_A : 0.0)) + LEAK_A : 0.0;
    end

endmodule
