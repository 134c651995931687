// ============================================================================
// cal_sar_cosim.sv  Single-vector wrapper of cal_sar for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the most significant bit.
module cal_sar_cosim (
    input  logic [2:0] in,   // {decision, rst_n, clk}
    output logic [7:0] out   // {done, strobe, code[5:0]}
);

    cal_sar sar (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .decision (in[2]),
        .code     (out[5:0]),
        .strobe   (out[6]),
        .done     (out[7])
    );

endmodule
