// ---------------------------------------------------------------------------
// enakora.va: behavioural model of Enakora, one receive channel's front end
// (LNA, active balun, the balun's output impedance), 27.5 to 32.5 GHz.
// Fitted by measure/model_fit.py; compile with openvaf, load with pre_osdi.
//
// Equations, s = jw, L(s) = 1 / (1 + s tau), tau = 1 / (2 pi fp):
//   input        Zin = rin + s lin + 1 / (s cin)            series, rfin to ground
//   noise        x0  = V(rfin) + en_noise                    white, en V/sqrt(Hz)
//   LNA          u   = sum_k g_k x_k,  x_k = L^k x0          k = 0..5
//   third order  w   = u + k3r u^3 + k3i d(u^3)/dt / (2 pi f0)
//                    (at f0: w = u + (k3r + j k3i) u^3 on the fundamental)
//   balun        z   = sum_k b_k y_k,  y_k = L^k w           siemens
//   outputs      i_p = z A_p(s),  i_n = -z 10^(-imb_db/20) A_n(s)
//                A(s) = (1 - s t) / (1 + s t), t = tan(|phase_deg| / 2) / (2 pi f0)
//                on the late side (n if phase_deg > 0, p if < 0), 1 on the other,
//                so at f0 i_n / i_p = -10^(-imb_db/20) exp(-j phase_deg)
//   each output  Zout = 1 / (s co) + 1 / (gt + s ct + 1 / (rt + s lt)),
//                the Norton current i driven into the pin, in parallel with Zout
//   across       I into outn += sum_k y21_k L^k V(outp),  k = 0..3
//                I into outp += sum_k y12_k L^k V(outn)
//                (the collector's voltage feeds the pair's input through Cf,
//                so one output's voltage moves the other's current)
//
// Continuous time only (no delays, transitions or events). en is the only
// noise source: every other branch is an ideal, noiseless contribution.
// Nodes whose potential stands for a current hold it as i * RZ (RZ = 1 kohm),
// so that they sit at volt-like levels under ngspice's tolerances.
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

