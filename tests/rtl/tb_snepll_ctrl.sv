// ------------------------------------------------------------------------------
// tb_snepll_ctrl.sv    self-checking testbench for snepll_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_snepll_ctrl;

    localparam real PERIOD = 3.2;

    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_DIV    = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_TRIM   = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_STATE  = 4'h6;

    // STATUS bits
    localparam int LOCK_BIT        = 0;
    localparam int BAND_FAIL_BIT   = 2;
    localparam int COARSE_FAIL_BIT = 3;
    localparam int FALLBACK_BIT    = 4;
    localparam int TRIM_DONE_BIT   = 5;
    localparam int STALL_BIT       = 7;

    // STATE values
    localparam int STATE_PRESET    = 2;
    localparam int STATE_SEARCH    = 3;
    localparam int STATE_NEIGHBOUR = 4;
    localparam int STATE_COARSE    = 6;
    localparam int STATE_FAIL      = 9;

    // CTRL values
    localparam logic [7:0] CTRL_RESET  = 8'h06;
    localparam logic [7:0] CTRL_OPEN   = 8'h86;
    localparam logic [7:0] CTRL_RUN    = 8'h89;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       enable = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_write = 1'b0;
    logic       lock_sample = 1'b0;
    logic       div_clk = 1'b0;
    logic       cmp_out = 1'b0;

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [3:0] div_n;
    logic       ta_en, cp_hi, preset_en, pump_en;
    logic [4:0] trim;
    logic       cmp_clk, cmp_swap, lock, track_hold;

    int passed = 0;
    int failed = 0;

    snepll_ctrl dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .lock_sample(lock_sample),
        .div_clk    (div_clk),
        .cmp_out    (cmp_out),
        .band       (band),
        .div_n      (div_n),
        .ta_en      (ta_en),
        .cp_hi      (cp_hi),
        .preset_en  (preset_en),
        .pump_en    (pump_en),
        .trim       (trim),
        .cmp_clk    (cmp_clk),
        .cmp_swap   (cmp_swap),
        .lock       (lock),
        .track_hold (track_hold)
    );

    // ref_extra stretches the next low phase once, which moves every later
    // rising edge.
    bit  ref_running = 1'b1;
    real ref_extra = 0.0;

    always begin
        if (ref_clk) begin
            #(PERIOD / 2);
        end else begin
            #(PERIOD / 2 + ref_extra);
            ref_extra = 0.0;
        end
        if (ref_running)
            ref_clk = ~ref_clk;
    end

    // ---------------------------------------------------------------------------
    // Stand-in for the analog core
    // ---------------------------------------------------------------------------

    // Ring frequency of each band at the preset vctrl, 11.5% apart, and the
    // divider running at ring / N. The detector reads in window a few cycles
    // after the loop closes, separately in bypass and with the TA.
    real band_ghz[8] = '{9.350, 8.386, 7.521, 6.745, 6.050, 5.426, 4.866, 4.364};
    real ring_scale = 1.0;
    bit  model_window = 1'b0;
    bit  window_bypass = 1'b1;
    bit  window_ta = 1'b1;
    int  closed_cycles = 0;
    real duty_offset_pct = 0.0;
    real comparator_offset_pct = 0.0;

    // The ring idles until the launch flops leave x after reset. A nonzero
    // div_period sets the divider's period directly.
    // div_stopped holds the divider's output where it is.
    real div_period = 0.0;
    bit  div_stopped = 1'b0;

    always begin
        if (div_period > 0.0)
            #(div_period / 2.0);
        else if ((^{div_n, band}) === 1'bx)
            #1.0;
        else
            #(1.0 * (div_n + 16) / (band_ghz[band] * ring_scale) / 2.0);
        if (!div_stopped)
            div_clk = ~div_clk;
    end

    always @(posedge ref_clk) begin
        closed_cycles = pump_en ? closed_cycles + 1 : 0;
        if (model_window)
            lock_sample <= #0.5 pump_en && closed_cycles > 4 && (ta_en ? window_ta : window_bypass);
    end

    // Duty of clk_t against the trim code, and a comparator whose offset
    // moves its threshold; cmp_swap exchanges its inputs.
    function automatic real duty_pct(input logic [4:0] code);
        return 50.0 + duty_offset_pct + 0.625 * (real'(code) - 16.0);
    endfunction

    always @(posedge cmp_clk)
        cmp_out <= #0.3 cmp_swap ? (50.0 - duty_pct(trim) + comparator_offset_pct > 0.0)
                                 : (duty_pct(trim) - 50.0 + comparator_offset_pct > 0.0);

    // ---------------------------------------------------------------------------
    // Monitors
    // ---------------------------------------------------------------------------

    // The band shown from the first search step to the first cycle after the
    // neighbour count, with repeats merged
    logic [2:0] band_seen[16];
    int band_count = 0, paths_checked = 0, path_errors = 0;
    int state_now, state_before = 0;

    // Whether band_seen is one of the paths that the search and the neighbour
    // count can take: three kept or cleared bits and the nearer neighbour.
    function automatic bit on_search_path();
        logic [2:0] path[6], merged[6];
        logic [2:0] result, base;
        int length;
        bit same;

        for (int choice = 0; choice < 16; choice++) begin
            path[0] = 3'd4;
            result  = choice[0] ? path[0] : path[0] & ~3'd4;
            path[1] = result | 3'd2;
            result  = choice[1] ? path[1] : path[1] & ~3'd2;
            path[2] = result | 3'd1;
            result  = choice[2] ? path[2] : path[2] & ~3'd1;
            base    = (result == 3'd7) ? 3'd6 : result;
            path[3] = base;
            path[4] = base + 3'd1;
            path[5] = choice[3] ? base + 3'd1 : base;

            length = 0;
            for (int index = 0; index < 6; index++)
                if (length == 0 || merged[length - 1] != path[index]) begin
                    merged[length] = path[index];
                    length++;
                end
            same = band_count == length;
            for (int index = 0; index < length && same; index++)
                same = merged[index] == band_seen[index];
            if (same)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    always @(negedge ref_clk) begin
        #0.2;
        state_now = dut.sequencer.state;
        if (state_now == STATE_SEARCH && state_before != STATE_SEARCH)
            band_count = 0;
        if (state_now == STATE_SEARCH || state_now == STATE_NEIGHBOUR || state_before == STATE_NEIGHBOUR)
            if ((band_count == 0 || band_seen[band_count - 1] != band) && band_count < 16) begin
                band_seen[band_count] = band;
                band_count++;
            end
        if (state_before == STATE_NEIGHBOUR && state_now != STATE_NEIGHBOUR) begin
            paths_checked++;
            if (!on_search_path()) begin
                path_errors++;
                $display("band path off the search at %0t ps: %0d values, last %0d", $time, band_count,
                         band_seen[band_count - 1]);
            end
        end
        state_before = state_now;
    end

    // In the automatic mode lock rises only after the trim has finished, and
    // the trim code holds while lock is high.
    int trim_errors = 0, locked_samples = 0;
    logic [4:0] trim_at_lock;
    bit lock_before = 1'b0;

    always @(negedge ref_clk) begin
        #0.2;
        if (lock === 1'b1 && !dut.manual) begin
            locked_samples++;
            if (!lock_before)
                trim_at_lock = trim;
            if (!dut.trim_done || trim !== trim_at_lock) begin
                trim_errors++;
                $display("trim %0d (trim_done %0d) while locked at %0t ps, %0d at the lock", trim, dut.trim_done,
                         $time, trim_at_lock);
            end
        end
        lock_before = lock === 1'b1 && !dut.manual;
    end

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------

    task automatic check(input bit condition, input string name);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, name);
        end
    endtask

    // Icarus 13 can return a stale $isunknown of a concatenation inside a
    // function, so reduce with XOR instead, which gives x for any x or z bit.
    function automatic bit outputs_known();
        return (^{reg_rdata, band, div_n, ta_en, cp_hi, preset_en, pump_en,
                  trim, cmp_clk, cmp_swap, lock, track_hold}) !== 1'bx;
    endfunction

    // Inputs change 0.2 ns after a rising edge and are taken at the next one.
    task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
        @(posedge ref_clk) #0.2;
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk) #0.2;
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
        reg_addr = addr;
        #0.1;
        data = reg_rdata;
    endtask

    // The detector output changes 0.5 ns after a rising edge.
    task automatic set_window(input bit in_window);
        @(posedge ref_clk) #0.5;
        lock_sample = in_window;
    endtask

    // Rising edges until lock reaches the given level, bounded by limit.
    task automatic edges_until_lock(input bit level, input int limit, output int edges);
        edges = 0;
        while (lock !== level && edges < limit) begin
            @(posedge ref_clk) #0.1;
            edges++;
        end
    endtask

    task automatic settle_outputs();
        @(negedge ref_clk) #0.1;
    endtask

    task automatic clear_error();
        write_register(ADDR_STATUS, 8'h02);
    endtask

    logic [7:0] status;

    task automatic read_status();
        read_register(ADDR_STATUS, status);
    endtask

    // Reset, then run the automatic sequence with the stand-in core.
    task automatic start_sequence(input logic [7:0] n_value);
        enable = 1'b0;
        model_window = 1'b1;
        apply_reset();
        write_register(ADDR_DIV, n_value);
        enable = 1'b1;
    endtask

    task automatic cycles_until_lock(input int limit, output int cycles);
        cycles = 0;
        while (lock !== 1'b1 && cycles < limit) begin
            @(posedge ref_clk) #0.1;
            cycles++;
        end
    endtask

    task automatic apply_reset();
        @(posedge ref_clk) #0.3;
        rst_n = 1'b0;
        #1.0;
        rst_n = 1'b1;
        repeat (2) @(posedge ref_clk);
        #0.2;
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    task automatic test_reset();
        logic [7:0] value;

        // Start from an unknown reset level so that the assertion is an edge.
        #0.1;
        rst_n = 1'b0;
        #1.0;
        check(outputs_known(), "no unknown output during reset");
        check({ta_en, cp_hi, preset_en, pump_en} == 4'b0110, "safe controls during reset");
        check(track_hold && !lock, "tracking held during reset");

        #3.0;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #0.2;
        check(outputs_known(), "no unknown output after reset");
        check(band == 3'd3, "band resets to 3");
        check(div_n == 4'd4, "div_n resets to 4 (N = 20)");
        check(ta_en == 1'b0, "TA in bypass after reset");
        check(cp_hi == 1'b1, "pump in high mode after reset");
        check(preset_en == 1'b1, "filter preset on after reset");
        check(pump_en == 1'b0, "pump off after reset");
        check(trim == 5'd16, "trim resets to 16");
        check({cmp_clk, cmp_swap} == 2'b00, "comparator idle after reset");
        check(lock == 1'b0, "lock low after reset");

        read_register(ADDR_CTRL, value);
        check(value == CTRL_RESET, "CTRL reads 0x06 after reset");
        read_register(ADDR_DIV, value);
        check(value == 8'd20, "DIV reads 20 after reset");
        read_register(ADDR_BAND, value);
        check(value == 8'd3, "BAND reads 3 after reset");
        read_register(ADDR_TRIM, value);
        check(value == 8'd16, "TRIM reads 16 after reset");
        read_register(ADDR_STATUS, value);
        check(value == 8'd0, "STATUS reads 0 after reset");
        read_register(4'hF, value);
        check(value == 8'd0, "unmapped address reads 0");

        // The watchdog must not take the empty synchroniser after reset for
        // a lost reference.
        #1000;
        read_register(ADDR_STATUS, value);
        check(value == 8'd0, $sformatf("STATUS reads 0 1 us after reset with the reference running (0x%02h)", value));
    endtask

    task automatic test_automatic_mode_holds_safe_state();
        write_register(ADDR_CTRL, 8'h0D);
        repeat (2) settle_outputs();
        check({ta_en, cp_hi, preset_en, pump_en} == 4'b0110,
              "automatic mode keeps the core in its reset state");
        write_register(ADDR_CTRL, CTRL_RESET);
    endtask

    task automatic test_refused_n(input logic [7:0] value);
        logic [7:0] data;
        string      text;

        write_register(ADDR_DIV, value);
        settle_outputs();
        read_register(ADDR_DIV, data);
        text = $sformatf("N = %0d refused, N kept at 20", value);
        check(data == 8'd20 && div_n == 4'd4, text);
        read_register(ADDR_STATUS, data);
        text = $sformatf("N = %0d sets the error flag", value);
        check(data[1] == 1'b1, text);

        clear_error();
        read_register(ADDR_STATUS, data);
        check(data[1] == 1'b0, "writing 1 clears the error flag");
    endtask

    task automatic test_accepted_n(input logic [7:0] value);
        logic [7:0] data;
        string      text;

        write_register(ADDR_DIV, value);
        settle_outputs();
        read_register(ADDR_DIV, data);
        text = $sformatf("N = %0d accepted", value);
        check(data == value && div_n == 4'(value - 8'd16), text);
        read_register(ADDR_STATUS, data);
        text = $sformatf("N = %0d leaves the error flag clear", value);
        check(data[1] == 1'b0, text);
    endtask

    task automatic test_divider_writes();
        logic [7:0] data;

        test_refused_n(8'd15);
        test_refused_n(8'd23);
        test_refused_n(8'd31);
        test_refused_n(8'd48);
        test_accepted_n(8'd16);
        test_accepted_n(8'd22);
        test_accepted_n(8'd20);

        write_register(ADDR_DIV, 8'd23);
        write_register(ADDR_STATUS, 8'h01);
        read_register(ADDR_STATUS, data);
        check(data[1] == 1'b1, "error flag is sticky against a write of 0");
        apply_reset();
        read_register(ADDR_STATUS, data);
        check(data[1] == 1'b0, "reset clears the error flag");
    endtask

    task automatic test_manual_controls();
        logic [7:0] data;

        write_register(ADDR_BAND, 8'd5);
        write_register(ADDR_TRIM, 8'd9);
        write_register(ADDR_CTRL, 8'h8C);
        settle_outputs();
        check(band == 3'd5 && trim == 5'd9, "band and trim follow their registers");
        check({ta_en, cp_hi, preset_en, pump_en} == 4'b1100, "manual CTRL drives the core");
        read_register(ADDR_CTRL, data);
        check(data == 8'h8C, "CTRL reads back");

        write_register(ADDR_BAND, 8'd3);
        write_register(ADDR_TRIM, 8'd16);
        write_register(ADDR_CTRL, CTRL_OPEN);
    endtask

    task automatic test_lock_monitor();
        int edges;

        // no count with the pump off
        set_window(1'b1);
        edges_until_lock(1'b1, 40, edges);
        check(lock == 1'b0, "no lock while the pump is off");

        // exactly 32 in-window samples
        set_window(1'b0);
        write_register(ADDR_CTRL, CTRL_RUN);
        settle_outputs();
        check(pump_en == 1'b1, "pump enabled in manual mode");
        set_window(1'b1);
        edges_until_lock(1'b1, 40, edges);
        check(edges == 32, $sformatf("lock after 32 in-window samples (took %0d)", edges));

        // 3 out-of-window samples keep lock
        set_window(1'b0);
        repeat (2) @(posedge ref_clk);
        set_window(1'b1);
        repeat (4) @(posedge ref_clk);
        #0.1;
        check(lock == 1'b1, "3 out-of-window samples keep lock");

        // 4 out-of-window samples clear it
        set_window(1'b0);
        edges_until_lock(1'b0, 40, edges);
        check(edges == 4, $sformatf("lock cleared after 4 out-of-window samples (took %0d)", edges));

        // count restarts on a miss
        set_window(1'b1);
        repeat (19) @(posedge ref_clk);
        set_window(1'b0);
        set_window(1'b1);
        edges_until_lock(1'b1, 40, edges);
        check(edges == 32, $sformatf("a miss restarts the in-window count (took %0d)", edges));

        // pump off clears lock
        write_register(ADDR_CTRL, CTRL_OPEN);
        repeat (2) @(posedge ref_clk);
        #0.1;
        check(lock == 1'b0, "pump off clears lock");
    endtask

    task automatic test_n_change_while_locked();
        int edges;

        write_register(ADDR_CTRL, CTRL_RUN);
        edges_until_lock(1'b1, 40, edges);
        check(lock == 1'b1, "locked before the N change");

        write_register(ADDR_DIV, 8'd20);
        #0.1;
        check(lock == 1'b1, "rewriting the same N keeps lock");

        write_register(ADDR_DIV, 8'd30);
        #0.1;
        check(lock == 1'b1, "a refused N keeps lock");
        clear_error();

        write_register(ADDR_DIV, 8'd21);
        #0.1;
        check(lock == 1'b0, "changing N while locked clears lock");
        edges_until_lock(1'b1, 40, edges);
        check(edges == 32, $sformatf("in-window count restarts after the N change (took %0d more)", edges));
        check(outputs_known(), "no unknown output at the end");
    endtask


    // ---------------------------------------------------------------------------
    // Sequencer cases
    // ---------------------------------------------------------------------------

    // 4 us is 1250 reference cycles.
    task automatic test_cold_start(input logic [7:0] n_value, input logic [2:0] expected_band);
        int cycles;
        bit preset_seen, pump_seen_early;

        start_sequence(n_value);
        preset_seen = 1'b0;
        pump_seen_early = 1'b0;
        repeat (500) begin
            @(posedge ref_clk) #0.1;
            preset_seen |= preset_en;
            pump_seen_early |= pump_en;
        end
        check(preset_seen && !pump_seen_early,
              $sformatf("N = %0d: loop open with the preset during bias wait and search", n_value));

        cycles_until_lock(1500, cycles);
        cycles += 500;
        check(lock === 1'b1, $sformatf("N = %0d: cold start reaches lock", n_value));
        check(cycles <= 1250, $sformatf("N = %0d: lock within 1250 cycles (took %0d)", n_value, cycles));
        check(band == expected_band, $sformatf("N = %0d: band %0d kept (got %0d)", n_value, expected_band, band));
        check(ta_en && !cp_hi && pump_en && !preset_en, $sformatf("N = %0d: TA mode with one pump leg", n_value));
        check(div_n == 4'(n_value - 8'd16), $sformatf("N = %0d: divider ratio applied", n_value));
        read_status();
        check(!status[FALLBACK_BIT] && !status[BAND_FAIL_BIT] && !status[STALL_BIT], "no flag on a normal lock");
    endtask

    task automatic test_gap_between_bands();
        int cycles;

        // 6.25 GHz lies 4.7% above band 4 and 6.3% below band 3 after the
        // first scale, and 6.6% above band 4 and 4.1% below band 3 after
        // the second.
        ring_scale = 0.985;
        start_sequence(8'd20);
        cycles_until_lock(1800, cycles);
        check(lock === 1'b1 && band == 3'd4, $sformatf("gap: nearer band 4 kept (got %0d)", band));
        ring_scale = 0.965;
        start_sequence(8'd20);
        cycles_until_lock(1800, cycles);
        check(lock === 1'b1 && band == 3'd3, $sformatf("gap: nearer band 3 kept (got %0d)", band));
        ring_scale = 1.0;
    endtask

    task automatic test_band_fail();
        int cycles;

        // Every band slower than 6.875 GHz by more than 7%
        ring_scale = 0.6;
        start_sequence(8'd22);
        cycles_until_lock(1500, cycles);
        read_status();
        check(lock === 1'b0 && status[BAND_FAIL_BIT], "unreachable target sets band_fail");
        check(!pump_en && preset_en, "band_fail leaves the loop open");
        ring_scale = 1.0;
    endtask

    task automatic test_coarse_fail();
        int cycles;

        window_bypass = 1'b0;
        start_sequence(8'd20);
        cycles_until_lock(1800, cycles);
        read_status();
        check(lock === 1'b0 && status[COARSE_FAIL_BIT], "no in-window sample sets coarse_fail");
        check(!pump_en, "coarse_fail opens the loop");
        window_bypass = 1'b1;
    endtask

    task automatic test_fallback_on_timeout();
        int cycles;

        window_ta = 1'b0;
        start_sequence(8'd20);
        cycles_until_lock(2000, cycles);
        read_status();
        check(lock === 1'b1 && status[FALLBACK_BIT], "fine-lock timeout locks in fallback");
        check(!ta_en && cp_hi, "fallback keeps the TA bypassed with four legs");
        window_ta = 1'b1;
    endtask

    task automatic test_fallback_on_second_loss();
        int cycles;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        repeat (2) begin
            window_ta = 1'b0;
            repeat (8) @(posedge ref_clk);
            #0.1;
            check(lock === 1'b0, "four out-of-window samples clear lock");
            window_ta = 1'b1;
            cycles_until_lock(600, cycles);
        end
        read_status();
        check(lock === 1'b1 && status[FALLBACK_BIT] && !ta_en, "second loss locks in fallback");
    endtask

    task automatic test_reference_loss();
        int cycles;
        bit preset_seen;
        logic [2:0] kept;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        kept = band;
        ref_running = 1'b0;
        #20000;
        check(lock === 1'b0 && !pump_en, "a stopped reference clears lock and stops the pump");
        ref_running = 1'b1;
        preset_seen = 1'b0;
        cycles = 0;
        while (lock !== 1'b1 && cycles < 1000) begin
            @(posedge ref_clk) #0.1;
            preset_seen |= preset_en;
            cycles++;
        end
        check(lock === 1'b1 && band == kept && !preset_seen, "relock in the same band without the preset");
        read_status();
        check(status[6], "STATUS.ref_lost holds the loss");
        write_register(ADDR_STATUS, 8'h40);
        read_status();
        check(!status[6], "writing 1 clears STATUS.ref_lost");
    endtask

    task automatic test_n_change_restarts();
        int cycles;
        bit changed_closed, preset_seen, pump_before;
        logic [3:0] previous;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        write_register(ADDR_DIV, 8'd16);
        #0.1;
        check(lock === 1'b0, "an N change clears lock");
        changed_closed = 1'b0;
        preset_seen = 1'b0;
        previous = div_n;
        pump_before = pump_en;
        cycles = 0;
        while (lock !== 1'b1 && cycles < 1500) begin
            @(negedge ref_clk) #0.1;
            changed_closed |= div_n != previous && (pump_en || pump_before);
            preset_seen |= preset_en;
            previous = div_n;
            pump_before = pump_en;
            cycles++;
        end
        check(preset_seen, "an N change restarts at the preset");
        check(!changed_closed, "div_n changes only while the loop is open");
        check(lock === 1'b1 && band == 3'd6 && div_n == 4'd0, $sformatf("relock at N = 16 in band 6 (got %0d)", band));
    endtask

    task automatic test_reset_during_search();
        int cycles;
        logic [7:0] state;

        start_sequence(8'd20);
        repeat (200) @(posedge ref_clk);
        reg_addr = ADDR_STATE;
        #0.1;
        state = reg_rdata;
        check(state == 8'd3, $sformatf("in the band search before the reset (state %0d)", state));
        apply_reset();
        check(outputs_known() && preset_en && !pump_en && band == 3'd3, "reset in the search returns the safe state");
        cycles_until_lock(1500, cycles);
        check(lock === 1'b1 && band == 3'd4, "the sequence runs again after the reset");
    endtask

    task automatic test_duty_trim(input real duty_error, input real offset);
        int cycles;
        real residual;
        string label;

        duty_offset_pct = duty_error;
        comparator_offset_pct = offset;
        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        cycles = 0;
        read_status();
        while (!status[TRIM_DONE_BIT] && cycles < 1200) begin
            @(posedge ref_clk);
            read_status();
            cycles++;
        end
        settle_outputs();
        residual = duty_pct(trim) - 50.0;
        label = $sformatf("duty %+.1f%%, offset %+.1f%%: residual %.3f%% at code %0d", duty_error, offset,
                          residual, trim);
        read_status();
        check(status[TRIM_DONE_BIT] && residual <= 0.625 && residual >= -0.625, label);
        check(!cmp_swap && !cmp_clk, "comparator idle after the trim");
        duty_offset_pct = 0.0;
        comparator_offset_pct = 0.0;
    endtask

    // ---------------------------------------------------------------------------
    // Watchdog cases
    // ---------------------------------------------------------------------------

    int lost_rises = 0;

    always @(posedge dut.watchdog.ref_lost)
        lost_rises++;

    // A synchroniser flop that goes metastable resolves late: with
    // late_resolution set, a divider edge within 0.3 ns after a reference
    // edge leaves the first flop at its old value for one more edge.
    bit  late_resolution = 1'b0;
    real ref_rise_ns = -1.0;

    always @(posedge ref_clk)
        ref_rise_ns = $realtime;

    always @(posedge div_clk)
        if (late_resolution && $realtime - ref_rise_ns < 0.3) begin
            logic [2:0] previous;
            previous = dut.watchdog.ref_gray_meta;
            #0.01;
            force dut.watchdog.ref_gray_meta = previous;
            @(posedge div_clk);
            release dut.watchdog.ref_gray_meta;
        end

    // Divider at the reference rate, its phase walking through every
    // alignment, with the reference moved 0.4 ns back and forth each cycle
    // so the order of the two edges flips; then the divider at 1.6 times the
    // reference, the fastest it runs in the band search. The synchroniser
    // resolves late wherever it can.
    task automatic test_watchdog_margin();
        int cycles;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        lost_rises = 0;
        late_resolution = 1'b1;
        div_period = PERIOD * 1.0007;
        repeat (800) begin
            @(posedge ref_clk);
            ref_extra = 0.4;
            @(posedge ref_clk);
            ref_extra = -0.4;
        end
        check(lost_rises == 0 && lock === 1'b1,
              $sformatf("watchdog quiet at lock with the edge order flipping (%0d trips)", lost_rises));

        div_period = PERIOD / 1.6 * 1.0009;
        repeat (1600) @(posedge ref_clk);
        check(lost_rises == 0, $sformatf("watchdog quiet with the divider at 1.6 times the reference (%0d trips)",
                                         lost_rises));
        div_period = 0.0;
        late_resolution = 1'b0;
    endtask

    // The loop bench runs in manual mode with the divider at the reference
    // rate and moves the reference by half a period over two edges.
    task automatic test_watchdog_in_manual_runs();
        apply_reset();
        write_register(ADDR_CTRL, CTRL_RUN);
        lost_rises = 0;
        late_resolution = 1'b1;
        div_period = PERIOD * 1.0011;
        repeat (40) begin
            repeat (10) @(posedge ref_clk);
            ref_extra = PERIOD / 4;
            @(posedge ref_clk);
            ref_extra = PERIOD / 4;
            repeat (10) @(posedge ref_clk);
            ref_extra = -PERIOD / 4;
            @(posedge ref_clk);
            ref_extra = -PERIOD / 4;
        end
        #0.1;
        check(lost_rises == 0 && pump_en, $sformatf("no trip in manual runs with the reference moved by half a period (%0d trips)",
                                                    lost_rises));
        div_period = 0.0;
        late_resolution = 1'b0;
        write_register(ADDR_CTRL, CTRL_RESET);
    endtask

    // Divider edges from the last reference edge until the pump stops, at
    // several phases of the divider against the reference.
    task automatic test_watchdog_latency();
        int cycles, edges, most, least;
        bit held;

        most = 0;
        least = 100;
        for (int phase = 0; phase < 8; phase++) begin
            start_sequence(8'd20);
            cycles_until_lock(1500, cycles);
            div_period = PERIOD * 1.0001;
            repeat (phase * 3) @(posedge div_clk);
            #(PERIOD * phase / 8.0);
            repeat (4) @(posedge ref_clk);
            @(posedge ref_clk) #0.05;
            ref_running = 1'b0;
            edges = 0;
            while (pump_en && edges < 20) begin
                @(posedge div_clk) #0.05;
                edges++;
            end
            held = track_hold && !lock;
            most = (edges > most) ? edges : most;
            least = (edges < least) ? edges : least;
            #2000;
            ref_running = 1'b1;
            div_period = 0.0;
            cycles_until_lock(1000, cycles);
        end
        check(most <= 5 && least >= 4, $sformatf("pump stops 4 to 5 divider edges after the last reference edge (%0d to %0d)",
                                                 least, most));
        check(held, "a stopped reference holds the tracking path and clears lock");
    endtask

    // ---------------------------------------------------------------------------
    // TA retry cases
    // ---------------------------------------------------------------------------

    task automatic lose_lock_once();
        int cycles;

        window_ta = 1'b0;
        repeat (8) @(posedge ref_clk);
        window_ta = 1'b1;
        cycles_until_lock(600, cycles);
    endtask

    task automatic wait_trim_done();
        int cycles;

        cycles = 0;
        read_status();
        while (!status[TRIM_DONE_BIT] && cycles < 1500) begin
            @(posedge ref_clk);
            read_status();
            cycles++;
        end
        settle_outputs();
    endtask

    // Two losses put the loop in fallback, and the TA comes back after the
    // hold-off with lock high throughout and the trim code kept.
    task automatic test_retry_after_losses();
        int cycles;
        bit dropped;
        logic [4:0] kept_trim;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        wait_trim_done();
        kept_trim = trim;
        lose_lock_once();
        lose_lock_once();
        read_status();
        check(lock === 1'b1 && status[FALLBACK_BIT] && !ta_en, "two losses lock in fallback");

        dropped = 1'b0;
        cycles = 0;
        while (!ta_en && cycles < 1500) begin
            @(posedge ref_clk) #0.1;
            dropped |= !lock;
            cycles++;
        end
        check(ta_en && cycles > 1000 && cycles < 1100,
              $sformatf("TA retried after the hold-off (%0d cycles)", cycles));
        read_status();
        check(status[FALLBACK_BIT], "fallback stays set through the retry");
        repeat (300) begin
            @(posedge ref_clk) #0.1;
            dropped |= !lock;
        end
        read_status();
        check(!dropped, "lock high throughout the retry");
        check(ta_en && !cp_hi && !status[FALLBACK_BIT], "a good retry returns to TA mode and clears fallback");
        check(trim == kept_trim && status[TRIM_DONE_BIT], $sformatf("the trim does not run again (%0d, was %0d)", trim, kept_trim));
    endtask

    // With the TA never in window each retry times out back to bypass,
    // lock stays high and the retries stop at their limit.
    task automatic test_retry_bounded();
        int cycles, tries;
        bit dropped, ta_before;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        wait_trim_done();
        lose_lock_once();
        window_ta = 1'b0;
        repeat (8) @(posedge ref_clk);
        cycles_until_lock(800, cycles);
        read_status();
        check(lock === 1'b1 && status[FALLBACK_BIT], "second loss with the TA out of window locks in fallback");

        dropped = 1'b0;
        tries = 0;
        ta_before = ta_en;
        repeat (6000) begin
            @(posedge ref_clk) #0.1;
            dropped |= !lock;
            tries += (ta_en && !ta_before) ? 1 : 0;
            ta_before = ta_en;
        end
        read_status();
        check(tries == 3, $sformatf("three retries and no more (%0d)", tries));
        check(!dropped && status[FALLBACK_BIT] && !ta_en && cp_hi, "failed retries return to bypass with lock held");
        window_ta = 1'b1;
    endtask

    task automatic test_no_retry_after_timeout();
        int cycles;
        bit retried;

        window_ta = 1'b0;
        start_sequence(8'd20);
        cycles_until_lock(2000, cycles);
        window_ta = 1'b1;
        retried = 1'b0;
        repeat (3000) begin
            @(posedge ref_clk) #0.1;
            retried |= ta_en;
        end
        check(lock === 1'b1 && !retried, "a fallback from the fine-lock timeout is not retried");
    endtask

    // One loss, a long locked spell, and one more loss: the count of losses
    // has cleared, so the loop relocks with the TA.
    task automatic test_loss_count_clears();
        int cycles;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        lose_lock_once();
        repeat (4200) @(posedge ref_clk);
        lose_lock_once();
        read_status();
        check(lock === 1'b1 && ta_en && !status[FALLBACK_BIT], "the count of losses clears after a long lock");
    endtask

    task automatic test_track_hold();
        int cycles;

        start_sequence(8'd20);
        #0.1;
        check(track_hold, "tracking held before lock");
        cycles_until_lock(1500, cycles);
        #0.1;
        check(!track_hold, "tracking runs while locked");
        window_ta = 1'b0;
        repeat (8) @(posedge ref_clk);
        #0.1;
        check(track_hold && !lock, "tracking held after a loss of lock");
        window_ta = 1'b1;
    endtask

    // ---------------------------------------------------------------------------
    // Loss of lock
    // ---------------------------------------------------------------------------

    // A first loss returns to coarse lock in bypass with four legs, then the
    // TA comes back with no fallback.
    task automatic test_loss_returns_through_bypass();
        int cycles;
        bit bypass_seen, dropped_to_coarse;
        logic [7:0] value;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        window_ta = 1'b0;
        edges_until_lock(1'b0, 20, cycles);
        settle_outputs();
        read_register(ADDR_STATE, value);
        dropped_to_coarse = value == 8'(STATE_COARSE);
        check(dropped_to_coarse && !ta_en && cp_hi && pump_en,
              $sformatf("a loss returns to coarse lock in bypass with four legs (state %0d)", value));
        window_ta = 1'b1;
        bypass_seen = 1'b0;
        cycles = 0;
        while (lock !== 1'b1 && cycles < 600) begin
            @(posedge ref_clk) #0.1;
            bypass_seen |= !ta_en && cp_hi;
            cycles++;
        end
        read_status();
        check(lock === 1'b1 && ta_en && !cp_hi && !status[FALLBACK_BIT] && bypass_seen,
              $sformatf("relock with the TA and no fallback after one loss (%0d cycles)", cycles));
    endtask

    // ---------------------------------------------------------------------------
    // Divider stall
    // ---------------------------------------------------------------------------

    // Cycles until the preset comes on, bounded by limit
    task automatic cycles_until_preset(input int limit, output int cycles);
        cycles = 0;
        while (preset_en !== 1'b1 && cycles < limit) begin
            @(posedge ref_clk) #0.1;
            cycles++;
        end
    endtask

    // A stalled divider at lock opens the loop, presets and restarts the
    // search with the stall flag; the divider running again, the loop locks.
    task automatic test_divider_stall_restarts();
        int cycles;
        logic [7:0] value;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        div_stopped = 1'b1;
        cycles_until_preset(200, cycles);
        read_register(ADDR_STATE, value);
        read_status();
        check(preset_en && !pump_en && value == 8'(STATE_PRESET) && status[STALL_BIT] && !lock,
              $sformatf("a stalled divider opens the loop and presets (%0d cycles, state %0d)", cycles, value));
        check(cycles > 32 && cycles < 45, $sformatf("the stall acts after 32 quiet cycles (took %0d)", cycles));
        div_stopped = 1'b0;
        cycles_until_lock(1500, cycles);
        read_status();
        check(lock === 1'b1 && ta_en && status[STALL_BIT] && !status[FALLBACK_BIT],
              "relock after the restart, stall flag kept");
    endtask

    // A divider that stays stalled stalls again after the restart and leaves
    // the loop open in the fail state; a new enable clears the flag.
    task automatic test_divider_stall_twice();
        int cycles;
        logic [7:0] value;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        div_stopped = 1'b1;
        cycles_until_preset(200, cycles);
        repeat (600) @(posedge ref_clk);
        #0.1;
        read_register(ADDR_STATE, value);
        read_status();
        check(value == 8'(STATE_FAIL) && status[STALL_BIT] && preset_en && !pump_en && !lock,
              $sformatf("a second stall ends in the fail state, loop open (state %0d)", value));
        div_stopped = 1'b0;
        repeat (200) @(posedge ref_clk);
        #0.1;
        read_register(ADDR_STATE, value);
        check(value == 8'(STATE_FAIL), "the fail state holds with the divider running again");
        enable = 1'b0;
        repeat (4) @(posedge ref_clk);
        enable = 1'b1;
        cycles_until_lock(1500, cycles);
        read_status();
        check(lock === 1'b1 && !status[STALL_BIT], "a new enable clears the flag and locks");
    endtask

    int stall_rises = 0;

    always @(posedge dut.stall)
        stall_rises++;

    // No stall at a divider rate the bands can give: 0.3, 2.0 and 2.2 times
    // the reference through the search, and the reference rate at lock with
    // the edge order flipping. Above 1.6 times the reference the watchdog
    // restarts the search from the preset, so only the stall check itself
    // is judged there.
    task automatic test_no_stall_at_band_rates();
        int cycles;
        real ratios[3] = '{0.3, 2.0, 2.2};

        foreach (ratios[index]) begin
            div_period = PERIOD / ratios[index];
            start_sequence(8'd20);
            stall_rises = 0;
            cycles_until_lock(900, cycles);
            read_status();
            check(stall_rises == 0 && !status[STALL_BIT] && (ratios[index] > 1.6 || status[BAND_FAIL_BIT]),
                  $sformatf("no stall in the search with the divider at %.1f times the reference (STATUS 0x%02h)",
                            ratios[index], status));
        end
        div_period = 0.0;

        start_sequence(8'd20);
        cycles_until_lock(1500, cycles);
        stall_rises = 0;
        div_period = PERIOD * 1.0007;
        repeat (500) begin
            @(posedge ref_clk);
            ref_extra = 0.4;
            @(posedge ref_clk);
            ref_extra = -0.4;
        end
        read_status();
        check(lock === 1'b1 && stall_rises == 0 && !status[STALL_BIT], "no stall at lock with the edge order flipping");
        div_period = 0.0;
    endtask

    task automatic test_monitors();
        check(paths_checked >= 10 && path_errors == 0,
              $sformatf("band on the search's path in %0d searches (%0d off it)", paths_checked, path_errors));
        check(locked_samples > 10000 && trim_errors == 0,
              $sformatf("trim done and constant while locked (%0d samples, %0d errors)", locked_samples, trim_errors));
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    initial begin
        test_reset();
        test_automatic_mode_holds_safe_state();
        test_divider_writes();
        test_manual_controls();
        test_lock_monitor();
        test_n_change_while_locked();

        write_register(ADDR_CTRL, CTRL_RESET);
        test_cold_start(8'd16, 3'd6);
        test_cold_start(8'd20, 3'd4);
        test_cold_start(8'd22, 3'd3);
        test_gap_between_bands();
        test_band_fail();
        test_coarse_fail();
        test_fallback_on_timeout();
        test_fallback_on_second_loss();
        test_reference_loss();
        test_n_change_restarts();
        test_reset_during_search();
        test_duty_trim(1.5, 2.0);
        test_duty_trim(-3.0, -1.2);
        test_track_hold();
        test_watchdog_margin();
        test_watchdog_latency();
        test_watchdog_in_manual_runs();
        test_retry_after_losses();
        test_retry_bounded();
        test_no_retry_after_timeout();
        test_loss_count_clears();
        test_loss_returns_through_bypass();
        test_divider_stall_restarts();
        test_divider_stall_twice();
        test_no_stall_at_band_rates();
        test_monitors();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "snepll_ctrl testbench failed");
        $finish;
    end

    initial begin
        #800000;
        $display("FAIL: testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "snepll_ctrl testbench timed out");
    end

endmodule
