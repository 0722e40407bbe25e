// Trim logic started at ones, for the power-up bench

module sar_trim_ones (
    input  logic [10:0] din,
    output logic [14:0] dout
);

    sar_trim_cosim cosim (.din(din), .dout(dout));

    // Start every register at one
    // A simulator that starts registers at zero gives a reset that silicon does not give.
    // At ones, searched is set and t shows code 63 until a reset clears it.
    initial begin
        cosim.search.state      = cosim.search.STROBE;
        cosim.search.count      = '1;
        cosim.search.bit_index  = '1;
        cosim.search.code       = '1;
        cosim.search.searched   = 1'b1;
        cosim.search.rep_en     = 1'b1;
        cosim.search.cmp_clk    = 1'b1;
        cosim.search.done       = 1'b1;
        cosim.search.start_meta = 1'b1;
        cosim.search.start_sync = 1'b1;
        cosim.search.start_seen = 1'b1;
    end

endmodule
