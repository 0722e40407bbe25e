// Search testbench harness

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim_in = 6'd31;
    logic [5:0] t, trim;
    logic       rep_en, cmp_clk, done;
    int         target = 40;
    int         strobes = 0;
    int         passed = 0;
    int         failed = 0;

    sar_trim dut (.*);

    // Run the trim clock at 1 MHz
    always #500 clk = ~clk;

    // Decide a few ns into each strobe and hold through precharge, as the latch does.
    // The replica is above vtrimref while the trial code is at or below the target.
    always @(posedge cmp_clk) begin
        strobes++;
        #5 cmp = (int'(t) <= target);
    end

    task automatic expect_true(input string name, input bit condition);
        if (condition) begin
            $display("pass %s", name);
            passed++;
        end else begin
            $display("FAIL %s: t=%0d trim=%0d rep_en=%b cmp_clk=%b done=%b at %0t ns",
                     name, t, trim, rep_en, cmp_clk, done, $time);
            failed++;
        end
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic report(input string name);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "%s failed", name);
        $finish;
    endtask
