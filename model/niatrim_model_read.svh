// Niatrim model parameter file reader

localparam int MODEL_PARAM_COUNT = 31;

function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
endfunction

function automatic bit is_name_character(input byte character);
    return (character >= "a" && character <= "z") || character == "_" || is_digit(character);
endfunction

function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == 8'd13 || character == "\n";
endfunction

// Check a decimal number strictly, so that trailing text or a lone exponent is refused
function automatic bit is_number(input string text);
    int position;
    int digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
    while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
    end
    if (position < text.len() && text[position] == ".") begin
        position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
    end
    if (digits == 0)
        return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
        position++;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        digits = 0;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (digits == 0)
            return 1'b0;
    end
    return position == text.len();
endfunction

// Store one value and return its index, or -1 for an unknown name
// The variables are those of niatrim_model_params.svh, which must be included first.
function automatic int store_model_param(input string name, input real value);
    if (name == "ref_dvth_v") begin ref_dvth_v = value; return 0; end
    if (name == "ref_dvth_slope_v_per_c") begin ref_dvth_slope_v_per_c = value; return 1; end
    if (name == "ref_dvth_curve_v_per_c2") begin ref_dvth_curve_v_per_c2 = value; return 2; end
    if (name == "ref_eta") begin ref_eta = value; return 3; end
    if (name == "ref_eta_slope_per_c") begin ref_eta_slope_per_c = value; return 4; end
    if (name == "ref_k_unit") begin ref_k_unit = value; return 5; end
    if (name == "ref_line_per_v") begin ref_line_per_v = value; return 6; end
    if (name == "ref_vdd_v") begin ref_vdd_v = value; return 7; end
    if (name == "ota_offset_v") begin ota_offset_v = value; return 8; end
    if (name == "ota_drift_v") begin ota_drift_v = value; return 9; end
    if (name == "ota_drift_slope_v_per_c") begin ota_drift_slope_v_per_c = value; return 10; end
    if (name == "ota_drift_curve_v_per_c2") begin ota_drift_curve_v_per_c2 = value; return 11; end
    if (name == "ru_ohm") begin ru_ohm = value; return 12; end
    if (name == "ru_tc_per_c") begin ru_tc_per_c = value; return 13; end
    if (name == "ru_tc2_per_c2") begin ru_tc2_per_c2 = value; return 14; end
    if (name == "rfix_ohm") begin rfix_ohm = value; return 15; end
    if (name == "rsw5_ohm") begin rsw5_ohm = value; return 16; end
    if (name == "rsw4_ohm") begin rsw4_ohm = value; return 17; end
    if (name == "rsw3_ohm") begin rsw3_ohm = value; return 18; end
    if (name == "rsw2_ohm") begin rsw2_ohm = value; return 19; end
    if (name == "rsw1_ohm") begin rsw1_ohm = value; return 20; end
    if (name == "rsw0_ohm") begin rsw0_ohm = value; return 21; end
    if (name == "string_sigma") begin string_sigma = value; return 22; end
    if (name == "mirror_dac_ratio") begin mirror_dac_ratio = value; return 23; end
    if (name == "mirror_rep_ratio") begin mirror_rep_ratio = value; return 24; end
    if (name == "dac_bias_units") begin dac_bias_units = value; return 25; end
    if (name == "dac_sigma") begin dac_sigma = value; return 26; end
    if (name == "obs_ron_ohm") begin obs_ron_ohm = value; return 27; end
    if (name == "cmp_offset_v") begin cmp_offset_v = value; return 28; end
    if (name == "dac_seed") begin dac_seed = int'(value); return 29; end
    if (name == "string_seed") begin string_seed = int'(value); return 30; end
    return -1;
endfunction

// Parse one "name = value" line
// status is 0 for a blank or comment line, 1 for a value, or -1 after printing why the
// line was refused.
task automatic parse_value_line(input string path, input int line_number, input string line,
                                output int status, output string name, output real value);
    int position;
    int first;
    string number;

    status = -1;
    name = "";
    value = 0.0;

    // skip blanks and comments
    position = 0;
    while (position < line.len() && is_space(line[position]))
        position++;
    if (position == line.len() || line[position] == "#") begin
        status = 0;
        return;
    end

    // take the name
    first = position;
    while (position < line.len() && is_name_character(line[position]))
        position++;
    if (position > first)
        name = line.substr(first, position - 1);
    while (position < line.len() && line[position] == " ")
        position++;
    if (name.len() == 0 || position == line.len() || line[position] != "=") begin
        $display("model params: %s:%0d: expected 'name = value'", path, line_number);
        return;
    end
    position++;

    // take the number and allow nothing after it
    while (position < line.len() && line[position] == " ")
        position++;
    first = position;
    while (position < line.len() && !is_space(line[position]))
        position++;
    number = "";
    if (position > first)
        number = line.substr(first, position - 1);
    while (position < line.len() && is_space(line[position]))
        position++;
    if (position != line.len() || !is_number(number)) begin
        $display("model params: %s:%0d: %s has no valid number", path, line_number, name);
        return;
    end
    value = number.atoreal();
    if (value != value || value > 1.0e30 || value < -1.0e30) begin
        $display("model params: %s:%0d: %s is out of range", path, line_number, name);
        return;
    end
    status = 1;
endtask

// Read every parameter from a file of "name = value" lines, with # comments.
// errors counts the refusals. A file that misses a parameter, repeats one, names an
// unknown one or holds a malformed line is refused.
task automatic read_model_params(input string path, output int errors);
    int handle;
    int line_number;
    int status;
    int index;
    bit [MODEL_PARAM_COUNT-1:0] seen;
    string line, name;
    real value;

    errors = 0;
    line_number = 0;
    seen = '0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
        $display("model params: cannot open %s", path);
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
        if ((name == "dac_seed" || name == "string_seed") && value != real'(int'(value))) begin
            $display("model params: %s:%0d: %s is not an integer", path, line_number, name);
            errors++;
            continue;
        end

        // store it once
        index = store_model_param(name, value);
        if (index < 0) begin
            $display("model params: %s:%0d: unknown parameter %s", path, line_number, name);
            errors++;
        end else if (seen[index]) begin
            $display("model params: %s:%0d: %s is given twice", path, line_number, name);
            errors++;
        end else begin
            seen[index] = 1'b1;
        end
    end
    $fclose(handle);

    if (seen != '1) begin
        $display("model params: %s gives %0d of %0d parameters", path, $countones(seen),
                 MODEL_PARAM_COUNT);
        errors++;
    end
endtask
