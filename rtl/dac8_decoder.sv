// Thermometer decoder and output register of the 8-bit DAC

module dac8_decoder (
    input  logic        load,
    input  logic        por_n,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] u,
    output logic [3:0]  b
);

    logic [14:0] segments;
    logic        reset_n;

    // Reset from the pin or the power-on cell
    assign reset_n = rst_n && por_n;

    // Decode the upper nibble to 15 segments
    always_comb begin
        for (int k = 0; k < 15; k++)
            segments[k] = code[7:4] > 4'(k);
    end

    // Register every switch on load
    // The outputs leave the flops with no gate after them, so every unit switches on the same
    // edge whatever the skew between the code pins.
    always_ff @(posedge load or negedge reset_n) begin
        if (!reset_n) begin
            u <= '0;
            b <= '0;
        end else begin
            u <= segments;
            b <= code[3:0];
        end
    end

endmodule
