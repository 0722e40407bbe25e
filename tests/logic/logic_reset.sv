// Reset test of the trim logic
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD_NS = 500.0;

    logic       clk;
    logic       rst_n;
    logic       por_n;
    logic       start;
    logic       cmp;
    logic [5:0] trim_in;
    logic [5:0] t, trim;
    logic       rep_en, cmp_clk, done;

    int         check_points = 0;
    int         unknown_outputs = 0;
    string      netlist = "rtl";

    sar_trim dut (.*);

    // Answer each strobe with a fixed pattern of decisions
    int strobe_count = 0;
    always @(posedge cmp_clk) begin
        strobe_count++;
        #5 cmp = strobe_count[0];
    end

    // Count the outputs with an unknown or floating bit
    task automatic check_outputs(input string label);
        int unknown;
        string names;
        unknown = 0;
        names = "";
        if ($isunknown(t)) begin unknown++; names = {names, " t"}; end
        if ($isunknown(rep_en)) begin unknown++; names = {names, " rep_en"}; end
        if ($isunknown(cmp_clk)) begin unknown++; names = {names, " cmp_clk"}; end
        if ($isunknown(done)) begin unknown++; names = {names, " done"}; end
        if ($isunknown(trim)) begin unknown++; names = {names, " trim"}; end
        check_points++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("  FAIL %s: unknown%s (t %b, rep_en %b, cmp_clk %b, done %b, trim %b)",
                     label, names, t, rep_en, cmp_clk, done, trim);
        else
            $display("  %s: t %0d, rep_en %b, cmp_clk %b, done %b, trim %0d",
                     label, t, rep_en, cmp_clk, done, trim);
    endtask

    task automatic run_clocks(input int cycles);
        repeat (cycles) begin
            #HALF_PERIOD_NS clk = 1'b1;
            #HALF_PERIOD_NS clk = 1'b0;
        end
    endtask

    initial begin
        void'($value$plusargs("netlist=%s", netlist));
        $display("reset test on the %s netlist", netlist);

        // Power up on the power-on reset alone, clock stopped
        $display("power-on reset with rst_n high, clock stopped");
        clk = 1'b0;
        start = 1'b0;
        cmp = 1'b0;
        trim_in = 6'd21;
        rst_n = 1'b1;
        por_n = 1'b0;
        #10 check_outputs("power-on reset asserted");
        #1000 por_n = 1'b1;
        #10 check_outputs("power-on reset released");

        // Power up in reset with the clock running
        $display("power-up reset, clock running");
        rst_n = 1'b0;
        #10 check_outputs("reset asserted");
        run_clocks(5);
        check_outputs("reset held over 5 clocks");
        #200 rst_n = 1'b1;
        #10 check_outputs("reset released");
        run_clocks(1);
        check_outputs("1 clock after release");
        run_clocks(10);
        check_outputs("11 clocks after release");

        // Reset and release with the clock stopped low
        $display("reset with the clock stopped low");
        #200 rst_n = 1'b0;
        #10 check_outputs("reset asserted");
        #1000 rst_n = 1'b1;
        #10 check_outputs("reset released");
        trim_in = 6'd42;
        #10 check_outputs("trim_in changed");
        #5000 check_outputs("5 us later");

        // Reset and release with the clock stopped high
        $display("reset with the clock stopped high");
        clk = 1'b1;
        #200 rst_n = 1'b0;
        #10 check_outputs("reset asserted");
        #1000 rst_n = 1'b1;
        #10 check_outputs("reset released");
        trim_in = 6'd7;
        #10 check_outputs("trim_in changed");
        #490 clk = 1'b0;
        run_clocks(3);
        check_outputs("clock restarted");

        // Hold start high through reset
        $display("start high during reset");
        start = 1'b1;
        #200 rst_n = 1'b0;
        #10 check_outputs("reset asserted with start high");
        run_clocks(4);
        check_outputs("reset held over 4 clocks");
        #200 rst_n = 1'b1;
        #10 check_outputs("reset released with start high");
        run_clocks(3);
        check_outputs("3 clocks after release");
        run_clocks(40);
        check_outputs("43 clocks after release");
        start = 1'b0;
        run_clocks(100);
        check_outputs("143 clocks after release");

        // Reset in mid-search, then release with the clock stopped
        $display("reset in mid-search");
        start = 1'b1;
        run_clocks(2);
        start = 1'b0;
        run_clocks(60);
        check_outputs("60 clocks into a search");
        #200 rst_n = 1'b0;
        #10 check_outputs("reset asserted in mid-search");
        #1000 rst_n = 1'b1;
        #10 check_outputs("reset released with the clock stopped");
        run_clocks(5);
        check_outputs("clock restarted");

        // Drop the power-on reset in mid-search
        $display("power-on reset in mid-search");
        start = 1'b1;
        run_clocks(2);
        start = 1'b0;
        run_clocks(40);
        check_outputs("40 clocks into a search");
        #200 por_n = 1'b0;
        #10 check_outputs("power-on reset asserted in mid-search");
        #1000 por_n = 1'b1;
        #10 check_outputs("power-on reset released with the clock stopped");
        run_clocks(5);
        check_outputs("clock restarted");

        $display("%0d check points on the %s netlist", check_points, netlist);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
