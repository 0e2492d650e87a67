// klavo_ctrl holds the filter's tuning word (the DAC's range bit band and the
// 7-bit code) with the settle pulse that follows every change of it, and
// searches, against the master cell, for the word that puts the cutoff at
// f_clk / target_p.
// A tune starts the search, which loads a band trial, seven SAR trials and a
// centring trial in turn, measures each on the master for target_p clock
// periods (0 counts as 1), then loads and settles the word found while busy
// stays high.
// A reset aborts a search to the reset state, a load aborts it and takes the
// host's word (busy falls and range_flag clears), and a tune or a change of
// target_p while busy is ignored.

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
    input  logic       tune,
    input  logic [4:0] target_p,
    input  logic       comp_out,
    output logic       band,
    output logic [6:0] code,
    output logic       settle,
    output logic       busy,
    output logic       range_flag,
    output logic       m_reset,
    output logic       m_step,
    output logic       m_centre,
    output logic       comp_clk
);

    localparam int unsigned WIDTH = $clog2(N_SETTLE + 1);
    localparam logic [WIDTH-1:0] FULL = WIDTH'(N_SETTLE);

    typedef enum logic [2:0] {
        IDLE,
        BAND_TRIAL,
        BIT_TRIAL,
        CENTRE_TRIAL,
        ZERO_TRIAL,
        FINAL
    } stage_t;

    logic [WIDTH-1:0] remaining;
    stage_t           stage;
    logic [2:0]       bit_index;
    logic [5:0]       phase;
    logic [4:0]       window;
    logic             too_fast;

    // measurement edges, counted from the edge where settle falls
    logic step_edge, release_edge, hold_edge, decide_edge, sample_edge, next_edge;
    logic measuring;

    // The integration ends where m_step falls, and the comparator decides
    // one period later on the held output, because its preamplifier lags a
    // ramp by about 20 ns, 2 % of a 1 us window.
    assign measuring    = stage != IDLE && stage != FINAL && remaining == '0;
    assign step_edge    = measuring && phase == 6'd0;
    assign release_edge = measuring && phase == 6'd2;
    assign hold_edge    = measuring && phase == {1'b0, window} + 6'd2;
    assign decide_edge  = measuring && phase == {1'b0, window} + 6'd3;
    assign sample_edge  = measuring && phase == {1'b0, window} + 6'd4;
    assign next_edge    = measuring && phase == {1'b0, window} + 6'd5;

    // SAR word after the last trial's decision
    logic [6:0] bit_mask, kept;
    assign bit_mask = 7'd1 << bit_index;
    assign kept     = too_fast ? code & ~bit_mask : code;

    // Every output to the analog side comes straight from a flop, because a
    // decoded output can glitch. The host must release rst_n in step with clk,
    // since no reset synchroniser is placed here. comp_out needs a single
    // flop only: the comparator's latch holds it from half a period after
    // comp_clk rises, and it is sampled one full period after that edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band       <= BAND_RESET;
            code       <= CODE_RESET;
            remaining  <= FULL;
            settle     <= 1'b1;
            busy       <= 1'b0;
            range_flag <= 1'b0;
            m_reset    <= 1'b1;
            m_step     <= 1'b0;
            m_centre   <= 1'b0;
            comp_clk   <= 1'b0;
            stage      <= IDLE;
            bit_index  <= 3'd0;
            phase      <= '0;
            window     <= 5'd1;
            too_fast   <= 1'b0;
        end else if (load) begin
            band       <= band_in;
            code       <= code_in;
            remaining  <= FULL;
            settle     <= 1'b1;
            busy       <= 1'b0;
            range_flag <= 1'b0;
            m_reset    <= 1'b1;
            m_step     <= 1'b0;
            m_centre   <= 1'b0;
            comp_clk   <= 1'b0;
            stage      <= IDLE;
        end else if (tune && stage == IDLE) begin
            band       <= 1'b1;
            code       <= 7'd127;
            remaining  <= FULL;
            settle     <= 1'b1;
            busy       <= 1'b1;
            range_flag <= 1'b0;
            stage      <= BAND_TRIAL;
            phase      <= '0;
            window     <= target_p == 5'd0 ? 5'd1 : target_p;
        end else if (remaining != '0) begin
            remaining  <= remaining - 1'b1;
            settle     <= (remaining != WIDTH'(1));
            if (stage == FINAL && remaining == WIDTH'(1)) begin
                busy  <= 1'b0;
                stage <= IDLE;
            end
        end else if (measuring) begin
            phase <= phase + 1'b1;

            // master timing
            if (step_edge) m_step <= 1'b1;
            if (release_edge) m_reset <= 1'b0;
            if (hold_edge) m_step <= 1'b0;
            if (decide_edge) comp_clk <= 1'b1;
            if (sample_edge) begin
                comp_clk <= 1'b0;
                m_reset  <= 1'b1;
                too_fast <= comp_out;
            end

            // next trial, or the final word
            if (next_edge) begin
                remaining <= FULL;
                settle    <= 1'b1;
                phase     <= '0;
                m_centre  <= 1'b0;
                case (stage)
                    BAND_TRIAL: begin
                        band      <= too_fast;
                        code      <= 7'b100_0000;
                        bit_index <= 3'd6;
                        stage     <= BIT_TRIAL;
                    end
                    BIT_TRIAL: begin
                        if (bit_index != 3'd0) begin
                            code      <= kept | (bit_mask >> 1);
                            bit_index <= bit_index - 1'b1;
                        end else if (kept == 7'd127) begin
                            code       <= kept;
                            range_flag <= !band;
                            stage      <= FINAL;
                        end else begin
                            code     <= kept + 1'b1;
                            m_centre <= 1'b1;
                            stage    <= CENTRE_TRIAL;
                        end
                    end
                    CENTRE_TRIAL: begin
                        stage <= FINAL;
                        if (too_fast) begin
                            code <= code - 1'b1;
                            if (code == 7'd1) stage <= ZERO_TRIAL;
                        end
                    end
                    default: begin  // ZERO_TRIAL
                        range_flag <= too_fast;
                        stage      <= FINAL;
                    end
                endcase
            end
        end
    end

endmodule
