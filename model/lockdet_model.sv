// ------------------------------------------------------------------------------
// lockdet_model.sv    lock detector as its measured window
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// lock_sample is high when up and dn rose within the window of each other,
// and changes SAMPLE_NS after the later of the two.
module lockdet_model #(
    parameter real WINDOW_PLUS_NS  = 0.06,
    parameter real WINDOW_MINUS_NS = 0.06,
    parameter real SAMPLE_NS       = 0.08
) (
    input  logic up,
    input  logic dn,
    output logic lock_sample
);

    real up_rise, dn_rise, lead;

    initial begin
        lock_sample = 1'b0;
        up_rise     = -1.0;
        dn_rise     = -1.0;
    end

    always @(posedge up)
        up_rise = $realtime;

    always @(posedge dn)
        dn_rise = $realtime;

    // lead is positive when the reference leads.
    always @(posedge up or posedge dn)
        if (up && dn) begin
            #(SAMPLE_NS);
            lead = dn_rise - up_rise;
            lock_sample = (lead >= 0.0) ? lead < WINDOW_PLUS_NS : -lead < WINDOW_MINUS_NS;
        end

endmodule
