// klavo_ctrl with one input and one output vector for d_cosim

`timescale 1ns / 1ps

module klavo_ctrl_cosim (
    input  wire [9:0] digital_in,
    output wire [7:0] digital_out
);

    klavo_ctrl ctrl (
        .clk     (digital_in[0]),
        .rst_n   (digital_in[1]),
        .load    (digital_in[2]),
        .code_in (digital_in[9:3]),
        .code    (digital_out[6:0]),
        .settle  (digital_out[7])
    );

endmodule
