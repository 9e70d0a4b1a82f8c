import math
import re

import numpy as np
from scipy import optimize


NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
IB16 = 5e-6


class FitError(Exception):
    pass


def read_values(text, source="bench output"):
    # ngspice echo lines "name = value"; a name printed twice or a value that is no number is an error
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{source}: {name} is {word}")
        if name in values:
            raise FitError(f"{source}: {name} is printed twice")
        values[name] = value
    return values


def require(values, names, source="bench output"):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{source}: no line for {', '.join(missing)}")
    return [values[name] for name in names]


def read_response(text, source="section response"):
    # wrdata with a single scale: frequency, real and imaginary part of the tap current
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not re.match(r"^[-+.\d]", words[0]):
            continue
        if len(words) != 3:
            raise FitError(f"{source}, line {number}: {len(words)} columns, 3 expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{source}, line {number}: '{line.strip()}' is not three numbers") from None
    if len(rows) < 5:
        raise FitError(f"{source}: {len(rows)} frequency points, at least 5 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{source}: frequencies do not rise, or a value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# p-terminal resistance against bias

def rp_law(ib, a0, a1, a2):
    x = np.log(np.asarray(ib, dtype=float) / 1e-6)
    return np.exp(a0 + a1 * x + a2 * x * x)


def fit_rp(ib, rp):
    ib, rp = np.asarray(ib, dtype=float), np.asarray(rp, dtype=float)
    if ib.size < 4 or ib.size != rp.size:
        raise FitError(f"rp: {rp.size} resistances at {ib.size} biases, at least 4 needed")
    if np.any(ib <= 0) or np.any(rp <= 0):
        raise FitError("rp: a bias or resistance is not positive")
    order = np.argsort(ib)
    if np.any(np.diff(rp[order]) >= 0):
        raise FitError("rp: the p-terminal resistance does not fall as the bias rises")
    a2, a1, a0 = np.polyfit(np.log(ib / 1e-6), np.log(rp), 2)
    worst = np.max(np.abs(rp_law(ib, a0, a1, a2) / rp - 1))
    if worst > 0.05:
        raise FitError(f"rp: the fitted law misses a point by {100 * worst:.1f} %")
    return float(a0), float(a1), float(a2)


def fit_alpha(u, ratio):
    # i = q (1 + alpha (q / ib)^2) through the peak of a sine of u = ipk / ib: q = ratio x ipk
    u, ratio = np.asarray(u, dtype=float), np.asarray(ratio, dtype=float)
    if u.size < 1 or u.size != ratio.size:
        raise FitError("rp: no large-signal point")
    if np.any(ratio <= 0.2) or np.any(ratio >= 2) or np.any(u <= 0):
        raise FitError(f"rp: large-signal ratio {ratio.tolist()} is out of range")
    alpha = (1 / ratio - 1) / (ratio * u) ** 2
    weight = u ** 2
    return float(np.sum(alpha * weight) / np.sum(weight))


# all-pass section: p path through the loop and capacitor, n path direct, and the mirror chain of the
# taps as three equal poles, which stand for its delay up to several times f0

TAP_POLES = 3


def section_response(freq, tau, gain_p, gain_n, tap_tau, sign=1.0):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return sign * (2 * gain_p / (1 + s * tau) - gain_n) / (1 + s * tap_tau) ** TAP_POLES


def fit_section(freq, response, sign):
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    low = response[0]
    if abs(low) == 0 or np.sign(low.real) != sign:
        raise FitError(f"section: the low-frequency gain is {low.real:+.3g}, its sign should be {sign:+.0f}")
    phase = np.unwrap(np.angle(response * sign))
    if phase[-1] > -np.pi / 2:
        raise FitError("section: the phase never reaches -90 degrees, so the sweep misses f0")
    f90 = float(np.interp(np.pi / 2, -phase, freq))
    start = [1 / (2 * np.pi * f90), abs(low), abs(low), 0.05 / (2 * np.pi * f90)]

    def residual(p):
        error = section_response(freq, *p, sign) - response
        return np.concatenate([error.real, error.imag]) / abs(low)

    found = optimize.least_squares(residual, start, x_scale=start, bounds=([0, 0, 0, 1e-12], [np.inf, 10, 10, np.inf]))
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > 0.08:
        raise FitError(f"section: the fit misses the response by {100 * worst:.1f} % of its gain")
    return tuple(float(value) for value in found.x)


def power_law(ib, values, at=IB16):
    # values = v16 (ib / at)^m, least squares in logs
    ib, values = np.asarray(ib, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise FitError("a section gain or tap pole is not positive")
    slope, offset = np.polyfit(np.log(ib / at), np.log(values), 1)
    return float(np.exp(offset)), float(slope)


# inverter

def inverter_gain(iba, k_max, k_i, k_m):
    return k_max / (1 + (k_i / np.asarray(iba, dtype=float)) ** k_m)


def fit_inverter(iba, gain, lag_deg, freq):
    iba, gain, lag = (np.asarray(values, dtype=float) for values in (iba, gain, lag_deg))
    if iba.size < 4 or not iba.size == gain.size == lag.size:
        raise FitError("inverter: at least 4 points of iba, k and lag are needed")
    order = np.argsort(iba)
    iba, gain, lag = iba[order], gain[order], lag[order]
    if np.any(np.diff(gain) <= 0):
        raise FitError("inverter: k does not rise with iba")
    if gain.min() > 1 or gain.max() < 1:
        raise FitError(f"inverter: k runs from {gain.min():.3g} to {gain.max():.3g} and never crosses 1")

    # the amplitude loop holds k near 1, so the law is fitted over k of 0.5 to 1.5 only
    near = (gain >= 0.5) & (gain <= 1.5)
    if np.count_nonzero(near) < 3:
        raise FitError("inverter: fewer than 3 points with k between 0.5 and 1.5")
    start = [1.2 * gain[near].max(), float(np.interp(1.0, gain, iba)), 1.0]
    found, _ = optimize.curve_fit(inverter_gain, iba[near], gain[near], p0=start,
                                  bounds=([gain[near].max(), 0, 0.1], [10, 1e-3, 5]), x_scale=start)
    worst = float(np.max(np.abs(inverter_gain(iba[near], *found) / gain[near] - 1)))
    if worst > 0.05:
        raise FitError(f"inverter: the fitted k misses a point by {100 * worst:.1f} %")
    unity = int(np.argmin(np.abs(gain - 1)))
    if not 0 < lag[unity] < 60:
        raise FitError(f"inverter: lag of {lag[unity]:.3g} degrees near k = 1")
    tau = math.tan(math.radians(lag[unity])) / (2 * math.pi * freq)
    return float(found[0]), float(found[1]), float(found[2]), tau
