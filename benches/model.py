import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meaphase import fit, model, rawfile, waveform

CYCLES = 40
STEPS = 50


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    code = int(float(os.environ.get("SIGNOFF_CODE", "16")))

    try:
        # ccdu block benches at this corner, and the fit
        params = model.fit_corner(folder / "blocks", [header, netlist])

        # the fitted model and the transistors from the same enable edge, over 40 cycles of the expected
        # tuning law at 50 steps a cycle, as the osc run takes them
        runs = {
            "model": model.osc_deck([header], code, CYCLES, model.model_lines(params), STEPS),
            "transistor": model.osc_deck([header, netlist, model.ROOT / "cells/meaphase_open.sp",
                                          model.ROOT / "cells/meaphase.sp"], code, CYCLES,
                                         f"xdut {model.PORTS} meaphase", STEPS),
        }
        found = {}
        for name, deck in runs.items():
            model.run(folder / name, "osc", deck, 1200)
            found[name] = model.measure_osc(folder / name)
    except (fit.FitError, model.RunError, rawfile.RawFileError, waveform.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error = 100 * (found["model"].freq_khz / found["transistor"].freq_khz - 1)
    print(f"freq_model_khz = {found['model'].freq_khz:.3f}")
    print(f"freq_transistor_khz = {found['transistor'].freq_khz:.3f}")
    print(f"freq_error_pct = {error:.3f}")
    print(f"amplitude_model_ua = {found['model'].amplitude_ua:.3f}")
    print(f"amplitude_transistor_ua = {found['transistor'].amplitude_ua:.3f}")
    print(f"rp_code16_kohm = {fit.rp_law(fit.IB16, params['rp_a0'], params['rp_a1'], params['rp_a2']) / 1e3:.4f}")
    print(f"cap_pf = {params['cap'] * 1e12:.3f}")
    print(f"section_gain_p16 = {params['gain_p16']:.4f}")
    print(f"section_gain_n16 = {params['gain_n16']:.4f}")
    print(f"tap_pole16_mhz = {1e-6 / (2 * math.pi * params['tap_tau16']):.3f}")
    print(f"inverter_lag_deg = {math.degrees(math.atan(2 * math.pi * 400e3 * params['inv_tau'])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
