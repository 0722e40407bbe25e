// Reset in mid-search
`timescale 1ns / 1ps

module tb_reset;

    `include "search_harness.svh"

    initial begin
        #1 rst_n = 1'b0;
        #2000 rst_n = 1'b1;

        // Reset during a strobe, a quarter period after the clock edge
        $display("starting a search and resetting during the third strobe");
        pulse_start();
        repeat (3) @(posedge cmp_clk);
        #250;
        expect_true("strobe and replica active before reset", cmp_clk === 1'b1 && rep_en === 1'b1);
        rst_n = 1'b0;
        #0.1;
        expect_true("rep_en and cmp_clk drop at once", rep_en === 1'b0 && cmp_clk === 1'b0);
        expect_true("done low and t back to trim_in", done === 1'b0 && t === trim_in);
        #3000 rst_n = 1'b1;

        // Reset during settling, after a finished search
        $display("finishing a search, then resetting during the next one");
        pulse_start();
        wait (done === 1'b1);
        #1;
        expect_true("first full search ends at 40", t === 6'd40 && trim === 6'd40);
        target = 9;
        pulse_start();
        #1;
        expect_true("second start clears done", done === 1'b0 && rep_en === 1'b1);
        repeat (30) @(posedge clk);
        #300;
        rst_n = 1'b0;
        #0.1;
        expect_true("reset during settling drops rep_en", rep_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0);
        expect_true("t follows trim_in in reset", t === trim_in);

        // Keep outputs quiet while the clock runs in reset
        repeat (5) @(posedge clk);
        #1;
        expect_true("outputs stay reset with the clock running",
                    rep_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0 && t === trim_in);
        rst_n = 1'b1;

        // Search again after the reset
        $display("searching again after the reset");
        pulse_start();
        wait (done === 1'b1);
        #1;
        expect_true("search after reset ends at 9", t === 6'd9 && trim === 6'd9 && rep_en === 1'b0);

        report("tb_reset");
    end

    // Stop a hung search
    initial begin
        #2_000_000;
        $display("FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "tb_reset timed out");
    end

endmodule
