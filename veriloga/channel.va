// behavioural view of the channel's terminals, fitted per kit and corner by python -m centroidcells.model
`include "constants.vams"
`include "disciplines.vams"

module channel_va(vdd, vss, pd, out, iset, ibias, rst, rstb, cp, cpb, rd, rdb);
    inout vdd, vss, pd, out, iset, ibias, rst, rstb, cp, cpb, rd, rdb;
    electrical vdd, vss, pd, out, iset, ibias, rst, rstb, cp, cpb, rd, rdb;
    // the stored current of the copier, 1 V for 1 uA
    electrical held;

    // Mrep and Mg, EKV law of the source-gate voltage with mobility degradation
    parameter real ispec = 10e-6 from (0:inf);
    parameter real vth = 0.6;
    parameter real slope = 0.05 from (0:inf);
    parameter real theta = 0 from [0:inf);
    parameter real ratio = 1.0 from (0:inf);

    // pd: device capacitance and its slope with pd, leakage into pd at four levels of pd, reset gate
    parameter real cpd = 0.1e-12 from [0:inf);
    parameter real cpd_slope = 0;
    parameter real cpd_v = 0.5;
    parameter real leak_v1 = 0.3;
    parameter real leak_v2 = 0.4;
    parameter real leak_v3 = 0.5;
    parameter real leak_v4 = 0.6;
    parameter real leak_i1 = 0;
    parameter real leak_i2 = 0;
    parameter real leak_i3 = 0;
    parameter real leak_i4 = 0;
    parameter real rreset = 30e3 from (0:inf);

    // copy time constant, and the memory error at four stored currents: the output step when cp falls and
    // its drift in hold, both in the output's sense
    parameter real tau = 50e-9 from (0:inf);
    parameter real level1 = 1e-6;
    parameter real level2 = 2e-6;
    parameter real level3 = 5e-6;
    parameter real level4 = 10e-6;
    parameter real offset1 = 0;
    parameter real offset2 = 0;
    parameter real offset3 = 0;
    parameter real offset4 = 0;
    parameter real droop1 = 0;
    parameter real droop2 = 0;
    parameter real droop3 = 0;
    parameter real droop4 = 0;

    // output: held resistance at vdd/2, and the knees of the copier (low) and of Mg (high)
    parameter real rout = 100e6 from (0:inf);
    parameter real knee_low = 0.05 from (0:inf);
    parameter real knee_high = 0.1 from (0:inf);

    // supply current besides Mrep, Mg and ibias, and the load on ibias
    parameter real idd = 5e-6 from [0:inf);
    parameter real rbias = 600e3 from (0:inf);

    analog function real ekv;
        input vsg, ispec, vth, slope, theta;
        real vsg, ispec, vth, slope, theta, arg, soft;
        begin
            arg = (vsg - vth) / (2 * slope);
            if (arg > 40)
                soft = arg;
            else
                soft = ln(1 + exp(arg));
            ekv = ispec * soft * soft / (1 + theta * soft);
        end
    endfunction

    analog function real pwl4;
        input x, x1, x2, x3, x4, y1, y2, y3, y4;
        real x, x1, x2, x3, x4, y1, y2, y3, y4;
        begin
            if (x <= x1)
                pwl4 = y1;
            else if (x <= x2)
                pwl4 = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x <= x3)
                pwl4 = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x <= x4)
                pwl4 = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else
                pwl4 = y4;
        end
    endfunction

    analog function real closed;
        input gate, supply;
        real gate, supply;
        begin
            closed = min(max(gate / supply, 0), 1);
        end
    endfunction

    real supply, middle, reset, copy, read, mg, stored, offset, droop, high, low;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        middle = supply / 2;
        reset = closed(V(rst, vss), supply);
        copy = closed(V(cp, vss), supply);
        read = closed(V(rd, vss), supply);

        // Mrep on iset, and the reset gate from pd to it
        I(vdd, iset) <+ ekv(V(vdd, iset), ispec, vth, slope, theta);
        I(pd, iset) <+ (reset / rreset + 1e-14) * V(pd, iset);

        // pd
        I(pd, vss) <+ ddt(cpd * V(pd, vss) + cpd_slope * (V(pd, vss) - cpd_v) * (V(pd, vss) - cpd_v) / 2);
        I(vss, pd) <+ pwl4(V(pd, vss), leak_v1, leak_v2, leak_v3, leak_v4, leak_i1, leak_i2, leak_i3, leak_i4);
        mg = ratio * ekv(V(vdd, pd), ispec, vth, slope, theta);

        // copy and hold
        stored = V(held) * 1e-6;
        offset = pwl4(stored, level1, level2, level3, level4, offset1, offset2, offset3, offset4);
        droop = pwl4(stored, level1, level2, level3, level4, droop1, droop2, droop3, droop4);
        I(held) <+ tau * ddt(V(held)) - copy * (mg * 1e6 - V(held)) + (1 - copy) * tau * droop * 1e6 + 1e-12 * V(held);

        // read through the knees, referred to vdd/2
        high = tanh(V(vdd, out) / knee_high) / tanh(middle / knee_high);
        low = tanh(V(out, vss) / knee_low) / tanh(middle / knee_low);
        I(vdd, out) <+ read * mg * high;
        I(out, vss) <+ read * ((stored - offset) * low + (V(out, vss) - middle) / rout);
        I(vdd, vss) <+ (1 - read) * mg + idd;

        I(vdd, ibias) <+ V(vdd, ibias) / rbias;
    end
endmodule
