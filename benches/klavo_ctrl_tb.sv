// Self-checking testbench of klavo_ctrl against a cycle model of the register and a comparator model for the search

`timescale 1ns / 1ps

module klavo_ctrl_tb;

    localparam int unsigned SPEC_SETTLE = 512;
    localparam logic SPEC_BAND = 1'b0;
    localparam logic [6:0] SPEC_CODE = 7'd18;
    localparam int MAX_REPORTS = 20;

    parameter int unsigned N_SETTLE = SPEC_SETTLE;
    parameter int unsigned CYCLES = 100000;
    parameter int SEED = 1;
    parameter int unsigned SEARCHES = 24;
    parameter int unsigned ABORTS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       band_in = 1'b0;
    logic [6:0] code_in = '0;
    wire        band;
    wire  [6:0] code;
    wire        settle;
    logic       tune = 1'b0;
    logic [4:0] target_p = '0;
    logic       comp_out = 1'b0;
    wire        busy;
    wire        range_flag;
    wire        m_reset;
    wire        m_step;
    wire        m_centre;
    wire        comp_clk;

    // The default run keeps the RTL's own parameter defaults, so that a
    // wrong default shows up here as well.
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

    // 10 MHz clock
    always #50 clk = ~clk;

    // reference model
    // age counts the clock edges since the release of rst_n or the last
    // load taken, and settle is high while in reset or while age < N_SETTLE.
    logic        model_band;
    logic [6:0]  model_code;
    int unsigned model_age;
    bit          model_in_reset;
    bit          model_fresh;

    function automatic bit model_settle();
        return model_in_reset || model_age < N_SETTLE;
    endfunction

    // coverage
    int unsigned loads, restarts, loads_at_fall, loads_after_fall, loads_after_release;
    int unsigned loads_in_reset, resets, resets_in_settle, resets_in_load, resets_at_edge;
    int unsigned pulses, falls;
    int unsigned band_low_loads, band_high_loads, band_changes, band_holds, band_resets;
    int unsigned holes;

    task automatic require(input int unsigned count, input string what);
        if (count == 0) begin
            holes++;
            $display("coverage hole: no %s", what);
        end
    endtask

    function automatic void model_edge();
        bit settle_before;
        settle_before = model_settle();
        if (model_in_reset) begin
            if (load) loads_in_reset++;
        end else if (load) begin
            loads++;
            if (settle_before) restarts++;
            if (model_age == N_SETTLE - 1) loads_at_fall++;
            if (model_age >= N_SETTLE) loads_after_fall++;
            if (model_fresh) loads_after_release++;
            if (band_in) band_high_loads++;
            else band_low_loads++;
            if (band_in != model_band) band_changes++;
            model_band = band_in;
            model_code = code_in;
            model_age = 0;
        end else begin
            if (band_in != model_band) band_holds++;
            if (model_age < N_SETTLE) begin
                model_age++;
                if (model_age == N_SETTLE) falls++;
            end
        end
        if (!model_in_reset) model_fresh = 0;
    endfunction

    function automatic void model_reset(bit at_edge);
        resets++;
        if (model_settle()) resets_in_settle++;
        if (load) resets_in_load++;
        if (at_edge) resets_at_edge++;
        if (model_band != SPEC_BAND) band_resets++;
        model_in_reset = 1;
        model_band = SPEC_BAND;
        model_code = SPEC_CODE;
        model_age = 0;
    endfunction

    function automatic void model_release();
        model_in_reset = 0;
        model_fresh = 1;
        model_age = 0;
    endfunction

    // checks
    int unsigned checks, failures;
    int unsigned cycle;

    task automatic check(input string where);
        checks++;
        if (band !== model_band || code !== model_code || settle !== model_settle()
            || {busy, range_flag, m_reset, m_step, m_centre, comp_clk} !== 6'b001000) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("mismatch at %0.1f ns, cycle %0d (%s): band %b code %h settle %b busy %b range_flag %b m_reset %b m_step %b m_centre %b comp_clk %b, expected band %b code %h settle %b and the search idle",
                         $realtime, cycle, where, band, code, settle, busy, range_flag, m_reset, m_step, m_centre,
                         comp_clk, model_band, model_code, model_settle());
        end
    endtask

    // stimulus plan
    // The next load or reset falls once since_event reaches target, which is
    // drawn near 0, near N_SETTLE (to hit the cycle where settle falls) or
    // anywhere up to twice N_SETTLE.
    typedef enum {EVENT_LOAD, EVENT_RESET, EVENT_RESET_AT_LOAD} event_kind;

    integer      seed;
    int unsigned since_event;
    int unsigned target;
    event_kind   next_kind;
    bit          reset_at_next_edge;
    int          hold_edges;

    function automatic int draw(int low, int high);
        return $dist_uniform(seed, low, high);
    endfunction

    function automatic void plan_next();
        int spread;
        int near_fall;
        since_event = 0;
        spread = draw(0, 99);
        near_fall = int'(N_SETTLE) + draw(-2, 1);
        if (spread < 25) target = draw(0, 3);
        else if (spread < 60) target = near_fall < 0 ? 0 : near_fall;
        else target = draw(0, 2 * N_SETTLE + 4);
        spread = draw(0, 99);
        if (spread < 60) next_kind = EVENT_LOAD;
        else if (spread < 85) next_kind = EVENT_RESET;
        else next_kind = EVENT_RESET_AT_LOAD;
    endfunction

    // comparator model
    // The master's cutoff follows LAW_SCALE (code + LAW_OFFSET)^0.9 in band 0
    // and a quarter of that in band 1. The comparator says too fast when that
    // exceeds target_hz, raised by half a code step while m_centre is high, and
    // a tie within one part in 1e9 goes to tie_bit.
    localparam real LAW_SCALE = 25e3;
    localparam real LAW_OFFSET = 16.0;
    localparam real CENTRE_STEP = 0.015;
    localparam real TIE = 1e-9;

    real target_hz = 1e6;
    bit  tie_bit;

    function automatic real cutoff(input bit trial_band, input int trial_code);
        return LAW_SCALE * ((trial_code + LAW_OFFSET) ** 0.9) * (trial_band ? 0.25 : 1.0);
    endfunction

    function automatic int margin(input bit trial_band, input int trial_code, input bit centre);
        real threshold, f0;
        threshold = centre ? target_hz * (1.0 + CENTRE_STEP / 2) : target_hz;
        f0 = cutoff(trial_band, trial_code);
        if (f0 > threshold * (1.0 + TIE)) return 1;
        if (f0 < threshold * (1.0 - TIE)) return -1;
        return 0;
    endfunction

    function automatic bit too_fast(input bit trial_band, input int trial_code, input bit centre);
        int sign;
        sign = margin(trial_band, trial_code, centre);
        return sign == 0 ? tie_bit : sign > 0;
    endfunction

    // comp_out is unknown until 45 ns after comp_clk rises, so that a sample
    // taken before the latch has resolved shows up as x.
    int unsigned decisions, ties_high, ties_low, centre_decisions;

    always @(posedge comp_clk) begin
        bit decided;
        decided = too_fast(band, code, m_centre);
        decisions++;
        if (m_centre) centre_decisions++;
        if (margin(band, code, m_centre) == 0) begin
            if (tie_bit) ties_high++;
            else ties_low++;
        end
        comp_out = 1'bx;
        #45 comp_out = decided;
    end

    // reference search
    // The trials follow the SAR, and a linear scan over the codes must agree
    // with it, or the law is not monotonic.
    localparam int MAX_TRIALS = 11;

    bit       plan_band [MAX_TRIALS];
    bit [6:0] plan_code [MAX_TRIALS];
    bit       plan_centre [MAX_TRIALS];
    int       plan_trials;
    bit       plan_final_band;
    bit [6:0] plan_final_code;
    bit       plan_range;
    int unsigned scan_errors;

    function automatic void add_trial(input bit trial_band, input int trial_code, input bit centre);
        plan_band[plan_trials] = trial_band;
        plan_code[plan_trials] = trial_code;
        plan_centre[plan_trials] = centre;
        plan_trials++;
    endfunction

    function automatic void plan_search();
        bit chosen;
        int partial, scan;
        plan_trials = 0;
        plan_range = 0;

        add_trial(1, 127, 0);
        chosen = too_fast(1, 127, 0);

        partial = 0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            add_trial(chosen, partial | (1 << bit_index), 0);
            if (!too_fast(chosen, partial | (1 << bit_index), 0)) partial |= 1 << bit_index;
        end
        scan = 0;
        for (int trial_code = 1; trial_code < 128; trial_code++)
            if (!too_fast(chosen, trial_code, 0)) scan = trial_code;
        if (scan != partial) begin
            scan_errors++;
            $display("bench error: the SAR ends on %0d and the scan on %0d for target %g", partial, scan, target_hz);
        end

        plan_final_band = chosen;
        plan_final_code = partial;
        if (partial == 127) begin
            plan_range = !chosen;
        end else begin
            add_trial(chosen, partial + 1, 1);
            if (!too_fast(chosen, partial + 1, 1)) begin
                plan_final_code = partial + 1;
            end else if (partial == 0) begin
                add_trial(chosen, 0, 0);
                plan_range = too_fast(chosen, 0, 0);
            end
        end
    endfunction

    // search checks
    int unsigned searches, known_answers, band_high_finals, range_high, range_low;
    int unsigned centred_up, centred_down, zero_trials, load_aborts, reset_aborts, ignored_tunes;
    int unsigned short_windows, long_windows, cleared_ranges;

    task automatic expect_outputs(input string where, input bit expected_band, input bit [6:0] expected_code,
                                  input bit expected_settle, input bit expected_busy, input bit expected_range,
                                  input bit expected_reset, input bit expected_step, input bit expected_centre,
                                  input bit expected_clock);
        checks++;
        if ({band, code, settle, busy, range_flag, m_reset, m_step, m_centre, comp_clk}
            !== {expected_band, expected_code, expected_settle, expected_busy, expected_range, expected_reset,
                 expected_step, expected_centre, expected_clock}) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("mismatch at %0.1f ns (%s): band %b code %0d settle %b busy %b range_flag %b m_reset %b m_step %b m_centre %b comp_clk %b, expected %b %0d %b %b %b %b %b %b %b",
                         $realtime, where, band, code, settle, busy, range_flag, m_reset, m_step, m_centre, comp_clk,
                         expected_band, expected_code, expected_settle, expected_busy, expected_range, expected_reset,
                         expected_step, expected_centre, expected_clock);
        end
    endtask

    // settle after a load or a reset release, then idle
    task automatic expect_settled_word(input string where, input bit word_band, input bit [6:0] word_code);
        for (int k = 1; k <= N_SETTLE + 2; k++) begin
            @(posedge clk);
            #20.5 expect_outputs(where, word_band, word_code, k < N_SETTLE, 0, 0, 1, 0, 0, 0);
        end
    endtask

    task automatic host_load(input string where);
        bit       new_band;
        bit [6:0] new_code;
        new_band = draw(0, 1);
        new_code = draw(0, 127);
        @(negedge clk);
        load = 1'b1;
        band_in = new_band;
        code_in = new_code;
        tune = draw(0, 1);
        @(posedge clk);
        #20.5 expect_outputs(where, new_band, new_code, 1, 0, 0, 1, 0, 0, 0);
        #29.5;
        load = 1'b0;
        tune = 1'b0;
        band_in = draw(0, 1);
        code_in = draw(0, 127);
        expect_settled_word(where, new_band, new_code);
    endtask

    typedef enum {ABORT_NONE, ABORT_LOAD, ABORT_RESET} abort_kind;

    // One search from the tune edge to a few cycles after busy falls, checked
    // at every cycle against the reference trials and the measurement timing.
    // An abort, if any, comes after abort_permille of the search's cycles.
    task automatic run_search(input real target, input bit tie, input int p, input abort_kind abort,
                              input int abort_permille);
        int window, length, total, trial, k, abort_at;
        bit tune_allowed;

        target_hz = target;
        tie_bit = tie;
        plan_search();
        window = p == 0 ? 1 : p;
        length = N_SETTLE + 6 + window;
        total = plan_trials * length + N_SETTLE + 3;
        abort_at = abort_permille * total / 1000;
        searches++;
        if (window == 1) short_windows++;
        if (window == 31) long_windows++;

        @(negedge clk);
        tune = 1'b1;
        target_p = p;

        for (int step = 0; step < total; step++) begin
            @(posedge clk);
            trial = step / length;
            #20.5;
            if (trial < plan_trials) begin
                k = step % length;
                expect_outputs("search", plan_band[trial], plan_code[trial], k < N_SETTLE, 1, 0,
                               !(k >= N_SETTLE + 3 && k <= N_SETTLE + 4 + window),
                               k >= N_SETTLE + 1 && k <= N_SETTLE + 2 + window,
                               plan_centre[trial], k == N_SETTLE + 4 + window);
                tune_allowed = 1;
            end else begin
                k = step - plan_trials * length;
                expect_outputs("final word", plan_final_band, plan_final_code, k < N_SETTLE, k < N_SETTLE,
                               plan_range, 1, 0, 0, 0);
                tune_allowed = k < N_SETTLE;
            end
            #29.5;

            if (abort == ABORT_LOAD && step == abort_at) begin
                load_aborts++;
                host_load("load during a search");
                return;
            end
            if (abort == ABORT_RESET && step == abort_at) begin
                reset_aborts++;
                #(draw(1, 40));
                rst_n = 1'b0;
                #0.5 expect_outputs("reset during a search", SPEC_BAND, SPEC_CODE, 1, 0, 0, 1, 0, 0, 0);
                @(posedge clk);
                #20.5 expect_outputs("reset during a search", SPEC_BAND, SPEC_CODE, 1, 0, 0, 1, 0, 0, 0);
                @(negedge clk);
                tune = 1'b0;
                rst_n = 1'b1;
                expect_settled_word("release after a reset during a search", SPEC_BAND, SPEC_CODE);
                return;
            end

            // Another tune while busy must be ignored, and target_p is only
            // sampled at the start.
            tune = tune_allowed && draw(0, 7) == 0;
            if (tune) ignored_tunes++;
            target_p = draw(0, 31);
        end
        tune = 1'b0;

        if (plan_final_band) band_high_finals++;
        if (plan_range && !plan_final_band) range_high++;
        if (plan_range && plan_final_band) range_low++;
        if (plan_trials > 8 && plan_final_code == plan_code[8]) centred_up++;
        if (plan_trials > 8 && plan_final_code != plan_code[8]) centred_down++;
        if (plan_trials > 9) zero_trials++;
        if (plan_range && draw(0, 1)) begin
            cleared_ranges++;
            host_load("load after a search out of range");
        end
    endtask

    // known answers, worked out from the law outside the bench
    task automatic known_answer(input real target, input bit tie, input int p,
                                input bit answer_band, input int answer_code, input bit answer_range);
        run_search(target, tie, p, ABORT_NONE, 0);
        known_answers++;
        if (plan_final_band !== answer_band || plan_final_code != answer_code || plan_range !== answer_range) begin
            failures++;
            $display("mismatch at %0.1f ns (known answer): the reference search gives band %b code %0d range_flag %b for %g Hz, tie %b, expected band %b code %0d range_flag %b",
                     $realtime, plan_final_band, plan_final_code, plan_range, target, tie,
                     answer_band, answer_code, answer_range);
        end
    endtask

    task automatic tune_tests();
        real step_up;
        step_up = 1.0 + CENTRE_STEP / 2;

        // clean start
        @(negedge clk);
        load = 1'b0;
        tune = 1'b0;
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        expect_settled_word("release before the searches", SPEC_BAND, SPEC_CODE);

        // inside the range, on a code with the tie either way, and half a step above one
        for (int tie = 0; tie < 2; tie++) begin
            known_answer(1e6, tie, 8, 0, 44, 0);
            known_answer(300e3, tie, 20, 1, 58, 0);
            known_answer(cutoff(0, 77), tie, 4, 0, 77, 0);
            known_answer(cutoff(1, 40), tie, 31, 1, 40, 0);
            known_answer(cutoff(0, 51) / step_up, tie, 1, 0, tie ? 50 : 51, 0);
            known_answer(cutoff(1, 9) / step_up, tie, 0, 1, tie ? 8 : 9, 0);
            known_answer(cutoff(0, 0), tie, 7, 1, 59, 0);
            known_answer(cutoff(1, 127), tie, 9, tie, tie ? 127 : 14, 0);
        end

        // range ends, and the last measurement at code 0
        for (int tie = 0; tie < 2; tie++) begin
            known_answer(3e6, tie, 2, 0, 127, 1);
            known_answer(cutoff(0, 127), tie, 3, 0, 127, !tie);
            known_answer(50e3, tie, 30, 1, 0, 1);
            known_answer(cutoff(1, 0), tie, 12, 1, 0, tie);
            known_answer(cutoff(1, 0) * 1.01, tie, 5, 1, 0, 0);
            known_answer(cutoff(1, 0) * 1.04, tie, 6, 1, 0, 0);
            known_answer(cutoff(1, 1) * 0.995, tie, 16, 1, 1, 0);
        end

        // random targets, some of them on a code or half a step above one
        for (int count = 0; count < SEARCHES; count++) begin
            real target;
            case (draw(0, 3))
                0: target = cutoff(draw(0, 1), draw(0, 127));
                1: target = cutoff(draw(0, 1), draw(0, 127)) / step_up;
                default: target = 40e3 * (75.0 ** (draw(0, 1000000) / 1e6));
            endcase
            run_search(target, draw(0, 1), draw(0, 31), ABORT_NONE, 0);
        end

        // a load or a reset at any cycle of a search
        for (int count = 0; count < ABORTS; count++) begin
            abort_kind abort;
            abort = ABORT_LOAD;
            if (count % 2) abort = ABORT_RESET;
            run_search(40e3 * (75.0 ** (draw(0, 1000000) / 1e6)), draw(0, 1), draw(0, 31), abort, draw(0, 999));
        end
    endtask

    // cycle loop
    initial begin
        int assert_at, release_at;
        bit next_load;
        bit in_reset;

        seed = SEED;

        // first reset, before any clock edge
        #5;
        rst_n = 1'b0;
        model_reset(0);
        #0.5 check("first reset");
        in_reset = 1;
        hold_edges = 1;

        for (cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);

            // edge
            model_edge();
            if (!in_reset) begin
                if (load) plan_next();
                else since_event++;
            end

            // this cycle's events
            assert_at = -1;
            release_at = -1;
            next_load = 1'b0;
            if (reset_at_next_edge) begin
                reset_at_next_edge = 0;
                assert_at = 0;
                next_load = draw(0, 1);
            end else if (in_reset) begin
                next_load = draw(0, 3) == 0;
                if (hold_edges > 0) hold_edges--;
                if (hold_edges == 0) release_at = draw(1, 99);
            end else if (since_event >= target) begin
                case (next_kind)
                    EVENT_LOAD: next_load = 1'b1;
                    EVENT_RESET: begin
                        assert_at = draw(1, 96);
                        next_load = draw(0, 1);
                    end
                    EVENT_RESET_AT_LOAD: begin
                        next_load = 1'b1;
                        reset_at_next_edge = 1;
                    end
                endcase
            end
            if (assert_at >= 0) begin
                in_reset = 1;
                hold_edges = draw(0, 3);
                if (hold_edges == 0) begin
                    release_at = draw(assert_at + 2, 99);
                    if (assert_at > 0) pulses++;
                end
            end

            // Checks fall on half nanoseconds and reset edges on whole ones,
            // so that no check races a reset.
            fork
                begin
                    #20.5 check("cycle");
                end
                begin
                    #50;
                    load = next_load;
                    band_in = draw(0, 1);
                    code_in = draw(0, 127);
                    target_p = draw(0, 31);
                    comp_out = draw(0, 1);
                end
                if (assert_at >= 0) begin
                    #(assert_at);
                    rst_n = 1'b0;
                    model_reset(assert_at == 0);
                    #0.5 check("reset asserted");
                end
                if (release_at >= 0) begin
                    #(release_at);
                    rst_n = 1'b1;
                    model_release();
                    in_reset = 0;
                    plan_next();
                    #0.5 check("reset released");
                end
            join
        end

        // searches
        tune_tests();

        // coverage holes
        holes = 0;
        require(loads, "loads");
        require(restarts, "loads while settle is high");
        require(loads_at_fall, "loads on the edge where settle falls");
        require(loads_after_fall, "loads after settle fell");
        require(loads_after_release, "loads on the first edge after release");
        require(loads_in_reset, "load high at an edge in reset");
        require(resets_in_settle, "resets while settle is high");
        require(resets_in_load, "resets while load is high");
        require(resets_at_edge, "resets on a load edge");
        require(pulses, "resets with no clock edge");
        require(falls, "settle falls");
        require(band_low_loads, "loads of band 0");
        require(band_high_loads, "loads of band 1");
        require(band_changes, "loads that change band");
        require(band_holds, "edges without a load where band_in differs from band");
        require(band_resets, "resets with band 1 held");
        require(known_answers, "searches with a known answer");
        require(band_high_finals, "searches ending in band 1");
        require(range_high, "searches above the range");
        require(range_low, "searches below the range");
        require(centred_up, "searches centred on c+1");
        require(centred_down, "searches kept on c");
        require(zero_trials, "searches with the last measurement at code 0");
        require(ties_high, "ties taken as too fast");
        require(ties_low, "ties taken as too slow");
        require(centre_decisions, "centring decisions");
        require(load_aborts, "loads during a search");
        require(reset_aborts, "resets during a search");
        require(ignored_tunes, "tunes while busy");
        require(short_windows, "windows of one period");
        require(long_windows, "windows of 31 periods");
        require(cleared_ranges, "loads after a search out of range");
        if (scan_errors != 0) failures += scan_errors;

        $display("summary klavo_ctrl_tb n_settle %0d cycles %0d loads %0d restarts %0d loads_at_fall %0d band_high_loads %0d band_changes %0d resets %0d resets_in_settle %0d resets_in_load %0d band_resets %0d searches %0d known_answers %0d decisions %0d checks %0d failures %0d holes %0d",
                 N_SETTLE, cycle, loads, restarts, loads_at_fall, band_high_loads, band_changes, resets,
                 resets_in_settle, resets_in_load, band_resets, searches, known_answers, decisions, checks, failures, holes);
        $finish;
    end

endmodule
