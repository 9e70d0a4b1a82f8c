from dataclasses import dataclass

import numpy as np


WINDOW_CYCLES = 20
MIN_CYCLES = 25
SETTLE_BAND = 0.05
DEAD_FRACTION = 0.01
HARMONICS = range(2, 11)
SAMPLES_PER_CYCLE = 256


class MeasurementError(Exception):
    pass


def transient_op_started(log_text):
    # ngspice's note when newton, gmin and source stepping all failed at the operating point: the transient
    # snapshot it falls back to is not the disabled state that an osc run must start from (at cold it left
    # vy 0.56 v short)
    return "Transient op started" in log_text


@dataclass
class Oscillation:
    freq_khz: float
    phase_error_deg: float
    phase_io1n_deg: float
    phase_io2p_deg: float
    phase_io2n_deg: float
    amplitude_ua: float
    amplitude_io1n_ua: float
    amplitude_io2p_ua: float
    amplitude_io2n_ua: float
    amp_mismatch_pct: float
    dc_io1p_ua: float
    dc_io1n_ua: float
    dc_io2p_ua: float
    dc_io2n_ua: float
    dc_worst_ua: float
    thd_pct: float
    settle_cycles: float
    overshoot_pct: float
    idd_ua: float
    cycles: int


def wrap_degrees(angle):
    wrapped = (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def enable_edge(time, enable):
    final = enable[-1]
    if not final > 0:
        raise MeasurementError(f"enable ends at {final:.3g} V, so it never rises")

    half = final / 2
    rising = np.flatnonzero((enable[:-1] < half) & (enable[1:] >= half))
    if rising.size == 0:
        raise MeasurementError("enable never rises through half its final value")

    i = rising[0]
    fraction = (half - enable[i]) / (enable[i + 1] - enable[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def rising_crossings(time, signal, hysteresis):
    # a crossing counts only after the signal has been below -hysteresis since the last one,
    # so that ripple near zero cannot split a cycle
    candidates = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    armed = np.flatnonzero(signal < -hysteresis)
    if candidates.size == 0 or armed.size == 0:
        return np.empty(0)

    last_armed = np.searchsorted(armed, candidates) - 1
    valid = last_armed >= 0
    last_armed_index = np.where(valid, armed[np.maximum(last_armed, 0)], -1)
    previous = np.concatenate(([-1], candidates[:-1]))
    kept = candidates[valid & (last_armed_index > previous)]

    before, after = signal[kept - 1], signal[kept]
    fraction = -before / (after - before)
    return time[kept - 1] + fraction * (time[kept] - time[kept - 1])


def cycle_amplitudes(time, signal, crossings):
    starts = np.searchsorted(time, crossings[:-1], side="left")
    ends = np.searchsorted(time, crossings[1:], side="right")
    amplitudes = np.empty(len(starts))
    for k, (start, end) in enumerate(zip(starts, ends)):
        cycle = signal[start:end]
        amplitudes[k] = (cycle.max() - cycle.min()) / 2 if cycle.size else 0.0
    return amplitudes


def spectrum(time, signal, start, stop, cycles):
    # uniform resampling over exactly the whole cycles puts the fundamental on bin `cycles`
    count = cycles * SAMPLES_PER_CYCLE
    uniform = start + (stop - start) * np.arange(count) / count
    return np.fft.rfft(np.interp(uniform, time, signal)) / count


def distortion(values, cycles):
    # hd2, hd3 and thd in percent of the fundamental, from a spectrum whose fundamental is on bin `cycles`
    fundamental = abs(values[cycles])
    hd2 = 100 * abs(values[2 * cycles]) / fundamental
    hd3 = 100 * abs(values[3 * cycles]) / fundamental
    thd = 100 * np.sqrt(sum(abs(values[k * cycles]) ** 2 for k in HARMONICS)) / fundamental
    return hd2, hd3, thd


def measure(time, io1p, io1n, io2p, io2n, supply, enable):
    time = np.asarray(time, dtype=float)
    outputs = {name: np.asarray(vector, dtype=float)
               for name, vector in (("io1p", io1p), ("io1n", io1n), ("io2p", io2p), ("io2n", io2n))}
    supply = np.asarray(supply, dtype=float)
    enable = np.asarray(enable, dtype=float)

    # input checks
    for name, vector in (*outputs.items(), ("supply", supply), ("enable", enable)):
        if vector.shape != time.shape:
            raise MeasurementError(f"{name} has {vector.size} points against {time.size} time points")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"{name} is not finite")
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")

    t_enable = enable_edge(time, enable)
    after = time >= t_enable
    if np.count_nonzero(after) < 3:
        raise MeasurementError("the run ends at the enable edge")
    io1 = outputs["io1p"]

    # oscillation present
    tail = after & (time >= time[-1] - 0.2 * (time[-1] - t_enable))
    largest = np.max(np.abs(io1[after]))
    swing = (io1[tail].max() - io1[tail].min()) / 2
    if largest == 0 or swing < DEAD_FRACTION * largest:
        raise MeasurementError(
            f"no oscillation on Io1: swing {swing * 1e6:.3g} uA at the end, largest {largest * 1e6:.3g} uA")

    # cycles of Io1 after enable
    level = (io1[tail].max() + io1[tail].min()) / 2
    crossings = rising_crossings(time, io1 - level, 0.02 * swing)
    crossings = crossings[crossings > t_enable]
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES:
        raise MeasurementError(f"only {max(cycles, 0)} whole cycles of Io1 after enable, {MIN_CYCLES} needed")

    amplitudes = cycle_amplitudes(time, io1, crossings)
    final = amplitudes[-WINDOW_CYCLES:].mean()
    if final < DEAD_FRACTION * amplitudes.max():
        raise MeasurementError(
            f"no oscillation on Io1: final amplitude {final * 1e6:.3g} uA, "
            f"largest {amplitudes.max() * 1e6:.3g} uA")

    # spectra over the last whole cycles
    start, stop = crossings[-WINDOW_CYCLES - 1], crossings[-1]
    spectra = {name: spectrum(time, vector, start, stop, WINDOW_CYCLES) for name, vector in outputs.items()}
    fundamental = {name: values[WINDOW_CYCLES] for name, values in spectra.items()}
    amplitude = {name: 2 * abs(value) * 1e6 for name, value in fundamental.items()}
    dc = {name: values[0].real * 1e6 for name, values in spectra.items()}
    phase = {name: float(wrap_degrees(np.degrees(np.angle(value / fundamental["io1p"]))))
             for name, value in fundamental.items()}

    thd = distortion(spectra["io1p"], WINDOW_CYCLES)[2]

    idd = -spectrum(time, supply, start, stop, WINDOW_CYCLES)[0].real * 1e6

    # settling and overshoot
    period = (stop - start) / WINDOW_CYCLES
    outside = np.flatnonzero(np.abs(amplitudes / final - 1) > SETTLE_BAND)
    settled_at = crossings[outside[-1] + 1] if outside.size else crossings[0]
    settle_cycles = (settled_at - t_enable) / period
    overshoot = 100 * (amplitudes.max() / final - 1)

    # figures
    errors = [abs(float(wrap_degrees(phase["io1n"] - 180))),
              abs(float(wrap_degrees(phase["io2p"] + 90))),
              abs(float(wrap_degrees(phase["io2n"] - 90)))]
    worst_dc = max(dc.values(), key=abs)

    return Oscillation(
        freq_khz=1e-3 / period,
        phase_error_deg=max(errors),
        phase_io1n_deg=phase["io1n"],
        phase_io2p_deg=phase["io2p"],
        phase_io2n_deg=phase["io2n"],
        amplitude_ua=amplitude["io1p"],
        amplitude_io1n_ua=amplitude["io1n"],
        amplitude_io2p_ua=amplitude["io2p"],
        amplitude_io2n_ua=amplitude["io2n"],
        amp_mismatch_pct=100 * (amplitude["io2p"] / amplitude["io1p"] - 1),
        dc_io1p_ua=dc["io1p"],
        dc_io1n_ua=dc["io1n"],
        dc_io2p_ua=dc["io2p"],
        dc_io2n_ua=dc["io2n"],
        dc_worst_ua=worst_dc,
        thd_pct=thd,
        settle_cycles=settle_cycles,
        overshoot_pct=overshoot,
        idd_ua=idd,
        cycles=cycles,
    )
