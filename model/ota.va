// ------------------------------------------------------------------------------------------------
// ota.va: behavioural model of the cross-coupled quad transconductor
// ------------------------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module waitra_ota(inp, inn, outp, outn, vb, cmc, ib, vdd, vss);
    inout inp, inn, outp, outn, vb, cmc, ib, vdd, vss;
    electrical inp, inn, outp, outn, vb, cmc, ib, vdd, vss;

    // second pole, an internal node in volts per 100 uA
    electrical pole;

    // ---- polynomials in dvb = vb - vbref ----
    parameter real vbref = 0.45;
    parameter real gm0   = 60e-6;       // S
    parameter real gm1   = 0.0;
    parameter real gm2   = 0.0;
    parameter real gm3   = 0.0;
    parameter real a30   = 0.0;         // 1/V^2
    parameter real a31   = 0.0;
    parameter real a32   = 0.0;
    parameter real fp0   = 60e6;        // Hz
    parameter real fp1   = 0.0;
    parameter real fp2   = 0.0;
    parameter real cout0 = 0.0;         // F, per side
    parameter real cout1 = 0.0;
    parameter real cout2 = 0.0;

    // ---- constants of the corner ----
    parameter real go    = 0.0;         // S, per side, differential
    parameter real cin   = 0.0;         // F, per input
    parameter real gcm   = 100e-6;      // S, output sinks against cmc
    parameter real cmc0  = 0.8;         // V, cmc that balances the output branch at vhold
    parameter real gocm  = 0.0;         // S, per side, common mode
    parameter real vhold = 1.0;         // V, output voltage of the cmc0 balance
    parameter real icm   = 20e-6;       // A, output-branch current, the reach of the cmc control
    parameter real ccmc  = 0.0;         // F
    parameter real gib   = 14e-6;       // S, the ib diode
    parameter real cvb   = 0.0;         // F

    // ---- limits outside the fitted range ----
    parameter real vmax  = 0.5;         // V, differential input of the polynomial
    parameter real fpmin = 1e6;         // Hz
    parameter real grail = 1e-3;        // S, outputs beyond the rails
    parameter real wrail = 0.05;        // V

    // the internal node holds current as voltage; gnode only scales its equation
    localparam real unit  = 1e-4;
    localparam real gnode = 1e-3;

    real vd, dvb, gm, a3, fp, cout, limit, vc, tp, instant, current, sink;

    // identity within +-reach, then a tanh of width reach / 5, so the slope stays continuous
    analog function real soft;
        input x, reach;
        real x, reach, width, excess;
        begin
            width = 0.2 * reach;
            excess = abs(x) - reach;
            if (excess <= 0)
                soft = x;
            else if (x > 0)
                soft = reach + width * tanh(excess / width);
            else
                soft = -reach - width * tanh(excess / width);
        end
    endfunction

    // zero inside the rails, then quadratic for wrail and linear beyond
    analog function real rail;
        input x, width;
        real x, width;
        begin
            if (x <= 0)
                rail = 0;
            else if (x < width)
                rail = x * x / (2 * width);
            else
                rail = x - width / 2;
        end
    endfunction

    analog begin
        vd  = V(inp, inn);
        dvb = V(vb, vss) - vbref;

        gm   = gm0 + dvb * (gm1 + dvb * (gm2 + dvb * gm3));
        a3   = a30 + dvb * (a31 + dvb * a32);
        fp   = fp0 + dvb * (fp1 + dvb * fp2);
        cout = cout0 + dvb * (cout1 + dvb * cout2);
        if (fp < fpmin)
            fp = fpmin;
        tp = 1 / (`M_TWO_PI * fp);

        // the cubic must keep a positive slope over the limited input
        limit = vmax;
        if (a3 > 0 && limit > 0.4 / sqrt(a3))
            limit = 0.4 / sqrt(a3);
        vc = soft(vd, limit);

        // ---- transconductance through the second pole ----
        instant = gm * (vc - a3 * vc * vc * vc);
        I(pole) <+ gnode * (V(pole) - instant / unit) + ddt(gnode * tp * V(pole));
        current = unit * V(pole);

        // ---- outputs: current out of outp, into outn ----
        I(outp, vss) <+ -current;
        I(outn, vss) <+ current;
        I(outp, outn) <+ 0.5 * go * V(outp, outn);
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));

        // ---- output common mode from the node's cmfb, bounded by the branch current ----
        // The cmfb stays a transistor cell and closes its loop through cmc, as in the transistor
        // filter. An output common mode held by the model would leave that loop open and run the
        // cmfb's integrator to a rail. gocm acts on the common mode alone, so go stays the whole
        // differential conductance.
        sink = gcm * (V(cmc, vss) - cmc0) + gocm * (0.5 * (V(outp, vss) + V(outn, vss)) - vhold);
        I(outp, vss) <+ soft(sink, icm);
        I(outn, vss) <+ soft(sink, icm);
        I(cmc, vss)  <+ ddt(ccmc * V(cmc, vss));

        // ---- outputs held between the rails, as the cascodes hold them ----
        I(outp, vss) <+ grail * (rail(V(outp, vdd), wrail) - rail(V(vss, outp), wrail));
        I(outn, vss) <+ grail * (rail(V(outn, vdd), wrail) - rail(V(vss, outn), wrail));

        // ---- input, bias and control pins ----
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(ib, vss)  <+ gib * V(ib, vss);
        I(vb, vss)  <+ ddt(cvb * V(vb, vss));
    end
endmodule
