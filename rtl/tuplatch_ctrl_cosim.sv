// tuplatch_ctrl behind one input and one output vector for ngspice's d_cosim
`timescale 1ns/1ps

module tuplatch_ctrl_cosim (
    input  logic [10:0] in,
    output logic [31:0] out
);

    tuplatch_ctrl ctrl (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .a_row   (in[5:2]),
        .a_col   (in[7:6]),
        .we      (in[8]),
        .din     (in[9]),
        .dout    (in[10]),
        .row     (out[15:0]),
        .cs      (out[19:16]),
        .cal     (out[20]),
        .trim    (out[26:21]),
        .trim_half (out[31]),
        .ready   (out[27]),
        .q       (out[28]),
        .wr_en   (out[29]),
        .wr_data (out[30])
    );

endmodule
