// =============================================================================
// bw_ctrl_shell.v      bw_ctrl with one input and one output vector
// =============================================================================

`timescale 1ns/1ps

// vlnggen reorders separate ports, so d_cosim sees the controller through
// one vector each way. In a d_cosim node list the first node is the MSB.
module bw_ctrl_shell (
    input  wire [2:0] in_bus,     // clk rst_n cmp
    output wire [9:0] out_bus     // trim[4:0] search thr_en ready dout wake
);

    bw_ctrl ctrl (
        .clk    (in_bus[2]),
        .rst_n  (in_bus[1]),
        .cmp    (in_bus[0]),
        .trim   (out_bus[9:5]),
        .search (out_bus[4]),
        .thr_en (out_bus[3]),
        .ready  (out_bus[2]),
        .dout   (out_bus[1]),
        .wake   (out_bus[0])
    );

endmodule
