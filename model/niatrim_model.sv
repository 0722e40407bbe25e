// Niatrim real-number model

module niatrim_model (
    input  real        temp_c,
    input  real        vdd,
    input  real        vtrimref,
    input  real        rext,
    input  logic [2:0] tc,
    input  logic [5:0] t,
    input  logic [5:0] code,
    input  logic       rep_en,
    input  logic       obs,
    input  logic       cmp_clk,
    output logic       cmp,
    output real        vref,
    output real        iout,
    output real        vrep,

    // reference
    input  real        ref_dvth_v,
    input  real        ref_dvth_slope_v_per_c,
    input  real        ref_dvth_curve_v_per_c2,
    input  real        ref_eta,
    input  real        ref_eta_slope_per_c,
    input  real        ref_k_unit,
    input  real        ref_line_per_v,
    input  real        ref_vdd_v,
    input  real        ota_offset_v,
    input  real        ota_drift_v,
    input  real        ota_drift_slope_v_per_c,
    input  real        ota_drift_curve_v_per_c2,

    // trim resistor
    input  real        ru_ohm,
    input  real        ru_tc_per_c,
    input  real        ru_tc2_per_c2,
    input  real        rfix_ohm,
    input  real        rsw5_ohm,
    input  real        rsw4_ohm,
    input  real        rsw3_ohm,
    input  real        rsw2_ohm,
    input  real        rsw1_ohm,
    input  real        rsw0_ohm,
    input  real        string_sigma,
    input  int         string_seed,

    // mirror, replica and DAC
    input  real        mirror_dac_ratio,
    input  real        mirror_rep_ratio,
    input  real        dac_bias_units,
    input  real        dac_sigma,
    input  int         dac_seed,
    input  real        obs_ron_ohm,

    // comparator
    input  real        cmp_offset_v
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real PI = 3.141592653589793;
    localparam real FIT_TEMP_C = 27.0;
    localparam int FIXED_UNITS = 86;
    localparam int M1_UNITS = 9;
    localparam int DAC_UNITS = 63;
    localparam int SEGMENTS = 6;

    // Unit u belongs to bit floor(log2(u)), so bit b holds units 2**b to 2**(b+1)-1.
    real unit_error [1:DAC_UNITS];
    real bit_weight5, bit_weight4, bit_weight3, bit_weight2, bit_weight1, bit_weight0;

    // Segment k of the trim string holds 2**k units, and index SEGMENTS is the fixed part.
    real segment_error [0:SEGMENTS];
    real segment_units5, segment_units4, segment_units3, segment_units2, segment_units1;
    real segment_units0, fixed_units;

    logic obs_gated;
    real vfb, drift, resistance, iref, iodac, irep;

    // Reference
    function automatic real ref_voltage(input real temp, input logic [2:0] tc_code,
                                        input real supply, input real dvth, input real slope,
                                        input real curve, input real eta, input real eta_slope,
                                        input real k_unit, input real line, input real fit_supply);
        real delta, thermal_voltage, ratio;
        delta = temp - FIT_TEMP_C;
        thermal_voltage = BOLTZMANN * (temp + KELVIN) / CHARGE;
        ratio = k_unit * (M1_UNITS + tc_code);
        return (dvth + slope * delta + curve * delta * delta
                + (eta + eta_slope * delta) * thermal_voltage * $ln(ratio))
               * (1.0 + line * (supply - fit_supply));
    endfunction

    // Trim law
    // A segment whose bit is low is shorted by its switch, which leaves the switch's
    // on-resistance in the string.
    function automatic real trim_resistance(input logic [5:0] trim, input real temp,
                                            input real unit, input real tc1, input real tc2,
                                            input real fixed,
                                            input real sw5, input real sw4, input real sw3,
                                            input real sw2, input real sw1, input real sw0,
                                            input real units5, input real units4,
                                            input real units3, input real units2,
                                            input real units1, input real units0,
                                            input real units_fixed);
        real string_ohm, delta;
        delta = temp - FIT_TEMP_C;
        string_ohm = (unit * (units_fixed + (trim[5] ? units5 : 0.0) + (trim[4] ? units4 : 0.0)
                              + (trim[3] ? units3 : 0.0) + (trim[2] ? units2 : 0.0)
                              + (trim[1] ? units1 : 0.0) + (trim[0] ? units0 : 0.0)) + fixed)
                     * (1.0 + tc1 * delta + tc2 * delta * delta);
        return string_ohm + (trim[5] ? 0.0 : sw5) + (trim[4] ? 0.0 : sw4) + (trim[3] ? 0.0 : sw3)
               + (trim[2] ? 0.0 : sw2) + (trim[1] ? 0.0 : sw1) + (trim[0] ? 0.0 : sw0);
    endfunction

    // DAC units switched on by a code, in units
    function automatic real dac_units(input logic [5:0] dac_code,
                                      input real w5, input real w4, input real w3,
                                      input real w2, input real w1, input real w0);
        return (dac_code[5] ? w5 : 0.0) + (dac_code[4] ? w4 : 0.0) + (dac_code[3] ? w3 : 0.0)
               + (dac_code[2] ? w2 : 0.0) + (dac_code[1] ? w1 : 0.0) + (dac_code[0] ? w0 : 0.0);
    endfunction

    // Reference and V-to-I loop
    assign vref = ref_voltage(temp_c, tc, vdd, ref_dvth_v, ref_dvth_slope_v_per_c,
                              ref_dvth_curve_v_per_c2, ref_eta, ref_eta_slope_per_c, ref_k_unit,
                              ref_line_per_v, ref_vdd_v);
    // The drift finger's offset is a quadratic in temperature, because n VT ln(3/2) with a
    // fitted n misses the runs by up to 1 mV and a straight line by 0.25 mV. obs_gated ties
    // its gate to vdd, which leaves only the base offset.
    assign obs_gated = obs & ~rep_en;
    assign drift = ota_drift_v + ota_drift_slope_v_per_c * (temp_c - FIT_TEMP_C)
                   + ota_drift_curve_v_per_c2 * (temp_c - FIT_TEMP_C) * (temp_c - FIT_TEMP_C);
    assign vfb = vref + ota_offset_v + (obs_gated ? 0.0 : drift);
    assign resistance = trim_resistance(t, temp_c, ru_ohm, ru_tc_per_c, ru_tc2_per_c2, rfix_ohm,
                                        rsw5_ohm, rsw4_ohm, rsw3_ohm, rsw2_ohm, rsw1_ohm, rsw0_ohm,
                                        segment_units5, segment_units4, segment_units3,
                                        segment_units2, segment_units1, segment_units0,
                                        fixed_units);
    assign iref = vfb / resistance;

    // Mirror and DAC
    assign iodac = iref * mirror_dac_ratio;
    assign iout = iodac / dac_bias_units * dac_units(code, bit_weight5, bit_weight4, bit_weight3,
                                                     bit_weight2, bit_weight1, bit_weight0);

    // Replica and obs on the rep pad
    // The and2b interlock closes the obs switch only while rep_en is low.
    assign irep = rep_en ? iref * mirror_rep_ratio : 0.0;
    assign vrep = rep_en ? irep * rext
                         : (obs_gated ? vfb * rext / (rext + obs_ron_ohm) : 0.0);

    // Comparator, decided at the strobe's rising edge and held until the next one
    initial cmp = 1'b0;
    always @(posedge cmp_clk) cmp <= (vrep + cmp_offset_v > vtrimref);

    // Sum the unit errors of each bit
    function automatic real bit_sum(input int bit_index);
        real sum;
        sum = 0.0;
        for (int unit = 1 << bit_index; unit < (2 << bit_index); unit++)
            sum += 1.0 + unit_error[unit];
        return sum;
    endfunction

    task automatic update_weights;
        bit_weight5 = bit_sum(5);
        bit_weight4 = bit_sum(4);
        bit_weight3 = bit_sum(3);
        bit_weight2 = bit_sum(2);
        bit_weight1 = bit_sum(1);
        bit_weight0 = bit_sum(0);
    endtask

    // Set one unit's relative error, for tests
    task automatic set_unit_error(input int unit, input real error);
        if (unit < 1 || unit > DAC_UNITS)
            $fatal(1, "niatrim_model: no DAC unit %0d", unit);
        unit_error[unit] = error;
        update_weights();
    endtask

    task automatic update_segments;
        segment_units5 = 32.0 * (1.0 + segment_error[5]);
        segment_units4 = 16.0 * (1.0 + segment_error[4]);
        segment_units3 = 8.0 * (1.0 + segment_error[3]);
        segment_units2 = 4.0 * (1.0 + segment_error[2]);
        segment_units1 = 2.0 * (1.0 + segment_error[1]);
        segment_units0 = 1.0 + segment_error[0];
        fixed_units = FIXED_UNITS * (1.0 + segment_error[SEGMENTS]);
    endtask

    // Set one string segment's relative error, for tests
    // Segment SEGMENTS is the fixed part of the string.
    task automatic set_segment_error(input int segment, input real error);
        if (segment < 0 || segment > SEGMENTS)
            $fatal(1, "niatrim_model: no string segment %0d", segment);
        segment_error[segment] = error;
        update_segments();
    endtask

    // Step the xorshift generator of the draw
    function automatic int unsigned next_state(input int unsigned state);
        int unsigned value;
        value = state ^ (state << 13);
        value = value ^ (value >> 17);
        return value ^ (value << 5);
    endfunction

    // Start the generator from a seed
    // The seed is scrambled and the generator run in, because small seeds otherwise give
    // correlated first draws. Each draw has its own salt, so equal seeds give unrelated draws.
    function automatic int unsigned start_state(input int seed, input int unsigned salt);
        int unsigned state;
        state = seed * 32'h9e3779b9 + salt;
        if (state == 0)
            state = 32'h2545f491;
        repeat (8) state = next_state(state);
        return state;
    endfunction

    // Turn two successive generator states into one standard normal value by Box-Muller
    function automatic real normal(input int unsigned first, input int unsigned second);
        return $sqrt(-2.0 * $ln((real'(first) + 1.0) / 4294967297.0))
               * $cos(2.0 * PI * real'(second) / 4294967296.0);
    endfunction

    // Draw the unit errors
    // A xorshift generator and Box-Muller give the same draw in Icarus and Verilator for a
    // seed, which $random and $dist_normal do not.
    task automatic draw_unit_errors(input real sigma, input int seed);
        int unsigned state, first;
        state = start_state(seed, 32'h7f4a7c15);
        for (int unit = 1; unit <= DAC_UNITS; unit++) begin
            first = next_state(state);
            state = next_state(first);
            unit_error[unit] = sigma * normal(first, state);
        end
        update_weights();
    endtask

    // Draw the string's segment errors from the sigma of one unit
    task automatic draw_segment_errors(input real sigma, input int seed);
        int unsigned state, first;
        real units;
        state = start_state(seed, 32'h3c6ef372);
        for (int segment = 0; segment <= SEGMENTS; segment++) begin
            first = next_state(state);
            state = next_state(first);
            units = (segment == SEGMENTS) ? real'(FIXED_UNITS) : real'(1 << segment);
            segment_error[segment] = sigma * normal(first, state) / $sqrt(units);
        end
        update_segments();
    endtask

    real drawn_sigma, drawn_string_sigma;
    int drawn_seed, drawn_string_seed;

    initial begin
        for (int unit = 1; unit <= DAC_UNITS; unit++)
            unit_error[unit] = 0.0;
        for (int segment = 0; segment <= SEGMENTS; segment++)
            segment_error[segment] = 0.0;
        drawn_sigma = 0.0;
        drawn_seed = 0;
        drawn_string_sigma = 0.0;
        drawn_string_seed = 0;
        update_weights();
        update_segments();
    end

    // Redraw when the spread or the seed changes
    // Each block compares both inputs with those of the last draw, because it can wake with
    // neither changed under Verilator, and a redraw would wipe errors set since.
    always @(dac_sigma or dac_seed) begin
        if (dac_sigma != drawn_sigma || dac_seed != drawn_seed) begin
            drawn_sigma = dac_sigma;
            drawn_seed = dac_seed;
            draw_unit_errors(dac_sigma, dac_seed);
        end
    end

    always @(string_sigma or string_seed) begin
        if (string_sigma != drawn_string_sigma || string_seed != drawn_string_seed) begin
            drawn_string_sigma = string_sigma;
            drawn_string_seed = string_seed;
            draw_segment_errors(string_sigma, string_seed);
        end
    end

endmodule
