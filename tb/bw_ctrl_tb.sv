// =============================================================================
// bw_ctrl_tb.sv        self-checking bench of the trim search
// =============================================================================

`timescale 1ns/1ps

module bw_ctrl_tb;

    localparam real STEP_MV       = 0.36;
    localparam real PERIOD_NS     = 250.0;
    localparam int  POINTS        = 4;      // offsets tried within each step
    localparam int  READY_CLOCKS  = 44;
    localparam int  UNMUTE_CLOCKS = 8;      // SEARCH falling to THREN rising

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] trim;
    logic       search, thr_en, ready, dout, wake;

    real offset_mv;
    int  failures = 0;
    int  runs = 0;

    bw_ctrl dut (.*);

    always #(PERIOD_NS/2) clk = ~clk;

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
        cmp <= #(PERIOD_NS - 5.0) (trip_mv(trim, search, thr_en) < 0.0);
    end

    // -------------------------------------------------------------------------
    // One wake-up at a given offset
    // -------------------------------------------------------------------------

    task automatic wake_up(input real offset);
        real  residual;
        int   clocks;
        int   search_fall;
        int   thren_rise;
        logic search_last;

        offset_mv = offset;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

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
        end else if (residual > 0.5 * STEP_MV + 1e-9 || residual < -0.5 * STEP_MV - 1e-9) begin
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
    // Offset sweeps, up and down
    // -------------------------------------------------------------------------

    initial begin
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

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
