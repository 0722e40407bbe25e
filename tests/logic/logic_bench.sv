// Trim search around the real-number model
`timescale 1ns / 1ps

module logic_bench;

    `include "niatrim_model_params.svh"

    localparam real PERIOD_NS = 1000.0;
    localparam real TARGET_A = 100e-6;
    localparam int SETTLE_CLOCKS = 16;
    localparam int WAKE_CLOCKS = 16;
    localparam int TRIAL_CLOCKS = SETTLE_CLOCKS + 1;

    // Board and pins
    real        temp_c = 27.0;
    real        vdd = 1.8;
    real        vtrimref = 0.8;
    real        rext = 32000.0;
    logic [2:0] tc = 3'd3;
    logic [5:0] code = 6'd63;
    logic       obs = 1'b0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       por_n;
    logic       start = 1'b0;
    logic [5:0] trim_in = 6'd21;
    logic [5:0] t, trim;
    logic       rep_en, cmp_clk, done, cmp;
    real        vref, iout, vrep;

    sar_trim dut (.*);
    niatrim_model model (.*);

    // Replica table, with the replica always on
    logic [5:0] probe_t = 6'd31;
    logic       probe_cmp;
    real        probe_vref, probe_iout, probe_vrep;

    niatrim_model probe (.*, .t(probe_t), .rep_en(1'b1), .obs(1'b0), .cmp_clk(1'b0),
                         .cmp(probe_cmp), .vref(probe_vref), .iout(probe_iout), .vrep(probe_vrep));

    // Logic with its clock tied low and high
    logic [5:0] t_low, trim_low, t_high, trim_high;
    logic       rep_en_low, cmp_clk_low, done_low;
    logic       rep_en_high, cmp_clk_high, done_high;

    sar_trim clock_low (
        .clk(1'b0), .rst_n(rst_n), .por_n(por_n), .start(start), .cmp(cmp), .trim_in(trim_in),
        .t(t_low), .rep_en(rep_en_low), .cmp_clk(cmp_clk_low), .done(done_low), .trim(trim_low)
    );

    sar_trim clock_high (
        .clk(1'b1), .rst_n(rst_n), .por_n(por_n), .start(start), .cmp(cmp), .trim_in(trim_in),
        .t(t_high), .rep_en(rep_en_high), .cmp_clk(cmp_clk_high), .done(done_high), .trim(trim_high)
    );

    // Case and bookkeeping
    string      kind, name, outcome;
    real        error_pct, offset_mv, start_clocks, skew_ns, reset_ns;
    int         obs_level, trim_value;

    int         failures = 0;
    int         case_failures;
    int         cases_run = 0;
    string      failed_cases[$];

    real        ru_typical;
    real        rep_table [0:63];
    real        fs_table [0:63];
    int         expected;
    string      range_class;

    bit         clock_running = 1'b0;
    int         edges = 0;
    int         strobes = 0;
    int         rep_en_falls = 0;
    int         t_change_edge = 0;
    realtime    start_rise;
    realtime    first_edge;
    bit         pulse_active = 1'b0;
    event       pulse_request;

    // Run the clock once the first search needs it
    initial begin
        wait (clock_running);
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Count clocks and watch the outputs
    always @(posedge clk) edges++;
    always @(posedge cmp_clk) strobes++;
    always @(negedge rep_en) rep_en_falls++;
    always @(t) t_change_edge = edges;

    task automatic check(input string what, input bit condition, input string detail = "");
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  FAIL %s %s: %s (t %0d, trim %0d, rep_en %b, cmp_clk %b, done %b, at %0.3f us)",
                     name, what, detail, t, trim, rep_en, cmp_clk, done, $realtime / 1000.0);
        end
    endtask

    // Set ru_ohm for an untrimmed full scale at t = 31
    // The full scale is 1/(a ru + b) in ru, so two probe runs give a and b.
    task automatic set_untrimmed_error(input real error);
        real inverse_typical, inverse_double, slope, intercept, target;
        ru_ohm = ru_typical;
        probe_t = 6'd31;
        #1 inverse_typical = 1.0 / probe_iout;
        ru_ohm = 2.0 * ru_typical;
        #1 inverse_double = 1.0 / probe_iout;
        slope = (inverse_double - inverse_typical) / ru_typical;
        intercept = inverse_typical - slope * ru_typical;
        target = TARGET_A * (1.0 + error / 100.0);
        ru_ohm = (1.0 / target - intercept) / slope;
        #1;
        check("untrimmed full scale set", probe_iout > 0.999 * target && probe_iout < 1.001 * target,
              $sformatf("%0.3f uA for %0.3f uA", probe_iout * 1e6, target * 1e6));
    endtask

    // Tabulate the replica and full scale over every code
    // The expected code is the largest t whose rep voltage plus the comparator offset is
    // above vtrimref, or 0 when no code is.
    task automatic tabulate;
        expected = 0;
        for (int code_index = 0; code_index < 64; code_index++) begin
            probe_t = 6'(code_index);
            #1;
            rep_table[code_index] = probe_vrep;
            fs_table[code_index] = probe_iout;
            if (probe_vrep + cmp_offset_v > vtrimref)
                expected = code_index;
        end
        if (rep_table[0] + cmp_offset_v <= vtrimref)
            range_class = "low";
        else if (rep_table[63] + cmp_offset_v > vtrimref)
            range_class = "high";
        else
            range_class = "in";
    endtask

    // Pulse start at a set offset from a rising clock edge
    // A negative skew puts the start edge before the clock edge, and zero puts it on it.
    // The pulse runs in its own process, so the waits below that disable their forks
    // never cut it short.
    always @(pulse_request) begin : pulse_start
        realtime delay;
        @(posedge clk);
        delay = (skew_ns >= 0.0) ? skew_ns : PERIOD_NS + skew_ns;
        first_edge = $realtime + ((delay == 0.0) ? 0.0 : PERIOD_NS);
        #(delay);
        start = 1'b1;
        start_rise = $realtime;
        #(start_clocks * PERIOD_NS);
        start = 1'b0;
        pulse_active = 1'b0;
    end

    // Count rising clock edges from the first one at or after the start edge
    function automatic int edges_since_start;
        return int'(($realtime - first_edge) / PERIOD_NS) + 1;
    endfunction

    // Apply the case's pins and parameters
    task automatic apply_case;
        obs = obs_level[0];
        trim_in = 6'(trim_value);
        cmp_offset_v = offset_mv * 1e-3;
        set_untrimmed_error(error_pct);
        tabulate();
    endtask

    // Check that the search starts, clears its register and raises rep_en
    task automatic expect_wake(input bit may_miss, output bit woke, output int rep_en_edge);
        int latency;
        woke = 1'b0;
        fork
            wait (rep_en === 1'b1);
            #(10 * PERIOD_NS + PERIOD_NS + skew_ns);
        join_any
        disable fork;
        if (rep_en !== 1'b1) begin
            check("rep_en raised after start", may_miss, "no rep_en within 10 clocks");
            return;
        end
        woke = 1'b1;
        rep_en_edge = edges;
        latency = edges_since_start();
        check("start through two synchroniser flops and the edge detector",
              latency == 3 || (skew_ns == 0.0 && latency == 4),
              $sformatf("rep_en rose on clock edge %0d after start", latency));
        #0.001;
        check("search register cleared at start", t === 6'd0 && trim === 6'd0,
              $sformatf("t %0d at start", t));
        check("done low during the search", done === 1'b0);
    endtask

    // Follow the six trials and check each strobe
    task automatic follow_trials(input int rep_en_edge, output bit finished);
        int decided, trial, rise_edge, last_rise, bit_number;
        bit decision;
        decided = 0;
        last_rise = rep_en_edge;
        finished = 1'b0;
        for (int step = 0; step < 6; step++) begin
            bit_number = 5 - step;
            fork
                wait (cmp_clk === 1'b1 || done === 1'b1 || rep_en !== 1'b1);
                #((2 * TRIAL_CLOCKS + WAKE_CLOCKS) * PERIOD_NS);
            join_any
            disable fork;
            if (cmp_clk !== 1'b1) begin
                check($sformatf("strobe %0d", step + 1), 1'b0, "missing");
                return;
            end
            rise_edge = edges;
            trial = decided | (1 << bit_number);
            #0.001;
            check($sformatf("strobe %0d trial code", step + 1), t === 6'(trial),
                  $sformatf("t %0d, expected %0d", t, trial));
            check($sformatf("strobe %0d settling", step + 1), rise_edge - t_change_edge == SETTLE_CLOCKS,
                  $sformatf("%0d clocks from trial code to strobe", rise_edge - t_change_edge));
            check($sformatf("strobe %0d spacing", step + 1),
                  rise_edge - last_rise == ((step == 0) ? WAKE_CLOCKS + SETTLE_CLOCKS : TRIAL_CLOCKS),
                  $sformatf("%0d clocks after the previous event", rise_edge - last_rise));
            check($sformatf("strobe %0d with rep_en high", step + 1), rep_en === 1'b1);
            decision = (rep_table[trial] + cmp_offset_v > vtrimref);
            check($sformatf("strobe %0d comparator", step + 1), cmp === decision,
                  $sformatf("cmp %b, expected %b", cmp, decision));
            last_rise = rise_edge;

            fork
                wait (cmp_clk !== 1'b1);
                #(3 * PERIOD_NS);
            join_any
            disable fork;
            check($sformatf("strobe %0d one clock wide", step + 1),
                  cmp_clk === 1'b0 && edges - rise_edge == 1,
                  $sformatf("cmp_clk %b after %0d clocks", cmp_clk, edges - rise_edge));
            #0.001;
            check($sformatf("strobe %0d bit kept", step + 1), t[bit_number] === decision,
                  $sformatf("t %0d", t));
            if (decision)
                decided |= 1 << bit_number;
        end
        finished = 1'b1;
    endtask

    // Run a search case
    task automatic run_search;
        bit woke, finished, may_miss;
        int rep_en_edge, falls_before, strobes_before, done_edge;
        real full_scale, step_size, reference;
        logic [5:0] t_before;
        logic done_before;

        falls_before = rep_en_falls;
        strobes_before = strobes;
        t_before = t;
        done_before = done;

        // A one-clock pulse whose rising and falling edges both land on clock edges meets no
        // setup time, so the logic may miss it, as silicon may. A longer pulse spans a clock
        // edge with full setup and must start a search.
        may_miss = skew_ns == 0.0 && start_clocks <= 1.0;
        check("expected class", range_class == outcome,
              $sformatf("the model puts this case %s, the case file says %s", range_class, outcome));

        pulse_active = 1'b1;
        -> pulse_request;
        wait (start === 1'b1);
        expect_wake(may_miss, woke, rep_en_edge);
        if (woke) begin
            follow_trials(rep_en_edge, finished);
            fork
                wait (done === 1'b1);
                #(3 * PERIOD_NS);
            join_any
            disable fork;
            done_edge = edges;
            #0.001;
            check("done raised", done === 1'b1);
            check("rep_en low at the end", rep_en === 1'b0 && cmp_clk === 1'b0);
            check("done on the last strobe's closing edge", done_edge - rep_en_edge
                  == WAKE_CLOCKS + 6 * TRIAL_CLOCKS, $sformatf("%0d clocks after rep_en",
                  done_edge - rep_en_edge));
            check("rep_en high throughout", rep_en_falls - falls_before == 1,
                  $sformatf("%0d falls of rep_en", rep_en_falls - falls_before));
            check("code", t === 6'(expected) && trim === 6'(expected),
                  $sformatf("t %0d, trim %0d, expected %0d", t, trim, expected));

            // Release obs before the full-scale reading
            // obs takes the drift finger's offset out of fb once rep_en falls, as on the chip,
            // so the full scale is read with obs low, as the tester does.
            obs = 1'b0;
            #0.001;

            // Full scale within one trim step of the comparator's threshold
            // A part that sits exactly on a code ties the comparator, so a part-per-million
            // margin on the step keeps rounding from failing the check.
            full_scale = iout;
            step_size = (expected < 63) ? fs_table[expected] - fs_table[expected + 1]
                                        : fs_table[62] - fs_table[63];
            reference = 4.0 * (vtrimref - cmp_offset_v) / rext;
            if (range_class == "in")
                check("full scale within one step", $abs(full_scale - reference) <= step_size * (1.0 + 1e-6),
                      $sformatf("%0.3f uA against %0.3f uA, step %0.3f uA", full_scale * 1e6,
                      reference * 1e6, step_size * 1e6));
            $display("  code %0d (expected %0d, %s range), full scale %0.3f uA (%+0.2f%% from 100 uA), step %0.3f uA, done at %0.1f us after start",
                     t, expected, range_class, full_scale * 1e6, (full_scale / TARGET_A - 1.0) * 100.0,
                     step_size * 1e6, ($realtime - start_rise) / 1000.0);
        end

        // Hold the result over later clocks
        wait (pulse_active == 1'b0);
        repeat (20) @(posedge clk);
        #1;
        if (woke) begin
            check("one search per start", strobes - strobes_before == 6,
                  $sformatf("%0d strobes", strobes - strobes_before));
            check("result held", done === 1'b1 && rep_en === 1'b0 && t === 6'(expected)
                  && trim === 6'(expected));
        end else if (may_miss) begin
            check("missed start leaves the outputs alone", strobes == strobes_before
                  && rep_en === 1'b0 && t === t_before && done === done_before);
            $display("  start pulse missed, which a pulse with both edges on clock edges allows");
        end
    endtask

    // Run a reset case
    task automatic run_reset;
        bit woke;
        int rep_en_edge, strobes_at_reset;
        bit rep_en_before, cmp_clk_before;

        pulse_active = 1'b1;
        -> pulse_request;
        wait (start === 1'b1);
        expect_wake(1'b0, woke, rep_en_edge);
        if (start_rise + reset_ns - 0.001 > $realtime)
            #(start_rise + reset_ns - $realtime - 0.001);
        rep_en_before = rep_en;
        cmp_clk_before = cmp_clk;
        check("reset lands in mid-search", rep_en_before === 1'b1);
        check($sformatf("reset lands in %s", outcome), (outcome == "strobe") == (cmp_clk_before === 1'b1),
              $sformatf("cmp_clk %b before reset", cmp_clk_before));
        #0.001 rst_n = 1'b0;
        #0.001;
        check("rep_en and cmp_clk drop with rst_n", rep_en === 1'b0 && cmp_clk === 1'b0);
        check("t back to trim_in", t === trim_in && done === 1'b0 && trim === 6'd0,
              $sformatf("trim_in %0d", trim_in));
        strobes_at_reset = strobes;

        // Hold reset with the clock running
        wait (pulse_active == 1'b0);
        repeat (5) @(posedge clk);
        #1;
        check("outputs held in reset", t === trim_in && rep_en === 1'b0 && cmp_clk === 1'b0
              && done === 1'b0 && strobes == strobes_at_reset);
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check("idle after reset", t === trim_in && rep_en === 1'b0 && cmp_clk === 1'b0
              && done === 1'b0 && strobes == strobes_at_reset);
        $display("  reset at %0.3f us after start with rep_en %b and cmp_clk %b, t back to %0d",
                 reset_ns / 1000.0, rep_en_before, cmp_clk_before, t);
    endtask

    // Check the outputs with no clock edge
    task automatic check_static_outputs(input string label, input logic [5:0] t_out,
                                        input logic rep_en_out, input logic cmp_clk_out,
                                        input logic done_out, input logic [5:0] trim_out);
        logic [14:0] outputs;

        // Gather the outputs first, because Icarus misreads $isunknown of a concatenation
        outputs = {t_out, rep_en_out, cmp_clk_out, done_out, trim_out};
        check($sformatf("%s outputs known", label), !$isunknown(outputs),
              $sformatf("t %b, rep_en %b, cmp_clk %b, done %b, trim %b", t_out, rep_en_out,
                        cmp_clk_out, done_out, trim_out));
        check($sformatf("%s t follows trim_in", label),
              t_out === trim_in && rep_en_out === 1'b0 && cmp_clk_out === 1'b0 && done_out === 1'b0,
              $sformatf("t %0d for trim_in %0d", t_out, trim_in));
    endtask

    task automatic run_static;
        trim_in = 6'(trim_value);
        #1;
        check_static_outputs("clock held low", t_low, rep_en_low, cmp_clk_low, done_low, trim_low);
        check_static_outputs("clock held high", t_high, rep_en_high, cmp_clk_high, done_high, trim_high);
        if (!clock_running)
            check_static_outputs("clock not yet started", t, rep_en, cmp_clk, done, trim);
        $display("  t %0d and %0d with the clock held low and high", t_low, t_high);
        if (!clock_running)
            $display("  t %0d before the first clock", t);
    endtask

    // Run a power-on reset case
    // The bench wakes every instance with searched and code at ones, as a part powered up
    // with no reset can, and holds rst_n high, so only por_n can bring t back to trim_in.
    task automatic run_por;
        trim_in = 6'(trim_value);
        rst_n = 1'b1;
        dut.searched = 1'b1;
        dut.code = '1;
        clock_low.searched = 1'b1;
        clock_low.code = '1;
        clock_high.searched = 1'b1;
        clock_high.code = '1;
        #1;
        check("start state shows on t", t === 6'd63 && t_low === 6'd63 && t_high === 6'd63,
              $sformatf("t %0d, %0d and %0d", t, t_low, t_high));

        // Pulse the power-on reset
        por_n = 1'b0;
        #(reset_ns);
        check_static_outputs("power-on reset held", t, rep_en, cmp_clk, done, trim);
        por_n = 1'b1;
        #1;
        check_static_outputs("clock held low", t_low, rep_en_low, cmp_clk_low, done_low, trim_low);
        check_static_outputs("clock held high", t_high, rep_en_high, cmp_clk_high, done_high, trim_high);
        check_static_outputs("after the power-on reset", t, rep_en, cmp_clk, done, trim);

        // Hold the outputs over later clocks
        if (clock_running) begin
            repeat (5) @(posedge clk);
            #1;
            check_static_outputs("5 clocks after the power-on reset", t, rep_en, cmp_clk, done, trim);
        end
        $display("  t %0d after a %0.1f us power-on reset with rst_n high, clock %s", t,
                 reset_ns / 1000.0, clock_running ? "running" : "not yet started");
    endtask

    // Read and run every case
    initial begin
        string path, line;
        int handle, items, line_number;
        real started;

        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/logic_bench.txt";
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logic_bench: cannot read %s", path);
        ru_typical = ru_ohm;
        started = $realtime;

        // Power up in reset with the clock held still
        por_n = 1'b0;
        rst_n = 1'b0;
        #500 por_n = 1'b1;
        #500 rst_n = 1'b1;
        #1000;

        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            items = $sscanf(line, "%s", kind);
            if (items < 1 || kind.substr(0, 0) == "#")
                continue;
            items = $sscanf(line, "%s %s %f %f %d %d %f %f %f %s", kind, name, error_pct, offset_mv,
                            obs_level, trim_value, start_clocks, skew_ns, reset_ns, outcome);
            if (items != 10)
                $fatal(1, "logic_bench: %s line %0d has %0d of 10 columns", path, line_number, items);

            case_failures = 0;
            cases_run++;
            $display("case %s (%s): error %0.1f%%, offset %0.1f mV, obs %0d, trim_in %0d, start %0.1f clocks at skew %0.3f ns",
                     name, kind, error_pct, offset_mv, obs_level, trim_value, start_clocks, skew_ns);
            if (kind == "static") begin
                run_static();
            end else if (kind == "por") begin
                run_por();
            end else begin
                clock_running = 1'b1;
                apply_case();
                if (kind == "search")
                    run_search();
                else if (kind == "reset")
                    run_reset();
                else
                    $fatal(1, "logic_bench: %s line %0d has unknown kind %s", path, line_number, kind);
            end
            if (case_failures == 0) begin
                $display("  passed");
            end else begin
                failed_cases.push_back(name);
                $display("  FAILED %0d checks", case_failures);
            end
        end
        $fclose(handle);
        if (cases_run == 0)
            $fatal(1, "logic_bench: no cases in %s", path);

        $display("%0d cases, %0d failed, %0.1f us simulated", cases_run, failed_cases.size(),
                 ($realtime - started) / 1000.0);
        foreach (failed_cases[index])
            $display("  failed case %s", failed_cases[index]);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #100_000_000;
        $fatal(1, "logic_bench: timed out");
    end

endmodule
