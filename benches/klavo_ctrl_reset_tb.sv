// Reset test of klavo_ctrl: no output bit may be x or z once rst_n has been asserted

`timescale 1ns / 1ps

module klavo_ctrl_reset_tb;

    localparam int unsigned SPEC_SETTLE = 512;

    parameter int unsigned N_SETTLE = SPEC_SETTLE;

    // every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       load;
    logic [6:0] code_in;
    wire  [6:0] code;
    wire        settle;

    if (N_SETTLE == SPEC_SETTLE) begin : dut_default
        klavo_ctrl dut (
            .clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in),
            .code(code), .settle(settle)
        );
    end else begin : dut_short
        klavo_ctrl #(.N_SETTLE(N_SETTLE)) dut (
            .clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in),
            .code(code), .settle(settle)
        );
    end

    bit clock_on;

    always begin
        wait (clock_on);
        #50 clk = ~clk;
    end

    int unsigned samples, unknowns;

    task automatic sample(input string where);
        logic [7:0] outputs;
        int unsigned bad;
        outputs = {settle, code};
        bad = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) bad++;
        samples++;
        unknowns += bad;
        if (bad != 0)
            $display("unknown output at %0.1f ns (%s): code %b settle %b", $realtime, where, code, settle);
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
        #1 sample("reset, no clock edge yet");

        // clock edges in reset, load and code_in unknown
        #12 clk = 1'b0;
        clock_on = 1;
        run_cycles(4, "reset, inputs unknown");

        // release with code_in still unknown
        @(negedge clk) load = 1'b0;
        #10 rst_n = 1'b1;
        #1 sample("just released");
        run_cycles(N_SETTLE + 4, "after release");

        // a load, then a second reset while settle is high
        @(negedge clk) begin
            load = 1'b1;
            code_in = 7'd100;
        end
        @(negedge clk) begin
            load = 1'b0;
            code_in = 7'bx;
        end
        run_cycles(1, "after a load");
        #10 rst_n = 1'b0;
        load = 1'bx;
        #1 sample("second reset");

        // the clock unknown for a while in reset
        @(negedge clk) clock_on = 0;
        clk = 1'bx;
        #120 sample("reset, clock unknown");
        clk = 1'b0;
        clock_on = 1;
        run_cycles(3, "second reset");

        @(negedge clk) load = 1'b0;
        #10 rst_n = 1'b1;
        #1 sample("released again");
        run_cycles(N_SETTLE + 4, "after the second release");

        $display("summary klavo_ctrl_reset_tb n_settle %0d samples %0d unknowns %0d", N_SETTLE, samples, unknowns);
        $finish;
    end

endmodule
