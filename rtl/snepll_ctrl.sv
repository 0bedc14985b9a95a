// ------------------------------------------------------------------------------
// snepll_ctrl.sv    PLL control registers, sequencer and lock monitor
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
    output logic       lock,
    output logic       track_hold
);

    // ---------------------------------------------------------------------------
    // Register map and sequence constants
    // ---------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL      = 4'h0;
    localparam logic [3:0] ADDR_DIV       = 4'h1;
    localparam logic [3:0] ADDR_BAND      = 4'h2;
    localparam logic [3:0] ADDR_TRIM      = 4'h3;
    localparam logic [3:0] ADDR_STATUS    = 4'h4;
    localparam logic [3:0] ADDR_THRESHOLD = 4'h5;
    localparam logic [3:0] ADDR_STATE     = 4'h6;

    localparam logic [4:0] N_MIN           = 5'd16;
    localparam logic [4:0] N_MAX           = 5'd22;
    localparam logic [4:0] N_RESET         = 5'd20;
    localparam logic [2:0] BAND_RESET      = 3'd3;
    localparam logic [4:0] TRIM_RESET      = 5'd16;
    localparam logic [7:0] THRESHOLD_RESET = 8'd9;      // 7% of a 128-cycle count

    localparam int LOCK_IN         = 32;
    localparam int LOCK_OUT        = 4;
    localparam int BIAS_CYCLES     = 64;
    localparam int PRESET_CYCLES   = 64;
    localparam int BAND_SETTLE     = 16;
    localparam int SEARCH_COUNT    = 32;
    localparam int NEIGHBOUR_COUNT = 128;
    localparam int RELEASE_CYCLES  = 16;
    localparam int COARSE_TIMEOUT  = 512;
    localparam int FINE_TIMEOUT    = 192;
    localparam int TRIM_SETTLE     = 96;
    localparam int WATCHDOG_EDGES  = 3;
    localparam int COUNT_SETTLE    = 8;
    localparam int RETRY_HOLDOFF   = 1024;
    localparam int RETRY_LIMIT     = 3;
    localparam int LOSS_CLEAR      = 4096;

    // ---------------------------------------------------------------------------
    // Register writes
    // ---------------------------------------------------------------------------

    logic       manual_q, ta_en_q, cp_hi_q, preset_en_q, pump_en_q;
    logic [4:0] n_q;
    logic [2:0] band_q;
    logic [4:0] trim_q;
    logic [7:0] threshold_q;
    logic       n_error_q;

    logic write_ctrl, write_div, write_band, write_trim, write_status, write_threshold;
    logic n_valid, n_accept, n_restart;

    assign write_ctrl      = reg_write && (reg_addr == ADDR_CTRL);
    assign write_div       = reg_write && (reg_addr == ADDR_DIV);
    assign write_band      = reg_write && (reg_addr == ADDR_BAND);
    assign write_trim      = reg_write && (reg_addr == ADDR_TRIM);
    assign write_status    = reg_write && (reg_addr == ADDR_STATUS);
    assign write_threshold = reg_write && (reg_addr == ADDR_THRESHOLD);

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
            threshold_q <= THRESHOLD_RESET;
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

            if (write_threshold)
                threshold_q <= reg_wdata;
        end
    end

    // ---------------------------------------------------------------------------
    // Divider clock domain
    // ---------------------------------------------------------------------------

    // The band search counts divider edges while a gate from the reference
    // domain is high, and reads the count once it has stopped.
    //
    // The watchdog trips on the WATCHDOG_EDGES-th divider edge after a
    // reference edge with no reference edge between. The synchronised Gray
    // count shows a reference edge at the third divider edge after it, which
    // stands for the first, so the count of edges on which it has not moved
    // runs two behind. Up to 1.6 times the reference in the band search, or
    // at lock with the order of the edges flipping, at most two divider edges
    // fall between two reference edges. A synchroniser that resolves late
    // delays only a reference edge just before a divider edge, and the gap
    // ending there holds at most one divider edge.
    //
    // ref_lost stops the pump without the reference clock and is cleared only
    // once the reference domain has seen it (lost_ack), so lock and the pump
    // cannot return before the sequencer has restarted.
    logic [9:0] div_count;
    logic [1:0] gate_sync, ack_sync;
    logic [2:0] ref_gray, ref_gray_meta, ref_gray_sync, ref_gray_last;
    logic [1:0] watchdog;
    logic       count_gate, gate_last, ref_lost, lost_ack;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_count     <= '0;
            gate_sync     <= '0;
            gate_last     <= 1'b0;
            ref_gray_meta <= '0;
            ref_gray_sync <= '0;
            ref_gray_last <= '0;
            ack_sync      <= '0;
            watchdog      <= '0;
            ref_lost      <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], count_gate};
            gate_last <= gate_sync[1];
            if (gate_sync[1])
                div_count <= gate_last ? div_count + 10'd1 : 10'd1;

            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_gray_last <= ref_gray_sync;
            ack_sync      <= {ack_sync[0], lost_ack};
            if (ref_gray_sync != ref_gray_last) begin
                watchdog <= '0;
                if (ack_sync[1])
                    ref_lost <= 1'b0;
            end else if (watchdog == 2'(WATCHDOG_EDGES - 2)) begin
                ref_lost <= 1'b1;
            end else begin
                watchdog <= watchdog + 2'd1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Reference domain inputs
    // ---------------------------------------------------------------------------

    // div_count is read only after the gate has been low for COUNT_SETTLE
    // cycles, when it no longer moves, so it needs no synchroniser. The Gray
    // count is launched from its own flops.
    logic [2:0] ref_count, ref_count_next;
    logic [1:0] enable_sync, lost_sync;
    logic       lost_seen;

    assign ref_count_next = ref_count + 3'd1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count   <= '0;
            ref_gray    <= '0;
            enable_sync <= '0;
            lost_sync   <= '0;
        end else begin
            ref_count   <= ref_count_next;
            ref_gray    <= ref_count_next ^ (ref_count_next >> 1);
            enable_sync <= {enable_sync[0], enable};
            lost_sync   <= {lost_sync[0], ref_lost};
        end
    end

    assign lost_seen = lost_sync[1];
    assign lost_ack  = lost_seen;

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

    // ---------------------------------------------------------------------------
    // In-window runs
    // ---------------------------------------------------------------------------

    // Runs of consecutive in-window and out-of-window samples, one sample at
    // each rising edge while the pump runs. in_full and out_full mark the
    // sample that completes a run of LOCK_IN or LOCK_OUT. The pump is judged
    // from its launch flop and the synchronised loss, never from ref_lost
    // itself, which belongs to the divider domain.
    logic [4:0] in_run;
    logic [1:0] out_run;
    logic       run_clear, in_full, out_full, sampling, pump_launch;

    assign sampling = pump_launch && (manual_q || !lost_seen);
    assign in_full  = sampling && !run_clear && window_q && (in_run == 5'(LOCK_IN - 1));
    assign out_full = sampling && !run_clear && !window_q && (out_run == 2'(LOCK_OUT - 1));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (!sampling || run_clear) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (window_q) begin
            out_run <= '0;
            if (!in_full)
                in_run <= in_run + 5'd1;
        end else begin
            in_run <= '0;
            if (!out_full)
                out_run <= out_run + 2'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Manual lock monitor
    // ---------------------------------------------------------------------------

    logic manual_lock;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            manual_lock <= 1'b0;
        else if (!sampling || n_restart)
            manual_lock <= 1'b0;
        else if (!manual_lock && in_full)
            manual_lock <= 1'b1;
        else if (manual_lock && out_full)
            manual_lock <= 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_PRESET, S_SEARCH, S_NEIGHBOUR, S_RELEASE, S_COARSE, S_FINE, S_LOCKED, S_FAIL,
        S_RETRY
    } state_t;

    state_t      state;
    logic [9:0]  timer, count_a, window_count;
    logic [12:0] locked_time;
    logic [2:0]  search_band, search_bit, base_band, search_next;
    logic [1:0]  retries;
    logic        neighbour;
    logic        seq_lock, band_fail, coarse_fail, fallback, second_loss, retry_allowed;
    logic        running, loop_closed, retry_due, trim_done;
    logic [8:0]  error_a, error_b, error_kept;

    assign running      = enable_sync[1] && !manual_q;
    assign loop_closed  = state == S_COARSE || state == S_FINE || state == S_LOCKED || state == S_RETRY;
    assign window_count = div_count;
    assign search_next  = (window_count < 10'(SEARCH_COUNT)) ? search_band & ~search_bit : search_band;

    // The runs restart on the first cycle of each closed-loop phase, so every
    // phase counts its own samples.
    assign run_clear = n_restart || ((state == S_COARSE || state == S_FINE || state == S_RETRY) && timer == '0)
                     || (state == S_LOCKED && locked_time == '0);

    // A TA retry from a fallback that losses of lock caused, after a quiet
    // spell locked in bypass and once the trim has finished.
    assign retry_due = fallback && retry_allowed && trim_done && retries != 2'(RETRY_LIMIT)
                     && locked_time >= 13'(RETRY_HOLDOFF - 1);

    function automatic logic [8:0] distance(input logic [9:0] count, input logic [9:0] target);
        logic [9:0] difference;
        difference = (count > target) ? count - target : target - count;
        return (difference > 10'd511) ? 9'd511 : difference[8:0];
    endfunction

    assign error_a    = distance(count_a, 10'(NEIGHBOUR_COUNT));
    assign error_b    = distance(window_count, 10'(NEIGHBOUR_COUNT));
    assign error_kept = (error_b < error_a) ? error_b : error_a;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_OFF;
            timer         <= '0;
            locked_time   <= '0;
            count_a       <= '0;
            search_band   <= BAND_RESET;
            search_bit    <= '0;
            base_band     <= '0;
            neighbour     <= 1'b0;
            retries       <= '0;
            seq_lock      <= 1'b0;
            band_fail     <= 1'b0;
            coarse_fail   <= 1'b0;
            fallback      <= 1'b0;
            second_loss   <= 1'b0;
            retry_allowed <= 1'b0;
        end else if (!running) begin
            state    <= S_OFF;
            timer    <= '0;
            seq_lock <= 1'b0;
        end else if (n_restart && state != S_OFF && state != S_BIAS) begin
            state         <= S_PRESET;
            timer         <= '0;
            seq_lock      <= 1'b0;
            band_fail     <= 1'b0;
            coarse_fail   <= 1'b0;
            fallback      <= 1'b0;
            second_loss   <= 1'b0;
            retry_allowed <= 1'b0;
            retries       <= '0;
        end else if (lost_seen && (state == S_RELEASE || loop_closed)) begin
            // Reacquire in the same band, without the preset. The state is
            // held here until the divider domain has seen the reference again.
            state         <= S_COARSE;
            timer         <= '0;
            seq_lock      <= 1'b0;
            fallback      <= 1'b0;
            second_loss   <= 1'b0;
            retry_allowed <= 1'b0;
            retries       <= '0;
        end else if (lost_seen && (state == S_PRESET || state == S_SEARCH || state == S_NEIGHBOUR)) begin
            state <= S_PRESET;
            timer <= '0;
        end else begin
            timer <= timer + 10'd1;
            case (state)
                S_OFF: begin
                    state         <= S_BIAS;
                    timer         <= '0;
                    band_fail     <= 1'b0;
                    coarse_fail   <= 1'b0;
                    fallback      <= 1'b0;
                    second_loss   <= 1'b0;
                    retry_allowed <= 1'b0;
                    retries       <= '0;
                end

                S_BIAS:
                    if (timer == 10'(BIAS_CYCLES - 1)) begin
                        state <= S_PRESET;
                        timer <= '0;
                    end

                S_PRESET:
                    if (timer == 10'(PRESET_CYCLES - 1)) begin
                        state       <= S_SEARCH;
                        timer       <= '0;
                        search_bit  <= 3'b100;
                        search_band <= 3'b100;
                    end

                // Binary search for the slowest band that still reaches the
                // target (band 0 is the fastest): keep a bit while the count
                // is at least the target.
                S_SEARCH:
                    if (timer == 10'(BAND_SETTLE + SEARCH_COUNT + COUNT_SETTLE - 1)) begin
                        timer <= '0;
                        if (search_bit == 3'b001) begin
                            state       <= S_NEIGHBOUR;
                            neighbour   <= 1'b0;
                            search_band <= search_next;
                        end else begin
                            search_bit  <= search_bit >> 1;
                            search_band <= search_next | (search_bit >> 1);
                        end
                    end

                // The result and the next slower band bracket the target. Count
                // both over 128 cycles and keep the nearer.
                S_NEIGHBOUR: begin
                    if (timer == '0 && !neighbour)
                        base_band <= (search_band == 3'd7) ? 3'd6 : search_band;
                    if (timer == 10'(BAND_SETTLE + NEIGHBOUR_COUNT + COUNT_SETTLE - 1)) begin
                        timer <= '0;
                        if (!neighbour) begin
                            count_a   <= window_count;
                            neighbour <= 1'b1;
                        end else begin
                            search_band <= (error_b < error_a) ? base_band + 3'd1 : base_band;
                            if (error_kept > {1'b0, threshold_q}) begin
                                state     <= S_FAIL;
                                band_fail <= 1'b1;
                            end else
                                state <= S_RELEASE;
                        end
                    end
                end

                // Preset off for five R1 C2 before the pump starts.
                S_RELEASE:
                    if (timer == 10'(RELEASE_CYCLES - 1)) begin
                        state <= S_COARSE;
                        timer <= '0;
                    end

                S_COARSE:
                    if (in_full) begin
                        state <= S_FINE;
                        timer <= '0;
                    end else if (timer == 10'(COARSE_TIMEOUT - 1)) begin
                        state       <= S_FAIL;
                        coarse_fail <= 1'b1;
                    end

                // A fallback is retried only when a loss of lock led to it,
                // because a first fine lock that timed out would time out again.
                S_FINE:
                    if (in_full) begin
                        state       <= S_LOCKED;
                        locked_time <= '0;
                        seq_lock    <= 1'b1;
                    end else if (timer == 10'(FINE_TIMEOUT - 1)) begin
                        timer <= '0;
                        if (fallback)
                            state <= S_COARSE;
                        else begin
                            fallback      <= 1'b1;
                            retry_allowed <= second_loss;
                        end
                    end

                S_LOCKED: begin
                    timer <= timer;
                    if (locked_time != 13'(LOSS_CLEAR - 1))
                        locked_time <= locked_time + 13'd1;

                    if (out_full) begin
                        state    <= S_FINE;
                        timer    <= '0;
                        seq_lock <= 1'b0;
                        if (!fallback) begin
                            second_loss   <= 1'b1;
                            fallback      <= second_loss;
                            retry_allowed <= second_loss;
                        end
                    end else if (retry_due) begin
                        state   <= S_RETRY;
                        timer   <= '0;
                        retries <= retries + 2'd1;
                    end else if (!fallback && locked_time == 13'(LOSS_CLEAR - 1)) begin
                        second_loss <= 1'b0;
                        retries     <= '0;
                    end
                end

                // Lock and fallback stay high through a retry. It ends in TA
                // mode after LOCK_IN in-window samples, or back in bypass at
                // the fine-lock timeout.
                S_RETRY:
                    if (in_full) begin
                        state         <= S_LOCKED;
                        locked_time   <= '0;
                        fallback      <= 1'b0;
                        retry_allowed <= 1'b0;
                    end else if (timer == 10'(FINE_TIMEOUT - 1)) begin
                        state       <= S_LOCKED;
                        locked_time <= '0;
                    end

                S_FAIL:
                    timer <= timer;

                default:
                    state <= S_OFF;
            endcase
        end
    end

    // Count gate, one cycle late after the settling so it launches from a flop
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            count_gate <= 1'b0;
        else if (state == S_SEARCH)
            count_gate <= timer >= 10'(BAND_SETTLE) && timer < 10'(BAND_SETTLE + SEARCH_COUNT);
        else if (state == S_NEIGHBOUR)
            count_gate <= timer >= 10'(BAND_SETTLE) && timer < 10'(BAND_SETTLE + NEIGHBOUR_COUNT);
        else
            count_gate <= 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Duty trim
    // ---------------------------------------------------------------------------

    // Two successive approximations after lock, one with the comparator
    // inputs straight and one swapped with its decision inverted. The code is
    // the rounded mean of the two, so the comparator's offset cancels. A
    // higher code raises the duty of clk_t, and cmp_out is high (straight)
    // when clk_t's duty exceeds clk_c's.
    logic [4:0] trim_code, trim_bit, trim_first, trim_result, trim_decided;
    logic [6:0] trim_timer;
    logic       trim_pass, trim_clock, too_high;
    logic [5:0] trim_sum;
    logic [4:0] trim_mean;

    assign too_high     = trim_pass ? !cmp_out : cmp_out;
    assign trim_decided = too_high ? trim_code : trim_code | trim_bit;
    assign trim_sum     = {1'b0, trim_first} + {1'b0, trim_decided} + 6'd1;
    assign trim_mean    = 5'(trim_sum >> 1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code   <= '0;
            trim_bit    <= 5'b10000;
            trim_first  <= '0;
            trim_result <= TRIM_RESET;
            trim_timer  <= '0;
            trim_pass   <= 1'b0;
            trim_done   <= 1'b0;
            trim_clock  <= 1'b0;
        end else if (state == S_OFF || state == S_PRESET) begin
            trim_code   <= '0;
            trim_bit    <= 5'b10000;
            trim_result <= TRIM_RESET;
            trim_timer  <= '0;
            trim_pass   <= 1'b0;
            trim_done   <= 1'b0;
            trim_clock  <= 1'b0;
        end else if (state != S_LOCKED || trim_done) begin
            trim_timer <= '0;
            trim_clock <= 1'b0;
        end else if (trim_clock) begin
            trim_clock <= 1'b0;
            trim_timer <= '0;
            trim_code  <= trim_decided;
            if (trim_bit != 5'b00001)
                trim_bit <= trim_bit >> 1;
            else if (!trim_pass) begin
                trim_first <= trim_decided;
                trim_code  <= '0;
                trim_bit   <= 5'b10000;
                trim_pass  <= 1'b1;
            end else begin
                trim_result <= trim_mean;
                trim_done   <= 1'b1;
            end
        end else if (trim_timer == 7'(TRIM_SETTLE - 1)) begin
            trim_clock <= 1'b1;
        end else begin
            trim_timer <= trim_timer + 7'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Sequencer outputs
    // ---------------------------------------------------------------------------

    logic       seq_ta_en, seq_cp_hi, seq_preset_en, seq_pump_en;
    logic [2:0] seq_band;
    logic [4:0] seq_trim;
    logic       ta_mode, trimming;

    assign ta_mode       = ((state == S_FINE || state == S_LOCKED) && !fallback) || state == S_RETRY;
    assign trimming      = state == S_LOCKED && !trim_done;

    assign seq_preset_en = !loop_closed && state != S_RELEASE;
    assign seq_pump_en   = loop_closed && !lost_seen;
    assign seq_ta_en     = ta_mode;
    assign seq_cp_hi     = !ta_mode;
    assign seq_band      = (state == S_OFF || state == S_BIAS || state == S_PRESET) ? BAND_RESET
                         : (state == S_NEIGHBOUR) ? base_band + {2'b00, neighbour}
                         : search_band;
    assign seq_trim      = trimming ? (trim_code | trim_bit) : trim_result;

    // ---------------------------------------------------------------------------
    // Analog control launch
    // ---------------------------------------------------------------------------

    // Every control to the core changes on the falling edge of ref_clk, half a
    // cycle away from the TA and PFD comparing rising edges. In the automatic
    // mode div_n follows the register only a cycle after the pump has stopped.
    logic [2:0] band_launch;
    logic [3:0] div_n_launch;
    logic [4:0] trim_launch;
    logic       ta_en_launch, cp_hi_launch, preset_launch, cmp_clk_launch, cmp_swap_launch;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band_launch     <= BAND_RESET;
            div_n_launch    <= N_RESET[3:0];
            ta_en_launch    <= 1'b0;
            cp_hi_launch    <= 1'b1;
            preset_launch   <= 1'b1;
            pump_launch     <= 1'b0;
            trim_launch     <= TRIM_RESET;
            cmp_clk_launch  <= 1'b0;
            cmp_swap_launch <= 1'b0;
        end else if (manual_q) begin
            div_n_launch    <= n_q[3:0];
            band_launch     <= band_q;
            ta_en_launch    <= ta_en_q;
            cp_hi_launch    <= cp_hi_q;
            preset_launch   <= preset_en_q;
            pump_launch     <= pump_en_q;
            trim_launch     <= trim_q;
            cmp_clk_launch  <= 1'b0;
            cmp_swap_launch <= 1'b0;
        end else begin
            if (!loop_closed && !pump_launch)
                div_n_launch <= n_q[3:0];
            band_launch     <= seq_band;
            ta_en_launch    <= seq_ta_en;
            cp_hi_launch    <= seq_cp_hi;
            preset_launch   <= seq_preset_en;
            pump_launch     <= seq_pump_en;
            trim_launch     <= seq_trim;
            cmp_clk_launch  <= trim_clock;
            cmp_swap_launch <= trimming && trim_pass;
        end
    end

    // The watchdog acts without the reference clock: with the reference gone
    // the pump stops and lock falls at once, in the automatic mode.
    logic watchdog_stop, pump_out, lock_out;

    assign watchdog_stop = ref_lost && !manual_q;
    assign pump_out      = pump_launch && !watchdog_stop;
    assign lock_out      = (manual_q ? manual_lock : seq_lock) && !watchdog_stop;

    // ---------------------------------------------------------------------------
    // Register reads
    // ---------------------------------------------------------------------------

    logic [7:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:      read_value = {manual_q, 3'b000, ta_en_q, cp_hi_q, preset_en_q, pump_en_q};
            ADDR_DIV:       read_value = {3'b000, n_q};
            ADDR_BAND:      read_value = {5'b00000, band_launch};
            ADDR_TRIM:      read_value = {3'b000, trim_launch};
            ADDR_STATUS:    read_value = {1'b0, lost_flag, trim_done, fallback, coarse_fail, band_fail,
                                          n_error_q, lock_out};
            ADDR_THRESHOLD: read_value = threshold_q;
            ADDR_STATE:     read_value = {4'b0000, state};
            default:        read_value = 8'h00;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    // Every output takes its reset value from rst_n alone, so it is known
    // while reset is held, before any flop has seen a clock edge.
    assign band       = rst_n ? band_launch     : BAND_RESET;
    assign div_n      = rst_n ? div_n_launch    : N_RESET[3:0];
    assign ta_en      = rst_n && ta_en_launch;
    assign cp_hi      = !rst_n || cp_hi_launch;
    assign preset_en  = !rst_n || preset_launch;
    assign pump_en    = rst_n && pump_out;
    assign trim       = rst_n ? trim_launch     : TRIM_RESET;
    assign cmp_clk    = rst_n && cmp_clk_launch;
    assign cmp_swap   = rst_n && cmp_swap_launch;
    assign lock       = rst_n && lock_out;
    assign track_hold = !rst_n || !lock_out;
    assign reg_rdata  = rst_n ? read_value      : 8'h00;

endmodule
