// Trim search over drawn parts
`timescale 1ns / 1ps

module records_yield_tb;

    `include "niatrim_tester.svh"

    localparam real TESTER_VDD = 1.8;
    localparam real TRIM_TEMP_C = 27.0;
    localparam real TESTER_OHM = 32000.0;
    localparam int EXTRA_COLUMNS = 3;
    localparam int COLUMNS = EXTRA_COLUMNS + MODEL_PARAM_COUNT;

    string      column_name [COLUMNS];
    real        column_value [COLUMNS];
    string      words [COLUMNS + 1];
    int         word_count;
    int         seed_column = -1;
    int         string_seed_column = -1;

    // Split a line at blanks into words, with word_count -1 past COLUMNS + 1 words
    // Icarus takes no unpacked array as a task port, so the words are left in the module.
    task automatic split_words(input string line);
        int position, first;
        word_count = 0;
        position = 0;
        while (1) begin
            while (position < line.len() && is_space(line[position]))
                position++;
            if (position == line.len())
                return;
            first = position;
            while (position < line.len() && !is_space(line[position]))
                position++;
            if (word_count == COLUMNS + 1) begin
                word_count = -1;
                return;
            end
            words[word_count] = line.substr(first, position - 1);
            word_count++;
        end
    endtask

    // Check the column names against the model's parameters
    task automatic read_header(input string path, input string line);
        int index;
        bit [MODEL_PARAM_COUNT-1:0] seen;

        split_words(line);
        if (word_count != COLUMNS + 1 || words[0] != "columns")
            $fatal(1, "yield: %s: the header must name %0d columns", path, COLUMNS);
        if (words[1] != "part" || words[2] != "field_vdd" || words[3] != "field_temp")
            $fatal(1, "yield: %s: the header must start with part, field_vdd and field_temp", path);
        seen = '0;
        for (int column = 0; column < COLUMNS; column++)
            column_name[column] = words[column + 1];
        // Look each name up by storing a zero, which the first part overwrites
        for (int column = EXTRA_COLUMNS; column < COLUMNS; column++) begin
            index = store_model_param(column_name[column], 0.0);
            if (index < 0 || seen[index])
                $fatal(1, "yield: %s: column %s is unknown or repeated", path, column_name[column]);
            seen[index] = 1'b1;
            if (column_name[column] == "dac_seed")
                seed_column = column;
            if (column_name[column] == "string_seed")
                string_seed_column = column;
        end
    endtask

    // Parse one part's line strictly
    task automatic read_part(input string path, input int line_number, input string line);
        string word;

        split_words(line);
        if (word_count != COLUMNS)
            $fatal(1, "yield: %s:%0d: expected %0d numbers", path, line_number, COLUMNS);

        // Icarus reads 0 from atoreal() called on an array element, so each word is copied first.
        for (int column = 0; column < COLUMNS; column++) begin
            word = words[column];
            if (!is_number(word))
                $fatal(1, "yield: %s:%0d: %s is not a number", path, line_number,
                       column_name[column]);
            column_value[column] = word.atoreal();
        end
    endtask

    // Trim one part at the tester's supply and 27 C, then read it in the field
    task automatic run_part();
        int part, tc_code;
        real untrimmed, trimmed, field;

        rst_n = 1'b0;
        part = int'(column_value[0]);
        for (int column = EXTRA_COLUMNS; column < COLUMNS; column++)
            void'(store_model_param(column_name[column], column_value[column]));
        vdd = TESTER_VDD;
        pick_tc_code(1'b0, tc_code);

        // Read the untrimmed full scale from trim_in
        temp_c = TRIM_TEMP_C;
        rext = TESTER_OHM;
        #1 untrimmed = iout;

        // Run the search
        run_search($sformatf("yield: part %0d", part));
        trimmed = iout;

        // Read the full scale at the part's own supply and temperature
        vdd = column_value[1];
        temp_c = column_value[2];
        #1 field = iout;
        $display("part %0d tc %0d trim %0d untrimmed_ua %.6f fs_ua %.6f field_ua %.6f",
                 part, tc_code, trim, untrimmed * 1e6, trimmed * 1e6, field * 1e6);
        vdd = TESTER_VDD;
        temp_c = TRIM_TEMP_C;
    endtask

    initial begin
        string path, line;
        int handle, line_number, parts;
        bit header_seen;

        if (!$value$plusargs("parts=%s", path))
            $fatal(1, "yield: +parts is missing");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "yield: cannot open %s", path);
        $display("yield: parts from %s", path);

        // Reset the logic from X, so that t follows trim_in for the first part's TC pick
        rst_n = 1'b0;
        #1;

        // Read the header, then trim each part as its line is read
        line_number = 0;
        parts = 0;
        header_seen = 1'b0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if (!header_seen) begin
                read_header(path, line);
                header_seen = 1'b1;
                continue;
            end
            read_part(path, line_number, line);
            if (int'(column_value[0]) != parts)
                $fatal(1, "yield: %s:%0d: part %0d out of order", path, line_number,
                       int'(column_value[0]));
            if (column_value[seed_column] != real'(int'(column_value[seed_column])))
                $fatal(1, "yield: %s:%0d: dac_seed is not an integer", path, line_number);
            if (column_value[string_seed_column]
                    != real'(int'(column_value[string_seed_column])))
                $fatal(1, "yield: %s:%0d: string_seed is not an integer", path, line_number);
            run_part();
            parts++;
        end
        $fclose(handle);
        if (!header_seen || parts == 0)
            $fatal(1, "yield: %s holds no parts", path);
        $display("yield: done %0d parts", parts);
        $finish;
    end

endmodule
