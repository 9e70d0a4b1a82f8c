#!/usr/bin/env python3
"""Envelope simulation of the amplitude loop, with rect and ota5t as their block benches measure them."""
import math

import numpy as np

KICK = 0.3                 # amplitude at the enable edge, relative to the final one
OSC_DELAY = 0.08           # envelope response delay of the two all-pass sections, cycles
CODES = {1: (4, 45e3), 16: (1, 400e3), 31: (1, 600e3)}   # code: (range, f0)

# Ra'/Ra against typical: Rp from the gm of p-loop devices at 6 uA, over the rppd sheet resistance
CORNERS = {
    "typ": dict(ratio=1.000),
    "slow": dict(ratio=1.047),
    "fast": dict(ratio=0.980),
    "cold": dict(ratio=0.843),
}
BENCH = {}   # filled from TABLE below


# K of the transistor inverter at 400 kHz against IBa, range 1 (inv_gain.sp)
INVERTER_IBA = [0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 12]
INVERTER_K = {
    "typ": [0.456, 0.699, 0.850, 0.956, 1.035, 1.098, 1.193, 1.261, 1.314, 1.392, 1.451, 1.504],
    "slow": [0.439, 0.678, 0.830, 0.938, 1.019, 1.084, 1.180, 1.253, 1.316, 1.412, 1.446, 1.451],
    "fast": [0.473, 0.716, 0.863, 0.966, 1.044, 1.105, 1.197, 1.264, 1.315, 1.392, 1.446, 1.487],
    "cold": [0.508, 0.764, 0.918, 1.023, 1.101, 1.162, 1.253, 1.319, 1.372, 1.461, 1.504, 1.513],
}


def k_of(iba, ratio, rng, inverter=None):
    """Inverter gain, envelope growth pi (K - 1) neper a cycle."""
    if inverter:
        return float(np.interp(math.log(max(iba, 1e-9) * 1e6), np.log(INVERTER_IBA), INVERTER_K[inverter]))
    ra = 20e3 * 2 ** (rng - 1)
    rp = 9e3 * ratio * (5e-6 / max(iba, 1e-12)) ** 0.7
    return 2 * ra / (ra + 2 * rp)


def fit_steering(points, rails):
    """Fit -v = n Ut ln((I/f)/((It - I)/(1 - f))) + R (I - f It) + v0 to the bench's steering curve.

    IBa rises as vc falls, because the steering pair is PMOS.
    """
    v = -np.array([p[0] for p in points])
    i = np.array([p[1] for p in points]) * 1e-6
    best = None
    for it in np.linspace(i.max() + 0.2e-6, i.max() + 4e-6, 39):
        for frac in np.linspace(0.15, 0.3, 31):
            for nut in (0.03, 0.04, 0.05, 0.06):
                logs = nut * np.log((i / frac) / ((it - i) / (1 - frac)))
                basis = np.vstack([i - frac * it, np.ones_like(i)]).T
                coef, *_ = np.linalg.lstsq(basis, v - logs, rcond=None)
                err = np.sum((basis @ coef + logs - v) ** 2)
                if best is None or err < best[0]:
                    best = (err, it, frac, nut, coef[0], coef[1])
    _, it, frac, nut, r, v0 = best
    return dict(it=it, frac=frac, nut=nut, r=r, v0=v0, vlow=rails[0], vhigh=rails[1])


def steering(s):
    """IBa against vc - vs, ascending in vc - vs."""
    it = s["it"]
    i = np.linspace(1e-4, 1 - 1e-4, 4001) * it
    v = -(s["nut"] * np.log((i / s["frac"]) / ((it - i) / (1 - s["frac"])))
          + s["r"] * (i - s["frac"] * it) + s["v0"])
    return v[::-1], i[::-1]


