import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meaphase import rawfile, waveform

CYCLES = 20


def harmonics(time, vector, start, stop):
    values = waveform.spectrum(time, np.asarray(vector, dtype=float), start, stop, CYCLES)
    return (values, *waveform.distortion(values, CYCLES))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(folder / "iout_pin.raw")
    time, taps, pin, supply = plot.require("time", "i(vmin)", "i(vmout)", "i(vsupo)")
    time = np.asarray(time, dtype=float)
    log = (folder / "run.log").read_text()
    f90 = 1e3 * float(log.split("f90_khz =")[1].split()[0])
    range_gain = float(log.split("range_gain =")[1].split()[0])
    period = 1 / f90
    stop = time[-1]
    start = stop - CYCLES * period
    if start < time[0] + 5 * period:
        print("iout_pin_post: run too short for 20 settled cycles", file=sys.stderr)
        return 1

    taps_values, taps_hd2, taps_hd3, taps_thd = harmonics(time, taps, start, stop)
    pin_values, pin_hd2, pin_hd3, pin_thd = harmonics(time, pin, start, stop)
    taps_dc, taps_fund = taps_values[0].real, taps_values[CYCLES]
    pin_dc, pin_fund = pin_values[0].real, pin_values[CYCLES]
    window = time >= start
    supply_mean = -np.trapezoid(np.asarray(supply)[window], time[window]) / (stop - start)

    # the pin sinks r times what the taps source into in, so its current into the load is -r times theirs
    ratio = pin_fund / -taps_fund
    # harmonics that the pin adds: the taps' own pass the buffer as one pole fitted to its phase at f90
    pole = f90 / np.tan(max(-np.angle(ratio), 1e-6))
    added = {}
    for k in (2, 3):
        passed = -taps_values[k * CYCLES] * ratio * (1 + 1j * f90 / pole) / (1 + 1j * k * f90 / pole)
        added[k] = 100 * abs(pin_values[k * CYCLES] - passed) / abs(pin_fund)

    print(f"f90_khz = {f90 / 1e3:.3f}")
    print(f"range_gain = {range_gain:.4f}")
    print(f"taps_amp_ua = {2e6 * abs(taps_fund):.4f}")
    print(f"pin_amp_ua = {2e6 * abs(pin_fund):.4f}")
    print(f"pin_gain = {abs(ratio):.5f}")
    print(f"pin_gain_error_pct = {100 * (abs(ratio) / range_gain - 1):.4f}")
    print(f"pin_phase_deg = {np.degrees(np.angle(ratio)):.4f}")
    print(f"taps_dc_ua = {1e6 * taps_dc:.4f}")
    print(f"pin_dc_ua = {1e6 * pin_dc:.4f}")
    print(f"iout_dc_ua = {1e6 * (pin_dc + range_gain * taps_dc):.4f}")
    print(f"taps_hd2_pct = {taps_hd2:.4f}")
    print(f"taps_hd3_pct = {taps_hd3:.4f}")
    print(f"taps_thd_pct = {taps_thd:.4f}")
    print(f"pin_hd2_pct = {pin_hd2:.4f}")
    print(f"pin_hd3_pct = {pin_hd3:.4f}")
    print(f"pin_thd_pct = {pin_thd:.4f}")
    print(f"pin_pole_mhz = {pole / 1e6:.3f}")
    print(f"added_hd2_pct = {added[2]:.4f}")
    print(f"added_hd3_pct = {added[3]:.4f}")
    print(f"iout_supply_ua = {1e6 * supply_mean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
