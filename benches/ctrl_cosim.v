// klavo_ctrl with one input and one output vector for d_cosim

`timescale 1ns / 1ps

module klavo_ctrl_cosim (
    input  wire [10:0] digital_in,
    output wire [8:0]  digital_out
);

    klavo_ctrl ctrl (
        .clk     (digital_in[0]),
        .rst_n   (digital_in[1]),
        .load    (digital_in[2]),
        .band_in (digital_in[3]),
        .code_in (digital_in[10:4]),
        .band    (digital_out[7]),
        .code    (digital_out[6:0]),
        .settle  (digital_out[8])
    );

endmodule
