// ------------------------------------------------------------------------------
// logic_cases.sv    control logic cases run around the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// One case a run, named by +case=. +n= and +scale= set the divide ratio and
// the ring scale. Each check prints one line, and the run ends with the
// count of checks and of failed ones.
module logic_cases;

    `include "snepll_testbed.svh"

    localparam real PERIOD_NS = 3.2;

    localparam int LOCK_BIT        = 0;
    localparam int N_ERROR_BIT     = 1;
    localparam int BAND_FAIL_BIT   = 2;
    localparam int COARSE_FAIL_BIT = 3;
    localparam int FALLBACK_BIT    = 4;
    localparam int TRIM_DONE_BIT   = 5;
    localparam int REF_LOST_BIT    = 6;
    localparam int STALL_BIT       = 7;

    localparam int STATE_PRESET    = 2;
    localparam int STATE_FAIL      = 9;

    localparam real RAIL_MARGIN_V  = 0.02;

    // The fit's pump table ends at the supply.
    real supply_v;
    initial supply_v = core.PUMP_VCTRL_V[core.PUMP_POINTS - 1];

    // ---------------------------------------------------------------------------
    // Checks and figures
    // ---------------------------------------------------------------------------

    int checks = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        checks++;
        if (condition)
            $display("check pass %s", name);
        else begin
            failed++;
            $display("check FAIL %s", name);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("figure %s %.4f", name, value);
    endtask

    // ---------------------------------------------------------------------------
    // Phase error and ring watch
    // ---------------------------------------------------------------------------

    // Input error is the divider's rise less the reference's at the TA input,
    // and PFD error the same at the PFD, both in ps and positive when the
    // divider lags.
    real ref_rise_ns = 0.0, pfd_ref_rise_ns = 0.0, input_error_ps = 0.0, pfd_error_ps = 0.0;

    always @(posedge core.ref_buf)
        ref_rise_ns = $realtime;

    always @(posedge core.div) begin
        input_error_ps = 1e3 * ($realtime - ref_rise_ns);
        if (input_error_ps > 1e3 * PERIOD_NS / 2)
            input_error_ps -= 1e3 * PERIOD_NS;
    end

    always @(posedge core.ta_ref)
        pfd_ref_rise_ns = $realtime;

    always @(posedge core.ta_div) begin
        pfd_error_ps = 1e3 * ($realtime - pfd_ref_rise_ns);
        if (pfd_error_ps > 1e3 * PERIOD_NS / 2)
            pfd_error_ps -= 1e3 * PERIOD_NS;
    end

    // Mean of an error over a number of divider edges
    task automatic mean_error(input bit at_pfd, input int edges, output real mean);
        mean = 0.0;
        repeat (edges) begin
            @(posedge core.div) #0.5;
            mean += at_pfd ? pfd_error_ps : input_error_ps;
        end
        mean /= edges;
    endtask

    // Largest input error and any drop of lock over a span
    task automatic watch_locked(input real span_ns, output real worst_ps, output bit dropped);
        real stop_ns;
        worst_ps = 0.0;
        dropped = 1'b0;
        stop_ns = $realtime + span_ns;
        while ($realtime < stop_ns) begin
            @(posedge core.div) #0.5;
            worst_ps = (input_error_ps > worst_ps) ? input_error_ps
                     : (-input_error_ps > worst_ps) ? -input_error_ps : worst_ps;
            dropped |= !lock;
        end
    endtask

    // Ring frequency averaged over a span, one sample a nanosecond
    task automatic mean_frequency(input int samples, output real mean);
        mean = 0.0;
        repeat (samples) begin
            #1.0;
            mean += freq_ghz;
        end
        mean /= samples;
    endtask

    // ---------------------------------------------------------------------------
    // Trim and rail watch
    // ---------------------------------------------------------------------------

    // Lock must rise only after the trim has finished, and the trim code must
    // hold while lock is high. Counted over the whole run.
    int         trim_errors = 0;
    logic [4:0] trim_at_lock;
    bit         lock_before = 1'b0;

    always @(negedge ref_clk) begin
        #0.2;
        if (lock) begin
            if (!lock_before)
                trim_at_lock = trim;
            if (!ctrl.trim_done || trim != trim_at_lock)
                trim_errors++;
        end
        lock_before = lock;
    end

    // Time that vctrl spends within RAIL_MARGIN_V of either rail while
    // rail_watch is set, from one sample a nanosecond
    bit  rail_watch = 1'b0;
    real rail_ns = 0.0;

    always begin
        #1.0;
        if (rail_watch && (vctrl < RAIL_MARGIN_V || vctrl > supply_v - RAIL_MARGIN_V))
            rail_ns += 1.0;
    end

    // ---------------------------------------------------------------------------
    // Sequence helpers
    // ---------------------------------------------------------------------------

    real enabled_ns = 0.0;

    task automatic start(input int ratio);
        #10 rst_n = 1'b1;
        write_register(4'h1, 8'(ratio));
        reg_addr   = 4'h4;
        enabled_ns = $realtime;
        enable     = 1'b1;
    endtask

    // Waits for lock to reach a level, for at most limit_ns. Lock is polled,
    // because it can fall with the reference stopped.
    task automatic wait_lock(input bit level, input real limit_ns, output bit reached);
        real stop_ns;
        stop_ns = $realtime + limit_ns;
        while (lock != level && $realtime < stop_ns)
            #0.2;
        reached = lock == level;
    endtask

    task automatic status(output logic [7:0] value);
        reg_addr = 4'h4;
        #0.01;
        value = reg_rdata;
    endtask

    task automatic wait_trim(input real limit_ns, output bit done);
        logic [7:0] value;
        real stop_ns;
        stop_ns = $realtime + limit_ns;
        status(value);
        while (!value[TRIM_DONE_BIT] && $realtime < stop_ns) begin
            @(posedge ref_clk);
            status(value);
        end
        @(negedge ref_clk) #0.1;
        done = value[TRIM_DONE_BIT];
    endtask

    // Band and vctrl at the end of a case that ends in a cold lock. The bench
    // gives the bands that the search can choose on the fit, two where the
    // target lies near the middle of a pair.
    task automatic check_lock_point();
        int low, high;
        real mean_v, offset_v;

        if (!$value$plusargs("band_low=%d", low) || !$value$plusargs("band_high=%d", high))
            $fatal(1, "+band_low= or +band_high= is missing");
        mean_v = 0.0;
        repeat (200) begin
            #1.0;
            mean_v += vctrl;
        end
        mean_v /= 200;
        offset_v = mean_v - core.LF_PRESET_V;
        figure("band", band);
        figure("vctrl_offset_mv", 1e3 * offset_v);
        check(band >= low && band <= high,
              (low == high) ? $sformatf("band %0d as the fit predicts", low)
                            : $sformatf("band %0d or %0d as the fit predicts", low, high));
        check(offset_v < 0.1 && offset_v > -0.1, "vctrl within 0.1 V of the window centre");
        check(trim_errors == 0, "trim done and its code constant while lock is high");
    endtask

    task automatic state(output logic [7:0] value);
        reg_addr = 4'h6;
        #0.01;
        value = reg_rdata;
        reg_addr = 4'h4;
    endtask

    // One reference pulse left out: the edge after the next rising edge is
    // held low for a period, and the source resumes on its grid.
    task automatic drop_reference_pulse();
        @(posedge ref_in) #1.0;
        stopped = 1'b1;
        #(PERIOD_NS);
        stopped = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    // Cold start to lock on the normal path within 4 us, at N fref.
    task automatic case_cold(input int ratio);
        bit reached;
        real lock_us, mean_ghz, target_ghz;
        logic [7:0] value;

        start(ratio);
        wait_lock(1'b1, 6000.0, reached);
        lock_us = ($realtime - enabled_ns) / 1e3;
        check(reached, "lock reached");
        figure("lock_us", lock_us);
        check(lock_us < 4.0, "lock within 4 us");
        status(value);
        check(ta_en && !cp_hi && !value[FALLBACK_BIT] && !value[BAND_FAIL_BIT] && !value[COARSE_FAIL_BIT],
              "normal path: TA on, one leg, no flag");
        check(!value[REF_LOST_BIT], "STATUS.ref_lost clear with the reference running");
        #1000;
        mean_frequency(500, mean_ghz);
        target_ghz = ratio * 0.3125;
        figure("frequency_error_pct", 100.0 * (mean_ghz / target_ghz - 1.0));
        check(mean_ghz > 0.999 * target_ghz && mean_ghz < 1.001 * target_ghz, "ring at N fref within 0.1%");
        check(lock, "lock held 1 us later");
        check_lock_point();
    endtask

    // The nearer band's count misses the target by more than the threshold.
    task automatic case_band_fail();
        logic [7:0] value;
        bit reached;

        start(22);
        wait_lock(1'b1, 6000.0, reached);
        status(value);
        check(!reached, "no lock");
        check(value[BAND_FAIL_BIT], "band_fail set");
        check(!pump_en && preset_en, "loop left open with the preset");
    endtask

    // Two losses of lock under reference phase modulation give a fallback,
    // then once the reference is quiet the TA is retried, with lock high from
    // the end of the disturbance and the trim code kept.
    task automatic case_retry();
        bit reached, done, dropped, fell_back, retried;
        logic [7:0] value;
        logic [4:0] kept_trim;
        real quiet_ns, worst_ps, back_us;

        start(ratio_argument());
        wait_lock(1'b1, 6000.0, reached);
        check(reached && ta_en, "normal lock first");
        wait_trim(5000.0, done);
        check(done, "trim done before the disturbance");
        kept_trim = trim;

        modulation_mhz = 40.0;
        modulation_ps  = 40.0;
        fell_back = 1'b0;
        repeat (6000) begin
            #1.0;
            status(value);
            fell_back |= value[FALLBACK_BIT];
        end
        modulation_ps = 0.0;
        quiet_ns = $realtime;
        check(fell_back, "the disturbance causes a fallback");

        // Lock may still be regaining in bypass as the modulation ends.
        wait_lock(1'b1, 1000.0, reached);
        check(reached, "locked 1 us after the disturbance");
        dropped = 1'b0;
        retried = 1'b0;
        while (!retried && $realtime < quiet_ns + 10000.0) begin
            @(posedge ref_clk) #0.1;
            dropped |= !lock;
            status(value);
            retried = ta_en && !value[FALLBACK_BIT];
        end
        back_us = ($realtime - quiet_ns) / 1e3;
        figure("ta_back_us", back_us);
        check(retried, "TA back on and fallback clear within 10 us of quiet");
        watch_locked(2000.0, worst_ps, done);
        dropped |= done;
        check(!dropped, "lock high from relock through the retry and 2 us after");
        check(trim == kept_trim, "trim code unchanged");
        status(value);
        check(value[TRIM_DONE_BIT] && !cmp_swap, "trim not run again");
    endtask

    // As the retry case, but with the detector kept from the logic while the
    // TA is on: every retry times out back to bypass with lock held, and the
    // retries stop at three.
    task automatic case_retry_refused();
        bit reached, done, dropped, ta_before;
        logic [7:0] value;
        int tries;
        real start_ns;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        wait_trim(5000.0, done);
        check(reached && done, "normal lock and trim first");

        // A retry is a rise of ta_en with the fallback flag set.
        modulation_mhz = 40.0;
        modulation_ps  = 40.0;
        start_ns = $realtime;
        tries = 0;
        ta_before = ta_en;
        dropped = 1'b0;
        while ($realtime < start_ns + 22000.0) begin
            @(posedge ref_clk) #0.1;
            if ($realtime > start_ns + 6000.0 && modulation_ps != 0.0) begin
                modulation_ps = 0.0;
                hidden_in_ta  = 1'b1;
                wait_lock(1'b1, 1000.0, reached);
                status(value);
                check(reached && value[FALLBACK_BIT], "locked in fallback after the disturbance");
            end
            status(value);
            tries += (ta_en && !ta_before && value[FALLBACK_BIT]) ? 1 : 0;
            ta_before = ta_en;
            dropped |= modulation_ps == 0.0 && !lock;
        end
        status(value);
        figure("retries", tries);
        check(tries == 3, "three retries and no more");
        check(!dropped, "lock high through the failed retries");
        check(value[FALLBACK_BIT] && !ta_en && cp_hi, "back in bypass with four legs and the fallback flag");
    endtask

    // A short burst of phase modulation costs lock once; the loop relocks
    // with the TA in the same band.
    task automatic case_loss_relock();
        bit reached;
        logic [7:0] value;
        logic [2:0] kept_band;
        real lost_ns;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked");
        kept_band = band;
        #500;
        modulation_mhz = 40.0;
        modulation_ps  = 40.0;
        wait_lock(1'b0, 600.0, reached);
        modulation_ps = 0.0;
        check(reached, "modulation clears lock");
        lost_ns = $realtime;
        wait_lock(1'b1, 3000.0, reached);
        figure("relock_us", ($realtime - lost_ns) / 1e3);
        status(value);
        check(reached && ta_en && !value[FALLBACK_BIT], "relock with the TA, no fallback");
        check(band == kept_band, "same band");
    endtask

    // Reference stopped for 20 us while locked: the pump stops, the ring
    // moves under 1.5%, tracking is held, and the loop relocks in the same
    // band without the preset.
    task automatic case_reference_stop(input bit bypass);
        bit reached, preset_seen, released;
        logic [7:0] value;
        logic [2:0] kept_band;
        real locked_ghz, moved, worst, stop_ns;

        hidden_in_ta = bypass;
        start(20);
        wait_lock(1'b1, 8000.0, reached);
        status(value);
        check(reached && (bypass ? value[FALLBACK_BIT] && !ta_en : ta_en), bypass ? "locked in bypass" : "locked with the TA");
        #500;
        kept_band = band;
        mean_frequency(200, locked_ghz);

        @(posedge ref_in) #1.0;
        stopped = 1'b1;
        stop_ns = $realtime;
        #100;
        check(!lock && !pump_en && track_hold, "lock and pump off, tracking held, 100 ns into the gap");
        worst = 0.0;
        released = 1'b0;
        preset_seen = 1'b0;
        while ($realtime < stop_ns + 20000.0) begin
            #1.0;
            moved = freq_ghz / locked_ghz - 1.0;
            moved = moved < 0.0 ? -moved : moved;
            worst = moved > worst ? moved : worst;
            released |= pump_en || lock || !track_hold;
            preset_seen |= preset_en;
        end
        figure("ring_moved_pct", 100.0 * worst);
        check(worst < 0.015, "ring moved under 1.5% in the gap");
        check(!released, "pump off, lock low and tracking held through the gap");

        stopped = 1'b0;
        wait_lock(1'b1, 6000.0, reached);
        figure("relock_us", ($realtime - stop_ns - 20000.0) / 1e3);
        preset_seen |= preset_en;
        check(reached, "relock after the gap");
        check(band == kept_band, "same band");
        check(!preset_seen, "no preset after the gap");
    endtask

    // Divider stopped while locked, as when the ring outruns it: lock falls
    // within four samples, the stall check opens the loop, presets and
    // restarts the search with STATUS.div_stall, and the divider runs again
    // once the preset has brought the ring back. The loop relocks with the
    // TA, and from the stop to 1 us after the relock vctrl never comes within
    // 20 mV of a rail.
    task automatic case_divider_stop();
        bit reached;
        int edges;
        real stop_ns, preset_ns;
        logic [7:0] value, where;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked");
        #500;
        @(posedge core.div) #1.0;
        divider_stopped = 1'b1;
        stop_ns = $realtime;
        rail_watch = 1'b1;

        // The first out-of-window sample is taken after the reference edge
        // that finds no divider edge, and each sample is counted at the
        // next rising edge, so the fourth is counted at the fifth edge.
        edges = 0;
        while (lock && edges < 20) begin
            @(posedge ref_clk) #0.1;
            edges++;
        end
        figure("cycles_to_drop", edges);
        check(!lock && edges <= 5, "lock falls at the fourth out-of-window sample");

        while (!preset_en && $realtime < stop_ns + 1000.0)
            #1.0;
        preset_ns = $realtime - stop_ns;
        figure("stall_to_preset_ns", preset_ns);
        state(where);
        status(value);
        check(preset_en && !pump_en && where == 8'(STATE_PRESET) && value[STALL_BIT],
              "loop opened and preset with STATUS.div_stall");
        check(preset_ns < 200.0, "stall acted on within 200 ns");

        divider_stopped = 1'b0;
        wait_lock(1'b1, 6000.0, reached);
        figure("relock_us", ($realtime - stop_ns) / 1e3);
        status(value);
        check(reached && ta_en && !value[FALLBACK_BIT] && value[STALL_BIT], "relock with the TA, stall flag kept");
        #1000;
        rail_watch = 1'b0;
        figure("rail_ns", rail_ns);
        check(rail_ns == 0.0, "vctrl never within 20 mV of a rail");
        check(lock, "lock held 1 us after the relock");
    endtask

    // Divider stopped for good: the restart stalls again and the loop stays
    // open in the fail state with the flag, away from the rails. After the
    // divider runs again, a new enable locks and clears the flag.
    task automatic case_divider_stop_held();
        bit reached;
        logic [7:0] value, where;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked");
        #500;
        @(posedge core.div) #1.0;
        divider_stopped = 1'b1;
        rail_watch = 1'b1;
        #5000;
        rail_watch = 1'b0;
        figure("rail_ns", rail_ns);
        figure("vctrl_end_v", vctrl);
        state(where);
        status(value);
        check(where == 8'(STATE_FAIL) && value[STALL_BIT] && !value[LOCK_BIT], "fail state with STATUS.div_stall");
        check(!pump_en && preset_en && !lock, "loop left open with the preset");
        check(rail_ns == 0.0, "vctrl never within 20 mV of a rail");

        divider_stopped = 1'b0;
        #1000;
        state(where);
        check(where == 8'(STATE_FAIL) && !lock, "fail state held with the divider running");
        enable = 1'b0;
        #20;
        enabled_ns = $realtime;
        enable = 1'b1;
        wait_lock(1'b1, 6000.0, reached);
        figure("relock_us", ($realtime - enabled_ns) / 1e3);
        status(value);
        check(reached && ta_en && !value[STALL_BIT] && !value[FALLBACK_BIT], "a new enable locks and clears the flag");
    endtask

    // One reference pulse missing while locked with the TA. The missed edge
    // is a whole period, far beyond the TA's range, so the loop must return
    // through bypass and come back to the TA with no fallback.
    task automatic case_missing_pulse();
        bit reached, fell_back, dropped, bypass_seen;
        logic [7:0] value;
        logic [2:0] kept_band;
        real missed_ns, relock_ns;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        status(value);
        check(reached && ta_en && !value[FALLBACK_BIT], "locked with the TA");
        #1000;
        kept_band = band;
        drop_reference_pulse();
        missed_ns = $realtime;

        fell_back = 1'b0;
        dropped = 1'b0;
        bypass_seen = 1'b0;
        relock_ns = -1.0;
        while ($realtime < missed_ns + 5000.0) begin
            @(posedge ref_clk) #0.1;
            status(value);
            fell_back |= value[FALLBACK_BIT];
            dropped |= !lock;
            bypass_seen |= !ta_en && cp_hi;
            if (dropped && lock && relock_ns < 0.0)
                relock_ns = $realtime;
        end
        figure("lock_dropped", dropped);
        figure("relock_us", relock_ns < 0.0 ? 0.0 : (relock_ns - missed_ns) / 1e3);
        status(value);
        check(!fell_back, "no fallback flag at any time");
        check(lock && ta_en && !cp_hi && !value[FALLBACK_BIT], "locked with the TA and one leg 5 us later");
        check(!dropped || bypass_seen, "a loss of lock returns through bypass");
        check(band == kept_band, "same band");
        check(trim_errors == 0, "trim done and its code constant while lock is high");
    endtask

    // Pump leakage puts the bypass static error at the PFD between 20 ps and
    // the window. Coarse lock must still come and enable the TA; the TA is
    // kept from the logic, so the loop locks in fallback, and the bypass
    // error is printed as its own figure.
    task automatic case_bypass_error();
        bit reached, enabled;
        real error_ps;
        logic [7:0] value;

        hidden_in_ta = 1'b1;
        start(20);
        while (!ta_en && $realtime < enabled_ns + 5000.0)
            #0.2;
        enabled = ta_en;
        check(enabled, "coarse lock enables the TA");
        wait_lock(1'b1, 6000.0, reached);
        status(value);
        check(reached && value[FALLBACK_BIT] && !ta_en, "lock asserted with the fallback flag");
        #1000;
        mean_error(1'b1, 64, error_ps);
        figure("bypass_error_ps", error_ps);
        check((error_ps > 20.0 && error_ps < 60.0) || (error_ps < -20.0 && error_ps > -60.0),
              "bypass static error between 20 ps and the window");
        check(lock, "lock held");
        check_lock_point();
    endtask

    // A sampler that never reads in window: coarse lock times out.
    task automatic case_coarse_fail();
        bit reached;
        logic [7:0] value;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        status(value);
        check(!reached, "no lock");
        check(value[COARSE_FAIL_BIT], "coarse_fail set");
        check(!pump_en && !ta_en, "loop opened");
    endtask

    // Writes outside 16 to 22 while locked are refused and flagged.
    task automatic case_illegal_n();
        bit reached;
        logic [7:0] value;
        int refused_values[3] = '{15, 23, 48};

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked");
        foreach (refused_values[index]) begin
            int refused;
            refused = refused_values[index];
            write_register(4'h1, 8'(refused));
            @(negedge ref_clk) #0.1;
            reg_addr = 4'h1;
            #0.01;
            check(reg_rdata == 8'd20 && div_n == 4'd4, $sformatf("N = %0d refused", refused));
            status(value);
            check(value[N_ERROR_BIT] && lock, $sformatf("N = %0d flagged, lock kept", refused));
            write_register(4'h4, 8'h02);
        end
        #500;
        check(lock, "lock held after the refused writes");
        check_lock_point();
    endtask

    // N changed from 20 to 16 while locked: lock clears, the sequence
    // restarts at the preset and relocks at 5 GHz.
    task automatic case_n_change();
        bit reached, closed_change;
        logic [3:0] previous;
        real changed_ns, mean_ghz;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked at N = 20");
        #500;
        write_register(4'h1, 8'd16);
        changed_ns = $realtime;
        #1;
        check(!lock, "lock cleared by the change");
        previous = div_n;
        closed_change = 1'b0;
        while (!lock && $realtime < changed_ns + 6000.0) begin
            @(negedge ref_clk) #0.1;
            closed_change |= div_n != previous && pump_en;
            previous = div_n;
        end
        figure("relock_us", ($realtime - changed_ns) / 1e3);
        check(lock && div_n == 4'd0 && ta_en, "relock at N = 16 with the TA");
        check(!closed_change, "div_n changed only with the loop open");
        #1000;
        mean_frequency(500, mean_ghz);
        check(mean_ghz > 0.999 * 5.0 && mean_ghz < 1.001 * 5.0, "ring at 5 GHz within 0.1%");
        check_lock_point();
    endtask

    // Reset in the middle of the band search, then the sequence again.
    task automatic case_reset_search();
        bit reached;

        start(20);
        #600;
        reg_addr = 4'h6;
        #0.01;
        check(reg_rdata == 8'd3, "in the band search");
        rst_n = 1'b0;
        #1;
        check(!pump_en && preset_en && !lock && band == 3'd3 && track_hold, "reset gives the safe state at once");
        #20;
        rst_n = 1'b1;
        enabled_ns = $realtime;
        wait_lock(1'b1, 6000.0, reached);
        figure("lock_us", ($realtime - enabled_ns) / 1e3);
        check(reached && ta_en, "the sequence runs again to lock");
        #1000;
        check_lock_point();
    endtask

    // Comparator offset above the duty error: the two-polarity search still
    // lands within one step of zero.
    task automatic case_duty_trim();
        bit reached, done;

        start(20);
        wait_lock(1'b1, 6000.0, reached);
        check(reached, "locked");
        wait_trim(5000.0, done);
        check(done, "trim done");
        figure("trim", trim);
        figure("duty_difference_pct", core.duty_difference);
        check(core.duty_difference <= core.DUTY_STEP_PCT && core.duty_difference >= -core.DUTY_STEP_PCT,
              "duty difference within one step after the trim");
        check(!cmp_swap && !cmp_clk, "comparator idle");
        check_lock_point();
    endtask

    // Target midway between two bands, 5 us past lock: lock high and the
    // input error within 20 ps.
    task automatic case_hold_midway();
        bit reached, dropped;
        real worst_ps;

        start(ratio_argument());
        wait_lock(1'b1, 6000.0, reached);
        check(reached && ta_en, "locked with the TA");
        watch_locked(5000.0, worst_ps, dropped);
        figure("worst_error_ps", worst_ps);
        check(!dropped, "lock high for 5 us");
        check(worst_ps < 20.0, "input error within 20 ps");
        check_lock_point();
    endtask

    // Ring slowed 16% by a temperature ramp after lock. The tracking path
    // raises vtrack, so vctrl stays within 60 mV of the window centre and
    // lock stays high. The fit's integrator is made smaller by the bench and
    // the ramp is as many times shorter, so the drift keeps its pace against
    // the path's slew while the run stays short.
    task automatic case_temperature_ramp(input real ramp_us);
        bit reached, dropped;
        real start_scale, start_vtrack, offset_mv, worst_offset_mv, worst_ps, ramp_stop_ns, watch_stop_ns, share;
        real mean_ghz, target_ghz;

        start(ratio_argument());
        target_ghz = ratio_argument() * 0.3125;
        wait_lock(1'b1, 6000.0, reached);
        check(reached && ta_en, "locked with the TA");
        #1000;
        check(!track_hold, "tracking runs while locked");

        start_scale = ring_scale;
        start_vtrack = vtrack;
        worst_offset_mv = 0.0;
        worst_ps = 0.0;
        dropped = 1'b0;
        fork
            begin
                ramp_stop_ns = $realtime + 1e3 * ramp_us;
                while ($realtime < ramp_stop_ns) begin
                    share = 1.0 - (ramp_stop_ns - $realtime) / (1e3 * ramp_us);
                    ring_scale = start_scale * (1.0 - 0.08 * (1.0 - $cos(3.141592653589793 * share)));
                    #10;
                end
                ring_scale = 0.84 * start_scale;
                #2000;
            end
            begin
                watch_stop_ns = $realtime + 1e3 * ramp_us + 2000.0;
                while ($realtime < watch_stop_ns) begin
                    @(posedge core.div) #0.5;
                    offset_mv = 1e3 * (vctrl - core.LF_PRESET_V);
                    worst_offset_mv = offset_mv > worst_offset_mv ? offset_mv
                                    : -offset_mv > worst_offset_mv ? -offset_mv : worst_offset_mv;
                    worst_ps = input_error_ps > worst_ps ? input_error_ps
                             : -input_error_ps > worst_ps ? -input_error_ps : worst_ps;
                    dropped |= !lock;
                end
            end
        join

        figure("worst_vctrl_offset_mv", worst_offset_mv);
        figure("worst_error_ps", worst_ps);
        figure("vtrack_start_v", start_vtrack);
        figure("vtrack_end_v", vtrack);
        check(!dropped, "lock high through the ramp and 2 us after");
        check(worst_ps < 20.0, "input error within 20 ps");
        check(worst_offset_mv < 60.0, "vctrl within 60 mV of the window centre");
        check(vtrack > start_vtrack + 0.02 && vtrack < core.TRACK_HIGH_V, "vtrack raised by 20 mV or more and inside its range");
        mean_frequency(500, mean_ghz);
        check(mean_ghz > 0.999 * target_ghz && mean_ghz < 1.001 * target_ghz, "ring at N fref within 0.1%");
        check_lock_point();
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    function automatic int ratio_argument();
        int ratio;
        if (!$value$plusargs("n=%d", ratio))
            ratio = 20;
        return ratio;
    endfunction

    function automatic real ramp_argument();
        real ramp_us;
        if (!$value$plusargs("ramp_us=%f", ramp_us))
            $fatal(1, "+ramp_us= is missing");
        return ramp_us;
    endfunction

    initial begin
        string name;

        if (!$value$plusargs("case=%s", name))
            $fatal(1, "+case= is missing");
        if (!$value$plusargs("scale=%f", ring_scale))
            ring_scale = 1.0;
        $display("case %s", name);

        case (name)
            "cold":            case_cold(ratio_argument());
            "band_fail":       case_band_fail();
            "retry":           case_retry();
            "retry_refused":   case_retry_refused();
            "loss_relock":     case_loss_relock();
            "reference_ta":    case_reference_stop(1'b0);
            "reference_bypass": case_reference_stop(1'b1);
            "divider_stop":    case_divider_stop();
            "divider_stop_held": case_divider_stop_held();
            "missing_pulse":   case_missing_pulse();
            "bypass_error":    case_bypass_error();
            "coarse_fail":     case_coarse_fail();
            "illegal_n":       case_illegal_n();
            "n_change":        case_n_change();
            "reset_search":    case_reset_search();
            "duty_trim":       case_duty_trim();
            "hold_midway":     case_hold_midway();
            "temperature_ramp": case_temperature_ramp(ramp_argument());
            default:           $fatal(1, "unknown case %s", name);
        endcase

        $display("checks = %0d", checks);
        $display("failed = %0d", failed);
        $finish;
    end

endmodule
