// ------------------------------------------------------------------------------
// snepll_regs.sv    control registers, STATUS flags and register reads
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_regs
    import snepll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // register fields
    output logic       manual,
    output logic       ta_en,
    output logic       cp_hi,
    output logic       preset_en,
    output logic       pump_en,
    output logic [3:0] div_n,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic [7:0] threshold,
    output logic       n_restart,

    // read back
    input  logic       lost_seen,
    input  logic       trim_done,
    input  logic       fallback,
    input  logic       coarse_fail,
    input  logic       band_fail,
    input  logic       divider_stall,
    input  logic       lock,
    input  logic [2:0] band_in_use,
    input  logic [4:0] trim_in_use,
    input  state_t     state
);

    // ---------------------------------------------------------------------------
    // Register writes
    // ---------------------------------------------------------------------------

    logic write_ctrl, write_div, write_band, write_trim, write_status, write_threshold;
    logic [4:0] n;
    logic       n_valid, n_accept, n_error;

    assign write_ctrl      = reg_write && (reg_addr == ADDR_CTRL);
    assign write_div       = reg_write && (reg_addr == ADDR_DIV);
    assign write_band      = reg_write && (reg_addr == ADDR_BAND);
    assign write_trim      = reg_write && (reg_addr == ADDR_TRIM);
    assign write_status    = reg_write && (reg_addr == ADDR_STATUS);
    assign write_threshold = reg_write && (reg_addr == ADDR_THRESHOLD);

    // Compare all eight bits, so 48 (16 in the low five bits) is refused too.
    assign n_valid   = (reg_wdata >= {3'b000, N_MIN}) && (reg_wdata <= {3'b000, N_MAX});
    assign n_accept  = write_div && n_valid;
    assign n_restart = n_accept && (reg_wdata[4:0] != n);

    assign div_n = n[3:0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            manual    <= 1'b0;
            ta_en     <= 1'b0;
            cp_hi     <= 1'b1;
            preset_en <= 1'b1;
            pump_en   <= 1'b0;
            n         <= N_RESET;
            band      <= BAND_RESET;
            trim      <= TRIM_RESET;
            threshold <= THRESHOLD_RESET;
            n_error   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                manual    <= reg_wdata[7];
                ta_en     <= reg_wdata[3];
                cp_hi     <= reg_wdata[2];
                preset_en <= reg_wdata[1];
                pump_en   <= reg_wdata[0];
            end

            if (n_accept)
                n <= reg_wdata[4:0];

            if (write_div && !n_valid)
                n_error <= 1'b1;
            else if (write_status && reg_wdata[1])
                n_error <= 1'b0;

            if (write_band)
                band <= reg_wdata[2:0];

            if (write_trim)
                trim <= reg_wdata[4:0];

            if (write_threshold)
                threshold <= reg_wdata;
        end
    end

    // Sticky copy for STATUS, because the reference domain can see the loss
    // only for a few cycles after the reference returns.
    logic lost_flag;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lost_flag <= 1'b0;
        else if (lost_seen)
            lost_flag <= 1'b1;
        else if (write_status && reg_wdata[6])
            lost_flag <= 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Register reads
    // ---------------------------------------------------------------------------

    logic [7:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:      read_value = {manual, 3'b000, ta_en, cp_hi, preset_en, pump_en};
            ADDR_DIV:       read_value = {3'b000, n};
            ADDR_BAND:      read_value = {5'b00000, band_in_use};
            ADDR_TRIM:      read_value = {3'b000, trim_in_use};
            ADDR_STATUS:    read_value = {divider_stall, lost_flag, trim_done, fallback, coarse_fail, band_fail,
                                          n_error, lock};
            ADDR_THRESHOLD: read_value = threshold;
            ADDR_STATE:     read_value = {4'b0000, state};
            default:        read_value = 8'h00;
        endcase
    end

    // Reads 0 while reset is held, before any flop has seen a clock edge
    assign reg_rdata = rst_n ? read_value : 8'h00;

endmodule
