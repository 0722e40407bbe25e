// Model self-test against known answers
`timescale 1ns / 1ps

module niatrim_model_check;

    real        temp_c = 27.0;
    real        vdd = 1.8;
    real        vtrimref = 0.8;
    real        rext = 32000.0;
    logic [2:0] tc = 3'd3;
    logic [5:0] t = 6'd31;
    logic [5:0] code = 6'd63;
    logic       rep_en = 1'b0;
    logic       obs = 1'b0;
    logic       cmp_clk = 1'b0;
    logic       cmp;
    real        vref, iout, vrep;

    localparam int MAX_EXPECTED = 64;
    localparam real TOLERANCE = 1.0e-7;

    string      expected_name [MAX_EXPECTED];
    real        expected_value [MAX_EXPECTED];
    int         expected_count = 0;
    int         passed = 0;
    int         failed = 0;

    `include "niatrim_model_params.svh"
    `include "niatrim_model_read.svh"

    niatrim_model model (.*);

    // Read the known answers
    task automatic read_expected(input string path, output int errors);
        int handle;
        int line_number;
        int status;
        string line, name;
        real value;

        errors = 0;
        line_number = 0;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model check: cannot open %s", path);
            errors = 1;
            return;
        end
        while ($fgets(line, handle) > 0) begin
            line_number++;
            parse_value_line(path, line_number, line, status, name, value);
            if (status < 0)
                errors++;
            if (status <= 0)
                continue;
            if (expected_count == MAX_EXPECTED) begin
                $display("model check: %s holds over %0d values", path, MAX_EXPECTED);
                errors++;
                break;
            end
            expected_name[expected_count] = name;
            expected_value[expected_count] = value;
            expected_count++;
        end
        $fclose(handle);
    endtask

    // Compare one reading with its known answer
    task automatic check(input string name, input real value);
        int found;
        real expected, error;
        found = -1;
        for (int index = 0; index < expected_count; index++)
            if (expected_name[index] == name)
                found = index;
        if (found < 0) begin
            $display("FAIL %s: no known answer", name);
            failed++;
            return;
        end
        expected = expected_value[found];
        error = value - expected;
        if (error < 0.0)
            error = -error;
        if (error <= TOLERANCE * ((expected < 0.0) ? -expected : expected) + 1.0e-15) begin
            $display("pass %s = %.9g", name, value);
            passed++;
        end else begin
            $display("FAIL %s = %.9g, expected %.9g", name, value, expected);
            failed++;
        end
    endtask

    task automatic strobe;
        #1 cmp_clk = 1'b1;
        #1 cmp_clk = 1'b0;
        #1;
    endtask

    initial begin
        string params_path, expected_path;
        int errors;
        real sum, square, mean, spread;

        // Read the parameters and the known answers
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model check: +params is missing");
        if (!$value$plusargs("expected=%s", expected_path))
            $fatal(1, "model check: +expected is missing");
        read_model_params(params_path, errors);
        if (errors != 0)
            $fatal(1, "model check: parameter file %s refused", params_path);
        read_expected(expected_path, errors);
        if (errors != 0)
            $fatal(1, "model check: known answers in %s refused", expected_path);
        $display("model check: %0d known answers from %s", expected_count, expected_path);

        // Check the reference over temperature, TC code and supply
        #1 check("vref_27c_tc3_v", vref);
        temp_c = 70.0;
        tc = 3'd0;
        #1 check("vref_70c_tc0_v", vref);
        temp_c = 0.0;
        tc = 3'd7;
        vdd = 1.98;
        #1 check("vref_0c_tc7_1v98_v", vref);
        temp_c = 27.0;
        tc = 3'd3;
        vdd = 1.8;

        // Check the trim law at both ends and mid-code, and the string's TC
        t = 6'd0;
        #1 check("iout_t0_a", iout);
        t = 6'd31;
        #1 check("iout_t31_a", iout);
        t = 6'd63;
        #1 check("iout_t63_a", iout);
        t = 6'd31;
        temp_c = 70.0;
        #1 check("iout_t31_70c_a", iout);
        temp_c = 27.0;

        // Check that obs takes the drift offset out, at 27 and 70 C
        obs = 1'b1;
        #1 check("iout_t31_obs_a", iout);
        temp_c = 70.0;
        #1 check("iout_t31_obs_70c_a", iout);
        temp_c = 27.0;
        obs = 1'b0;

        // Check the string with known segment errors
        model.set_segment_error(5, 0.1);
        model.set_segment_error(6, -0.05);
        t = 6'd63;
        #1 check("iout_segments_t63_a", iout);
        t = 6'd31;
        #1 check("iout_segments_t31_a", iout);
        model.set_segment_error(5, 0.0);
        model.set_segment_error(6, 0.0);

        // Check the DAC with known unit errors
        model.set_unit_error(1, 0.05);
        model.set_unit_error(2, 0.02);
        model.set_unit_error(40, -0.1);
        code = 6'd1;
        #1 check("iout_code1_a", iout);
        code = 6'd32;
        #1 check("iout_code32_a", iout);
        code = 6'd63;
        #1 check("iout_code63_a", iout);
        model.set_unit_error(1, 0.0);
        model.set_unit_error(2, 0.0);
        model.set_unit_error(40, 0.0);

        // Check the rep pad in each mode
        rep_en = 1'b1;
        #1 check("vrep_replica_v", vrep);
        obs = 1'b1;
        #1 check("vrep_interlock_v", vrep);
        rep_en = 1'b0;
        rext = 10.0e6;
        #1 check("vrep_obs_v", vrep);
        obs = 1'b0;
        #1 check("vrep_idle_v", vrep);

        // Check the comparator on both sides of its offset, and its hold between strobes
        rep_en = 1'b1;
        rext = 32000.0;
        #1 vtrimref = vrep + 0.001;
        strobe();
        check("cmp_inside_offset", cmp);
        vtrimref = vrep + 0.003;
        strobe();
        check("cmp_beyond_offset", cmp);
        vtrimref = vrep - 0.010;
        #1 check("cmp_held", cmp);
        strobe();
        check("cmp_after_strobe", cmp);
        rep_en = 1'b0;
        vtrimref = 0.8;

        // Check a mismatch draw and its spread
        dac_seed = 5;
        dac_sigma = 0.01;
        #1 check("draw_unit1_error", model.unit_error[1]);
        check("draw_unit40_error", model.unit_error[40]);
        check("draw_code63_a", iout);
        sum = 0.0;
        square = 0.0;
        for (int unit = 1; unit <= 63; unit++) begin
            sum += model.unit_error[unit];
            square += model.unit_error[unit] * model.unit_error[unit];
        end
        mean = sum / 63.0;
        spread = $sqrt((square - 63.0 * mean * mean) / 62.0);
        if (spread > 0.006 && spread < 0.014) begin
            $display("pass draw spread = %.5f", spread);
            passed++;
        end else begin
            $display("FAIL draw spread = %.5f, expected 0.006 to 0.014", spread);
            failed++;
        end

        // Check a draw of the string's segments on top of the DAC draw
        string_seed = 5;
        string_sigma = 0.01;
        #1 check("draw_segment0_error", model.segment_error[0]);
        check("draw_fixed_error", model.segment_error[6]);
        check("draw_string_t31_a", iout);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "model check failed");
        $finish;
    end

endmodule
