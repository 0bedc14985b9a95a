// ------------------------------------------------------------------------------
// model_step.sv    model phase errors after the loop bench's steps
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The register writes and reference edges follow one of the loop bench's
// transistor step runs: band at edge 1, +ctrl (the mode with the preset open
// and the pump off) at edge 2, the same with the pump on at edge +pump, with
// +ta_at the TA on at edge +pump + +ta_at, and the reference moved by
// -(+step_ps) from compared edge +step_at on. +lead_ns before the first
// compared edge the filter takes the transistor run's state there, C1 at
// +vstart and vctrl +across_mv above it, and the ring's phase is set so that
// the divider would be +start_ps late at the target frequency. Prints the
// time of every rising ref_buf and div edge, and the filter's charge a
// quarter period before every reference edge.
module model_step;

    localparam real PERIOD_NS = 3.2;
    localparam real FIRST_NS  = 0.4;

    logic       ref_in = 1'b0, divider_stopped = 1'b0, seen;
    logic       rst_n = 1'b0, enable = 1'b1, reg_write = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00, reg_rdata;
    logic [2:0] band;
    logic [3:0] div_n;
    logic [4:0] trim;
    logic       ta_en, cp_hi, preset_en, pump_en, cmp_clk, cmp_swap, lock, track_hold;
    logic       ref_clk, div_clk, lock_sample, cmp_out;
    real        vctrl, vtrack, freq_ghz, ring_scale = 1.0;

    snepll_model core (.*);
    snepll_ctrl ctrl (.lock_sample(seen), .*);

    assign seen = lock_sample;

    int  band_code, ctrl_mode, pump, ta_at, step_at, cycles, stepped;
    real vstart, start_ps, step_ps, target_ghz, aligned, across_mv, lead_ns;

    // Edge k of the reference, moved from the stepped edge on
    function automatic real edge_ns(input int k);
        return FIRST_NS + k * PERIOD_NS - ((k >= stepped) ? 1e-3 * step_ps : 0.0);
    endfunction

    // Register write launched mid-way before edge k and cleared mid-way after it
    task automatic write_at(input int k, input logic [3:0] address, input logic [7:0] data);
        #(edge_ns(k) - PERIOD_NS / 2 - $realtime);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        #(PERIOD_NS);
        reg_write = 1'b0;
        reg_addr  = 4'h0;
        reg_wdata = 8'h00;
    endtask

    // Edge times
    initial begin
        forever begin
            @(posedge core.ref_buf);
            $display("ref %.6f", $realtime);
        end
    end

    initial begin
        forever begin
            @(posedge core.div);
            $display("div %.6f", $realtime);
        end
    end

    // Filter charge, C1 v1 + C2 v2
    initial begin
        #(FIRST_NS + 0.75 * PERIOD_NS);
        forever begin
            $display("charge %.6f %.6e", $realtime, core.lf.C1_F * core.lf.v1 + core.lf.C2_F * core.lf.v2);
            #(PERIOD_NS);
        end
    end

    // Reference
    initial begin
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "+band= is missing");
        if (!$value$plusargs("pump=%d", pump)) $fatal(1, "+pump= is missing");
        if (!$value$plusargs("ctrl=%d", ctrl_mode)) $fatal(1, "+ctrl= is missing");
        if (!$value$plusargs("ta_at=%d", ta_at)) $fatal(1, "+ta_at= is missing");
        if (!$value$plusargs("step_at=%d", step_at)) $fatal(1, "+step_at= is missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+cycles= is missing");
        if (!$value$plusargs("vstart=%f", vstart)) $fatal(1, "+vstart= is missing");
        if (!$value$plusargs("start_ps=%f", start_ps)) $fatal(1, "+start_ps= is missing");
        if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "+step_ps= is missing");
        if (!$value$plusargs("target_ghz=%f", target_ghz)) $fatal(1, "+target_ghz= is missing");
        if (!$value$plusargs("across_mv=%f", across_mv)) $fatal(1, "+across_mv= is missing");
        if (!$value$plusargs("lead_ns=%f", lead_ns)) $fatal(1, "+lead_ns= is missing");
        if (lead_ns <= 3.25 * PERIOD_NS || lead_ns >= 5.0 * PERIOD_NS)
            $fatal(1, "+lead_ns=%f must lie between 3.25 and 5 periods", lead_ns);
        stepped = pump + 1 + step_at;
        for (int k = 0; k <= pump + cycles + 1; k++) begin
            #(edge_ns(k) - $realtime) ref_in = 1'b1;
            #(PERIOD_NS / 2) ref_in = 1'b0;
        end
        $finish;
    end

    // Register writes
    initial begin
        #(FIRST_NS + PERIOD_NS / 4) rst_n = 1'b1;
        write_at(1, 4'h2, 8'(band_code));
        write_at(2, 4'h0, 8'(ctrl_mode));
        write_at(pump, 4'h0, 8'(ctrl_mode | 1));
        if (ta_at > 0)
            write_at(pump + ta_at, 4'h0, 8'h89);
    end

    // Start from the transistor run's state: the filter as given and the
    // divider's next edge start_ps after the reference edge pump - 2, one
    // period apart from then on at the target frequency.
    initial begin
        // after the plusargs are read
        #(1.0);
        #(edge_ns(pump + 1) - lead_ns - $realtime);
        core.lf.v1 = vstart;
        core.lf.v2 = vstart + 1e-3 * across_mv;
        aligned = edge_ns(pump - 2) + core.REFBUF_NS + 1e-3 * start_ps - core.DIVIDER_NS;
        core.divider.target = core.ring.cycles + target_ghz * (aligned - core.ring.last);
    end

endmodule
