// Dewbeam LNA model

`include "constants.vams"
`include "disciplines.vams"

module dewbeam_lna(rfin, rfout, vcc, gnd);
    inout rfin, rfout, vcc, gnd;
    electrical rfin, rfout, vcc, gnd;
    electrical cin_plate, bnode, bias, lb_mid, bl, b1, bi, ei, e1, el, le_mid;
    electrical mid, b2i, c2, lc_mid, vcore, core_plate, cout_plate;

    // input network
    parameter real cin = 2e-12 from (0:inf);
    parameter real rcin = 0.05 from [0:inf);
    parameter real rchoke = 2.5e3 from (0:inf);
    parameter real cchoke = 0 from [0:inf);
    parameter real lb = 1.4e-9 from (0:inf);
    parameter real rlb = 11.4 from (0:inf);
    parameter real rbus_b = 0.5 from (0:inf);
    parameter real rbus_e = 0.2 from (0:inf);
    parameter real le = 92e-12 from (0:inf);
    parameter real rle = 0.75 from (0:inf);

    // pair
    parameter real rb = 5 from (0:inf);
    parameter real cpi = 120e-15 from [0:inf);
    parameter real gpi = 6e-4 from [0:inf);
    parameter real re = 3.5 from (0:inf);
    parameter real cmu = 10e-15 from [0:inf);
    parameter real ic0 = 5e-3 from (0:inf);
    parameter real gm = 0.19 from (0:inf);
    parameter real cb = 0 from [0:inf);
    parameter real ce = 0 from [0:inf);
    parameter real cbe = 0 from [0:inf);

    // cascode
    parameter real cmid = 30e-15 from [0:inf);
    parameter real cpi2 = 120e-15 from [0:inf);
    parameter real gm2 = 0.19 from (0:inf);
    parameter real rb2 = 150 from (0:inf);
    parameter real cmu2 = 15e-15 from [0:inf);
    parameter real cc = 25e-15 from [0:inf);
    parameter real cce = 0 from [0:inf);

    // output tank and supply
    parameter real lc = 0.75e-9 from (0:inf);
    parameter real rlc = 6.1 from (0:inf);
    parameter real rp = 150 from (0:inf);
    parameter real cp = 0 from [0:inf);
    parameter real cout = 300e-15 from (0:inf);
    parameter real rcout = 0.05 from [0:inf);
    parameter real rout = 1.48e3 from (0:inf);
    parameter real crout = 0 from [0:inf);
    parameter real ccore = 8e-12 from (0:inf);
    parameter real rccore = 0.05 from [0:inf);
    parameter real rfeed = 54 from (0:inf);

    branch (bnode, lb_mid) lb_branch;
    branch (el, le_mid) le_branch;
    branch (vcore, lc_mid) lc_branch;

    real vbe, vt, junction;

    analog begin
        // DC-block, and the choke from the bias node
        // The bias node stands for the replica. It sits at the drop of ic0 across the emitter
        // side, so the junction voltage is zero at the operating point and gm is the slope there.
        I(rfin, cin_plate) <+ V(rfin, cin_plate) / max(rcin, 1e-6);
        I(cin_plate, bnode) <+ ddt(cin * V(cin_plate, bnode));
        V(bias, gnd) <+ ic0 * (re + rbus_e + rle);
        I(bnode, bias) <+ V(bnode, bias) / rchoke + ddt(cchoke * V(bnode, bias));

        // Lb with its loss and the base bus
        V(lb_branch) <+ lb * ddt(I(lb_branch));
        I(lb_mid, bl) <+ V(lb_mid, bl) / rlb;
        I(bl, b1) <+ V(bl, b1) / rbus_b;

        // pair junction, an exponential of slope gm at the operating point
        // Its second- and third-order terms are checked against the pair's DC sweep by the bench.
        vt = ic0 / gm;
        vbe = V(bi, ei);
        junction = limexp(vbe / vt);

        // pair input, base current following the collector's
        I(b1, bi) <+ V(b1, bi) / rb;
        I(bi, ei) <+ gpi * vt * (junction - 1) + ddt(cpi * vbe);
        I(ei, e1) <+ V(ei, e1) / re;
        I(bi, mid) <+ ddt(cmu * V(bi, mid));
        I(b1, gnd) <+ ddt(cb * V(b1, gnd));
        I(e1, gnd) <+ ddt(ce * V(e1, gnd));
        I(b1, e1) <+ ddt(cbe * V(b1, e1));

        // pair collector current
        I(mid, ei) <+ ic0 * junction;

        // Le with its loss and the emitter bus
        I(e1, el) <+ V(e1, el) / rbus_e;
        V(le_branch) <+ le * ddt(I(le_branch));
        I(le_mid, gnd) <+ V(le_mid, gnd) / rle;

        // cascode, its base held at AC ground behind rb2
        I(mid, gnd) <+ ddt(cmid * V(mid, gnd));
        I(b2i, mid) <+ gpi * gm2 / gm * V(b2i, mid) + ddt(cpi2 * V(b2i, mid));
        I(c2, mid) <+ gm2 * V(b2i, mid);
        I(b2i, gnd) <+ V(b2i, gnd) / rb2;
        I(b2i, c2) <+ ddt(cmu2 * V(b2i, c2));
        I(c2, gnd) <+ ddt(cc * V(c2, gnd));
        I(c2, e1) <+ ddt(cce * V(c2, e1));

        // output tank, Lc with its loss and the damping resistor across it
        V(lc_branch) <+ lc * ddt(I(lc_branch));
        I(lc_mid, c2) <+ V(lc_mid, c2) / rlc;
        I(vcore, c2) <+ V(vcore, c2) / rp + ddt(cp * V(vcore, c2));

        // supply feed and bypass
        I(vcc, vcore) <+ V(vcc, vcore) / rfeed;
        I(vcore, core_plate) <+ V(vcore, core_plate) / max(rccore, 1e-6);
        I(core_plate, gnd) <+ ddt(ccore * V(core_plate, gnd));

        // output DC-block and shunt
        I(c2, cout_plate) <+ V(c2, cout_plate) / max(rcout, 1e-6);
        I(cout_plate, rfout) <+ ddt(cout * V(cout_plate, rfout));
        I(rfout, gnd) <+ V(rfout, gnd) / rout + ddt(crout * V(rfout, gnd));
    end
endmodule
