// ------------------------------------------------------------------------------
// snepll_ctrl.sv    PLL control registers and lock monitor
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic       lock_sample,
    input  logic       div_clk,
    input  logic       cmp_out,
    output logic [2:0] band,
    output logic [3:0] div_n,
    output logic       ta_en,
    output logic       cp_hi,
    output logic       preset_en,
    output logic       pump_en,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       cmp_swap,
    output logic       lock
);

    // ---------------------------------------------------------------------------
    // Register map
    // ---------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_DIV    = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_TRIM   = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;

    localparam logic [4:0] N_MIN       = 5'd16;
    localparam logic [4:0] N_MAX       = 5'd22;
    localparam logic [4:0] N_RESET     = 5'd20;
    localparam logic [2:0] BAND_RESET  = 3'd3;
    localparam logic [4:0] TRIM_RESET  = 5'd16;

    localparam int         LOCK_IN     = 32;
    localparam int         LOCK_OUT    = 4;

    // CTRL fields
    logic manual_q;
    logic ta_en_q;
    logic cp_hi_q;
    logic preset_en_q;
    logic pump_en_q;

    logic [4:0] n_q;
    logic [2:0] band_q;
    logic [4:0] trim_q;
    logic       n_error_q;

    // ---------------------------------------------------------------------------
    // Register writes
    // ---------------------------------------------------------------------------

    logic write_ctrl, write_div, write_band, write_trim, write_status;
    logic n_valid, n_accept, n_restart;

    assign write_ctrl   = reg_write && (reg_addr == ADDR_CTRL);
    assign write_div    = reg_write && (reg_addr == ADDR_DIV);
    assign write_band   = reg_write && (reg_addr == ADDR_BAND);
    assign write_trim   = reg_write && (reg_addr == ADDR_TRIM);
    assign write_status = reg_write && (reg_addr == ADDR_STATUS);

    // Compare all eight bits, so 48 (16 in the low five bits) is refused too.
    assign n_valid   = (reg_wdata >= {3'b000, N_MIN}) && (reg_wdata <= {3'b000, N_MAX});
    assign n_accept  = write_div && n_valid;
    assign n_restart = n_accept && (reg_wdata[4:0] != n_q);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            manual_q    <= 1'b0;
            ta_en_q     <= 1'b0;
            cp_hi_q     <= 1'b1;
            preset_en_q <= 1'b1;
            pump_en_q   <= 1'b0;
            n_q         <= N_RESET;
            band_q      <= BAND_RESET;
            trim_q      <= TRIM_RESET;
            n_error_q   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                manual_q    <= reg_wdata[7];
                ta_en_q     <= reg_wdata[3];
                cp_hi_q     <= reg_wdata[2];
                preset_en_q <= reg_wdata[1];
                pump_en_q   <= reg_wdata[0];
            end

            if (n_accept)
                n_q <= reg_wdata[4:0];

            if (write_div && !n_valid)
                n_error_q <= 1'b1;
            else if (write_status && reg_wdata[1])
                n_error_q <= 1'b0;

            if (write_band)
                band_q <= reg_wdata[2:0];

            if (write_trim)
                trim_q <= reg_wdata[4:0];
        end
    end

    // ---------------------------------------------------------------------------
    // Start-up sequencer
    // ---------------------------------------------------------------------------

    // The automatic mode is not built yet. Until it is, CTRL.manual = 0 holds the
    // analog core in its reset state (loop open, filter preset, TA bypassed, all
    // four pump legs selected) and enable, div_clk and cmp_out are not read.
    //
    // Sequence: bias wait, vctrl preset with the loop open, band search, coarse
    // lock in bypass, TA enable with one pump leg, lock count, duty trim. The
    // band search counts div_clk, the watchdog runs on div_clk, and the duty
    // trim drives cmp_clk and cmp_swap and reads cmp_out.
    //
    // N change rule: an accepted write that changes N while the loop is running
    // clears lock and restarts the in-window count (built below for both modes).
    // In the automatic mode it also returns the sequence to the preset step,
    // opening the loop first and updating div_n only while the loop is open, so
    // the divider never changes ratio with the pump enabled.

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_inputs;
    assign unused_inputs = enable ^ div_clk ^ cmp_out;
    /* verilator lint_on UNUSEDSIGNAL */

    logic       seq_ta_en, seq_cp_hi, seq_preset_en, seq_pump_en;
    logic       seq_cmp_clk, seq_cmp_swap;
    logic [2:0] seq_band;
    logic [4:0] seq_trim;

    assign seq_ta_en     = 1'b0;
    assign seq_cp_hi     = 1'b1;
    assign seq_preset_en = 1'b1;
    assign seq_pump_en   = 1'b0;
    assign seq_band      = band_q;
    assign seq_trim      = trim_q;
    assign seq_cmp_clk   = 1'b0;
    assign seq_cmp_swap  = 1'b0;

    // ---------------------------------------------------------------------------
    // Analog control launch
    // ---------------------------------------------------------------------------

    // Every control to the core changes on the falling edge of ref_clk, half a
    // cycle away from the TA and PFD comparing rising edges.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= BAND_RESET;
            div_n     <= N_RESET[3:0];
            ta_en     <= 1'b0;
            cp_hi     <= 1'b1;
            preset_en <= 1'b1;
            pump_en   <= 1'b0;
            trim      <= TRIM_RESET;
            cmp_clk   <= 1'b0;
            cmp_swap  <= 1'b0;
        end else begin
            div_n <= n_q[3:0];
            if (manual_q) begin
                band      <= band_q;
                ta_en     <= ta_en_q;
                cp_hi     <= cp_hi_q;
                preset_en <= preset_en_q;
                pump_en   <= pump_en_q;
                trim      <= trim_q;
                cmp_clk   <= 1'b0;
                cmp_swap  <= 1'b0;
            end else begin
                band      <= seq_band;
                ta_en     <= seq_ta_en;
                cp_hi     <= seq_cp_hi;
                preset_en <= seq_preset_en;
                pump_en   <= seq_pump_en;
                trim      <= seq_trim;
                cmp_clk   <= seq_cmp_clk;
                cmp_swap  <= seq_cmp_swap;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Lock monitor
    // ---------------------------------------------------------------------------

    // The detector flop settles within 0.6 ns of the rising reference edge, but
    // with div_clk leading it can also toggle just before that edge. Capture it
    // on the falling edge (1.6 ns later) to stay clear of both.
    logic window_q;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            window_q <= 1'b0;
        else
            window_q <= lock_sample;
    end

    logic [4:0] in_count;
    logic [1:0] out_count;

    // One sample counts at each rising edge while pump_en is high.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_count  <= '0;
            out_count <= '0;
            lock      <= 1'b0;
        end else if (!pump_en || n_restart) begin
            in_count  <= '0;
            out_count <= '0;
            lock      <= 1'b0;
        end else if (!lock) begin
            out_count <= '0;
            if (!window_q)
                in_count <= '0;
            else if (in_count == 5'(LOCK_IN - 1)) begin
                in_count <= '0;
                lock     <= 1'b1;
            end else
                in_count <= in_count + 5'd1;
        end else begin
            in_count <= '0;
            if (window_q)
                out_count <= '0;
            else if (out_count == 2'(LOCK_OUT - 1)) begin
                out_count <= '0;
                lock      <= 1'b0;
            end else
                out_count <= out_count + 2'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Register reads
    // ---------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {manual_q, 3'b000, ta_en_q, cp_hi_q, preset_en_q, pump_en_q};
            ADDR_DIV:    reg_rdata = {3'b000, n_q};
            ADDR_BAND:   reg_rdata = {5'b00000, band_q};
            ADDR_TRIM:   reg_rdata = {3'b000, trim_q};
            ADDR_STATUS: reg_rdata = {6'b000000, n_error_q, lock};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
