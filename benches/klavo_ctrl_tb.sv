// Self-checking testbench of klavo_ctrl against a cycle model of the register

`timescale 1ns / 1ps

module klavo_ctrl_tb;

    localparam int unsigned SPEC_SETTLE = 512;
    localparam logic SPEC_BAND = 1'b0;
    localparam logic [6:0] SPEC_CODE = 7'd18;
    localparam int MAX_REPORTS = 20;

    parameter int unsigned N_SETTLE = SPEC_SETTLE;
    parameter int unsigned CYCLES = 100000;
    parameter int SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       band_in = 1'b0;
    logic [6:0] code_in = '0;
    wire        band;
    wire  [6:0] code;
    wire        settle;

    // The default run keeps the RTL's own parameter defaults, so that a
    // wrong default shows up here as well.
    if (N_SETTLE == SPEC_SETTLE) begin : dut_default
        klavo_ctrl dut (
            .clk(clk), .rst_n(rst_n), .load(load), .band_in(band_in), .code_in(code_in),
            .band(band), .code(code), .settle(settle)
        );
    end else begin : dut_short
        klavo_ctrl #(.N_SETTLE(N_SETTLE)) dut (
            .clk(clk), .rst_n(rst_n), .load(load), .band_in(band_in), .code_in(code_in),
            .band(band), .code(code), .settle(settle)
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
        if (band !== model_band || code !== model_code || settle !== model_settle()) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("mismatch at %0.1f ns, cycle %0d (%s): band %b code %h settle %b, expected band %b code %h settle %b",
                         $realtime, cycle, where, band, code, settle, model_band, model_code, model_settle());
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

        $display("summary klavo_ctrl_tb n_settle %0d cycles %0d loads %0d restarts %0d loads_at_fall %0d band_high_loads %0d band_changes %0d resets %0d resets_in_settle %0d resets_in_load %0d band_resets %0d checks %0d failures %0d holes %0d",
                 N_SETTLE, cycle, loads, restarts, loads_at_fall, band_high_loads, band_changes, resets,
                 resets_in_settle, resets_in_load, band_resets, checks, failures, holes);
        $finish;
    end

endmodule
