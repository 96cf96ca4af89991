// Calibration sequencer for d_cosim
`timescale 1ns/1ps

// Keep one input and one output vector, because the co-simulation shims map
// ports by position and bit count only.
module sesquad_cal_cosim (
    input  wire [3:0]  din,
    output wire [19:0] dout
);

    sesquad_cal core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .zero     (din[3]),
        .code     (dout[5:0]),
        .trim     (dout[10:6]),
        .inj_en   (dout[11]),
        .inj_pol  (dout[12]),
        .s1       (dout[13]),
        .s3       (dout[14]),
        .sref     (dout[15]),
        .strobe   (dout[16]),
        .steer    (dout[17]),
        .cal      (dout[18]),
        .cal_done (dout[19])
    );

endmodule
