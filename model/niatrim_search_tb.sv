// Trim search on the model
`timescale 1ns / 1ps

module niatrim_search_tb;

    `include "niatrim_tester.svh"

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

    task automatic require_plusarg(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "search: +%s is missing", name);
    endtask

    initial begin
        string path;
        real supply, reference, resistor;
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
        $display("search: parameters from %s", path);

        // Pick the TC code from V(rep) in obs mode at 0 and 70 C, as the tester does
        pick_tc_code(1'b1, best_code);
        temp_c = 27.0;
        rext = resistor;
        $display("tc_code = %0d", best_code);

        // Read the untrimmed full scale from trim_in
        #1 $display("fs_untrimmed_a = %.6e", iout);
        $display("vref_27c_v = %.6f", vref);

        // Run the search
        run_search("search");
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
