// klavo_ctrl with one input and one output vector for d_cosim

`timescale 1ns / 1ps

module klavo_ctrl_cosim #(
    parameter int unsigned N_SETTLE = 512
) (
    input  wire [17:0] digital_in,
    output wire [14:0] digital_out
);

    klavo_ctrl #(.N_SETTLE(N_SETTLE)) ctrl (
        .clk        (digital_in[0]),
        .rst_n      (digital_in[1]),
        .load       (digital_in[2]),
        .band_in    (digital_in[3]),
        .code_in    (digital_in[10:4]),
        .tune       (digital_in[11]),
        .target_p   (digital_in[16:12]),
        .comp_out   (digital_in[17]),
        .band       (digital_out[7]),
        .code       (digital_out[6:0]),
        .settle     (digital_out[8]),
        .busy       (digital_out[9]),
        .range_flag (digital_out[10]),
        .m_reset    (digital_out[11]),
        .m_step     (digital_out[12]),
        .m_centre   (digital_out[13]),
        .comp_clk   (digital_out[14])
    );

endmodule
