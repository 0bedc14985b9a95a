// ------------------------------------------------------------------------------
// snepll_sequencer.sv    start-up sequencer with band search and retry
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepll_sequencer
    import snepll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       n_restart,
    input  logic [7:0] threshold,
    input  logic       lost_seen,
    input  logic       in_full,
    input  logic       out_full,
    input  logic [9:0] div_count,
    input  logic       stall,
    input  logic       trim_done,
    output state_t     state,
    output logic       run_clear,
    output logic       loop_closed,
    output logic       count_gate,
    output logic       seq_lock,
    output logic       band_fail,
    output logic       coarse_fail,
    output logic       fallback,
    output logic       divider_stall,
    output logic       stall_watch,
    output logic       trim_restart,
    output logic       trim_run,

    // controls to the core
    output logic [2:0] band,
    output logic       ta_en,
    output logic       cp_hi,
    output logic       preset_en,
    output logic       pump_en
);

    // ---------------------------------------------------------------------------
    // Enable
    // ---------------------------------------------------------------------------

    logic [1:0] enable_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], enable};
    end

    // ---------------------------------------------------------------------------
    // State machine
    // ---------------------------------------------------------------------------

    logic [9:0]  timer, count_a, window_count;
    logic [12:0] locked_time;
    logic [2:0]  search_band, search_bit, base_band, search_next;
    logic [1:0]  retries;
    logic        neighbour, second_loss, retry_allowed, running, retry_due;
    logic [8:0]  error_a, error_b, error_kept;

    assign running      = enable_sync[1] && !manual;
    assign loop_closed  = state == S_COARSE || state == S_FINE || state == S_LOCKED || state == S_RETRY;
    assign stall_watch  = loop_closed || state == S_SEARCH || state == S_NEIGHBOUR || state == S_RELEASE;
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
            divider_stall <= 1'b0;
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
            divider_stall <= 1'b0;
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
        end else if (stall && stall_watch) begin
            // A stalled divider (the ring beyond the divider's reach) gets
            // one restart from the preset, which brings the ring back into
            // the divider's range. A second stall ends in the fail state.
            timer         <= '0;
            seq_lock      <= 1'b0;
            fallback      <= 1'b0;
            second_loss   <= 1'b0;
            retry_allowed <= 1'b0;
            retries       <= '0;
            divider_stall <= 1'b1;
            if (divider_stall)
                state <= S_FAIL;
            else
                state <= S_PRESET;
        end else begin
            timer <= timer + 10'd1;
            case (state)
                S_OFF: begin
                    state         <= S_BIAS;
                    timer         <= '0;
                    band_fail     <= 1'b0;
                    coarse_fail   <= 1'b0;
                    fallback      <= 1'b0;
                    divider_stall <= 1'b0;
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
                            base_band   <= (search_next == 3'd7) ? 3'd6 : search_next;
                        end else begin
                            search_bit  <= search_bit >> 1;
                            search_band <= search_next | (search_bit >> 1);
                        end
                    end

                // The result and the next slower band bracket the target. Count
                // both over 128 cycles and keep the nearer.
                S_NEIGHBOUR: begin
                    if (timer == 10'(BAND_SETTLE + NEIGHBOUR_COUNT + COUNT_SETTLE - 1)) begin
                        timer <= '0;
                        if (!neighbour) begin
                            count_a   <= window_count;
                            neighbour <= 1'b1;
                        end else begin
                            search_band <= (error_b < error_a) ? base_band + 3'd1 : base_band;
                            if (error_kept > {1'b0, threshold}) begin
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
                        seq_lock    <= trim_done;
                    end else if (timer == 10'(FINE_TIMEOUT - 1)) begin
                        timer <= '0;
                        if (fallback)
                            state <= S_COARSE;
                        else begin
                            fallback      <= 1'b1;
                            retry_allowed <= second_loss;
                        end
                    end

                // Lock is held low until the duty trim has finished, so the
                // pin never rises on a clock whose duty is still searched.
                // A loss returns through coarse lock in bypass, because a
                // missed or runt reference edge lies far beyond the TA's
                // linear range, where the loop gain is about a quarter.
                S_LOCKED: begin
                    timer <= timer;
                    if (locked_time != 13'(LOSS_CLEAR - 1))
                        locked_time <= locked_time + 13'd1;
                    if (trim_done)
                        seq_lock <= 1'b1;

                    if (out_full) begin
                        state    <= S_COARSE;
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
    // Controls
    // ---------------------------------------------------------------------------

    logic ta_mode;

    assign trim_restart = state == S_OFF || state == S_PRESET;
    assign trim_run     = loop_closed;

    assign ta_mode   = ((state == S_FINE || state == S_LOCKED) && !fallback) || state == S_RETRY;
    assign preset_en = !loop_closed && state != S_RELEASE;
    assign pump_en   = loop_closed && !lost_seen;
    assign ta_en     = ta_mode;
    assign cp_hi     = !ta_mode;
    assign band      = (state == S_OFF || state == S_BIAS || state == S_PRESET) ? BAND_RESET
                     : (state == S_NEIGHBOUR) ? base_band + {2'b00, neighbour}
                     : search_band;

endmodule
