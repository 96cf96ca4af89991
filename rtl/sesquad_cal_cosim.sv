// Calibration sequencer for d_cosim
`timescale 1ns/1ps

// Keep one input and one output vector, because the co-simulation shims map
// ports by position and bit count only.
module sesquad_cal_cosim (
    input  wire [3:0]  din,
    output wire [20:0] dout
);

    sesquad_cal core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .zero     (din[3]),
        .code     (dout[5:0]),
        .trim     (dout[11:6]),
        .inj_en   (dout[12]),
        .inj_pol  (dout[13]),
        .s1       (dout[14]),
        .s3       (dout[15]),
        .sref     (dout[16]),
        .strobe   (dout[17]),
        .steer    (dout[18]),
        .cal      (dout[19]),
        .cal_done (dout[20])
    );

endmodule
