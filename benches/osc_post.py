import os
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meaphase import rawfile, waveform


def main(edge="v(en)"):
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("osc_post: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 2

    try:
        plot = rawfile.read(Path(folder) / "osc.raw")
        time, io1p, io1n, io2p, io2n, supply, enable = plot.require(
            "time", "i(vmio1p)", "i(vmio1n)", "i(vmio2p)", "i(vmio2n)", "i(vsup)", edge)
        result = waveform.measure(time, io1p, io1n, io2p, io2n, supply, enable)
    except (rawfile.RawFileError, waveform.MeasurementError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        print(f"osc_post: {folder}/run.log cannot be read ({error.strerror})", file=sys.stderr)
        return 1
    if waveform.transient_op_started(log):
        print("osc_post: the disabled operating point came from ngspice's transient fallback, not from newton",
              file=sys.stderr)
        return 1

    for name, value in asdict(result).items():
        print(f"{name} = {format_value(value)}")
    return 0


def format_value(value):
    # fixed decimals, because a tiny value in exponent form reads as a missing unit prefix
    if isinstance(value, int):
        return str(value)
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


if __name__ == "__main__":
    sys.exit(main())
