// Tester board around the model and the trim logic

    real        temp_c = 27.0;
    real        vdd = 1.8;
    real        vtrimref = 0.8;
    real        rext = 32000.0;
    logic [2:0] tc = 3'd0;
    logic [5:0] code = 6'd63;
    logic       obs = 1'b0;
    logic [5:0] t;
    logic       rep_en, cmp_clk, cmp;
    real        vref, iout, vrep;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       por_n = 1'b1;
    logic       start = 1'b0;
    logic [5:0] trim_in = 6'd31;
    logic       done;
    logic [5:0] trim;

    localparam real METER_OHM = 10.0e6;

    `include "niatrim_model_params.svh"
    `include "niatrim_model_read.svh"

    niatrim_model model (.*);
    sar_trim search (.*);

    // Run the trim clock at 1 MHz
    always #500 clk = ~clk;

    // Pick the TC code from V(rep) in obs mode at 0 and 70 C, as the tester does
    // The meter replaces the 32 kOhm resistor on rep, and the caller restores rext.
    task automatic pick_tc_code(input bit report, output int best_code);
        real cold, hot, change, best_change;
        obs = 1'b1;
        rext = METER_OHM;
        best_code = 0;
        best_change = 1.0e9;
        for (int tc_code = 0; tc_code < 8; tc_code++) begin
            tc = 3'(tc_code);
            temp_c = 0.0;
            #1 cold = vrep;
            temp_c = 70.0;
            #1 hot = vrep;
            if (report) begin
                $display("rep_obs_tc%0d_0c_v = %.6f", tc_code, cold);
                $display("rep_obs_tc%0d_70c_v = %.6f", tc_code, hot);
            end
            change = (hot > cold) ? hot - cold : cold - hot;
            if (change < best_change) begin
                best_change = change;
                best_code = tc_code;
            end
        end
        obs = 1'b0;
        tc = 3'(best_code);
    endtask

    // Release reset, pulse start and wait for done
    task automatic run_search(input string label);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        fork
            wait (done);
            begin
                #1000000;
                $fatal(1, "%s: no done within 1 ms", label);
            end
        join_any
        disable fork;
        @(negedge clk);
        if (rep_en !== 1'b0 || t !== trim)
            $fatal(1, "%s: rep_en %b and t %0d after done, trim %0d", label, rep_en, t, trim);
    endtask
