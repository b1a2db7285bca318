// towlna: behavioural model of the differential LNA at its carrier
//
// Every block is a differential two-port (the detector a one-port) given by its
// Y-parameters at the carrier, from its own transistor-level run at the corner.
// The blocks are joined here, so that each one is loaded by the next as in the IP.
// Each stage's forward transadmittance saturates by a tanh law, and each stage makes
// correlated white noise currents at its two ports. The passive blocks make the thermal
// noise of their own conductance matrix.

`include "constants.vams"
`include "disciplines.vams"

// Admittance g + jb at the carrier across the branch voltage v: a conductance with a
// capacitance where b is positive, or an inductance where it is negative, whose current
// follows w, the branch's integral scaled to the carrier (V(w) = -j v there).
`define Y(g, b, v, w) ((g) * (v) + max(b, 0) / omega * ddt(v) + max(-(b), 0) * (w))

// Transadmittance g + jb at the carrier from the voltage v, turned by a first-order
// all-pass (2 a - v, with a the low-pass of v) that gives -j v at the carrier. It keeps
// the gain bounded at every frequency, where an integrator or a transcapacitance would
// let the loops through y12 oscillate far from the carrier.
`define ROTATE(g, b, v, a) ((g) * (v) - (b) * (2 * (a) - (v)))

// Each block is a pi of three admittances (y11 + y12 and y22 + y12 across the ports,
// -y12 from port 1 to port 2) and a forward source y21 - y12.

