// Behavioural model of the Begonia-Zero compensator: the floating resistor, zref and the error amplifier.
`include "disciplines.vams"
`include "constants.vams"

// FLOATING RESISTOR
// R(code, T) = Rs(T) + Rk(T) code^-p(T). The exponent p carries the pairs'
// inversion level: 0.5 in strong inversion, 1 in weak. Each of Rs, Rk and p
// is a cubic in t = (T - 27 C) / 100 C.
module begonia_r(a, b);
    inout a, b;
    electrical a, b;

    (* type="instance" *) parameter real code = 1 from [1:15];

    parameter real rs0 = 66e3, rs1 = 0, rs2 = 0, rs3 = 0;
    parameter real rk0 = 92e3, rk1 = 0, rk2 = 0, rk3 = 0;
    parameter real p0 = 0.64, p1 = 0, p2 = 0, p3 = 0;
    parameter real ilim1 = 1e-6 from (0:inf);   // 2 I0 at code 1, A
    parameter real c3 = 0;                      // cubic term in x = V / (R Ilim)
    parameter real sharpness = 4 from [1:12];   // how abruptly the current limits

    real t, rs, rk, p, r, ilim, x, u;

    analog begin
        t = ($temperature - `P_CELSIUS0 - 27) / 100;
        rs = rs0 + t * (rs1 + t * (rs2 + t * rs3));
        rk = rk0 + t * (rk1 + t * (rk2 + t * rk3));
        p = p0 + t * (p1 + t * (p2 + t * p3));
        r = rs + rk * pow(code, -p);

        // The tails steer at most 2 I0 into a terminal. The cubic term fades
        // out where the current limits, so the curve stays monotonic.
        ilim = code * ilim1;
        x = V(a, b) / (r * ilim);
        u = x + c3 * x * x * x * exp(-x * x);
        I(a, b) <+ ilim * u / pow(1 + pow(u * u, sharpness / 2), 1 / sharpness);
    end
endmodule

// ZERO REFERENCE
module begonia_zref(zref);
    inout zref;
    electrical zref;

    parameter real vz = 2.0;                    // V
    parameter real zout = 300 from (0:inf);     // ohm

    analog I(zref) <+ (V(zref) - vz) / zout;
endmodule

// ERROR AMPLIFIER
// A transconductor with one pole, limited to imax, an output resistance to
// vmid, and soft clamps at the edges of its output range.
module begonia_amp(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical pole;

    parameter real gm = 75e-6 from (0:inf);     // S
    parameter real imax = 10e-6 from (0:inf);   // A
    parameter real ro = 50e6 from (0:inf);      // ohm
    parameter real vmid = 1.65;                 // V
    parameter real fp = 50e6 from (0:inf);      // Hz
    parameter real vlo = 0.4, vhi = 2.9;        // output range, V
    parameter real vs = 0.03 from (0:inf);      // softness of the clamps, V
    parameter real gclamp = 1e-3 from (0:inf);  // S

    analog begin
        I(pole) <+ V(pole) - V(inp, inn);
        I(pole) <+ ddt(V(pole)) / (`M_TWO_PI * fp);

        I(out) <+ -imax * tanh(gm * V(pole) / imax);
        I(out) <+ (V(out) - vmid) / ro;
        I(out) <+ gclamp * vs * (ln(1 + exp((V(out) - vhi) / vs)) - ln(1 + exp((vlo - V(out)) / vs)));
    end
endmodule
