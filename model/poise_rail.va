// Poise-Rail behavioural model for OpenVAF. Continuous time only, so no cross, timer,
// transition, idtmod or absdelay: the test-pin lags are RC nodes instead.
// Defaults are the tt card (model/cards/poise_rail_tt.lib, 3.3 V, 27 C) to four digits; the
// model bench refits every parameter on the card at each corner (vsoft, rout, iref, vtw and
// taupd are fixed).

`include "constants.vams"
`include "disciplines.vams"

module poise_rail(VDD, VSS, VDDD, INP, INN, OUT, IBIAS, TM_NOFF, TM_POFF, PD);
    inout VDD, VSS, VDDD, INP, INN, OUT, IBIAS, TM_NOFF, TM_POFF, PD;
    electrical VDD, VSS, VDDD, INP, INN, OUT, IBIAS, TM_NOFF, TM_POFF, PD;
    electrical xn, xp, yn, yp, dyn, dyp, sn, sp, son;

    // input pairs: plateau gm, hand-over centre and width (V above VSS), tail-limited current
    parameter real gmn = 0.0002163 from (0:inf);
    parameter real gmp = 0.0002185 from (0:inf);
    parameter real vcn = 1.924;
    parameter real wn = 0.04981 from (0:inf);
    parameter real vcp = 1.934;
    parameter real wp = 0.05943 from (0:inf);
    parameter real ilimn = 2.529e-05 from (0:inf);
    parameter real ilimp = 2.206e-05 from (0:inf);
    parameter real vosn = 3.563e-05;
    parameter real vosp = 5.8e-05;
    parameter real vos = 0;

    // first stage (Miller integrator); each pair's path to the output has its own
    // non-dominant pole pair and zero (n: fold cascodes, p: bottom mirror)
    parameter real cm = 2.66e-12 from (0:inf);
    parameter real r1 = 4.726e+08 from (0:inf);
    parameter real tau2n = 4.388e-09 from (0:inf);
    parameter real q2n = 1.049 from (0:inf);
    parameter real tauzn = 3.418e-09;
    parameter real tau2p = 4.272e-09 from (0:inf);
    parameter real q2p = 0.9324 from (0:inf);
    parameter real tauzp = 4.272e-09;

    // loop gain's fall with the output level near each rail (the output stage leaving its
    // high-gain region): a logistic edge at each side, its level and width
    parameter real vfl = 0.0851;
    parameter real wfl = 0.09148 from (0:inf);
    parameter real vfh = 3.161;
    parameter real wfh = 0.07178 from (0:inf);

    // output swing and drive
    parameter real vol = 0.01175 from [0:inf);
    parameter real voh = 0.01286 from [0:inf);
    parameter real vsoft = 0.02 from (0:inf);
    parameter real rout = 20 from (0:inf);

    // input capacitance at INP as seen in unity gain: floor, slope, hand-over bump, rise near
    // the top of the range (the followers' bootstrap lost)
    parameter real cin0 = 6.794e-13 from [0:inf);
    parameter real cin1 = -1.063e-13;
    parameter real cinb = 2.657e-13 from [0:inf);
    parameter real vinb = 1.917;
    parameter real winb = 0.06284 from (0:inf);
    parameter real cinr = 1.563e-12 from [0:inf);
    parameter real vinr = 2.57;
    parameter real winr = 0.07862 from (0:inf);

    // supply and reference
    parameter real iq = 0.0003805 from [0:inf);
    parameter real vibias = 0.7922 from (0:inf);
    parameter real iref = 10e-6 from (0:inf);

    // test pins: decode threshold at VDDD/2, tail lags
    parameter real vtw = 0.03 from (0:inf);
    parameter real taunon = 3.996e-08 from (0:inf);
    parameter real taunoff = 3.648e-08 from (0:inf);
    parameter real taupon = 8.338e-08 from (0:inf);
    parameter real taupoff = 3.474e-08 from (0:inf);

    // power-down: supply current, bias going off and waking up
    parameter real ipd = 3.185e-07 from [0:inf);
    parameter real taupd = 0.1e-6 from (0:inf);
    parameter real tauwake = 3.024e-07 from (0:inf);

    real vcm_in, vd, vdd, biasok, noff, poff, tn, tp, kn, kp, taun, taup;
    real in1, ip1, vmid, vlo, vhi, vsum, vc, vo, iout, ibias;
    real vin, qin, vdddok, pd, on, tauon, fo;

    analog function real sig;
        input u;
        real u;
        sig = (u > -40) ? 1.0 / (1.0 + exp(-u)) : exp(u);
    endfunction

    analog function real softplus;
        input u, s;
        real u, s;
        softplus = (u / s > 30) ? u : s * ln(1.0 + exp(u / s));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vcm_in = 0.5 * (V(INP, VSS) + V(INN, VSS));

        // reference pin: a diode-like load; no reference, no tails
        I(IBIAS, VSS) <+ iref * V(IBIAS, VSS) / vibias;
        ibias = iref * V(IBIAS, VSS) / vibias;
        biasok = sig((ibias - 0.5 * iref) / (0.05 * iref));

        // logic pins: with VDDD absent every pin reads low
        vdddok = sig((V(VDDD, VSS) - 0.5) / vtw);
        pd = vdddok * sig((V(PD, VSS) - 0.5 * V(VDDD, VSS)) / vtw);

        // power-down: the bias goes off through taupd and comes back through tauwake
        tauon = taupd + (tauwake - taupd) * sig((1.0 - pd - V(son)) / 0.01);
        I(son) <+ (V(son) - (1.0 - pd)) / tauon;
        I(son) <+ ddt(V(son));
        on = biasok * V(son);

        // test-pin decode (xor), then each tail's on/off lag
        noff = vdddok * sig((V(TM_NOFF, VSS) - 0.5 * V(VDDD, VSS)) / vtw);
        poff = vdddok * sig((V(TM_POFF, VSS) - 0.5 * V(VDDD, VSS)) / vtw);
        tn = 1.0 - noff * (1.0 - poff);
        tp = 1.0 - poff * (1.0 - noff);
        taun = taunoff + (taunon - taunoff) * sig((tn - V(sn)) / 0.01);
        taup = taupoff + (taupon - taupoff) * sig((tp - V(sp)) / 0.01);
        I(sn) <+ (V(sn) - tn) / taun;
        I(sn) <+ ddt(V(sn));
        I(sp) <+ (V(sp) - tp) / taup;
        I(sp) <+ ddt(V(sp));

        // pair weights against the input common mode: logistic transitions
        kn = on * V(sn) * sig((vcm_in - vcn) / wn);
        kp = on * V(sp) * sig((vcp - vcm_in) / wp);

        // input charge at INP
        vin = V(INP, VSS);
        qin = cin0 * vin + 0.5 * cin1 * vin * vin + 4.0 * cinb * winb * sig((vin - vinb) / winb)
              + cinr * softplus(vin - vinr, winr);
        I(INP, VSS) <+ ddt(qin);

        // offset: each pair's own, weighted by its share of the gm
        vd = V(INP, INN) + vos + (kn * gmn * vosn + kp * gmp * vosp) / (kn * gmn + kp * gmp + 1e-12);

        // differential current, each pair limited by its tail (slew), its small-signal part
        // scaled by the output level's factor
        fo = sig((V(OUT, VSS) - vfl) / wfl) * sig((vfh - V(OUT, VSS)) / wfh);
        in1 = kn * ilimn * tanh(fo * gmn * vd / ilimn);
        ip1 = kp * ilimp * tanh(fo * gmp * vd / ilimp);

        // first stage: Miller integrator with its output resistance (gain, dominant pole), one
        // state for each pair's current, referred to the output about VDD/2; their sum is held
        // inside the swing by a smooth clamp, and follows OUT in power-down, where the output
        // stage is off and the Miller capacitor holds the output's level
        vmid = 0.5 * vdd;
        vlo = vol;
        vhi = vdd - voh;
        vsum = vmid + V(xn, VSS) + V(xp, VSS);
        vc = vlo + softplus(vsum - vlo, vsoft) - softplus(vsum - vhi, vsoft);
        I(VSS, xn) <+ in1;
        I(xn, VSS) <+ ddt(cm * V(xn, VSS)) + V(xn, VSS) / r1 + (vsum - vc) / 1e3
                      + (1.0 - V(son)) * (vsum - V(OUT, VSS)) / 1e3;
        I(VSS, xp) <+ ip1;
        I(xp, VSS) <+ ddt(cm * V(xp, VSS)) + V(xp, VSS) / r1 + (vsum - vc) / 1e3
                      + (1.0 - V(son)) * (vsum - V(OUT, VSS)) / 1e3;

        // non-dominant pole pair and zero of each path:
        // tau2^2 y'' + tau2/q2 y' + y = x + tauz x', with dy = tau2 y'
        I(dyn, VSS) <+ (V(dyn, VSS) - ddt(tau2n * V(yn, VSS))) / 1e3;
        I(yn, VSS) <+ (V(yn, VSS) + V(dyn, VSS) / q2n + ddt(tau2n * V(dyn, VSS))
                      - V(xn, VSS) - ddt(tauzn * V(xn, VSS))) / 1e3;
        I(dyp, VSS) <+ (V(dyp, VSS) - ddt(tau2p * V(yp, VSS))) / 1e3;
        I(yp, VSS) <+ (V(yp, VSS) + V(dyp, VSS) / q2p + ddt(tau2p * V(dyp, VSS))
                      - V(xp, VSS) - ddt(tauzp * V(xp, VSS))) / 1e3;
        vo = vmid + V(yn, VSS) + V(yp, VSS);
        vo = vlo + softplus(vo - vlo, vsoft) - softplus(vo - vhi, vsoft);

        // output stage: sources from VDD, sinks to VSS, each side smoothed over 1 uA and drawing
        // nothing at zero output current; off in power-down (OUT left to the load)
        iout = V(son) * (vo - V(OUT, VSS)) / rout;
        I(VDD, OUT) <+ softplus(iout, 1e-6) - 1e-6 * ln(2.0);
        I(OUT, VSS) <+ softplus(-iout, 1e-6) - 1e-6 * ln(2.0);

        // supply current: quiescent, and in power-down the leakage
        I(VDD, VSS) <+ iq * on + ipd * (1.0 - V(son));
    end
endmodule
