// =============================================================================
// bw_ctrl_reset_tb.sv  unknown outputs during and after reset
// =============================================================================

`timescale 1ns/1ps

module bw_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [4:0] trim;
    logic       search, thr_en, ready, dout, wake;
    int         unknowns = 0;
    int         samples = 0;
    int         failures = 0;

    bw_ctrl dut (.*);

    always #125 clk = ~clk;

    // every output sampled on both clock edges
    always @(clk) begin
        if (rst_n === 1'b0 || rst_n === 1'b1) begin
            samples++;
            if ($isunknown(trim) || $isunknown(search) || $isunknown(thr_en) ||
                $isunknown(ready) || $isunknown(dout) || $isunknown(wake)) begin
                $display("unknown output at %0t ns: trim %b search %b thr_en %b ready %b dout %b wake %b",
                         $time, trim, search, thr_en, ready, dout, wake);
                unknowns++;
            end
        end
    end

    // The comparator is unknown while the bias starts, and reset must hide it.
    // The third reset comes with WAKE high and the comparator unknown again,
    // as when PD rises during a call.
    initial begin
        rst_n = 1'bx;
        cmp   = 1'bx;
        #1   rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        #4000 cmp = 1'b0;
        #20000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        // 1001 after READY
        wait (ready);
        #2000 cmp = 1'b1;
        #2000 cmp = 1'b0;
        #4000 cmp = 1'b1;
        #2000 cmp = 1'b0;
        #2000 if (wake !== 1'b1) begin
            $display("FAIL wake %b after 1001", wake);
            failures++;
        end

        rst_n = 1'b0;
        cmp   = 1'bx;
        #1 if (wake !== 1'b0) begin
            $display("FAIL wake %b during reset", wake);
            failures++;
        end
        #1000 rst_n = 1'b1;
        #4000 cmp = 1'b0;
        #20000;
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
