// Trim logic wrapper for d_cosim

module sar_trim_cosim (
    input  logic [10:0] din,
    output logic [14:0] dout
);

    sar_trim search (
        .clk     (din[10]),
        .rst_n   (din[9]),
        .por_n   (din[8]),
        .start   (din[7]),
        .cmp     (din[6]),
        .trim_in (din[5:0]),
        .t       (dout[14:9]),
        .rep_en  (dout[8]),
        .cmp_clk (dout[7]),
        .done    (dout[6]),
        .trim    (dout[5:0])
    );

endmodule
