// Trim search against a behavioural comparator
`timescale 1ns / 1ps

module tb_search;

    `include "search_harness.svh"

    realtime    finished;

    task automatic run_search(input int code, input int expected);
        realtime started;
        target  = code;
        strobes = 0;
        $display("searching with target %0d", code);

        // Pulse start between clock edges
        @(negedge clk) start = 1'b1;
        started = $realtime;
        @(negedge clk) start = 1'b0;
        @(posedge clk) #1;
        expect_true($sformatf("target %0d: rep_en raised", code), rep_en === 1'b1 && done === 1'b0);
        expect_true($sformatf("target %0d: search register cleared", code), t === 6'd0);

        // Wait for done, with a timeout
        fork
            wait (done === 1'b1);
            #200_000;
        join_any
        disable fork;
        #1;
        finished = $realtime;
        $display("target %0d: done after %0.1f us", code, ($realtime - started) / 1000.0);
        expect_true($sformatf("target %0d: done within 120 us", code),
                    done === 1'b1 && ($realtime - started) <= 120_000);
        expect_true($sformatf("target %0d: t = trim = %0d", code, expected),
                    t === 6'(expected) && trim === 6'(expected));
        expect_true($sformatf("target %0d: rep_en and cmp_clk low after", code),
                    rep_en === 1'b0 && cmp_clk === 1'b0);
        expect_true($sformatf("target %0d: six strobes", code), strobes == 6);

        // Hold the result over later clocks
        repeat (20) @(posedge clk);
        #1;
        expect_true($sformatf("target %0d: result held", code),
                    t === 6'(expected) && trim === 6'(expected) && done === 1'b1 && rep_en === 1'b0);
    endtask

    initial begin
        // Reset, then load from trim_in
        #1 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        #1;
        expect_true("t loaded from trim_in after reset", t === trim_in && !rep_en && !done);

        // Start at 150 us as the tester does
        #(150_000 - 2002 - 500);
        run_search(40, 40);
        $display("first search done at %0.1f us", finished / 1000.0);
        expect_true("search finished by 270 us", finished <= 270_000);

        // Search again from a cleared register
        run_search(17, 17);

        // Run off both ends of the range
        run_search(-5, 0);
        run_search(70, 63);

        report("tb_search");
    end

endmodule