def simulate(corner, code, cycles=150, inverter=None):
    b = BENCH[corner]
    rng, f0 = CODES[code]
    d = 2 ** (rng - 1)
    vref = b["vref"] / d
    vtab, itab = steering(b["steer"][rng])
    taus = (b["taud"], b["tauf"], b["rz"] * b["cvc"])
    spc = max(60, int(math.ceil(8 / (f0 * min(taus)))))
    dt = 1 / f0 / spc
    x = math.log(KICK)
    vdet = vin = vc = vcap = 0.0
    k0 = k_of(float(np.interp(0.0, vtab, itab)), CORNERS[corner]["ratio"], rng, inverter)
    keff = k0
    amps = np.empty(cycles)
    for step in range(cycles * spc):
        iba = float(np.interp(vc, vtab, itab))
        k = k_of(iba, CORNERS[corner]["ratio"], rng, inverter)
        i = b["itail"] * math.tanh(b["gm"] * (vin - vref) / b["itail"])
        if (vc <= b["steer"][rng]["vlow"] and i < 0) or (vc >= b["steer"][rng]["vhigh"] and i > 0):
            i = 0.0
        iz = (vc - vcap) / b["rz"]
        vc += dt * (i - iz) / b["cvc"]
        vcap += dt * iz / b["cint"]
        vin += dt * (vdet - vin) / b["tauf"]
        vdet += dt * (vref * math.exp(x) * (1 + b["rect_error"]) - vdet) / b["taud"]
        keff += dt * (k - keff) * f0 / OSC_DELAY
        x += dt * math.pi * f0 * (keff - 1)
        if step % spc == spc - 1:
            amps[step // spc] = math.exp(x)
    final = amps[-10:].mean()
    outside = np.where(np.abs(amps / final - 1) > 0.05)[0]
    return dict(k0=k0, overshoot=100 * (amps.max() / final - 1),
                settle=int(outside[-1] + 1) if len(outside) else 0,
                final=final, wander=100 * (amps[-20:].max() - amps[-20:].min()) / final)


def linear_loop(corner, code):
    """Proportional gain, crossover, phase margin and the ripple of K at f0 and 4 f0."""
    b = BENCH[corner]
    rng, f0 = CODES[code]
    d = 2 ** (rng - 1)
    ratio = CORNERS[corner]["ratio"]
    lo, hi = 1e-10, 1e-4
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if k_of(mid, ratio, rng) > 1 else (mid, hi)
    ieq = lo
    vtab, itab = steering(b["steer"][rng])
    slope = np.gradient(np.log(itab), vtab)
    g_steer = abs(float(np.interp(ieq, itab[::-1], slope[::-1])))
    # dK/dln(IBa) = 0.7 K (1 - K/2), 0.35 at K = 1
    kp = 0.35 * g_steer * b["gm"] * b["vref"] / d * b["rz"]
    w = 2 * math.pi * np.logspace(1, 8, 7000)
    s = 1j * w
    z = b["rz"] + 1 / (s * b["cint"])
    z = z / (1 + s * b["cvc"] * z) / b["rz"]
    filt = 1 / ((1 + s * b["taud"]) * (1 + s * b["tauf"]))
    loop = math.pi * f0 * kp * z * filt * np.exp(-s * OSC_DELAY / f0) / s
    cross = int(np.where(np.abs(loop) < 1)[0][0])
    margin = 180 + math.degrees(np.angle(loop[cross]))
    # the bench takes the ripple at vdet at 400 kHz, after the detector pole, so other codes
    # are scaled by that pole; the 4 f0 part is the quadrature sum, the f0 part is the lag of
    # the rectifier's mirrored half and the taps' offset
    ripples = []
    for harmonic, measured in ((4, b["ripple"]), (1, b["ripple1"])):
        sh = 2j * math.pi * harmonic * f0
        raw = measured * abs(1 + 2j * math.pi * harmonic * 400e3 * b["taud"])
        zh = (b["rz"] + 1 / (sh * b["cint"])) / (1 + sh * b["cvc"] * (b["rz"] + 1 / (sh * b["cint"]))) / b["rz"]
        ripples.append(kp * raw * abs(zh / ((1 + sh * b["taud"]) * (1 + sh * b["tauf"]))))
    return dict(kp=kp, fc=w[cross] / 2 / math.pi, margin=margin % 360, dk4=ripples[0], dk1=ripples[1])


def thd_per_ripple(harmonic, f0=400e3, eps=0.002, cycles=40, spc=256):
    """THD of the linear core when K carries a ripple at harmonic x f0 of amplitude eps, per unit eps."""
    tau = 1 / (2 * math.pi * f0)
    dt = 1 / f0 / spc
    y1, y2, t, out = 0.5, 0.0, 0.0, []

    def rate(t, y1, y2):
        k = 1 + eps * math.cos(2 * math.pi * harmonic * f0 * t)
        u1 = -2 * k * (y2 - y1) / (1 + k)
        z1 = 2 * y1 - u1
        return (u1 - y1) / tau, (z1 - y2) / tau, z1

    for _ in range(cycles * spc):
        a1, b1, z = rate(t, y1, y2)
        a2, b2, _ = rate(t + dt / 2, y1 + dt / 2 * a1, y2 + dt / 2 * b1)
        a3, b3, _ = rate(t + dt / 2, y1 + dt / 2 * a2, y2 + dt / 2 * b2)
        a4, b4, _ = rate(t + dt, y1 + dt * a3, y2 + dt * b3)
        y1 += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        y2 += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
        t += dt
        out.append(z)
    spectrum = np.abs(np.fft.rfft(np.array(out[-20 * spc:])))
    harmonics = [spectrum[20 * h] for h in range(2, 11)]
    return math.sqrt(sum(h * h for h in harmonics)) / spectrum[20] / eps


# block bench figures by corner (ota5t_loop.sp and rect_transfer.sp): vref (V), gm (S), rz (Ohm),
# the vc node capacitance (F) fitted to the filter phase at 316 kHz, the detector and input filter
# time constants (s) from rppd and cap_cmim at the corner, the ota tail (A), the rectifier error,
# the 4 f0 and f0 ripple of vdet, the steering curve (vc - vs in V, IBa in uA) and the ota output
# rails (vc - vs in V), at range 1 and range 4
TABLE = {
    "typ": dict(vref=0.629, gm=0.381e-6, rz=1.179e6, cint=24.6e-12, cvc=0.271e-12,
             taud=0.243e-6, tauf=0.165e-6, itail=0.125e-6,
             rect_error=0.0155, ripple=0.0415, ripple1=0.0153,
             steer={1: [(-0.4, 6.972), (-0.3, 5.687), (-0.2, 4.311), (-0.1, 2.953), (0.0, 1.706), (0.05, 1.161), (0.1, 0.699), (0.2, 0.135)],
                    4: [(-0.4, 1.094), (-0.3, 1.089), (-0.2, 1.024), (-0.1, 0.68), (0.0, 0.218), (0.05, 0.0813), (0.1, 0.0232), (0.2, 0.0014)]},
             rails={1: (-0.5, 1.359), 4: (-0.5, 0.943)}),
    "slow": dict(vref=0.699, gm=0.337e-6, rz=1.311e6, cint=27.1e-12, cvc=0.275e-12,
              taud=0.296e-6, tauf=0.2e-6, itail=0.125e-6,
              rect_error=0.0151, ripple=0.0352, ripple1=0.0154,
              steer={1: [(-0.4, 6.306), (-0.3, 5.136), (-0.2, 3.931), (-0.1, 2.757), (0.0, 1.68), (0.05, 1.206), (0.1, 0.792), (0.2, 0.227)],
                     4: [(-0.4, 1.072), (-0.3, 1.057), (-0.2, 0.941), (-0.1, 0.597), (0.0, 0.213), (0.05, 0.0951), (0.1, 0.0351), (0.2, 0.0036)]},
              rails={1: (-0.469, 1.358), 4: (-0.469, 0.907)}),
    "fast": dict(vref=0.562, gm=0.421e-6, rz=1.053e6, cint=22.1e-12, cvc=0.272e-12,
              taud=0.196e-6, tauf=0.133e-6, itail=0.125e-6,
              rect_error=0.0161, ripple=0.0492, ripple1=0.0151,
              steer={1: [(-0.4, 7.633), (-0.3, 6.276), (-0.2, 4.729), (-0.1, 3.174), (0.0, 1.741), (0.05, 1.122), (0.1, 0.61), (0.2, 0.071)],
                     4: [(-0.4, 1.122), (-0.3, 1.121), (-0.2, 1.092), (-0.1, 0.773), (0.0, 0.224), (0.05, 0.069), (0.1, 0.0147), (0.2, 0.0005)]},
              rails={1: (-0.507, 1.359), 4: (-0.506, 0.979)}),
    "cold": dict(vref=0.687, gm=0.414e-6, rz=1.287e6, cint=27.1e-12, cvc=0.25e-12,
              taud=0.291e-6, tauf=0.198e-6, itail=0.125e-6,
              rect_error=0.0134, ripple=0.0357, ripple1=0.015,
              steer={1: [(-0.4, 6.912), (-0.3, 5.63), (-0.2, 4.271), (-0.1, 2.93), (0.0, 1.69), (0.05, 1.143), (0.1, 0.674), (0.2, 0.108)],
                     4: [(-0.4, 1.084), (-0.3, 1.082), (-0.2, 1.041), (-0.1, 0.712), (0.0, 0.216), (0.05, 0.0715), (0.1, 0.0164), (0.2, 0.0006)]},
              rails={1: (-0.598, 1.314), 4: (-0.597, 0.868)}),
}

for name, row in TABLE.items():
    BENCH[name] = dict(row, steer={rng: fit_steering(row["steer"][rng], row["rails"][rng]) for rng in (1, 4)})


def main():
    factor4, factor1 = thd_per_ripple(4), thd_per_ripple(1)
    print(f"thd per unit of K ripple: {factor4:.3f} at 4 f0, {factor1:.3f} at f0")
    for corner in BENCH:
        for code in CODES:
            lin = linear_loop(corner, code)
            run = simulate(corner, code)
            print(f"{corner:5s} code {code:2d}: K0 {run['k0']:.3f}  overshoot {run['overshoot']:5.1f} %"
                  f"  settling {run['settle']:3d} cycles  final {run['final']:.3f}"
                  f"  wander {run['wander']:.2f} %  Kp {lin['kp']:.2f}"
                  f"  fc {lin['fc'] / 1e3:6.1f} kHz = f0/{CODES[code][1] / lin['fc']:.1f}"
                  f"  margin {lin['margin']:4.0f} deg  K ripple {100 * lin['dk4']:.3f} % at 4 f0"
                  f" {100 * lin['dk1']:.3f} % at f0  thd {100 * math.hypot(lin['dk4'] * factor4, lin['dk1'] * factor1):.3f} %")

    print("with K of the transistor inverter")
    for corner in BENCH:
        for code in (16, 31):
            run = simulate(corner, code, inverter=corner)
            print(f"{corner:5s} code {code:2d}: K0 {run['k0']:.3f}  overshoot {run['overshoot']:5.1f} %"
                  f"  settling {run['settle']:3d} cycles  final {run['final']:.3f}")

    print("sensitivity to Ra'/Ra at the typical bench figures")
    for ratio in (0.8, 0.9, 1.1, 1.2):
        CORNERS["typ"]["ratio"] = ratio
        for code in (16, 31):
            run = simulate("typ", code)
            print(f"Ra'/Ra x {ratio:.1f} code {code:2d}: K0 {run['k0']:.3f}  overshoot {run['overshoot']:5.1f} %"
                  f"  settling {run['settle']:3d} cycles")


if __name__ == "__main__":
    main()
