// signals inside are currents carried as voltages on internal nodes, 1 V for 1 uA

`include "disciplines.vams"
`include "constants.vams"

module meaphase_va(vdd, vss, iref, en, code4, code3, code2, code1, code0, io1p, io1n, io2p, io2n);
    inout vdd, vss, iref, en, code4, code3, code2, code1, code0, io1p, io1n, io2p, io2n;
    electrical vdd, vss, iref, en, code4, code3, code2, code1, code0, io1p, io1n, io2p, io2n;
    electrical q1, q2, t1a, t1b, z1, t2a, t2b, z2, y, det1, det2, vint, vc;

    // p-terminal resistance, ln(rp) = rp_a0 + rp_a1 x + rp_a2 x^2 with x = ln(ib / 1 uA)
    parameter real rp_a0 = 9.5;
    parameter real rp_a1 = -0.7;
    parameter real rp_a2 = 0.0;
    // p-loop current against its linear part, i = q (1 + rp_alpha (q / ib)^2)
    parameter real rp_alpha = 0.0;

    // section: capacitor, p and n path gains and the taps' three poles, each a power of ib about 5 uA
    parameter real cap = 34e-12 from (0:inf);
    parameter real gain_p16 = 0.95 from (0:inf);
    parameter real gain_p_m = 0.0;
    parameter real gain_n16 = 0.9 from (0:inf);
    parameter real gain_n_m = 0.0;
    parameter real tap_tau16 = 20e-9 from (0:inf);
    parameter real tap_m = 0.5;

    // inverter gain k = k_max / (1 + (k_i / iba)^k_m) in range 1, and its lag
    parameter real k_max = 2.0 from (0:inf);
    parameter real k_i = 2e-6 from (0:inf);
    parameter real k_m = 1.0 from (0:inf);
    parameter real inv_tau = 20e-9 from (0:inf);

    // ra of each range against range 1
    parameter real ra2 = 2.0;
    parameter real ra3 = 4.0;
    parameter real ra4 = 11.43;

    // amplitude loop, values of the rect and ota5t netlists in range 1
    parameter real iset = 5e-6;
    parameter real rdet = 100e3;
    parameter real tau_det = 0.25e-6;
    parameter real tau_filter = 0.16e-6;
    parameter real ota_gm = 0.38e-6;
    parameter real ota_tail = 0.125e-6;
    parameter real rz = 1.2e6;
    parameter real cint = 24.6e-12;
    parameter real steer_idle = 0.8e-6;
    parameter real steer_full = 4e-6;
    parameter real tau_vc = 0.3e-6;
    // rdeg in series with 1/gm of both steering sources, which rises as the range scales their currents
    parameter real rdeg = 50e3;
    parameter real rgm = 56e3;

    // enable: the hold sets apf1 a fixed step away from rest, and cint is preset
    parameter real kick = 1.5;
    parameter real tau_hold = 50e-9;
    parameter real rin = 10e3;
    parameter real gout = 1e-9;
    // states are volts for microamperes, and their equations are scaled to microamperes over 0.1 us
    parameter real scale_eq = 1e-13;

    real vsup, half, e, on, any, b4, b3, b2, b1, b0, m8, m4, scale, code, iref_in, ib, x, rp;
    real tau1, ip1, ip2, qn1, qn2, gain_p, gain_n, tau_tap, r_gain, irect, isteer, iba, ki_range, ra_range, k;
    real verr, iota, io1, io2, eps;

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 1.0 / (1.0 + exp(-(v - threshold) / 0.05));
    endfunction

    analog function real softplus;
        input v, width;
        real v, width;
        softplus = width * ln(1.0 + exp(v / width));
    endfunction

    analog begin
        vsup = V(vdd, vss);
        half = vsup / 2;

        // inputs as levels
        e = level(V(en, vss), half);
        b4 = level(V(code4, vss), half);
        b3 = level(V(code3, vss), half);
        b2 = level(V(code2, vss), half);
        b1 = level(V(code1, vss), half);
        b0 = level(V(code0, vss), half);
        code = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;

        // code 0 holds the oscillator stopped as en low does
        any = 1 - (1 - b4) * (1 - b3) * (1 - b2) * (1 - b1) * (1 - b0);
        on = e * any;

        // range: level biases and set point halve, ra doubles, iout gain doubles for each range down
        m8 = b4 + b3 - b4 * b3;
        m4 = m8 + b2 - m8 * b2;
        scale = 0.125 + 0.125 * m4 + 0.25 * m8 + 0.5 * b4;
        r_gain = 2.5 / scale;
        ra_range = b4 + (1 - b4) * (m8 * ra2 + (1 - m8) * (m4 * ra3 + (1 - m4) * ra4));

        // dac: ib = code x iref / 32
        I(iref, vss) <+ V(iref, vss) / rin;
        iref_in = max(V(iref, vss) / rin, 0.0);
        ib = (code + 0.5 * (1 - any)) * iref_in / 32 + 1e-12;

        // section rp and time constants
        x = ln(ib / 1e-6);
        rp = exp(rp_a0 + rp_a1 * x + rp_a2 * x * x);
        tau1 = cap * rp;
        gain_p = gain_p16 * pow(ib / 5e-6, gain_p_m);
        gain_n = gain_n16 * pow(ib / 5e-6, gain_n_m);
        tau_tap = tap_tau16 * pow(ib / 5e-6, -tap_m);

        // p loops, large signal
        qn1 = V(q1) / (ib * 1e6);
        qn2 = V(q2) / (ib * 1e6);
        ip1 = V(q1) * (1 + rp_alpha * qn1 * qn1);
        ip2 = V(q2) * (1 + rp_alpha * qn2 * qn2);

        // apf1 fed by the inverter, apf2 by apf1, each state as d/dt = rate
        I(q1) <+ scale_eq * (ddt(V(q1)) - on * (2 * V(y) - ip1) / tau1 + (1 - on) * (V(q1) - kick * scale) / tau_hold);
        I(q2) <+ scale_eq * (ddt(V(q2)) - on * (2 * V(z1) - ip2) / tau1 + (1 - on) * V(q2) / tau_hold);
        I(t1a) <+ scale_eq * (ddt(V(t1a)) - (on * (gain_p * ip1 - gain_n * V(y)) - V(t1a)) / tau_tap);
        I(t1b) <+ scale_eq * (ddt(V(t1b)) - (V(t1a) - V(t1b)) / tau_tap);
        I(z1) <+ scale_eq * (ddt(V(z1)) - (V(t1b) - V(z1)) / tau_tap);
        I(t2a) <+ scale_eq * (ddt(V(t2a)) - (on * (gain_p * ip2 - gain_n * V(z1)) - V(t2a)) / tau_tap);
        I(t2b) <+ scale_eq * (ddt(V(t2b)) - (V(t2a) - V(t2b)) / tau_tap);
        I(z2) <+ scale_eq * (ddt(V(z2)) - (V(t2b) - V(z2)) / tau_tap);

        ki_range = k_i * pow(ra_range, -1.0 / k_m);

        // full-wave rectifier of two quadrature taps
        eps = 1e-3 * scale;
        irect = sqrt(V(z1) * V(z1) + eps * eps) + sqrt(V(z2) * V(z2) + eps * eps);

        // detector, two poles
        I(det1) <+ scale_eq * (ddt(V(det1)) - (irect - V(det1)) / tau_det);
        I(det2) <+ scale_eq * (ddt(V(det2)) - (V(det1) - V(det2)) / tau_filter);

        // ota into cint, shorted while disabled
        verr = rdet * 1e-6 * (V(det2) - iset * 1e6 * scale);
        iota = ota_tail * tanh(ota_gm * verr / ota_tail);
        I(vint) <+ scale_eq * (ddt(V(vint)) - on * iota / cint + (1 - on) * V(vint) / tau_hold);
        I(vc) <+ scale_eq * (ddt(V(vc)) - (V(vint) + rz * (1 + m8 - b4 + 3 * (m4 - m8)) * iota - V(vc)) / tau_vc);

        // steering pair, iba at twice the steered current
        isteer = softplus(steer_idle * scale - V(vc) / (rdeg + rgm / scale), 0.02e-6 * scale);
        isteer = steer_full * scale - softplus(steer_full * scale - isteer, 0.02e-6 * scale);
        iba = 2 * isteer + 1e-12;

        // inverter
        k = k_max / (1 + pow(ki_range / iba, k_m));
        I(y) <+ scale_eq * (ddt(V(y)) - (-on * k * V(z2) - V(y)) / inv_tau);

        // outputs, io1 from two apf1 taps and io2 from apf2 and the inverted inverter
        io1 = on * r_gain * 2 * V(z1) * 1e-6;
        io2 = on * r_gain * (V(z2) - V(y)) * 1e-6;
        I(vdd, io1p) <+ io1;
        I(vdd, io1n) <+ -io1;
        I(vdd, io2p) <+ io2;
        I(vdd, io2n) <+ -io2;
        I(io1p, vss) <+ gout * V(io1p, vss);
        I(io1n, vss) <+ gout * V(io1n, vss);
        I(io2p, vss) <+ gout * V(io2p, vss);
        I(io2n, vss) <+ gout * V(io2n, vss);
    end
endmodule
