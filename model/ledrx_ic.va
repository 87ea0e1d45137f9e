// Behavioural model of the on-chip cell ledrx_ic, with its parameters fitted at one corner.
`include "constants.vams"
`include "disciplines.vams"

module ledrx_ic_va(vdd, vss, en, rfin, s, d);
    inout vdd, vss, en, rfin, s, d;
    electrical vdd, vss, en, rfin, s, d;
    electrical g, gi, x, ramp, e;

    // INPUT NETWORK
    parameter real cb = 3e-12 from (0:inf);         // DC block
    parameter real cg = 100e-15 from [0:inf);       // shunt at g: Miller Cgd1, junctions, wire
    parameter real rb = 40e3 from (0:inf);          // gate bias resistor
    parameter real rg = 3 from (0:inf);             // gate resistance
    parameter real ct = 260e-15 from (0:inf);       // gate to source
    parameter real cs = 100e-15 from [0:inf);       // source junctions and wire

    // GAIN AND COMPRESSION
    parameter real gm = 35e-3 from (0:inf);
    parameter real gmb = 6e-3 from [0:inf);         // body effect, bulk on vss
    parameter real cx = 200e-15 from [0:inf);       // cascode node
    parameter real isat = 4e-3 from (0:inf);
    parameter real idq = 4e-3 from [0:inf);
    parameter real iaux = 0.5e-3 from [0:inf);      // bias and replica, vdd to vss

    // DRAIN NODE
    parameter real cd = 1.2e-12 from [0:inf);
    parameter real gd = 7e-3 from [0:inf);

    // NOISE
    parameter real gamma = 1 from [0:inf);

    // ENABLE
    parameter real tdelay = 40e-9 from (0:inf);     // en edge to the end of the fast pulse
    parameter real trise = 2e-9 from (0:inf);
    parameter real width = 0.02 from (0:1);         // sharpness of the delay's threshold
    parameter real tclear = 0.3e-9 from (0:inf);    // ramp's discharge with en low

    real ven, tau, gain, drive;

    analog begin
        // ENABLE STATE
        // ramp runs to 2 with tau, so it passes 1 after tdelay; e follows the step that crossing makes.
        // With en low ramp empties within tclear, so every rising edge starts from zero.
        ven = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.02));
        tau = tdelay / ln(2);
        I(ramp) <+ (1 + (1 - ven) * (tau / tclear - 1)) * (V(ramp) - 2 * ven);
        I(ramp) <+ ddt(tau * V(ramp));
        I(e) <+ V(e) - 0.5 * (1 + tanh((V(ramp) - 1) / width));
        I(e) <+ ddt(trise * V(e));
        gain = max(V(e), 0);

        // INPUT NETWORK
        I(rfin, g) <+ ddt(cb * V(rfin, g));
        I(g, vss) <+ ddt(cg * V(g, vss));
        I(g, s) <+ V(g, s) / rb;
        I(g, gi) <+ V(g, gi) / rg;
        I(gi, s) <+ ddt(ct * V(gi, s));
        I(s, vss) <+ ddt(cs * V(s, vss));

        // DRAIN CURRENT
        // M1 drives x; the cascode, of M1's size, passes x's current on to d with gm.
        drive = gm * V(gi, s) + gmb * V(vss, s);
        I(x, s) <+ gain * (idq + isat * tanh(drive / isat));
        I(x, vss) <+ ddt(cx * V(x, vss));
        I(d, x) <+ gain * idq - gm * V(x, vss);
        I(vdd, vss) <+ gain * iaux;

        // DRAIN NODE
        I(d, vdd) <+ ddt(cd * V(d, vdd)) + gd * V(d, vdd);

        // NOISE
        I(x, s) <+ white_noise(4 * `P_K * $temperature * gamma * gm * gain, "channel");
        I(g, gi) <+ white_noise(4 * `P_K * $temperature / rg, "rg");
        I(g, s) <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(d, vdd) <+ white_noise(4 * `P_K * $temperature * gd, "tank");
    end
endmodule
