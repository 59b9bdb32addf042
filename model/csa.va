// Behavioural model of the csa charge-sensitive preamplifier, parameters fitted per corner.
// Valid for a detector of 10 to 33 pF and the line as the testbenches load it (100 ohm to a
// rail at VREF, 10 pF), with VFB open or driven. Beyond the fitted swing OUT is held at the
// output stage's limits, but the core is not, so the recovery from an overload is not
// modelled. The servo is its slow mode as a linear integrator: its power-up timer, fast mode
// and the clipping of its transconductor are not modelled.
`include "constants.vams"
`include "disciplines.vams"

module csa(VDD, VSS, VDDI, IN, OUT, TEST, TEST_EN, VFB, VREF, IBIAS);
    inout VDD, VSS, VDDI, IN, OUT, TEST, TEST_EN, VFB, VREF, IBIAS;
    electrical VDD, VSS, VDDI, IN, OUT, TEST, TEST_EN, VFB, VREF, IBIAS;
    electrical lag, gain, drive, f, trim, tplate;
    electrical m1, m2, m3, m4, m5, m6, m7, m8;

    // CORE
    parameter real vsgin = 0.85;         // V, VDDI - IN at the quiescent point
    parameter real vgq = 2.348;          // V, GAIN at the quiescent point
    parameter real a0 = 2.4e-4;          // 1/|A| at vgq
    parameter real a1 = 0.0;             // 1/V, slope of 1/|A| against GAIN
    parameter real a2 = 0.0;             // 1/V^2
    parameter real a3 = 0.0;             // 1/V^3
    parameter real a4 = 0.0;             // 1/V^4
    parameter real a5 = 0.0;             // 1/V^5
    parameter real a6 = 0.0;             // 1/V^6
    parameter real dlow = -1.0;          // V, fitted range of GAIN about vgq
    parameter real dhigh = 0.1;
    parameter real wu = 4.7e9 from (0:inf);    // rad/s, unity-gain frequency of the core
    parameter real wp = 2e8 from (0:inf);      // rad/s, second pole of the main loop
    parameter real vcurve = 0.034 from (0:inf);  // V, exponential slope of the core's current against IN
    parameter real cfold = 1.5e-12 from [0:inf);   // IN to the fold node, mostly the input device
    parameter real kin = 0.0 from [0:inf);     // fold node against IN, direct
    parameter real wf = 1e9 from (0:inf);      // rad/s, pole of the fold node
    parameter real k0 = 5e-3;            // fold node against GAIN, small-signal
    parameter real k1 = 0.0;             // 1/V
    parameter real k2 = 0.0;             // 1/V^2
    parameter real k3 = 0.0;             // 1/V^3

    // OUTPUT STAGE
    parameter real e0 = 1.455;           // V, open-circuit OUT at vgq
    parameter real e1 = 1.0;
    parameter real e2 = 0.0;
    parameter real e3 = 0.0;
    parameter real rout = 1.0 from (0:inf);     // ohm
    parameter real vlow = 0.1;           // V, lowest OUT of the stage into the line
    parameter real vhigh = 1.55;         // V, highest OUT, the follower's current into the line
    parameter real vknee = 5e-3 from (0:inf);  // V, width of the knee at either limit

    // FEEDBACK AND INPUT
    parameter real cf = 1.04e-12 from (0:inf);
    parameter real ctest = 1.04e-12 from [0:inf);
    parameter real cin = 10e-12 from [0:inf);   // IN to VDDI, mostly the input device
    parameter real vshift = 0.93;        // V, F above OUT at the quiescent point
    parameter real vout0 = 1.455;        // V, quiescent OUT
    parameter real track = 1.0;          // F against OUT
    parameter real rshift = 38e3 from (0:inf);

    // OUTPUT LEVEL SERVO
    parameter real tservo = 2e-3 from (0:inf);  // s, the shift's integration time on OUT - VREF
    parameter real aservo = 500 from (0:inf);   // DC gain from OUT - VREF to the shift

    // DECAY BIAS
    parameter real vsgrep = 1.9;         // V, F above the replica's gate
    parameter real rvfb = 10e6 from (0:inf);
    parameter real cvfb = 1.8e-12 from [0:inf);

    // DISCHARGE CHAIN
    parameter real kf = 7e-8 from (0:inf);      // A/V^2 of the whole chain
    parameter real vtf = 1.0;            // V
    parameter real nf = 1.3 from (0:inf);
    parameter real cnode = 20e-15 from [0:inf);
    parameter real gmin = 1e-12 from [0:inf);  // S across each segment

    // TEST SWITCH, PINS AND SUPPLY
    parameter real ron = 300 from (0:inf);
    parameter real vswitch = 0.1 from (0:inf); // V, width of the enable threshold
    parameter real ribias = 15e3 from (0:inf);
    parameter real idd = 3.0e-3 from [0:inf);
    parameter real iddi = 1.6e-3 from [0:inf);

    real vin0, d, dclip, inverse_gain, veq, vopen, vfloor, vclip, fold_ratio, vfold;
    real phi, kseg, enable;
    real u0, u1, u2, u3, u4, u5, u6, u7, u8, u9;

    // Channel charge term of a segment in the forward-minus-reverse form, so that a segment
    // passes from triode into saturation and reverses without a seam.
    analog function real charge;
        input u, width;
        real u, width, x;
        begin
            x = u / width;
            if (x > 40)
                charge = (width * x) * (width * x);
            else
                charge = (width * ln(1 + exp(x))) * (width * ln(1 + exp(x)));
        end
    endfunction

    // Smooth max(x, 0) over a knee of the given width.
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x / width > 40)
                softplus = x;
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        // CORE
        // IN sits one VSG of the input device below VDDI. The inverse gain is fitted as a polynomial in GAIN and integrated to the input
        // error veq. Outside the fitted range it is held at its edge value.
        vin0 = V(VDDI, VSS) - vsgin;
        d = V(gain, VSS) - vgq;
        dclip = min(max(d, dlow), dhigh);
        inverse_gain = a0 + dclip * (a1 + dclip * (a2 + dclip * (a3 + dclip * (a4 + dclip * (a5 + dclip * a6)))));
        veq = vin0 - dclip * (a0 + dclip * (a1 / 2 + dclip * (a2 / 3 + dclip * (a3 / 4
              + dclip * (a4 / 5 + dclip * (a5 / 6 + dclip * a6 / 7))))))
              - inverse_gain * (d - dclip);
        // The input device is in weak inversion, so the core's current follows IN exponentially.
        I(gain, VSS) <+ vin0 + vcurve * (1 - exp(-(V(lag, VSS) - vin0) / vcurve)) - veq;
        I(gain, VSS) <+ ddt(V(gain, VSS)) / wu;

        // The non-dominant poles of the loop (fold node, follower, shifter) are lumped into
        // one, which IN passes before it reaches the core.
        I(lag, VSS) <+ V(lag, VSS) - V(IN, VSS);
        I(lag, VSS) <+ ddt(V(lag, VSS)) / wp;

        // The fold node follows GAIN by the cascode's small ratio, so the input device's
        // gate-drain capacitance feeds back like a small, level-dependent part of Cf. It also
        // falls by kin as IN rises, up to its own pole, which multiplies that capacitance.
        fold_ratio = k0 + dclip * (k1 + dclip * (k2 + dclip * k3));
        vfold = dclip * (k0 + dclip * (k1 / 2 + dclip * (k2 / 3 + dclip * k3 / 4))) + fold_ratio * (d - dclip)
                - kin * V(drive, VSS);
        I(drive, VSS) <+ V(drive, VSS) - (V(IN, VSS) - vin0);
        I(drive, VSS) <+ ddt(V(drive, VSS)) / wf;
        I(IN, VSS) <+ ddt(cfold * (V(IN, VSS) - vfold));

        // OUTPUT STAGE
        vopen = e0 + e1 * dclip + e2 * dclip * dclip + e3 * dclip * dclip * dclip
                + (e1 + 2 * e2 * dclip + 3 * e3 * dclip * dclip) * (d - dclip);
        vfloor = vlow + softplus(vopen - vlow, vknee);
        vclip = vhigh - softplus(vhigh - vfloor, vknee);
        I(OUT, VSS) <+ (V(OUT, VSS) - vclip) / rout;

        // FEEDBACK AND INPUT
        I(IN, OUT) <+ ddt(cf * V(IN, OUT));
        I(IN, tplate) <+ ddt(ctest * V(IN, tplate));
        I(IN, VDDI) <+ ddt(cin * V(IN, VDDI));
        I(f, VSS) <+ (V(f, VSS) - V(OUT, VSS) - vshift - V(trim, VSS) - (track - 1) * (V(OUT, VSS) - vout0)) / rshift;

        // OUTPUT LEVEL SERVO
        // trim is the servo's change of the shift from vshift, integrated from OUT - VREF
        // with the transconductor's finite gain.
        I(trim, VSS) <+ V(VREF, VSS) - V(OUT, VSS) + V(trim, VSS) / aservo;
        I(trim, VSS) <+ tservo * ddt(V(trim, VSS));

        // DECAY BIAS
        // The replica's gate sits vsgrep below F and reaches VFB through rvfb, so a source on
        // the pin overrides it.
        I(VFB, VSS) <+ (V(VFB, VSS) - V(f, VSS) + vsgrep) / rvfb;
        I(VFB, VSS) <+ ddt(cvfb * V(VFB, VSS));

        // DISCHARGE CHAIN
        // Nine equal segments with their node capacitance, as drawn, so the chain's DC
        // current is that of the fitted whole and its delay that of the drawn line. gmin keeps
        // the inner nodes defined while the chain is off, as it is at the first Newton step.
        phi = 2 * nf * $vt;
        kseg = 9 * kf;
        u0 = V(IN, VFB) - vtf;
        u1 = V(m1, VFB) - vtf;
        u2 = V(m2, VFB) - vtf;
        u3 = V(m3, VFB) - vtf;
        u4 = V(m4, VFB) - vtf;
        u5 = V(m5, VFB) - vtf;
        u6 = V(m6, VFB) - vtf;
        u7 = V(m7, VFB) - vtf;
        u8 = V(m8, VFB) - vtf;
        u9 = V(f, VFB) - vtf;
        I(IN, m1) <+ kseg * (charge(u0, phi) - charge(u1, phi)) + gmin * V(IN, m1);
        I(m1, m2) <+ kseg * (charge(u1, phi) - charge(u2, phi)) + gmin * V(m1, m2);
        I(m2, m3) <+ kseg * (charge(u2, phi) - charge(u3, phi)) + gmin * V(m2, m3);
        I(m3, m4) <+ kseg * (charge(u3, phi) - charge(u4, phi)) + gmin * V(m3, m4);
        I(m4, m5) <+ kseg * (charge(u4, phi) - charge(u5, phi)) + gmin * V(m4, m5);
        I(m5, m6) <+ kseg * (charge(u5, phi) - charge(u6, phi)) + gmin * V(m5, m6);
        I(m6, m7) <+ kseg * (charge(u6, phi) - charge(u7, phi)) + gmin * V(m6, m7);
        I(m7, m8) <+ kseg * (charge(u7, phi) - charge(u8, phi)) + gmin * V(m7, m8);
        I(m8, f) <+ kseg * (charge(u8, phi) - charge(u9, phi)) + gmin * V(m8, f);
        I(m1, VSS) <+ ddt(cnode * V(m1, VSS));
        I(m2, VSS) <+ ddt(cnode * V(m2, VSS));
        I(m3, VSS) <+ ddt(cnode * V(m3, VSS));
        I(m4, VSS) <+ ddt(cnode * V(m4, VSS));
        I(m5, VSS) <+ ddt(cnode * V(m5, VSS));
        I(m6, VSS) <+ ddt(cnode * V(m6, VSS));
        I(m7, VSS) <+ ddt(cnode * V(m7, VSS));
        I(m8, VSS) <+ ddt(cnode * V(m8, VSS));

        // TEST INJECTION
        enable = 1 / (1 + exp(-(V(TEST_EN, VSS) - V(VDD, VSS) / 2) / vswitch));
        I(tplate, TEST) <+ enable * V(tplate, TEST) / ron;
        I(tplate, VSS) <+ (1 - enable) * V(tplate, VSS) / ron;

        // PINS AND SUPPLY
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / ribias;
        I(VDD, VSS) <+ idd;
        I(VDDI, VSS) <+ iddi;
    end
endmodule
