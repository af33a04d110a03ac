// Leoc filter model

`include "disciplines.vams"
`include "constants.vams"

module leoc(in, out, vcm, pd, vdd, vss);
    inout in, out, vcm, pd, vdd, vss;
    electrical in, out, vcm, pd, vdd, vss;

    // Signal nodes of the macro
    electrical y1, x1, fb, v1, x2, v2;

    // Follower sources behind their X output impedances
    electrical e1, e2, e3, ecm;

    // X currents over the pair's conductance (V)
    electrical w1, w2, m1, m2;

    // First-order sections
    electrical s1, s2, s3, s5, t1, t2, h1, h2, h3;

    branch (e1, x1) zx1;
    branch (e2, x2) zx2;
    branch (e3, fb) zx3;
    branch (ecm, vcm) zcm;

    // Operating point
    parameter real vcm0 = 0.9 from (0:inf);          // DC level of vcm and of every signal node (V)

    // Integrators
    parameter real c1 = 30e-12 from (0:inf);         // node capacitance of v1 (F)
    parameter real c2 = 30e-12 from (0:inf);         // node capacitance of v2 (F)
    parameter real ga = 26.7e-6 from (0:inf);        // Ga from v1 to vcm (S)
    parameter real gb = 18.8e-6 from (0:inf);        // Gb from x1 to fb (S)
    parameter real gc = 18.8e-6 from (0:inf);        // Gc from x2 to vcm (S)
    parameter real rz1 = 1e8 from (0:inf);           // Z output resistance of CC1 (Ohm)
    parameter real rz2 = 1e8 from (0:inf);           // Z output resistance of CC2 (Ohm)

    // X/Y gains of CC1, CC2 and CC3, each with a lag pole or a lead zero
    parameter real a1 = 1 from (0:inf);              // CC1 X/Y gain
    parameter real a1p = 0 from [0:inf);             // CC1 X/Y pole time constant (s)
    parameter real a1z = 0 from [0:inf);             // CC1 X/Y zero time constant (s)
    parameter real a2 = 1 from (0:inf);              // CC2 X/Y gain
    parameter real a2p = 0 from [0:inf);             // (s)
    parameter real a2z = 0 from [0:inf);             // (s)
    parameter real a3 = 1 from (0:inf);              // CC3 X/Y gain
    parameter real a3p = 0 from [0:inf);             // (s)
    parameter real a3z = 0 from [0:inf);             // (s)

    // X output impedances, a resistance in series with an inductance
    parameter real rx1 = 0;                          // CC1 (Ohm)
    parameter real lx1 = 0;                          // CC1 (H)
    parameter real rx2 = 0;                          // CC2 (Ohm)
    parameter real lx2 = 0;                          // CC2 (H)
    parameter real rx3 = 0;                          // CC3 (Ohm)
    parameter real lx3 = 0;                          // CC3 (H)

    // Z/X current gains of CC1 and CC2, with the X node admittance that Z copies
    parameter real b1 = 1 from (0:inf);              // CC1 Z/X gain
    parameter real b1p = 0 from [0:inf);             // CC1 Z/X pole time constant (s)
    parameter real b1z = 0 from [0:inf);             // CC1 Z/X zero time constant (s)
    parameter real gx1 = 0;                          // conductance of CC1's X node (S)
    parameter real cx1 = 0 from [0:inf);             // capacitance of CC1's X node (F)
    parameter real tx1 = 0 from [0:inf);             // time constant of its series resistance (s)
    parameter real b2 = 1 from (0:inf);              // CC2 Z/X gain
    parameter real b2p = 0 from [0:inf);             // (s)
    parameter real b2z = 0 from [0:inf);             // (s)
    parameter real gx2 = 0;                          // (S)
    parameter real cx2 = 0 from [0:inf);             // (F)
    parameter real tx2 = 0 from [0:inf);             // (s)

    // vcm buffer CC4, its output impedance and the signal reaching vcm_ref
    parameter real rcm = 0;                          // output resistance (Ohm)
    parameter real lcm = 0;                          // output inductance (H)
    parameter real kin = 0 from [0:inf);             // high-frequency coupling of in (V/V)
    parameter real kint = 0 from [0:inf);            // its high-pass time constant (s)
    parameter real kv1 = 0 from [0:inf);             // coupling of v1 (V/V)
    parameter real kv1t = 0 from [0:inf);            // (s)
    parameter real kv2 = 0 from [0:inf);             // coupling of v2 (V/V)
    parameter real kv2t = 0 from [0:inf);            // (s)

    // Output follower CC5 with the pin resistor and load
    parameter real a5 = 1 from (0:inf);              // gain from v2 to out
    parameter real a5p = 0 from [0:inf);             // (s)
    parameter real a5z = 0 from [0:inf);             // (s)

    // Input-referred noise
    parameter real vn = 0 from [0:inf);              // white density (V/sqrt(Hz))
    parameter real fk = 0 from [0:inf);              // flicker corner (Hz)

    // Power-down
    parameter real ipd = 0 from [0:inf);             // supply current while pd is high (A)
    parameter real vpdw = 0.05 from (0:inf);         // width of the pd threshold (V)

    real on, u1, u2, u3;

    analog begin
        // Decode pd about mid-supply
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpdw));

        // Add the input-referred noise
        I(y1, in) <+ V(y1, in);
        I(y1, in) <+ white_noise(vn * vn, "white");
        I(y1, in) <+ flicker_noise(vn * vn * fk, 1, "flicker");
        u1 = V(y1, vss) - vcm0;
        u2 = V(v1, vss) - vcm0;
        u3 = V(v2, vss) - vcm0;

        // Convey in to x1 (CC1)
        I(s1) <+ V(s1) - a1 * (u1 + a1z * ddt(u1));
        I(s1) <+ a1p * ddt(V(s1));
        V(e1, vss) <+ vcm0 + V(s1);
        V(zx1) <+ rx1 * I(zx1) + lx1 * ddt(I(zx1));

        // Return v2 to fb (CC3)
        I(s3) <+ V(s3) - a3 * (u3 + a3z * ddt(u3));
        I(s3) <+ a3p * ddt(V(s3));
        V(e3, vss) <+ vcm0 + V(s3);
        V(zx3) <+ rx3 * I(zx3) + lx3 * ddt(I(zx3));

        // Pass the difference through Gb
        I(x1, fb) <+ gb * V(x1, fb);

        // Copy CC1's X current into v1
        // Nodes m1 and w1 hold currents over gb, so that they are in volts.
        // The X node's admittance is left off x1 itself, because CC1's gain
        // and output impedance were taken with it in place.
        I(m1) <+ V(m1) - cx1 * ddt(V(x1, vss)) / gb;
        I(m1) <+ tx1 * ddt(V(m1));
        I(w1) <+ V(w1) - V(x1, fb) - gx1 * (V(x1, vss) - vcm0) / gb - V(m1);
        I(t1) <+ V(t1) - b1 * (V(w1) + b1z * ddt(V(w1)));
        I(t1) <+ b1p * ddt(V(t1));
        I(vss, v1) <+ on * gb * V(t1);

        // Integrate on C1 against Ga and CC1's rZ
        I(v1, vss) <+ c1 * ddt(V(v1, vss));
        I(v1, vcm) <+ ga * V(v1, vcm);
        I(v1, vss) <+ u2 / rz1;

        // Convey v1 across Gc (CC2)
        I(s2) <+ V(s2) - a2 * (u2 + a2z * ddt(u2));
        I(s2) <+ a2p * ddt(V(s2));
        V(e2, vss) <+ vcm0 + V(s2);
        V(zx2) <+ rx2 * I(zx2) + lx2 * ddt(I(zx2));
        I(x2, vcm) <+ gc * V(x2, vcm);

        // Copy CC2's X current into v2
        I(m2) <+ V(m2) - cx2 * ddt(V(x2, vss)) / gc;
        I(m2) <+ tx2 * ddt(V(m2));
        I(w2) <+ V(w2) - V(x2, vcm) - gx2 * (V(x2, vss) - vcm0) / gc - V(m2);
        I(t2) <+ V(t2) - b2 * (V(w2) + b2z * ddt(V(w2)));
        I(t2) <+ b2p * ddt(V(t2));
        I(vss, v2) <+ on * gc * V(t2);

        // Integrate on C2 against CC2's rZ
        I(v2, vss) <+ c2 * ddt(V(v2, vss));
        I(v2, vss) <+ u3 / rz2;

        // Couple in, v1 and v2 to vcm_ref through high passes
        I(h1) <+ V(h1) - kin * kint * ddt(u1);
        I(h1) <+ kint * ddt(V(h1));
        I(h2) <+ V(h2) - kv1 * kv1t * ddt(u2);
        I(h2) <+ kv1t * ddt(V(h2));
        I(h3) <+ V(h3) - kv2 * kv2t * ddt(u3);
        I(h3) <+ kv2t * ddt(V(h3));

        // Hold vcm at vcm_ref behind CC4's output impedance
        V(ecm, vss) <+ vcm0 + V(h1) + V(h2) + V(h3);
        V(zcm) <+ rcm * I(zcm) + lcm * ddt(I(zcm));

        // Drive out from v2 (CC5), held at vcm0 in power-down
        I(s5) <+ V(s5) - a5 * (u3 + a5z * ddt(u3));
        I(s5) <+ a5p * ddt(V(s5));
        V(out, vss) <+ vcm0 + on * V(s5);

        // Draw the power-down current
        I(vdd, vss) <+ ipd * (1 - on);
    end
endmodule
