// DAC transfer over mismatch draws
`timescale 1ns / 1ps

module records_inl_tb;

    real        temp_c = 27.0;
    real        vdd = 1.8;
    real        vtrimref = 0.8;
    real        rext = 32000.0;
    logic [2:0] tc = 3'd3;
    logic [5:0] t = 6'd31;
    logic [5:0] code = 6'd0;
    logic       rep_en = 1'b0;
    logic       obs = 1'b0;
    logic       cmp_clk = 1'b0;
    logic       cmp;
    real        vref, iout, vrep;

    `include "niatrim_model_params.svh"
    `include "niatrim_model_read.svh"

    niatrim_model model (.*);

    initial begin
        string path;
        real sigma;
        int draws, first_seed, errors;
        string line;

        // Read the fitted parameters and the draw settings
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "inl: +params is missing");
        read_model_params(path, errors);
        if (errors != 0)
            $fatal(1, "inl: parameter file %s refused", path);
        if (!$value$plusargs("sigma=%f", sigma) || !(sigma > 0.0) || sigma > 0.5)
            $fatal(1, "inl: +sigma must be a unit sigma above 0 and at most 0.5");
        if (!$value$plusargs("draws=%d", draws) || draws < 1)
            $fatal(1, "inl: +draws must be a positive count");
        if (!$value$plusargs("first_seed=%d", first_seed) || first_seed < 1)
            $fatal(1, "inl: +first_seed must be a positive seed");
        $display("inl: parameters from %s, %0d draws from seed %0d at unit sigma %.6g",
                 path, draws, first_seed, sigma);

        // Sweep every code of each draw
        // The sigma is set once and the seed stepped, so each seed redraws every unit.
        dac_sigma = sigma;
        for (int draw = 0; draw < draws; draw++) begin
            dac_seed = first_seed + draw;
            #1;
            line = $sformatf("currents %0d", dac_seed);
            for (int value = 0; value < 64; value++) begin
                code = 6'(value);
                #1 line = {line, $sformatf(" %.9e", iout)};
            end
            $display("%s", line);
        end
        $display("inl: done %0d draws", draws);
        $finish;
    end

endmodule