module towlna_lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical b1p, b1n, c1p, c1n, b2p, b2n, c2p, c2n;
    // integrals of the port and series branch voltages, and low-passes of the driving ones
    electrical w_in, w_b1, w_c1, w_b2, w_c2, w_out, w_mi, w_s1, w_mm, w_s2, w_mo;
    electrical a_mi, a_s1, a_mm, a_s2, a_mo;
    // unit noise sources, and the low-passes of those that the stages turn
    electrical x_mi, y_mi, x_mm, y_mm, x_mo, y_mo, x_s1, y_s1, x_s2, y_s2, l_s1, l_s2;

    parameter real freq = 122.5e9 from (0:inf);
    // leak of every node to ground, which only fixes the common mode of the inner nodes
    parameter real gleak = 1e-9 from (0:inf);
    // loss of the integrators, the inverse of each inductance's Q at the carrier
    parameter real leak = 1e-4 from (0:1);
    // tie of the stage noise sources to the circuit, in siemens
    parameter real tie = 1e-30 from (0:inf);

    // input match, Y-parameters in siemens
    parameter real mi_g11 = 0; parameter real mi_g12 = 0;
    parameter real mi_b11 = 0; parameter real mi_b12 = 0;
    parameter real mi_g21 = 0; parameter real mi_g22 = 0;
    parameter real mi_b21 = 0; parameter real mi_b22 = 0;
    // stage 1, with its saturation current and port noise densities (A^2/Hz)
    parameter real s1_g11 = 0; parameter real s1_g12 = 0;
    parameter real s1_b11 = 0; parameter real s1_b12 = 0;
    parameter real s1_g21 = 0; parameter real s1_g22 = 0;
    parameter real s1_b21 = 0; parameter real s1_b22 = 0;
    parameter real s1_isat = 1 from (0:inf);
    parameter real s1_in1 = 0 from [0:inf);
    parameter real s1_in2 = 0 from [0:inf);
    parameter real s1_cr = 0;
    parameter real s1_ci = 0;
    // interstage match
    parameter real mm_g11 = 0; parameter real mm_g12 = 0;
    parameter real mm_b11 = 0; parameter real mm_b12 = 0;
    parameter real mm_g21 = 0; parameter real mm_g22 = 0;
    parameter real mm_b21 = 0; parameter real mm_b22 = 0;
    // stage 2
    parameter real s2_g11 = 0; parameter real s2_g12 = 0;
    parameter real s2_b11 = 0; parameter real s2_b12 = 0;
    parameter real s2_g21 = 0; parameter real s2_g22 = 0;
    parameter real s2_b21 = 0; parameter real s2_b22 = 0;
    parameter real s2_isat = 1 from (0:inf);
    parameter real s2_in1 = 0 from [0:inf);
    parameter real s2_in2 = 0 from [0:inf);
    parameter real s2_cr = 0;
    parameter real s2_ci = 0;
    // output match
    parameter real mo_g11 = 0; parameter real mo_g12 = 0;
    parameter real mo_b11 = 0; parameter real mo_b12 = 0;
    parameter real mo_g21 = 0; parameter real mo_g22 = 0;
    parameter real mo_b21 = 0; parameter real mo_b22 = 0;
    // detector input admittance
    parameter real det_g = 0;
    parameter real det_b = 0;

    real omega, kt4;
    real v_in, v_b1, v_c1, v_b2, v_c2, v_out;
    real mi_a, mi_c, mi_d, mm_a, mm_c, mm_d, mo_a, mo_c, mo_d;
    real s1_a, s1_cre, s1_cim, s1_d, s2_a, s2_cre, s2_cim, s2_d;

    analog begin
        omega = `M_TWO_PI * freq;
        kt4 = 4 * `P_K * $temperature;

        // Stage noise: i1 = a x and i2 = (cre + j cim) x + d y from the unit sources x and y,
        // so that <i1 conj(i2)> = a (cre - j cim) is the correlation cr + j ci. The j is the
        // all-pass of x, as for the forward sources.
        s1_a = sqrt(s1_in1);
        s1_cre = s1_a > 0 ? s1_cr / s1_a : 0;
        s1_cim = s1_a > 0 ? -s1_ci / s1_a : 0;
        s1_d = sqrt(max(s1_in2 - s1_cre * s1_cre - s1_cim * s1_cim, 0));
        s2_a = sqrt(s2_in1);
        s2_cre = s2_a > 0 ? s2_cr / s2_a : 0;
        s2_cim = s2_a > 0 ? -s2_ci / s2_a : 0;
        s2_d = sqrt(max(s2_in2 - s2_cre * s2_cre - s2_cim * s2_cim, 0));

        // differential port voltages
        v_in = V(inp, inn);
        v_b1 = V(b1p, b1n);
        v_c1 = V(c1p, c1n);
        v_b2 = V(b2p, b2n);
        v_c2 = V(c2p, c2n);
        v_out = V(outp, outn);

        // integrals
        I(w_in) <+ ddt(V(w_in)) / omega + leak * V(w_in) - v_in;
        I(w_b1) <+ ddt(V(w_b1)) / omega + leak * V(w_b1) - v_b1;
        I(w_c1) <+ ddt(V(w_c1)) / omega + leak * V(w_c1) - v_c1;
        I(w_b2) <+ ddt(V(w_b2)) / omega + leak * V(w_b2) - v_b2;
        I(w_c2) <+ ddt(V(w_c2)) / omega + leak * V(w_c2) - v_c2;
        I(w_out) <+ ddt(V(w_out)) / omega + leak * V(w_out) - v_out;
        I(w_mi) <+ ddt(V(w_mi)) / omega + leak * V(w_mi) - (v_in - v_b1);
        I(w_s1) <+ ddt(V(w_s1)) / omega + leak * V(w_s1) - (v_b1 - v_c1);
        I(w_mm) <+ ddt(V(w_mm)) / omega + leak * V(w_mm) - (v_c1 - v_b2);
        I(w_s2) <+ ddt(V(w_s2)) / omega + leak * V(w_s2) - (v_b2 - v_c2);
        I(w_mo) <+ ddt(V(w_mo)) / omega + leak * V(w_mo) - (v_c2 - v_out);

        // low-passes at the carrier
        I(a_mi) <+ ddt(V(a_mi)) / omega + V(a_mi) - v_in;
        I(a_s1) <+ ddt(V(a_s1)) / omega + V(a_s1) - v_b1;
        I(a_mm) <+ ddt(V(a_mm)) / omega + V(a_mm) - v_c1;
        I(a_s2) <+ ddt(V(a_s2)) / omega + V(a_s2) - v_b2;
        I(a_mo) <+ ddt(V(a_mo)) / omega + V(a_mo) - v_c2;

        // input match
        I(inp, inn) <+ `Y(mi_g11 + mi_g12, mi_b11 + mi_b12, v_in, V(w_in))
                     + `Y(-mi_g12, -mi_b12, v_in - v_b1, V(w_mi));
        I(b1p, b1n) <+ `Y(mi_g22 + mi_g12, mi_b22 + mi_b12, v_b1, V(w_b1))
                     - `Y(-mi_g12, -mi_b12, v_in - v_b1, V(w_mi))
                     + `ROTATE(mi_g21 - mi_g12, mi_b21 - mi_b12, v_in, V(a_mi));

        // stage 1, whose forward current saturates
        I(b1p, b1n) <+ `Y(s1_g11 + s1_g12, s1_b11 + s1_b12, v_b1, V(w_b1))
                     + `Y(-s1_g12, -s1_b12, v_b1 - v_c1, V(w_s1));
        I(c1p, c1n) <+ `Y(s1_g22 + s1_g12, s1_b22 + s1_b12, v_c1, V(w_c1))
                     - `Y(-s1_g12, -s1_b12, v_b1 - v_c1, V(w_s1))
                     + s1_isat * tanh(`ROTATE(s1_g21 - s1_g12, s1_b21 - s1_b12, v_b1, V(a_s1)) / s1_isat);
        I(b1p, b1n) <+ s1_a * V(x_s1);
        I(c1p, c1n) <+ s1_cre * V(x_s1) - s1_cim * (2 * V(l_s1) - V(x_s1)) + s1_d * V(y_s1);

        // interstage match
        I(c1p, c1n) <+ `Y(mm_g11 + mm_g12, mm_b11 + mm_b12, v_c1, V(w_c1))
                     + `Y(-mm_g12, -mm_b12, v_c1 - v_b2, V(w_mm));
        I(b2p, b2n) <+ `Y(mm_g22 + mm_g12, mm_b22 + mm_b12, v_b2, V(w_b2))
                     - `Y(-mm_g12, -mm_b12, v_c1 - v_b2, V(w_mm))
                     + `ROTATE(mm_g21 - mm_g12, mm_b21 - mm_b12, v_c1, V(a_mm));

        // stage 2
        I(b2p, b2n) <+ `Y(s2_g11 + s2_g12, s2_b11 + s2_b12, v_b2, V(w_b2))
                     + `Y(-s2_g12, -s2_b12, v_b2 - v_c2, V(w_s2));
        I(c2p, c2n) <+ `Y(s2_g22 + s2_g12, s2_b22 + s2_b12, v_c2, V(w_c2))
                     - `Y(-s2_g12, -s2_b12, v_b2 - v_c2, V(w_s2))
                     + s2_isat * tanh(`ROTATE(s2_g21 - s2_g12, s2_b21 - s2_b12, v_b2, V(a_s2)) / s2_isat);
        I(b2p, b2n) <+ s2_a * V(x_s2);
        I(c2p, c2n) <+ s2_cre * V(x_s2) - s2_cim * (2 * V(l_s2) - V(x_s2)) + s2_d * V(y_s2);

        // output match
        I(c2p, c2n) <+ `Y(mo_g11 + mo_g12, mo_b11 + mo_b12, v_c2, V(w_c2))
                     + `Y(-mo_g12, -mo_b12, v_c2 - v_out, V(w_mo));
        I(outp, outn) <+ `Y(mo_g22 + mo_g12, mo_b22 + mo_b12, v_out, V(w_out))
                     - `Y(-mo_g12, -mo_b12, v_c2 - v_out, V(w_mo))
                     + `ROTATE(mo_g21 - mo_g12, mo_b21 - mo_b12, v_c2, V(a_mo));

        // detector input on the output pads
        I(outp, outn) <+ `Y(det_g, det_b, v_out, V(w_out));
        I(outp, outn) <+ white_noise(kt4 * max(det_g, 0), "det");

        // The unit sources of the stages are tied to their stage's input by a vanishing
        // conductance. Without any tie to the circuit, ngspice's noise analysis of the compiled
        // model loses the ddt of the low-pass behind the source, and the turned share of the
        // correlation comes out wrong.
        I(x_s1) <+ V(x_s1) - tie * v_b1 + white_noise(1, "s1_x");
        I(y_s1) <+ V(y_s1) + white_noise(1, "s1_y");
        I(l_s1) <+ ddt(V(l_s1)) / omega + V(l_s1) - V(x_s1);
        I(x_s2) <+ V(x_s2) - tie * v_b2 + white_noise(1, "s2_x");
        I(y_s2) <+ V(y_s2) + white_noise(1, "s2_y");
        I(l_s2) <+ ddt(V(l_s2)) / omega + V(l_s2) - V(x_s2);

        // Thermal noise of a passive block has the port correlation 4kT Re(Y). Two unit
        // sources (nodes x and y, 1 V^2/Hz across 1 ohm) give it through the factor
        // [a 0; c d] with a^2 = 4kT g11, a c = 4kT g12 and c^2 + d^2 = 4kT g22.
        mi_a = sqrt(kt4 * max(mi_g11, 0));
        mi_c = mi_a > 0 ? kt4 * 0.5 * (mi_g12 + mi_g21) / mi_a : 0;
        mi_d = sqrt(max(kt4 * mi_g22 - mi_c * mi_c, 0));
        mm_a = sqrt(kt4 * max(mm_g11, 0));
        mm_c = mm_a > 0 ? kt4 * 0.5 * (mm_g12 + mm_g21) / mm_a : 0;
        mm_d = sqrt(max(kt4 * mm_g22 - mm_c * mm_c, 0));
        mo_a = sqrt(kt4 * max(mo_g11, 0));
        mo_c = mo_a > 0 ? kt4 * 0.5 * (mo_g12 + mo_g21) / mo_a : 0;
        mo_d = sqrt(max(kt4 * mo_g22 - mo_c * mo_c, 0));
        I(x_mi) <+ V(x_mi) + white_noise(1, "mi_x");
        I(y_mi) <+ V(y_mi) + white_noise(1, "mi_y");
        I(inp, inn) <+ mi_a * V(x_mi);
        I(b1p, b1n) <+ mi_c * V(x_mi) + mi_d * V(y_mi);
        I(x_mm) <+ V(x_mm) + white_noise(1, "mm_x");
        I(y_mm) <+ V(y_mm) + white_noise(1, "mm_y");
        I(c1p, c1n) <+ mm_a * V(x_mm);
        I(b2p, b2n) <+ mm_c * V(x_mm) + mm_d * V(y_mm);
        I(x_mo) <+ V(x_mo) + white_noise(1, "mo_x");
        I(y_mo) <+ V(y_mo) + white_noise(1, "mo_y");
        I(c2p, c2n) <+ mo_a * V(x_mo);
        I(outp, outn) <+ mo_c * V(x_mo) + mo_d * V(y_mo);

        // common mode of every node
        I(inp) <+ gleak * V(inp);
        I(inn) <+ gleak * V(inn);
        I(b1p) <+ gleak * V(b1p);
        I(b1n) <+ gleak * V(b1n);
        I(c1p) <+ gleak * V(c1p);
        I(c1n) <+ gleak * V(c1n);
        I(b2p) <+ gleak * V(b2p);
        I(b2n) <+ gleak * V(b2n);
        I(c2p) <+ gleak * V(c2p);
        I(c2n) <+ gleak * V(c2n);
        I(outp) <+ gleak * V(outp);
        I(outn) <+ gleak * V(outn);
    end
endmodule
