// klavo_ctrl holds the filter's tuning word (the DAC's range bit band and the
// 7-bit code) and the settle pulse that makes every pseudo-resistor conduct
// while the integrating nodes settle.
// Reset loads BAND_RESET and CODE_RESET, and a rising clock edge with load high
// takes band_in and code_in together.
// settle is high through reset and for exactly N_SETTLE clock cycles after the
// release of rst_n or after a load, and a load while settle is high restarts the count.
// The register is specified for clk from 2 MHz to 10 MHz, which makes the default
// N_SETTLE of 512 a settle time of 51 us to 256 us.

`timescale 1ns / 1ps

module klavo_ctrl #(
    parameter logic       BAND_RESET = 1'b0,
    parameter logic [6:0] CODE_RESET = 7'd18,
    parameter int unsigned N_SETTLE = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       band_in,
    input  logic [6:0] code_in,
    output logic       band,
    output logic [6:0] code,
    output logic       settle
);

    localparam int unsigned WIDTH = $clog2(N_SETTLE + 1);
    localparam logic [WIDTH-1:0] FULL = WIDTH'(N_SETTLE);

    logic [WIDTH-1:0] remaining;

    // settle comes straight from a flop, because a decoded count can glitch
    // low on the pseudo-resistor gates. The host must release rst_n in step
    // with clk, since no reset synchroniser is placed here.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= BAND_RESET;
            code      <= CODE_RESET;
            remaining <= FULL;
            settle    <= 1'b1;
        end else if (load) begin
            band      <= band_in;
            code      <= code_in;
            remaining <= FULL;
            settle    <= 1'b1;
        end else if (remaining != '0) begin
            remaining <= remaining - 1'b1;
            settle    <= (remaining != WIDTH'(1));
        end
    end

endmodule
