// SESQUAD biquad model

`include "disciplines.vams"

module sesquad_biquad(in, a, lp, bp, code);
    inout in, a, lp, bp, code;
    electrical in, a, lp, bp, code;
    electrical b, w2, w3;
    electrical source2, source3, copy_a0, copy_a1, copy_a2, copy_b3, copy_out_lp, copy_out_bp;

    // The defaults are the typical corner's, taken at code 25 where one value is given.

    // node capacitances, parasitics included
    parameter real c1 = 21.2e-12 from (0:inf);
    parameter real c2 = 21.0e-12 from (0:inf);

    // input cell at Iref
    parameter real rx0 = 4.97e3 from (0:inf);

    // X resistance of the damping, low-pass and integrator cells at codes 0, 25 and 63
    parameter real rx1_code0 = 6.00e3 from (0:inf);
    parameter real rx1_code25 = 3.87e3 from (0:inf);
    parameter real rx1_code63 = 2.61e3 from (0:inf);
    parameter real rx2_code0 = 7.53e3 from (0:inf);
    parameter real rx2_code25 = 4.88e3 from (0:inf);
    parameter real rx2_code63 = 3.29e3 from (0:inf);
    parameter real rx3_code0 = 7.74e3 from (0:inf);
    parameter real rx3_code25 = 5.00e3 from (0:inf);
    parameter real rx3_code63 = 3.37e3 from (0:inf);

    // buffers W2 (node A) and W3 (node B)
    parameter real rw2_code0 = 1.78e3 from (0:inf);
    parameter real rw2_code25 = 1.16e3 from (0:inf);
    parameter real rw2_code63 = 0.79e3 from (0:inf);
    parameter real rw3_code0 = 1.86e3 from (0:inf);
    parameter real rw3_code25 = 1.20e3 from (0:inf);
    parameter real rw3_code63 = 0.81e3 from (0:inf);
    parameter real gain_w2 = 0.935 from (0:inf);
    parameter real gain_w3 = 0.936 from (0:inf);

    // Z copy gains, as magnitudes
    parameter real copy0 = 1.0 from (0:inf);
    parameter real copy1 = 1.0 from (0:inf);
    parameter real copy_bp = 0.885 from (0:inf);
    parameter real copy2 = 1.0 from (0:inf);
    parameter real copy_lp = 1.0 from (0:inf);
    parameter real copy3 = 1.0 from (0:inf);

    // lag time constants of the buffers and of each Z copy at code 25
    parameter real tau_w2 = 0.9e-9 from [0:inf);
    parameter real tau_w3 = 0.95e-9 from [0:inf);
    parameter real tau_0 = 7.1e-9 from [0:inf);
    parameter real tau_1 = 9e-9 from [0:inf);
    parameter real tau_bp = 9.5e-9 from [0:inf);
    parameter real tau_2 = 10.2e-9 from [0:inf);
    parameter real tau_lp = 13.1e-9 from [0:inf);
    parameter real tau_3 = 8.1e-9 from [0:inf);

    // X characteristic, i = (v + even v^2 + odd v^3) / rx up to |v| = range
    parameter real x0_even = -3.0;
    parameter real x0_odd = 44.0 from [0:inf);
    parameter real x1_even = -3.0;
    parameter real x1_odd = 44.0 from [0:inf);
    parameter real x2_even = -3.0;
    parameter real x2_odd = 44.0 from [0:inf);
    parameter real x3_even = -3.0;
    parameter real x3_odd = 44.0 from [0:inf);
    parameter real x_range = 0.042 from (0:inf);

    real setting, g0, g1, g2, g3, rw2, rw3, i0, i1, i2, i3;
    real slow1, slow2, slow3, slow_w2, slow_w3;

    // Lag states carry a current as a voltage across this resistance
    localparam real scale = 1e4;

    // Quadratic in conductance through codes 0, 25 and 63
    // The X conductance is the output pair's gm, nearly linear in the DAC current, so this
    // form is within 0.1% of the cells at codes 12 and 44 where one in resistance is off by 5%.
    analog function real conductance;
        input r0, r25, r63, x;
        real r0, r25, r63, x;
        begin
            conductance = (x - 25.0) * (x - 63.0) / (25.0 * 63.0) / r0
                        - x * (x - 63.0) / (25.0 * 38.0) / r25
                        + x * (x - 25.0) / (63.0 * 38.0) / r63;
        end
    endfunction

    // Fitted polynomial, continued along its tangent beyond the fit
    analog function real shape;
        input v, even, odd, range;
        real v, even, odd, range, inside;
        begin
            inside = v;
            if (inside > range)
                inside = range;
            if (inside < -range)
                inside = -range;
            shape = inside + even * inside * inside + odd * inside * inside * inside
                  + (v - inside) * (1.0 + 2.0 * even * inside + 3.0 * odd * inside * inside);
        end
    endfunction

    analog begin
        // bias setting
        setting = V(code);
        if (setting < 0.0)
            setting = 0.0;
        if (setting > 63.0)
            setting = 63.0;
        g0 = 1.0 / rx0;
        g1 = conductance(rx1_code0, rx1_code25, rx1_code63, setting);
        g2 = conductance(rx2_code0, rx2_code25, rx2_code63, setting);
        g3 = conductance(rx3_code0, rx3_code25, rx3_code63, setting);
        rw2 = 1.0 / conductance(rw2_code0, rw2_code25, rw2_code63, setting);
        rw3 = 1.0 / conductance(rw3_code0, rw3_code25, rw3_code63, setting);

        // X currents
        i0 = g0 * shape(V(in), x0_even, x0_odd, x_range);
        i1 = g1 * shape(V(w2), x1_even, x1_odd, x_range);
        i2 = g2 * shape(V(w3), x2_even, x2_odd, x_range);
        i3 = g3 * shape(V(w2), x3_even, x3_odd, x_range);

        // input cell
        // Every port rests at 0 V, and V(a) is node A's deviation from its rest
        // level, so a current forced into a adds to node A as it does in the chip.
        I(in) <+ i0;

        // lags scale with the bias, as the mirror poles do
        slow1 = conductance(rx1_code0, rx1_code25, rx1_code63, 25.0) / g1;
        slow2 = conductance(rx2_code0, rx2_code25, rx2_code63, 25.0) / g2;
        slow3 = conductance(rx3_code0, rx3_code25, rx3_code63, 25.0) / g3;
        slow_w2 = rw2 * conductance(rw2_code0, rw2_code25, rw2_code63, 25.0);
        slow_w3 = rw3 * conductance(rw3_code0, rw3_code25, rw3_code63, 25.0);

        // buffer sources
        I(source2) <+ V(source2) - gain_w2 * V(a) + ddt(tau_w2 * slow_w2 * V(source2));
        I(source3) <+ V(source3) - gain_w3 * V(b) + ddt(tau_w3 * slow_w3 * V(source3));

        // buffers and the X inputs they drive
        I(w2) <+ (V(w2) - V(source2)) / rw2 + i1 + i3;
        I(w3) <+ (V(w3) - V(source3)) / rw3 + i2;

        // Z copies
        I(copy_a0) <+ V(copy_a0) / scale - i0 + ddt(tau_0 * V(copy_a0) / scale);
        I(copy_a1) <+ V(copy_a1) / scale - i1 + ddt(tau_1 * slow1 * V(copy_a1) / scale);
        I(copy_a2) <+ V(copy_a2) / scale - i2 + ddt(tau_2 * slow2 * V(copy_a2) / scale);
        I(copy_b3) <+ V(copy_b3) / scale - i3 + ddt(tau_3 * slow3 * V(copy_b3) / scale);
        I(copy_out_lp) <+ V(copy_out_lp) / scale - i2 + ddt(tau_lp * slow2 * V(copy_out_lp) / scale);
        I(copy_out_bp) <+ V(copy_out_bp) / scale - i1 + ddt(tau_bp * slow1 * V(copy_out_bp) / scale);

        // integrators and damping
        // The loop's inversion is cccfb2's Z+ into node A, so node B carries
        // the opposite sign of the chip's other nodes.
        I(a) <+ ddt(c1 * V(a)) - copy0 * V(copy_a0) / scale + copy1 * V(copy_a1) / scale
                - copy2 * V(copy_a2) / scale;
        I(b) <+ ddt(c2 * V(b)) + copy3 * V(copy_b3) / scale;

        // outputs, pushed into lp and bp as the cells push them into ilp and ibp
        I(lp) <+ copy_lp * V(copy_out_lp) / scale;
        I(bp) <+ copy_bp * V(copy_out_bp) / scale;
    end
endmodule
