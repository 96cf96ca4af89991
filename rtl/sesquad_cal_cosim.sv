// Calibration sequencer for d_cosim
`timescale 1ns/1ps

// Keep one input and one output vector, because the co-simulation shims map
// ports by position and bit count only.
module sesquad_cal_cosim (
    input  wire [2:0]  din,
    output wire [12:0] dout
);

    sesquad_cal core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .code     (dout[5:0]),
        .inj_en   (dout[6]),
        .inj_pol  (dout[7]),
        .s1       (dout[8]),
        .s3       (dout[9]),
        .strobe   (dout[10]),
        .steer    (dout[11]),
        .cal_done (dout[12])
    );

endmodule
