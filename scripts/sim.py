#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from dataclasses import fields
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meaphase.waveform import WINDOW_CYCLES, Oscillation  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

LABELS = {
    "freq_khz": ("frequency", "kHz"),
    "phase_io1n_deg": ("phase of -Io1 against Io1", "deg"),
    "phase_io2p_deg": ("phase of Io2 against Io1", "deg"),
    "phase_io2n_deg": ("phase of -Io2 against Io1", "deg"),
    "phase_error_deg": ("worst phase error", "deg"),
    "amplitude_ua": ("amplitude of Io1", "uA"),
    "amplitude_io1n_ua": ("amplitude of -Io1", "uA"),
    "amplitude_io2p_ua": ("amplitude of Io2", "uA"),
    "amplitude_io2n_ua": ("amplitude of -Io2", "uA"),
    "amp_mismatch_pct": ("Io2 over Io1, less one", "%"),
    "dc_io1p_ua": ("DC of io1p", "uA"),
    "dc_io1n_ua": ("DC of io1n", "uA"),
    "dc_io2p_ua": ("DC of io2p", "uA"),
    "dc_io2n_ua": ("DC of io2n", "uA"),
    "dc_worst_ua": ("DC of the worst pin", "uA"),
    "thd_pct": ("THD of Io1", "%"),
    "settle_cycles": ("settling to 5 % from enable", "cycles"),
    "overshoot_pct": ("overshoot after enable", "%"),
    "idd_ua": ("supply current", "uA"),
    "cycles": ("cycles simulated", ""),
}


class SimError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise SimError(f"figure {name} is not a number: {value!r}") from error

    missing = [field.name for field in fields(Oscillation) if field.name not in figures]
    if missing:
        raise SimError("the run printed no " + ", ".join(missing))
    return figures


def table(figures):
    rows = ["| figure | value | unit |", "|---|---|---|"]
    for field in fields(Oscillation):
        label, unit = LABELS.get(field.name, (field.name, ""))
        value = figures[field.name]
        text = f"{value:.0f}" if field.type is int else f"{value:.4g}"
        rows.append(f"| {label} | {text} | {unit} |")
    return "\n".join(rows)


def run_folder(out):
    folders = sorted(path for path in (out / "spec" / "osc").glob("*") if path.is_dir())
    if len(folders) != 1:
        raise SimError(f"expected one osc run folder in {out / 'spec' / 'osc'}, found {len(folders)}")
    return folders[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/meaphase.toml")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sim")
    args = parser.parse_args()

    if not 1 <= args.code <= 31:
        print(f"sim: code {args.code} is outside 1 to 31", file=sys.stderr)
        return 2

    command = ["signoff", "sim", args.config, "osc", "--corner", args.corner,
               "--at", f"code={args.code}", "-j", "1", "--out", str(args.out)]
    print("+ " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        print("sim: signoff is not on PATH", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    log = args.out / "sim.log"
    log.write_text(result.stdout + result.stderr)

    # signoff sim exits non-zero on any missed row, even of another code, so the run is judged
    # by its figures: a complete set means the simulation and the measurement both ran
    try:
        folder = run_folder(args.out)
        post = folder / "post.log"
        if not post.is_file():
            raise SimError(f"{post} is missing, so the measurement did not run")
        figures = read_figures(post.read_text())
    except SimError as error:
        print(f"sim: {error}", file=sys.stderr)
        print(f"sim: signoff exited {result.returncode}; its output is in {log}", file=sys.stderr)
        return 1

    cells = folder / "cells.spice"
    view = "extracted core" if cells.is_file() and "core, extracted" in cells.read_text() else "schematic"
    print(f"osc at {args.corner}, code {args.code}, {view}, last {WINDOW_CYCLES} cycles ({folder})")
    print(table(figures))
    print(f"rows are judged by make check; the signoff output of this run is in {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
