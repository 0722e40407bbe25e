// Static clock load from trim_in
`timescale 1ns / 1ps

module tb_static;

    logic       rst_n;
    logic [5:0] trim_in = 6'd31;
    int         passed = 0;
    int         failed = 0;

    logic [5:0] t_low, trim_low, t_high, trim_high;
    logic       rep_en_low, cmp_clk_low, done_low;
    logic       rep_en_high, cmp_clk_high, done_high;

    // Hold clk at 0 in one copy and at 1 in the other
    sar_trim clock_low (
        .clk(1'b0), .rst_n(rst_n), .start(1'b0), .cmp(1'b0), .trim_in(trim_in),
        .t(t_low), .rep_en(rep_en_low), .cmp_clk(cmp_clk_low), .done(done_low), .trim(trim_low)
    );

    sar_trim clock_high (
        .clk(1'b1), .rst_n(rst_n), .start(1'b0), .cmp(1'b0), .trim_in(trim_in),
        .t(t_high), .rep_en(rep_en_high), .cmp_clk(cmp_clk_high), .done(done_high), .trim(trim_high)
    );

    task automatic check(input string name, input logic [5:0] t, input logic rep_en,
                         input logic cmp_clk, input logic done, input logic [5:0] trim);
        if ((^{t, rep_en, cmp_clk, done, trim}) === 1'bx) begin
            $display("FAIL %s: unknown output t=%b rep_en=%b cmp_clk=%b done=%b trim=%b",
                     name, t, rep_en, cmp_clk, done, trim);
            failed++;
        end else if (t !== trim_in || rep_en || cmp_clk || done) begin
            $display("FAIL %s: t=%0d rep_en=%b cmp_clk=%b done=%b, expected t=%0d and all low",
                     name, t, rep_en, cmp_clk, done, trim_in);
            failed++;
        end else begin
            $display("pass %s: t=%0d", name, t);
            passed++;
        end
    endtask

    initial begin
        // Assert reset just after power-up
        #1 rst_n = 1'b0;
        #10;
        $display("checking outputs while rst_n is low");
        check("clk=0, reset low", t_low, rep_en_low, cmp_clk_low, done_low, trim_low);
        check("clk=1, reset low", t_high, rep_en_high, cmp_clk_high, done_high, trim_high);

        // Release reset with no clock edge
        #100 rst_n = 1'b1;
        #1;
        $display("checking outputs after rst_n is released");
        check("clk=0, reset released", t_low, rep_en_low, cmp_clk_low, done_low, trim_low);
        check("clk=1, reset released", t_high, rep_en_high, cmp_clk_high, done_high, trim_high);

        // Follow a later change of trim_in
        #1000 trim_in = 6'd12;
        #1;
        check("clk=0, trim_in changed", t_low, rep_en_low, cmp_clk_low, done_low, trim_low);
        check("clk=1, trim_in changed", t_high, rep_en_high, cmp_clk_high, done_high, trim_high);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_static failed");
        $finish;
    end

endmodule
