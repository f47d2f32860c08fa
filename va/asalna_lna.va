// asalna_lna: the asalna amplifier as a unilateral two-port, one .model card a corner

`include "disciplines.vams"

`define W0 6.283185307179586e9

// Each pole is a state on an internal node, with s normalised to W0 (2 pi 1 GHz).
// x = u / (s/W0 - a)
`define REAL_POLE(x, a, u) \
    I(x, gnd) <+ ddt(V(x, gnd)) / `W0 - (a) * V(x, gnd) - (u);

// xr + j xi = u / (s/W0 - (sg + j w))
`define PAIR_POLE(xr, xi, sg, w, u) \
    I(xr, gnd) <+ ddt(V(xr, gnd)) / `W0 - (sg) * V(xr, gnd) + (w) * V(xi, gnd) - (u); \
    I(xi, gnd) <+ ddt(V(xi, gnd)) / `W0 - (w) * V(xr, gnd) - (sg) * V(xi, gnd);

module asalna_lna(rf_in, rf_out, gnd);
    inout rf_in, rf_out, gnd;
    electrical rf_in, rf_out, gnd;
    // n1: the input behind the series noise voltage
    electrical n1;
    // states of y11, y21 and y22: four real poles and six complex pairs each
    electrical p11_1, p11_2, p11_3, p11_4, q11_1r, q11_1i, q11_2r, q11_2i, q11_3r, q11_3i, q11_4r, q11_4i, q11_5r, q11_5i, q11_6r, q11_6i;
    electrical p21_1, p21_2, p21_3, p21_4, q21_1r, q21_1i, q21_2r, q21_2i, q21_3r, q21_3i, q21_4r, q21_4i, q21_5r, q21_5i, q21_6r, q21_6i;
    electrical p22_1, p22_2, p22_3, p22_4, q22_1r, q22_1i, q22_2r, q22_2i, q22_3r, q22_3i, q22_4r, q22_4i, q22_5r, q22_5i, q22_6r, q22_6i;
    // unit-density noise nodes: the correlated current, the source of the shaped voltages, and
    // the falling voltage behind its 0.1 GHz pole
    electrical ncor, nrise, nfall, nlow;

    // Each y(s) is d + c s + sum r / (s/W0 - a) + sum 2 Re{(rr + j ri) / (s/W0 - (s + j w))}.
    // A section with zero residue is inert.

    // input admittance y11 (S, F, normalised poles)
    parameter real y11_d = 0.0;
    parameter real y11_c = 0.0;
    parameter real y11_a1 = -1.0, y11_r1 = 0.0, y11_a2 = -1.0, y11_r2 = 0.0;
    parameter real y11_a3 = -1.0, y11_r3 = 0.0, y11_a4 = -1.0, y11_r4 = 0.0;
    parameter real y11_s1 = -1.0, y11_w1 = 1.0, y11_rr1 = 0.0, y11_ri1 = 0.0;
    parameter real y11_s2 = -1.0, y11_w2 = 1.0, y11_rr2 = 0.0, y11_ri2 = 0.0;
    parameter real y11_s3 = -1.0, y11_w3 = 1.0, y11_rr3 = 0.0, y11_ri3 = 0.0;
    parameter real y11_s4 = -1.0, y11_w4 = 1.0, y11_rr4 = 0.0, y11_ri4 = 0.0;
    parameter real y11_s5 = -1.0, y11_w5 = 1.0, y11_rr5 = 0.0, y11_ri5 = 0.0;
    parameter real y11_s6 = -1.0, y11_w6 = 1.0, y11_rr6 = 0.0, y11_ri6 = 0.0;

    // forward transfer y21
    parameter real y21_d = 0.0;
    parameter real y21_a1 = -1.0, y21_r1 = 0.0, y21_a2 = -1.0, y21_r2 = 0.0;
    parameter real y21_a3 = -1.0, y21_r3 = 0.0, y21_a4 = -1.0, y21_r4 = 0.0;
    parameter real y21_s1 = -1.0, y21_w1 = 1.0, y21_rr1 = 0.0, y21_ri1 = 0.0;
    parameter real y21_s2 = -1.0, y21_w2 = 1.0, y21_rr2 = 0.0, y21_ri2 = 0.0;
    parameter real y21_s3 = -1.0, y21_w3 = 1.0, y21_rr3 = 0.0, y21_ri3 = 0.0;
    parameter real y21_s4 = -1.0, y21_w4 = 1.0, y21_rr4 = 0.0, y21_ri4 = 0.0;
    parameter real y21_s5 = -1.0, y21_w5 = 1.0, y21_rr5 = 0.0, y21_ri5 = 0.0;
    parameter real y21_s6 = -1.0, y21_w6 = 1.0, y21_rr6 = 0.0, y21_ri6 = 0.0;

    // output admittance y22
    parameter real y22_d = 0.0;
    parameter real y22_c = 0.0;
    parameter real y22_a1 = -1.0, y22_r1 = 0.0, y22_a2 = -1.0, y22_r2 = 0.0;
    parameter real y22_a3 = -1.0, y22_r3 = 0.0, y22_a4 = -1.0, y22_r4 = 0.0;
    parameter real y22_s1 = -1.0, y22_w1 = 1.0, y22_rr1 = 0.0, y22_ri1 = 0.0;
    parameter real y22_s2 = -1.0, y22_w2 = 1.0, y22_rr2 = 0.0, y22_ri2 = 0.0;
    parameter real y22_s3 = -1.0, y22_w3 = 1.0, y22_rr3 = 0.0, y22_ri3 = 0.0;
    parameter real y22_s4 = -1.0, y22_w4 = 1.0, y22_rr4 = 0.0, y22_ri4 = 0.0;
    parameter real y22_s5 = -1.0, y22_w5 = 1.0, y22_rr5 = 0.0, y22_ri5 = 0.0;
    parameter real y22_s6 = -1.0, y22_w6 = 1.0, y22_rr6 = 0.0, y22_ri6 = 0.0;

    // third-order term a3 of u(v1) ahead of y21 (1/V^2); negative compresses
    parameter real a3 = 0.0;

    // Input-referred noise seen from a source resistance Rs, with x = f / 1 GHz:
    // S = en_w + en_f x^2 + en_l / (x^2 + 0.01) + in_w (Rs + rcor)^2 in V^2/Hz.
    // The current's source also drives rcor in series, which makes the correlation.
    parameter real en_w = 0.0 from [0:inf);
    parameter real en_f = 0.0 from [0:inf);
    parameter real en_l = 0.0 from [0:inf);
    parameter real in_w = 0.0 from [0:inf);
    parameter real rcor = 0.0;

    real v1, u, vsat, y11, y21, y22;

    analog begin
        // noise: V(rf_in, n1) is the series voltage, V(ncor) the shared current (1 ohm nodes)
        I(ncor, gnd) <+ V(ncor, gnd);
        I(ncor, gnd) <+ white_noise(in_w, "in");
        I(nrise, gnd) <+ V(nrise, gnd);
        I(nrise, gnd) <+ white_noise(1.0, "en_rise");
        I(nfall, gnd) <+ V(nfall, gnd);
        I(nfall, gnd) <+ white_noise(1.0, "en_fall");
        `REAL_POLE(nlow, -0.1, V(nfall, gnd))
        V(rf_in, n1) <+ white_noise(en_w, "en") + sqrt(en_f) * ddt(V(nrise, gnd)) / `W0
                        + sqrt(en_l) * V(nlow, gnd) + rcor * V(ncor, gnd);
        I(rf_in, gnd) <+ V(ncor, gnd);

        // A compressing term saturates as vsat tanh(v1 / vsat), whose cubic term is a3, so the
        // model limits above compression instead of folding back as a bare cubic would.
        v1 = V(n1, gnd);
        if (a3 < 0.0) begin
            vsat = 1.0 / sqrt(-3.0 * a3);
            u = vsat * tanh(v1 / vsat);
        end else begin
            u = v1 * (1.0 + a3 * v1 * v1);
        end

        `REAL_POLE(p11_1, y11_a1, v1)
        `REAL_POLE(p11_2, y11_a2, v1)
        `REAL_POLE(p11_3, y11_a3, v1)
        `REAL_POLE(p11_4, y11_a4, v1)
        `PAIR_POLE(q11_1r, q11_1i, y11_s1, y11_w1, v1)
        `PAIR_POLE(q11_2r, q11_2i, y11_s2, y11_w2, v1)
        `PAIR_POLE(q11_3r, q11_3i, y11_s3, y11_w3, v1)
        `PAIR_POLE(q11_4r, q11_4i, y11_s4, y11_w4, v1)
        `PAIR_POLE(q11_5r, q11_5i, y11_s5, y11_w5, v1)
        `PAIR_POLE(q11_6r, q11_6i, y11_s6, y11_w6, v1)

        `REAL_POLE(p21_1, y21_a1, u)
        `REAL_POLE(p21_2, y21_a2, u)
        `REAL_POLE(p21_3, y21_a3, u)
        `REAL_POLE(p21_4, y21_a4, u)
        `PAIR_POLE(q21_1r, q21_1i, y21_s1, y21_w1, u)
        `PAIR_POLE(q21_2r, q21_2i, y21_s2, y21_w2, u)
        `PAIR_POLE(q21_3r, q21_3i, y21_s3, y21_w3, u)
        `PAIR_POLE(q21_4r, q21_4i, y21_s4, y21_w4, u)
        `PAIR_POLE(q21_5r, q21_5i, y21_s5, y21_w5, u)
        `PAIR_POLE(q21_6r, q21_6i, y21_s6, y21_w6, u)

        `REAL_POLE(p22_1, y22_a1, V(rf_out, gnd))
        `REAL_POLE(p22_2, y22_a2, V(rf_out, gnd))
        `REAL_POLE(p22_3, y22_a3, V(rf_out, gnd))
        `REAL_POLE(p22_4, y22_a4, V(rf_out, gnd))
        `PAIR_POLE(q22_1r, q22_1i, y22_s1, y22_w1, V(rf_out, gnd))
        `PAIR_POLE(q22_2r, q22_2i, y22_s2, y22_w2, V(rf_out, gnd))
        `PAIR_POLE(q22_3r, q22_3i, y22_s3, y22_w3, V(rf_out, gnd))
        `PAIR_POLE(q22_4r, q22_4i, y22_s4, y22_w4, V(rf_out, gnd))
        `PAIR_POLE(q22_5r, q22_5i, y22_s5, y22_w5, V(rf_out, gnd))
        `PAIR_POLE(q22_6r, q22_6i, y22_s6, y22_w6, V(rf_out, gnd))

        // y times its drive, summed over the sections
        y11 = y11_r1 * V(p11_1, gnd) + y11_r2 * V(p11_2, gnd) + y11_r3 * V(p11_3, gnd) + y11_r4 * V(p11_4, gnd)
            + 2.0 * (y11_rr1 * V(q11_1r, gnd) - y11_ri1 * V(q11_1i, gnd)) + 2.0 * (y11_rr2 * V(q11_2r, gnd) - y11_ri2 * V(q11_2i, gnd))
            + 2.0 * (y11_rr3 * V(q11_3r, gnd) - y11_ri3 * V(q11_3i, gnd)) + 2.0 * (y11_rr4 * V(q11_4r, gnd) - y11_ri4 * V(q11_4i, gnd))
            + 2.0 * (y11_rr5 * V(q11_5r, gnd) - y11_ri5 * V(q11_5i, gnd)) + 2.0 * (y11_rr6 * V(q11_6r, gnd) - y11_ri6 * V(q11_6i, gnd));
        y21 = y21_r1 * V(p21_1, gnd) + y21_r2 * V(p21_2, gnd) + y21_r3 * V(p21_3, gnd) + y21_r4 * V(p21_4, gnd)
            + 2.0 * (y21_rr1 * V(q21_1r, gnd) - y21_ri1 * V(q21_1i, gnd)) + 2.0 * (y21_rr2 * V(q21_2r, gnd) - y21_ri2 * V(q21_2i, gnd))
            + 2.0 * (y21_rr3 * V(q21_3r, gnd) - y21_ri3 * V(q21_3i, gnd)) + 2.0 * (y21_rr4 * V(q21_4r, gnd) - y21_ri4 * V(q21_4i, gnd))
            + 2.0 * (y21_rr5 * V(q21_5r, gnd) - y21_ri5 * V(q21_5i, gnd)) + 2.0 * (y21_rr6 * V(q21_6r, gnd) - y21_ri6 * V(q21_6i, gnd));
        y22 = y22_r1 * V(p22_1, gnd) + y22_r2 * V(p22_2, gnd) + y22_r3 * V(p22_3, gnd) + y22_r4 * V(p22_4, gnd)
            + 2.0 * (y22_rr1 * V(q22_1r, gnd) - y22_ri1 * V(q22_1i, gnd)) + 2.0 * (y22_rr2 * V(q22_2r, gnd) - y22_ri2 * V(q22_2i, gnd))
            + 2.0 * (y22_rr3 * V(q22_3r, gnd) - y22_ri3 * V(q22_3i, gnd)) + 2.0 * (y22_rr4 * V(q22_4r, gnd) - y22_ri4 * V(q22_4i, gnd))
            + 2.0 * (y22_rr5 * V(q22_5r, gnd) - y22_ri5 * V(q22_5i, gnd)) + 2.0 * (y22_rr6 * V(q22_6r, gnd) - y22_ri6 * V(q22_6i, gnd));

        // i1 = y11 v1 and i2 = y21 u(v1) + y22 v2, currents into the ports; y12 is left out because
        // the extracted amplifier's is over 30 dB below y21
        I(n1, gnd) <+ y11_d * v1 + y11_c * ddt(v1) + y11;
        I(rf_out, gnd) <+ y21_d * u + y21 + y22_d * V(rf_out, gnd) + y22_c * ddt(V(rf_out, gnd)) + y22;
    end
endmodule
