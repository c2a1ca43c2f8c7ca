// aaf: sixth-order Gm-C Butterworth ladder as its node equations, normal mode

`include "disciplines.vams"

`define U(vi, vo) unit(vi, vo, gm, go, a3, a21, a12, a03)

module aaf(inp, inn, outp, outn, vcm, bw1, bw0, vss);
    inout inp, inn, outp, outn, vcm, bw1, bw0, vss;
    electrical inp, inn, outp, outn, vcm, bw1, bw0, vss;
    electrical x1p, x1n, n2p, n2n, x3p, x3n, n4p, n4n, x5p, x5n;

    // Unit transconductor. Its differential output current is
    // u = gm (vi + a3 vi^3 + a21 vi^2 vo + a12 vi vo^2 + a03 vo^3) + go vo
    // for a differential input vi and output vo, and it flows out of the output node.
    parameter real gm = 0.4e-3 from (0:inf);
    // go takes either sign: the cross-coupled inverters are 2% wider, and with mismatch their
    // negative conductance can win
    parameter real go = 0;
    parameter real a3 = 0;
    parameter real a21 = 0;
    parameter real a12 = 0;
    parameter real a03 = 0;
    parameter real gcm = 0.4e-3 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // common-mode reference and band pins
    parameter real vref = 1.5;
    parameter real vth = 0.6;

    // Node capacitance per side, grounded equivalent of the differential mode. c_ is what every
    // band sees, ca_ and cb_ are the two banks. The defaults are the ideal ladder at 8.5 MHz with
    // G = 0.4 mS, less the 1 pF load on the output.
    parameter real c_x1 = 3.88e-12 from [0:inf);
    parameter real c_n2 = 10.59e-12 from [0:inf);
    parameter real c_x3 = 14.47e-12 from [0:inf);
    parameter real c_n4 = 14.47e-12 from [0:inf);
    parameter real c_x5 = 10.59e-12 from [0:inf);
    parameter real c_n6 = 2.88e-12 from [0:inf);
    parameter real ca_x1 = 0.243e-12 from [0:inf);
    parameter real ca_n2 = 0.662e-12 from [0:inf);
    parameter real ca_x3 = 0.904e-12 from [0:inf);
    parameter real ca_n4 = 0.904e-12 from [0:inf);
    parameter real ca_x5 = 0.662e-12 from [0:inf);
    parameter real ca_n6 = 0.243e-12 from [0:inf);
    parameter real cb_x1 = 0.275e-12 from [0:inf);
    parameter real cb_n2 = 0.750e-12 from [0:inf);
    parameter real cb_x3 = 1.024e-12 from [0:inf);
    parameter real cb_n4 = 1.024e-12 from [0:inf);
    parameter real cb_x5 = 0.750e-12 from [0:inf);
    parameter real cb_n6 = 0.275e-12 from [0:inf);

    real sa, sb;
    real v0, v1, v2, v3, v4, v5, v6;
    real j1, j2, j3, j4, j5, j6;
    real c1, c2, c3, c4, c5, c6;

    analog function real unit;
        input vi, vo, gm, go, a3, a21, a12, a03;
        real vi, vo, gm, go, a3, a21, a12, a03;
        unit = gm * (vi + a3 * vi * vi * vi + a21 * vi * vi * vo + a12 * vi * vo * vo + a03 * vo * vo * vo) + go * vo;
    endfunction

    analog begin
        // band decode: bank a for 7.5 and 8.0 MHz, bank b for 7.5 MHz
        sa = V(bw1, vss) < vth ? 1.0 : 0.0;
        sb = (V(bw1, vss) < vth && V(bw0, vss) < vth) ? 1.0 : 0.0;

        c1 = c_x1 + sa * ca_x1 + sb * cb_x1;
        c2 = c_n2 + sa * ca_n2 + sb * cb_n2;
        c3 = c_x3 + sa * ca_x3 + sb * cb_x3;
        c4 = c_n4 + sa * ca_n4 + sb * cb_n4;
        c5 = c_x5 + sa * ca_x5 + sb * cb_x5;
        c6 = c_n6 + sa * ca_n6 + sb * cb_n6;

        // differential states
        v0 = V(inp, inn);
        v1 = V(x1p, x1n);
        v2 = V(n2p, n2n);
        v3 = V(x3p, x3n);
        v4 = V(n4p, n4n);
        v5 = V(x5p, x5n);
        v6 = V(outp, outn);

        // Differential current into each node, one term a unit. A unit whose input is wired
        // crossed (ip on the n side) sees -v. x1 takes the 2G input, Rs and the coupling from n2.
        j1 = -2 * `U(-v0, v1) - `U(v1, v1) - `U(v2, v1);
        j2 = -`U(-v1, v2) - `U(v3, v2);
        j3 = -`U(-v2, v3) - `U(v4, v3);
        j4 = -`U(-v3, v4) - `U(v5, v4);
        j5 = -`U(-v4, v5) - `U(v6, v5);
        j6 = -`U(-v5, v6) - `U(v6, v6);

        // node equations, half the differential current a side, common mode held at vcm
        I(x1p, vss) <+ c1 * ddt(V(x1p, vss)) - j1 / 2 + gcm * ((V(x1p, vss) + V(x1n, vss)) / 2 - V(vcm, vss));
        I(x1n, vss) <+ c1 * ddt(V(x1n, vss)) + j1 / 2 + gcm * ((V(x1p, vss) + V(x1n, vss)) / 2 - V(vcm, vss));
        I(n2p, vss) <+ c2 * ddt(V(n2p, vss)) - j2 / 2 + gcm * ((V(n2p, vss) + V(n2n, vss)) / 2 - V(vcm, vss));
        I(n2n, vss) <+ c2 * ddt(V(n2n, vss)) + j2 / 2 + gcm * ((V(n2p, vss) + V(n2n, vss)) / 2 - V(vcm, vss));
        I(x3p, vss) <+ c3 * ddt(V(x3p, vss)) - j3 / 2 + gcm * ((V(x3p, vss) + V(x3n, vss)) / 2 - V(vcm, vss));
        I(x3n, vss) <+ c3 * ddt(V(x3n, vss)) + j3 / 2 + gcm * ((V(x3p, vss) + V(x3n, vss)) / 2 - V(vcm, vss));
        I(n4p, vss) <+ c4 * ddt(V(n4p, vss)) - j4 / 2 + gcm * ((V(n4p, vss) + V(n4n, vss)) / 2 - V(vcm, vss));
        I(n4n, vss) <+ c4 * ddt(V(n4n, vss)) + j4 / 2 + gcm * ((V(n4p, vss) + V(n4n, vss)) / 2 - V(vcm, vss));
        I(x5p, vss) <+ c5 * ddt(V(x5p, vss)) - j5 / 2 + gcm * ((V(x5p, vss) + V(x5n, vss)) / 2 - V(vcm, vss));
        I(x5n, vss) <+ c5 * ddt(V(x5n, vss)) + j5 / 2 + gcm * ((V(x5p, vss) + V(x5n, vss)) / 2 - V(vcm, vss));
        I(outp, vss) <+ c6 * ddt(V(outp, vss)) - j6 / 2 + gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
        I(outn, vss) <+ c6 * ddt(V(outn, vss)) + j6 / 2 + gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));

        // inputs
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        V(vcm, vss) <+ vref;
    end
endmodule
