import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meaphase import rawfile, waveform

CYCLES = 20
PROBES = {
    "apf1": "i(vmo1p)",
    "apf1x": "i(vmo1n)",
    "apf2x2": "i(vmloop)",
    "o2p": "i(vmo2p)",
    "o2n": "i(vmo2n)",
    "io1p": "i(vmio1p)",
    "io1n": "i(vmio1n)",
    "io2p": "i(vmio2p)",
    "io2n": "i(vmio2n)",
}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(folder / "chain_thd.raw")
    time, *vectors = plot.require("time", *PROBES.values())
    time = np.asarray(time, dtype=float)
    log = (folder / "run.log").read_text()
    f0 = 1e3 * float(log.split("f0_khz =")[1].split()[0])
    period = 1 / f0
    stop = time[-1]
    start = stop - CYCLES * period
    if start < time[0] + 10 * period:
        print("chain_thd_post: run too short for 20 settled cycles", file=sys.stderr)
        return 1

    signals = {name: np.asarray(vector, dtype=float) for name, vector in zip(PROBES, vectors)}
    # the inverter's direct tap shares o2p with apf2's crossed tap, about minus half of apf2's x2 feed
    signals["inv"] = signals["o2p"] + signals["apf2x2"] / 2

    for name, vector in signals.items():
        values = waveform.spectrum(time, vector, start, stop, CYCLES)
        hd2, hd3, thd = waveform.distortion(values, CYCLES)
        print(f"{name}_amp_ua = {2 * abs(values[CYCLES]) * 1e6:.4f}")
        print(f"{name}_hd2_pct = {hd2:.4f}")
        print(f"{name}_hd3_pct = {hd3:.4f}")
        print(f"{name}_thd_pct = {thd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
