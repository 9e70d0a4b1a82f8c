import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meaphase import rawfile, waveform

CYCLES = 4
PROBES = {"opa": "i(vmopa)", "ona": "i(vmona)", "opb": "i(vmopb)", "onb": "i(vmonb)"}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    fcode = 1e3 * float(log.split("fcode_khz =")[1].split()[0])
    points = {"390": 390e3, "700": 700e3, "0": fcode}
    for index, (tag, frequency) in enumerate(points.items()):
        try:
            plot = rawfile.read(folder / f"iout_gain_{index}.raw")
            time, *vectors = plot.require("time", *PROBES.values())
        except rawfile.RawFileError as error:
            print(f"iout_gain_post: {error}", file=sys.stderr)
            return 1
        time = np.asarray(time, dtype=float)
        stop = time[-1]
        start = stop - CYCLES / frequency
        for name, vector in zip(PROBES, vectors):
            values = waveform.spectrum(time, np.asarray(vector, dtype=float), start, stop, CYCLES)
            fundamental = abs(values[CYCLES])
            print(f"amp_{name}_ua_{tag} = {2 * fundamental * 1e6:.4f}")
            print(f"hd2_{name}_pct_{tag} = {100 * abs(values[2 * CYCLES]) / fundamental:.4f}")
            print(f"hd3_{name}_pct_{tag} = {100 * abs(values[3 * CYCLES]) / fundamental:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
