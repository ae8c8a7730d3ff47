// =============================================================================
// bw_ctrl_tb.sv        self-checking bench of the trim search and decoder
// =============================================================================

`timescale 1ns/1ps

module bw_ctrl_tb;

    localparam real STEP_MV       = 0.36;
    localparam int  POINTS        = 4;      // offsets tried within each step
    localparam int  READY_CLOCKS  = 64;
    localparam int  UNMUTE_CLOCKS = 8;      // SEARCH falling to THREN rising
    localparam real BIT_NS        = 2000.0;
    localparam real RISE_NS       = 300.0;  // comparator delay to a carrier edge
    localparam real NEAR_MV       = 0.05;   // noise band of the comparator
    localparam int  FLIP_PERCENT  = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       cmp_search = 1'b0;
    logic       cmp_pattern = 1'b0;
    logic       carrier = 1'b0;
    logic       noise = 1'b0;
    logic       noisy = 1'b0;
    logic       flip = 1'b0;
    logic       pattern_on = 1'b0;
    logic [4:0] trim;
    logic       search, thr_en, ready, dout, wake;

    real period_ns  = 250.0;
    real stretch_ns = 0.0;
    real offset_mv;
    int  failures = 0;
    int  runs = 0;
    int  cases = 0;
    int  seed = 11;
    int  flips = 0;
    int  far_codes = 0;

    bw_ctrl dut (.*);

    always #(period_ns/2) clk = ~clk;

    assign cmp = pattern_on ? cmp_pattern ^ noise : cmp_search ^ flip;

    // -------------------------------------------------------------------------
    // Behavioural comparator
    // -------------------------------------------------------------------------

    // Trip point at the detector output, with the input at zero
    function automatic real trip_mv(input logic [4:0] code, input logic half, input logic threshold);
        return offset_mv + (real'(code) - 15.5) * STEP_MV - 0.5 * STEP_MV * half
               + 1.5 * STEP_MV * threshold;
    endfunction

    // The answer to a new code or offset appears just under one clock
    // after the change, so a controller that reads it earlier reads the
    // old answer.
    always @(trim, search, thr_en, offset_mv) begin
        cmp_search <= #(period_ns - 5.0) (trip_mv(trim, search, thr_en) < 0.0);
    end

    // Within NEAR_MV of the trip point the answer is inverted from one
    // falling clock edge to the next by a seeded draw, as the chain's noise
    // would, so a search decides such a boundary either way.
    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    always @(negedge clk) begin
        flip <= noisy && magnitude(trip_mv(trim, search, thr_en)) < NEAR_MV
                && $unsigned($random(seed)) % 100 < FLIP_PERCENT;
    end

    always @(posedge flip) flips++;

    // The chain delays a falling edge by the stretch more than a rising one.
    always @(carrier) begin
        if (carrier) cmp_pattern <= #(RISE_NS) 1'b1;
        else         cmp_pattern <= #(RISE_NS + stretch_ns) 1'b0;
    end

    // -------------------------------------------------------------------------
    // One wake-up at a given offset
    // -------------------------------------------------------------------------

    task automatic release_reset(input real offset);
        offset_mv = offset;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
    endtask

    task automatic wake_up(input real offset, input real slack = 0.0);
        real  residual;
        int   clocks;
        int   search_fall;
        int   thren_rise;
        logic search_last;

        release_reset(offset);

        clocks      = 0;
        search_fall = -1;
        thren_rise  = -1;
        search_last = search;
        while (!ready && clocks < 100) begin
            @(posedge clk);
            #1 clocks++;
            if (search && thr_en) begin
                $display("FAIL offset %0.3f mV: SEARCH and THREN high together", offset);
                failures++;
            end
            if (search_last && !search) search_fall = clocks;
            if (thr_en && thren_rise < 0) thren_rise = clocks;
            search_last = search;
        end

        residual = trip_mv(trim, 1'b0, 1'b0);
        runs++;
        if (!ready) begin
            $display("FAIL offset %0.3f mV: READY not raised in 100 clocks", offset);
            failures++;
        end else if (!thr_en || search) begin
            $display("FAIL offset %0.3f mV: READY with THREN %b SEARCH %b", offset, thr_en, search);
            failures++;
        end else if (residual > 0.5 * STEP_MV + slack + 1e-9 || residual < -0.5 * STEP_MV - slack - 1e-9) begin
            $display("FAIL offset %0.3f mV: code %0d leaves %0.3f mV", offset, trim, residual);
            failures++;
        end else if (search_fall < 0 || thren_rise - search_fall != UNMUTE_CLOCKS) begin
            $display("FAIL offset %0.3f mV: SEARCH fell at clock %0d and THREN rose at %0d, not %0d later",
                     offset, search_fall, thren_rise, UNMUTE_CLOCKS);
            failures++;
        end else if (clocks != READY_CLOCKS) begin
            $display("FAIL offset %0.3f mV: READY after %0d clocks, not %0d", offset, clocks, READY_CLOCKS);
            failures++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Patterns
    // -------------------------------------------------------------------------

    int  pattern_rises;
    real rise_ns[8];
    real wake_rise_ns;

    always @(posedge cmp_pattern) begin
        if (pattern_rises < 8) rise_ns[pattern_rises] = $realtime;
        pattern_rises++;
    end

    always @(posedge wake) wake_rise_ns = $realtime;

    // One bit a character, the carrier on for each 1
    task automatic send(input string bits);
        for (int k = 0; k < bits.len(); k++) begin
            carrier = (bits[k] == "1");
            #(BIT_NS);
        end
        carrier = 1'b0;
    endtask

    // Each glitch inverts the comparator from one falling clock edge to the
    // next, so exactly one sample is wrong. A negative time means none.
    task automatic glitch(input real first_ns, input real second_ns);
        real start;
        start = $realtime;
        if (first_ns >= 0.0) begin
            #(first_ns);
            @(negedge clk) noise = 1'b1;
            @(negedge clk) noise = 1'b0;
        end
        if (second_ns >= 0.0) begin
            #(start + second_ns - $realtime);
            @(negedge clk) noise = 1'b1;
            @(negedge clk) noise = 1'b0;
        end
    endtask

    // WAKE must rise within a bit after the comparator's rising edge number
    // wake_after of the pattern, and never with wake_after 0.
    task automatic check_wake(input string name, input int wake_after);
        real edge_ns;

        cases++;
        if (wake_after == 0) begin
            if (wake !== 1'b0) begin
                $display("FAIL %s: WAKE %b, rose at %0.0f ns", name, wake, wake_rise_ns);
                failures++;
            end
        end else begin
            edge_ns = rise_ns[wake_after - 1];
            if (pattern_rises < wake_after) begin
                $display("FAIL %s: the pattern made %0d rising edges", name, pattern_rises);
                failures++;
            end else if (wake !== 1'b1) begin
                $display("FAIL %s: WAKE %b at the end", name, wake);
                failures++;
            end else if (wake_rise_ns < edge_ns || wake_rise_ns > edge_ns + BIT_NS) begin
                $display("FAIL %s: WAKE rose at %0.0f ns, rising edge %0d at %0.0f ns",
                         name, wake_rise_ns, wake_after, edge_ns);
                failures++;
            end
        end
    endtask

    // A pattern after READY, its start moved by phase clocks
    task automatic listen(input string label, input string bits, input real first_ns,
                          input real second_ns, input int wake_after, input real phase);
        string name;

        $sformat(name, "%s at %0.1f MHz, stretch %0.0f ns, phase %0.2f",
                 label, 1000.0 / period_ns, stretch_ns, phase);
        wake_up(0.1);
        pattern_rises = 0;
        wake_rise_ns  = -1.0;
        pattern_on    = 1'b1;
        #(BIT_NS + phase * period_ns);
        fork
            send(bits);
            glitch(first_ns, second_ns);
        join
        #(2.0 * BIT_NS);
        check_wake(name, wake_after);
        pattern_on = 1'b0;
    endtask

    // The pattern while the search runs, before READY, must not wake.
    task automatic before_ready();
        string name;

        $sformat(name, "1001 before READY at %0.1f MHz", 1000.0 / period_ns);
        pattern_rises = 0;
        wake_rise_ns  = -1.0;
        pattern_on    = 1'b1;
        release_reset(0.1);
        send("10010");
        wait (ready);
        #(3.0 * BIT_NS);
        check_wake(name, 0);
        pattern_on = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Offset sweeps and patterns
    // -------------------------------------------------------------------------

    real periods_ns[3] = '{1000.0 / 3.6, 250.0, 1000.0 / 4.4};
    real stretches_ns[4] = '{0.0, 300.0, 600.0, 900.0};
    real phases[3] = '{0.0, 0.37, 0.71};

    initial begin
        // offsets up and down
        for (int i = 0; i <= 31 * POINTS; i++)
            wake_up(-15.5 * STEP_MV + 0.999 * STEP_MV * (real'(i) + 0.5) / POINTS - 0.0005);
        for (int i = 31 * POINTS; i >= 0; i--)
            wake_up(-15.5 * STEP_MV + 0.999 * STEP_MV * (real'(i) + 0.25) / POINTS);

        // decision follows the comparator once ready, 1 mV either side
        offset_mv = offset_mv - 1.0;
        repeat (4) @(posedge clk);
        #1 if (dout !== 1'b1) begin
            $display("FAIL dout %b with the input above the threshold", dout);
            failures++;
        end
        offset_mv = offset_mv + 2.0;
        repeat (4) @(posedge clk);
        #1 if (dout !== 1'b0) begin
            $display("FAIL dout %b with the input below the threshold", dout);
            failures++;
        end

        // Offsets NEAR_MV / 2 either side of each rounding boundary, with a
        // noisy comparator: the search may end on either code next to the
        // boundary, but on no other, so the residual stays within half a
        // step and the distance to the boundary. Both codes must be met.
        noisy = 1'b1;
        for (int m = -15; m <= 15; m++) begin
            for (int side = -1; side <= 1; side += 2) begin
                for (int repeat_count = 0; repeat_count < 4; repeat_count++) begin
                    wake_up(m * STEP_MV + side * 0.5 * NEAR_MV, 0.5 * NEAR_MV);
                    if (magnitude(trip_mv(trim, 1'b0, 1'b0)) > 0.5 * STEP_MV) far_codes++;
                end
            end
        end
        noisy = 1'b0;
        if (flips == 0 || far_codes == 0) begin
            $display("FAIL noisy comparator: %0d flips, %0d searches ended on the far code", flips, far_codes);
            failures++;
        end
        $display("noisy_flips = %0d", flips);
        $display("noisy_far_codes = %0d", far_codes);

        // Patterns at each clock, stretch and phase. Glitches lie at least
        // two samples from any edge, in the idle bit, in the first 1, in the
        // 00 and in the last 1. The two glitches of the noise case are 24
        // samples apart, as the rising edges of a 1001 are.
        foreach (periods_ns[p]) begin
            period_ns = periods_ns[p];
            foreach (stretches_ns[s]) begin
                stretch_ns = stretches_ns[s];
                foreach (phases[f]) begin
                    listen("1001",                        "010010",            -1.0, -1.0, 2, phases[f]);
                    listen("1001, glitch in idle",        "010010",           800.0, -1.0, 2, phases[f]);
                    listen("1001, glitch in the first 1", "010010",          3100.0, -1.0, 2, phases[f]);
                    listen("1001, glitch in the 00",      "010010",          6300.0, -1.0, 2, phases[f]);
                    listen("1001, glitch in the last 1",  "010010",          9200.0, -1.0, 2, phases[f]);
                    listen("1011",                        "010110",            -1.0, -1.0, 0, phases[f]);
                    listen("101",                         "01010",             -1.0, -1.0, 0, phases[f]);
                    listen("10001",                       "0100010",           -1.0, -1.0, 0, phases[f]);
                    listen("1101",                        "011010",            -1.0, -1.0, 0, phases[f]);
                    listen("1011 then 1001",              "01011000010010",    -1.0, -1.0, 4, phases[f]);
                    listen("two glitches",                "0000000",         1000.0,
                           1000.0 + 24.0 * period_ns, 0, phases[f]);
                end
            end
            stretch_ns = 0.0;
            before_ready();
        end
        period_ns = 250.0;

        $display("runs = %0d", runs);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
