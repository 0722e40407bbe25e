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

    // trim resistor
    input  real        ru_ohm,
    input  real        ru_tc_per_c,
    input  real        rfix_ohm,
    input  real        rsw5_ohm,
    input  real        rsw4_ohm,
    input  real        rsw3_ohm,
    input  real        rsw2_ohm,
    input  real        rsw1_ohm,
    input  real        rsw0_ohm,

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

    // Unit u belongs to bit floor(log2(u)), so bit b holds units 2**b to 2**(b+1)-1.
    real unit_error [1:DAC_UNITS];
    real bit_weight5, bit_weight4, bit_weight3, bit_weight2, bit_weight1, bit_weight0;

    real vfb, resistance, iref, iodac, irep;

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
                                            input real unit, input real tc1, input real fixed,
                                            input real sw5, input real sw4, input real sw3,
                                            input real sw2, input real sw1, input real sw0);
        real string_ohm;
        string_ohm = (unit * (FIXED_UNITS + trim) + fixed) * (1.0 + tc1 * (temp - FIT_TEMP_C));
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
    assign vfb = vref + ota_offset_v;
    assign resistance = trim_resistance(t, temp_c, ru_ohm, ru_tc_per_c, rfix_ohm, rsw5_ohm,
                                        rsw4_ohm, rsw3_ohm, rsw2_ohm, rsw1_ohm, rsw0_ohm);
    assign iref = vfb / resistance;

    // Mirror and DAC
    assign iodac = iref * mirror_dac_ratio;
    assign iout = iodac / dac_bias_units * dac_units(code, bit_weight5, bit_weight4, bit_weight3,
                                                     bit_weight2, bit_weight1, bit_weight0);

    // Replica and obs on the rep pad
    // The and2b interlock closes the obs switch only while rep_en is low.
    assign irep = rep_en ? iref * mirror_rep_ratio : 0.0;
    assign vrep = rep_en ? irep * rext
                         : (obs ? vfb * rext / (rext + obs_ron_ohm) : 0.0);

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

    // Step the xorshift generator of the draw
    function automatic int unsigned next_state(input int unsigned state);
        int unsigned value;
        value = state ^ (state << 13);
        value = value ^ (value >> 17);
        return value ^ (value << 5);
    endfunction

    // Draw the unit errors
    // A xorshift generator and Box-Muller give the same draw in Icarus and Verilator for a
    // seed, which $random and $dist_normal do not. The seed is scrambled and the generator
    // run in, because small seeds otherwise give correlated first draws.
    task automatic draw_unit_errors(input real sigma, input int seed);
        int unsigned state;
        real first, second;
        state = seed * 32'h9e3779b9 + 32'h7f4a7c15;
        if (state == 0)
            state = 32'h2545f491;
        repeat (8) state = next_state(state);
        for (int unit = 1; unit <= DAC_UNITS; unit++) begin
            state = next_state(state);
            first = (real'(state) + 1.0) / 4294967297.0;
            state = next_state(state);
            second = real'(state) / 4294967296.0;
            unit_error[unit] = sigma * $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
        end
        update_weights();
    endtask

    real drawn_sigma;
    int drawn_seed;

    initial begin
        for (int unit = 1; unit <= DAC_UNITS; unit++)
            unit_error[unit] = 0.0;
        drawn_sigma = 0.0;
        drawn_seed = 0;
        update_weights();
    end

    // Redraw when the spread or the seed changes
    // The block compares both inputs with those of the last draw, because it can wake with
    // neither changed under Verilator, and a redraw would wipe errors set since.
    always @(dac_sigma or dac_seed) begin
        if (dac_sigma != drawn_sigma || dac_seed != drawn_seed) begin
            drawn_sigma = dac_sigma;
            drawn_seed = dac_seed;
            draw_unit_errors(dac_sigma, dac_seed);
        end
    end

endmodule
