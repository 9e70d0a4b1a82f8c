import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meaphase import chain, rawfile, waveform


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chain_ac_post: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 2

    try:
        plot = rawfile.read(Path(folder) / "chain_ac.raw")
        frequency, loop, io1, io2 = plot.require("frequency", "i(vmloop)", "i(vmio1p)", "i(vmio2p)")
        crossing = chain.zero_phase(frequency, loop, {"io1": io1, "io2": io2, "loop": loop})
        quad_error, mismatch = chain.quadrature(crossing.values["io1"], crossing.values["io2"])
    except (rawfile.RawFileError, waveform.MeasurementError) as error:
        print(f"chain_ac_post: {error}", file=sys.stderr)
        return 1

    figures = {
        "freq_zero_phase_khz": crossing.frequency / 1e3,
        "quad_error_deg": quad_error,
        "amp_mismatch_pct": mismatch,
        # the open loop's gain at the crossing, iloop being 1 a; the oscillator's own point is 1
        "loop_gain": abs(crossing.values["loop"]),
    }
    for name, value in figures.items():
        text = f"{value:.4f}"
        print(f"{name} = {'0.0000' if text == '-0.0000' else text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
