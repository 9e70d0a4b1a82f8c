from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, wrap_degrees


@dataclass
class ZeroPhase:
    frequency: float
    values: dict


def zero_phase(frequency, loop, vectors):
    frequency = np.real(np.asarray(frequency)).astype(float)
    loop = np.asarray(loop, dtype=complex)
    vectors = {name: np.asarray(vector, dtype=complex) for name, vector in vectors.items()}

    # sweep checks
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    for name, vector in (("loop", loop), *vectors.items()):
        if vector.shape != frequency.shape:
            raise MeasurementError(f"{name} has {vector.size} points against {frequency.size} frequencies")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"{name} is not finite")

    # zero-phase crossings with a positive real part
    positive = loop.real > 0
    sign = np.sign(loop.imag)
    exact = np.flatnonzero(positive & (sign == 0))
    bracket = np.flatnonzero(positive[:-1] & positive[1:] & (sign[:-1] * sign[1:] < 0))
    crossings = [(int(i), 0.0) for i in exact] + [(int(i), None) for i in bracket]
    if len(crossings) != 1:
        listed = ", ".join(f"{frequency[i] / 1e3:.4g} kHz" for i, _ in sorted(crossings))
        found = f"{len(crossings)} crossings ({listed})" if crossings else "no crossing"
        raise MeasurementError(f"the loop gain has {found} of zero phase with a positive real part")

    i, fraction = crossings[0]
    if fraction is None:
        before, after = np.angle(loop[i]), np.angle(loop[i + 1])
        fraction = before / (before - after)

    # values at the crossing, interpolated in log frequency
    if fraction == 0.0:
        return ZeroPhase(frequency[i], {name: complex(vector[i]) for name, vector in vectors.items()})

    log_f = np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i]))
    values = {name: _interpolate(vector[i], vector[i + 1], fraction) for name, vector in vectors.items()}
    return ZeroPhase(float(np.exp(log_f)), values)


def _interpolate(first, second, fraction):
    if first == 0 or second == 0:
        return complex(first + fraction * (second - first))
    magnitude = np.exp(np.log(abs(first)) + fraction * (np.log(abs(second)) - np.log(abs(first))))
    angle = np.angle(first) + fraction * np.angle(second / first)
    return complex(magnitude * np.exp(1j * angle))


def quadrature(io1, io2):
    if io1 == 0:
        raise MeasurementError("Io1 is zero at the zero-phase frequency")
    ratio = io2 / io1
    quad_error = float(wrap_degrees(np.degrees(np.angle(ratio)) + 90))
    mismatch = 100 * (abs(ratio) - 1)
    return quad_error, mismatch
