// Transimpedance of the krater-optic core against DC photocurrent, across the AGC's three regions
`include "disciplines.vams"

module tia_agc(in, out);
    inout in, out;
    electrical in, out, level;

    // core rest levels
    parameter real in_rest = 0.6;
    parameter real in_share = 0.25;

    // M10 as an EKV channel
    parameter real ispec = 2e-5;
    parameter real vt = 0.33;
    parameter real n = 1.1;
    parameter real theta = 0.0;
    parameter real body = 0.0;

    // gain of the inverter cascade, lowered by the gain-control devices
    parameter real a0 = 15;
    parameter real gc = 0.01;
    parameter real vtg = 0.32;
    parameter real wg = 0.04;
    parameter real qg = 2;
    parameter real iout = 1e-3;

    // peak path: M10's gate-source voltage against its drop
    parameter real vgs0 = 0.35;
    parameter real dvreg = 0.16;
    parameter real vreg = 0.035;
    parameter real wreg = 0.003;
    parameter real stop = 1;
    parameter real vtop = 0.05;
    parameter real wtop = 0.01;

    // mean path: M11's share against the drop, and its conductance at in
    parameter real gmean = 1;
    parameter real vmean = 0.085;
    parameter real wmean = 0.001;
    parameter real ileak = 0;
    parameter real early = 1;
    parameter real iknee = 1e-3;

    // the agc's own conductance at in
    parameter real gagc = 0;

    // the AGC's time constant: the gain follows the light's level, not the signal
    parameter real tau = 1e-6;

    real ut, light, low, high, drop, gate, vo, i10, step, gf, gr, gain, ishunt, zt, vdc;
    integer k;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real channel;
        input vgs, vds, vout, ut, ispec, vt, n, theta, body, in_rest;
        real vgs, vds, vout, ut, ispec, vt, n, theta, body, in_rest;
        real vth, forward, reverse;
        begin
            vth = vt + body * (vout - in_rest);
            forward = pow(softplus((vgs - vth) / (2 * n * ut)), 2);
            reverse = pow(softplus((vgs - vth - n * vds) / (2 * n * ut)), 2);
            channel = ispec * (forward - reverse) / (1 + theta * ut * softplus((vgs - vth) / ut));
        end
    endfunction

    analog function real regulated;
        input drop, vgs0, dvreg, vreg, wreg, stop, vtop, wtop;
        real drop, vgs0, dvreg, vreg, wreg, stop, vtop, wtop;
        begin
            regulated = vgs0 + dvreg * 0.5 * (1 + tanh(0.5 * (drop - vreg) / wreg))
                        + stop * wtop * softplus((drop - vtop) / wtop);
        end
    endfunction

    analog begin
        ut = $vt;

        // the light's level, low-passed like the AGC's own loops
        I(level) <+ V(level) - I(in);
        I(level) <+ ddt(tau * V(level));
        light = V(level);

        // drop across M10: M10 and the shunt together carry the light, by bisection
        low = -0.2;
        high = 0.6;
        for (k = 0; k < 60; k = k + 1) begin
            drop = 0.5 * (low + high);
            gate = regulated(drop, vgs0, dvreg, vreg, wreg, stop, vtop, wtop);
            vo = in_rest - (1 - in_share) * drop;
            if (channel(gate, drop, vo, ut, ispec, vt, n, theta, body, in_rest)
                + ileak + gmean * wmean * softplus((drop - vmean) / wmean) > light)
                high = drop;
            else
                low = drop;
        end
        drop = 0.5 * (low + high);
        gate = regulated(drop, vgs0, dvreg, vreg, wreg, stop, vtop, wtop);
        vo = in_rest - (1 - in_share) * drop;
        i10 = channel(gate, drop, vo, ut, ispec, vt, n, theta, body, in_rest);

        // M10's conductances seen from out (gf) and from in (gr), gate held
        step = 1e-5;
        gr = (channel(gate, drop + step, vo, ut, ispec, vt, n, theta, body, in_rest)
              - channel(gate, drop - step, vo, ut, ispec, vt, n, theta, body, in_rest)) / (2 * step);
        gf = (channel(gate + step, drop + step, vo - step, ut, ispec, vt, n, theta, body, in_rest)
              - channel(gate - step, drop - step, vo + step, ut, ispec, vt, n, theta, body, in_rest)) / (2 * step);

        // cascade gain, shunt conductance, and the loop's transimpedance
        gain = a0 / pow(1 + gc * softplus((gate - drop - vtg) / wg), qg) / (1 + max(i10, 0) / iout);
        ishunt = ileak + gmean * wmean * softplus((drop - vmean) / wmean);
        zt = 1 / (gf + (gr + ishunt / (early * sqrt(1 + ishunt / iknee)) + gagc) / gain);

        // in at its level, out at its DC level less the signal through zt
        V(in) <+ in_rest + in_share * drop;
        vdc = vo;
        V(out) <+ vdc - zt * (I(in) - light);
    end
endmodule