`define RZ 1.0e3

module enakora_model(rfin, outp, outn);
    inout rfin, outp, outn;
    electrical rfin, outp, outn;
    // input: cin's upper plate, and RZ times the input current
    electrical ci, iin;
    // LNA lags, nonlinearity output, balun lags
    electrical x0, x1, x2, x3, x4, x5, w, y1, y2, y3;
    // lags of each output's voltage, for the cross admittances
    electrical qp1, qp2, qp3, qn1, qn2, qn3;
    // all-pass lowpass nodes (RZ times the lowpassed balun current)
    electrical ap, an;
    // output networks: node t after co, RZ times the rt-lt branch current
    electrical tp, tn, jp, jn;

    // input impedance
    parameter real rin = 50.0 from [0:inf);        // ohm
    parameter real lin = 0.5e-9 from [0:inf);      // H
    parameter real cin = 56e-15 from (0:inf);      // F
    // input-referred noise voltage at the port
    parameter real en = 0.5e-9 from [0:inf);       // V/sqrt(Hz)
    // lag pole of both chains
    parameter real fp = 30e9 from (0:inf);         // Hz
    // LNA gain to c2 on the lag basis
    parameter real g0 = 1.0;
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    // complex third-order coefficient at f0
    parameter real k3r = 0.0;                      // 1/V^2
    parameter real k3i = 0.0;                      // 1/V^2
    parameter real f0 = 30e9 from (0:inf);         // Hz
    // balun transconductance on the lag basis
    parameter real b0 = 0.01;                      // S
    parameter real b1 = 0.0;                       // S
    parameter real b2 = 0.0;                       // S
    parameter real b3 = 0.0;                       // S
    // n side against p side at f0
    parameter real imb_db = 0.0;                   // dB, n smaller when > 0
    parameter real phase_deg = 0.0 from (-180:180); // deg, n lags when > 0
    // output networks
    parameter real co_p = 0.6e-12 from (0:inf);    // F
    parameter real gt_p = 0.0 from [0:inf);        // S
    parameter real ct_p = 50e-15 from [0:inf);     // F
    parameter real rt_p = 170.0 from [0:inf);      // ohm
    parameter real lt_p = 0.4e-9 from (0:inf);     // H
    parameter real co_n = 0.6e-12 from (0:inf);    // F
    parameter real gt_n = 0.0 from [0:inf);        // S
    parameter real ct_n = 50e-15 from [0:inf);     // F
    parameter real rt_n = 170.0 from [0:inf);      // ohm
    parameter real lt_n = 0.4e-9 from (0:inf);     // H
    // cross admittances on the lag basis: into outn per volt at outp, and back
    parameter real y21_0 = 0.0;                    // S
    parameter real y21_1 = 0.0;                    // S
    parameter real y21_2 = 0.0;                    // S
    parameter real y21_3 = 0.0;                    // S
    parameter real y12_0 = 0.0;                    // S
    parameter real y12_1 = 0.0;                    // S
    parameter real y12_2 = 0.0;                    // S
    parameter real y12_3 = 0.0;                    // S

    real tau, tlag, t_p, t_n, scale_n;
    real u, u3, z, i_p, i_n;

    analog begin
        tau = 1.0 / (2.0 * `M_PI * fp);
        tlag = tan(abs(phase_deg) * `M_PI / 360.0) / (2.0 * `M_PI * f0);
        t_p = (phase_deg < 0.0) ? tlag : 0.0;
        t_n = (phase_deg > 0.0) ? tlag : 0.0;
        scale_n = pow(10.0, -imb_db / 20.0);

        // Zin: V(rfin, ci) = rin i + lin di/dt, cin dV(ci)/dt = i, i = V(iin) / RZ
        I(rfin, ci) <+ V(iin) / `RZ;
        I(iin) <+ (rin * V(iin) + lin * ddt(V(iin))) / `RZ - V(rfin, ci);
        I(ci) <+ cin * ddt(V(ci));

        // x0 = V(rfin) + en_noise, through a 1 S branch
        I(x0) <+ V(x0) - V(rfin);
        I(x0) <+ white_noise(en * en, "en");

        // LNA: tau dx_k/dt + x_k = x_(k-1)
        I(x1) <+ tau * ddt(V(x1)) + V(x1) - V(x0);
        I(x2) <+ tau * ddt(V(x2)) + V(x2) - V(x1);
        I(x3) <+ tau * ddt(V(x3)) + V(x3) - V(x2);
        I(x4) <+ tau * ddt(V(x4)) + V(x4) - V(x3);
        I(x5) <+ tau * ddt(V(x5)) + V(x5) - V(x4);
        u = g0 * V(x0) + g1 * V(x1) + g2 * V(x2) + g3 * V(x3) + g4 * V(x4) + g5 * V(x5);

        // w = u + k3r u^3 + k3i d(u^3)/dt / (2 pi f0)
        u3 = u * u * u;
        I(w) <+ V(w) - u - k3r * u3 - k3i * ddt(u3) / (2.0 * `M_PI * f0);

        // balun: tau dy_k/dt + y_k = y_(k-1), y_0 = w
        I(y1) <+ tau * ddt(V(y1)) + V(y1) - V(w);
        I(y2) <+ tau * ddt(V(y2)) + V(y2) - V(y1);
        I(y3) <+ tau * ddt(V(y3)) + V(y3) - V(y2);
        z = b0 * V(w) + b1 * V(y1) + b2 * V(y2) + b3 * V(y3);

        // all-passes as 2 lowpass - input: t dv/dt + v = RZ z
        I(ap) <+ t_p * ddt(V(ap)) + V(ap) - `RZ * z;
        I(an) <+ t_n * ddt(V(an)) + V(an) - `RZ * z;
        i_p = 2.0 * V(ap) / `RZ - z;
        i_n = -scale_n * (2.0 * V(an) / `RZ - z);

        // Norton currents driven into the pins
        I(outp) <+ -i_p;
        I(outn) <+ -i_n;

        // Zout, p side: co to tp; gt, ct and rt + lt from tp to ground
        I(outp, tp) <+ co_p * ddt(V(outp, tp));
        I(tp) <+ gt_p * V(tp) + ct_p * ddt(V(tp));
        I(tp) <+ V(jp) / `RZ;
        I(jp) <+ (rt_p * V(jp) + lt_p * ddt(V(jp))) / `RZ - V(tp);

        // Zout, n side
        I(outn, tn) <+ co_n * ddt(V(outn, tn));
        I(tn) <+ gt_n * V(tn) + ct_n * ddt(V(tn));
        I(tn) <+ V(jn) / `RZ;
        I(jn) <+ (rt_n * V(jn) + lt_n * ddt(V(jn))) / `RZ - V(tn);

        // cross admittances: each output's voltage, lagged, drives the other's current
        I(qp1) <+ tau * ddt(V(qp1)) + V(qp1) - V(outp);
        I(qp2) <+ tau * ddt(V(qp2)) + V(qp2) - V(qp1);
        I(qp3) <+ tau * ddt(V(qp3)) + V(qp3) - V(qp2);
        I(qn1) <+ tau * ddt(V(qn1)) + V(qn1) - V(outn);
        I(qn2) <+ tau * ddt(V(qn2)) + V(qn2) - V(qn1);
        I(qn3) <+ tau * ddt(V(qn3)) + V(qn3) - V(qn2);
        I(outn) <+ y21_0 * V(outp) + y21_1 * V(qp1) + y21_2 * V(qp2) + y21_3 * V(qp3);
        I(outp) <+ y12_0 * V(outn) + y12_1 * V(qn1) + y12_2 * V(qn2) + y12_3 * V(qn3);
    end
endmodule
