// Trim search on the model
`timescale 1ns / 1ps

module niatrim_search_tb;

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
    logic       start = 1'b0;
    logic [5:0] trim_in = 6'd31;
    logic       done;
    logic [5:0] trim;

    localparam real METER_OHM = 10.0e6;
    localparam int TEMP_COUNT = 8;

    // Temperatures of the reference sweep, as on the transistors
    function automatic int sweep_temp(input int index);
        case (index)
            0: return 0;
            1: return 10;
            2: return 20;
            3: return 27;
            4: return 40;
            5: return 50;
            6: return 60;
            default: return 70;
        endcase
    endfunction

    `include "niatrim_model_params.svh"
    `include "niatrim_model_read.svh"

    niatrim_model model (.*);
    sar_trim search (.*);

    // Run the trim clock at 1 MHz
    always #500 clk = ~clk;

    task automatic require_plusarg(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "search: +%s is missing", name);
    endtask

    initial begin
        string path;
        real supply, reference, resistor;
        real cold, hot, change, best_change;
        int best_code;
        int errors;

        // Hold the logic in reset, so that t follows trim_in and the replica is off
        rst_n = 1'b0;

        // Read the fitted parameters and the corner
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "search: +params is missing");
        read_model_params(path, errors);
        if (errors != 0)
            $fatal(1, "search: parameter file %s refused", path);
        require_plusarg("vdd", supply);
        require_plusarg("vtrimref", reference);
        require_plusarg("rext", resistor);
        vdd = supply;
        vtrimref = reference;
        rext = METER_OHM;
        $display("search: parameters from %s", path);

        // Pick the TC code from V(rep) in obs mode at 0 and 70 C, as the tester does
        obs = 1'b1;
        best_code = 0;
        best_change = 1.0e9;
        for (int tc_code = 0; tc_code < 8; tc_code++) begin
            tc = 3'(tc_code);
            temp_c = 0.0;
            #1 cold = vrep;
            temp_c = 70.0;
            #1 hot = vrep;
            $display("rep_obs_tc%0d_0c_v = %.6f", tc_code, cold);
            $display("rep_obs_tc%0d_70c_v = %.6f", tc_code, hot);
            change = (hot > cold) ? hot - cold : cold - hot;
            if (change < best_change) begin
                best_change = change;
                best_code = tc_code;
            end
        end
        obs = 1'b0;
        tc = 3'(best_code);
        temp_c = 27.0;
        rext = resistor;
        $display("tc_code = %0d", best_code);

        // Read the untrimmed full scale from trim_in
        #1 $display("fs_untrimmed_a = %.6e", iout);
        $display("vref_27c_v = %.6f", vref);

        // Run the search
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        fork
            wait (done);
            begin
                #1000000;
                $fatal(1, "search: no done within 1 ms");
            end
        join_any
        disable fork;
        @(negedge clk);
        if (rep_en !== 1'b0 || t !== trim)
            $fatal(1, "search: rep_en %b and t %0d after done, trim %0d", rep_en, t, trim);
        $display("trim_code = %0d", trim);
        $display("fs_a = %.6e", iout);

        // Sweep the reference over temperature at TC code 0 and at the picked code
        for (int index = 0; index < TEMP_COUNT; index++) begin
            temp_c = sweep_temp(index);
            tc = 3'd0;
            #1 $display("vref_tc0_%0dc_v = %.7f", sweep_temp(index), vref);
            tc = 3'(best_code);
            #1 $display("vref_picked_%0dc_v = %.7f", sweep_temp(index), vref);
            $display("fs_%0dc_a = %.6e", sweep_temp(index), iout);
        end
        $display("search: done");
        $finish;
    end

endmodule
