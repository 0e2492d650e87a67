// Reset test of klavo_ctrl: no output bit may be x or z once rst_n has been asserted,
// band and code hold their reset values until the first load, and the search stays idle

`timescale 1ns / 1ps

module klavo_ctrl_reset_tb;

    localparam int unsigned SPEC_SETTLE = 512;

    localparam logic SPEC_BAND = 1'b0;
    localparam logic [6:0] SPEC_CODE = 7'd18;

    parameter int unsigned N_SETTLE = SPEC_SETTLE;

    // every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       load;
    logic       band_in;
    logic [6:0] code_in;
    logic       tune;
    logic [4:0] target_p;
    logic       comp_out;
    wire        band;
    wire  [6:0] code;
    wire        settle;
    wire        busy;
    wire        range_flag;
    wire        m_reset;
    wire        m_step;
    wire        m_centre;
    wire        comp_clk;

    if (N_SETTLE == SPEC_SETTLE) begin : dut_default
        klavo_ctrl dut (
            .clk(clk), .rst_n(rst_n), .load(load), .band_in(band_in), .code_in(code_in),
            .tune(tune), .target_p(target_p), .comp_out(comp_out),
            .band(band), .code(code), .settle(settle), .busy(busy), .range_flag(range_flag),
            .m_reset(m_reset), .m_step(m_step), .m_centre(m_centre), .comp_clk(comp_clk)
        );
    end else begin : dut_short
        klavo_ctrl #(.N_SETTLE(N_SETTLE)) dut (
            .clk(clk), .rst_n(rst_n), .load(load), .band_in(band_in), .code_in(code_in),
            .tune(tune), .target_p(target_p), .comp_out(comp_out),
            .band(band), .code(code), .settle(settle), .busy(busy), .range_flag(range_flag),
            .m_reset(m_reset), .m_step(m_step), .m_centre(m_centre), .comp_clk(comp_clk)
        );
    end

    bit clock_on;

    always begin
        wait (clock_on);
        #50 clk = ~clk;
    end

    // The register holds its reset values from reset to the next load.
    bit reset_values;
    int unsigned samples, unknowns, mismatches;

    task automatic sample(input string where);
        logic [14:0] outputs;
        int unsigned bad;
        outputs = {comp_clk, m_centre, m_step, m_reset, range_flag, busy, settle, band, code};
        bad = 0;
        for (int bit_index = 0; bit_index < 15; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) bad++;
        samples++;
        unknowns += bad;
        if (bad != 0)
            $display("unknown output at %0.1f ns (%s): band %b code %b settle %b busy %b range_flag %b m_reset %b m_step %b m_centre %b comp_clk %b",
                     $realtime, where, band, code, settle, busy, range_flag, m_reset, m_step, m_centre, comp_clk);
        if ({busy, range_flag, m_reset, m_step, m_centre, comp_clk} !== 6'b001000) begin
            mismatches++;
            $display("mismatch at %0.1f ns (%s): busy %b range_flag %b m_reset %b m_step %b m_centre %b comp_clk %b, expected the search idle",
                     $realtime, where, busy, range_flag, m_reset, m_step, m_centre, comp_clk);
        end
        if (reset_values && (band !== SPEC_BAND || code !== SPEC_CODE)) begin
            mismatches++;
            $display("mismatch at %0.1f ns (%s): band %b code %b, expected the reset values band %b code %b",
                     $realtime, where, band, code, SPEC_BAND, SPEC_CODE);
        end
    endtask

    task automatic run_cycles(input int unsigned count, input string where);
        repeat (count) begin
            @(posedge clk);
            #20 sample(where);
        end
    endtask

    initial begin
        // reset with the clock still unknown
        #7 rst_n = 1'b0;
        reset_values = 1;
        #1 sample("reset, no clock edge yet");

        // clock edges in reset, load and code_in unknown
        #12 clk = 1'b0;
        clock_on = 1;
        run_cycles(4, "reset, inputs unknown");

        // release with band_in, code_in, target_p and comp_out still unknown
        @(negedge clk) begin
            load = 1'b0;
            tune = 1'b0;
        end
        #10 rst_n = 1'b1;
        #1 sample("just released");
        run_cycles(N_SETTLE + 4, "after release");

        // a load of band 1, then a second reset while settle is high
        @(negedge clk) begin
            load = 1'b1;
            band_in = 1'b1;
            code_in = 7'd100;
        end
        @(negedge clk) begin
            load = 1'b0;
            band_in = 1'bx;
            code_in = 7'bx;
        end
        reset_values = 0;
        run_cycles(1, "after a load");
        if (band !== 1'b1 || code !== 7'd100) begin
            mismatches++;
            $display("mismatch at %0.1f ns (after a load): band %b code %b, expected band 1 code 1100100",
                     $realtime, band, code);
        end
        #10 rst_n = 1'b0;
        reset_values = 1;
        load = 1'bx;
        tune = 1'bx;
        #1 sample("second reset");

        // the clock unknown for a while in reset
        @(negedge clk) clock_on = 0;
        clk = 1'bx;
        #120 sample("reset, clock unknown");
        clk = 1'b0;
        clock_on = 1;
        run_cycles(3, "second reset");

        @(negedge clk) begin
            load = 1'b0;
            tune = 1'b0;
        end
        #10 rst_n = 1'b1;
        #1 sample("released again");
        run_cycles(N_SETTLE + 4, "after the second release");

        $display("summary klavo_ctrl_reset_tb n_settle %0d samples %0d unknowns %0d mismatches %0d",
                 N_SETTLE, samples, unknowns, mismatches);
        $finish;
    end

endmodule
