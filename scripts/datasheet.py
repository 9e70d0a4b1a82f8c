#!/usr/bin/env python3
import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meaphase import rawfile, waveform  # noqa: E402

TYPICAL = "typ"
EXTRACTED = "core, extracted"
MODEL_BENCH = "model"
MODEL_VIEW = "model against extracted core"
PLOT_CODE = 16

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SWEEP_COLUMNS = ("corner", "code", "freq_khz", "amplitude_ua", "thd_pct")
MODEL_FIGURES = ("freq_model_khz", "freq_transistor_khz", "freq_error_pct")
OUTPUTS = (("i(vmio1p)", "Io1"), ("i(vmio1n)", "-Io1"), ("i(vmio2p)", "Io2"), ("i(vmio2n)", "-Io2"))
PINS_DC = (("dc_io1p_ua", "io1p"), ("dc_io1n_ua", "io1n"), ("dc_io2p_ua", "io2p"), ("dc_io2n_ua", "io2n"))
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^([A-Za-z0-9]+)((?: [A-Za-z_]\w*=[^ ,]+)*)(?:, (\w+) of (\d+) samples)?$")
POINT_FOLDER = re.compile(r"^([A-Za-z0-9]+)_code_(\d+)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")

# a window whose peak passes twice its fundamental is no steady sine; a burst's cycles count from 2 ua
BURST_RATIO = 2.0
BURST_CYCLE_UA = 2.0
NOMINAL_UA = 20.0
TUNING_KHZ = (100, 400)
PAIR = "(io1p - io1n)/2"

INTRO = """\
meaphase is a quadrature sinusoidal current source on IHP SG13G2 for a wearable bioimpedance chip. \
Two current-mode all-pass sections and an inverting amplifier, each a current-controlled current \
differencing unit (CCDU), form a loop that oscillates where the two sections give 180 degrees. \
The all-pass sections have grounded capacitors (C1, C2) and the inverter a resistor (Ra). An amplitude \
loop (a full-wave current rectifier and a five-transistor OTA) sets the inverter's bias, which holds the \
loop gain at one and Io1 at 20 uA peak.

Each output pin has its own buffer, fed by two core taps of the pin's own sign: Io1 and -Io1 from the \
first section, Io2 and -Io2 from the second section less the inverter, so the four outputs stand at 0, \
90, 180 and 270 degrees. The source runs from 3.0 to 3.6 V over -20 to 85 C. Every figure in this \
datasheet is untrimmed."""

DIAGRAM = """\
```
 iref, en, code4..code0 --> bias, dac5 --> IB1 to APF1, IB2 to APF2, and the other biases

   +------------------------------------------------+
   |                                                |
   +--> APF1 (C1) ----> APF2 (C2) ----> INV (Ra) ---+
          |  |            |  |            |  ^
          |  |            |  +--- taps ---+  | IBa
          |  +--> rect <--+       |          |
          |        |              |          |
          v        |              v          |
     iout, iout    |         iout, iout      |
    io1p, io1n     |         io2p, io2n      |
                   v                         |
               ota5t, Cint ------------------+
```"""

PINS = """\
| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| iref | input | reference current, 10 uA into the pin from a source with 10 MOhm to vss |
| en | input | enable, active high |
| code4 .. code0 | input | frequency code, code 0 holds the oscillator stopped |
| io1p | output | Io1 |
| io1n | output | -Io1 |
| io2p | output | Io2, lagging Io1 by 90 degrees |
| io2n | output | -Io2 |

Each output is loaded with 1 kOhm parallel 10 pF returned to vdd/2. The rows are met with the \
reference given here, which is the source of the osc bench."""


class DatasheetError(Exception):
    pass


@dataclass
class Spec:
    name: str
    bench: str
    about: str
    figure: str = ""
    low: float = None
    high: float = None
    stretch: bool = False


@dataclass(frozen=True)
class Point:
    corner: str
    at: tuple
    statistic: str = ""
    samples: int = 0

    @property
    def stem(self):
        return self.corner + "".join(f"_{key}_{value}" for key, value in self.at)

    def folders(self):
        if not self.samples:
            return [self.stem]
        return [f"{self.stem}_sample_{sample}" for sample in range(1, self.samples + 1)]

    def describe(self):
        parts = [self.corner, at_text(self.at)]
        if self.statistic == "3sigma":
            parts.append(f"mean plus and minus 3 sigma of {self.samples} samples")
        elif self.statistic:
            parts.append(f"{self.statistic} of {self.samples} samples")
        return ", ".join(part for part in parts if part)


@dataclass
class Line:
    spec: Spec
    entry: dict
    values: list = field(default_factory=list)
    view: str = ""
    run: str = ""
    withdrawn: list = field(default_factory=list)

    @property
    def points(self):
        return list(dict.fromkeys(point for point, _, _ in self.values))

    @property
    def status(self):
        text = self.entry["Status"]
        stretch = " (stretch)" if text.endswith("(stretch)") else ""
        return text.removesuffix(" (stretch)").split(" on the ")[0] + stretch


class Views:
    def __init__(self, run):
        self.spec = Path(run) / "spec"
        self.cache = {}

    def folder(self, bench, name):
        path = self.spec / bench / name
        if not path.is_dir():
            raise DatasheetError(f"{path}: the run folder is missing")
        return path

    def of(self, bench, name):
        path = self.folder(bench, name)
        if bench == MODEL_BENCH:
            return MODEL_VIEW
        if path not in self.cache:
            cells = path / "cells.spice"
            try:
                text = cells.read_text(errors="replace")
            except OSError as error:
                raise DatasheetError(f"{cells}: cannot be read ({error.strerror})") from None
            self.cache[path] = "extracted core" if EXTRACTED in text else "schematic"
        return self.cache[path]


@dataclass
class Inputs:
    run: Path
    sweep_path: Path
    corners: list
    lines: list
    sweep: dict
    model: list
    views: Views
    readings: dict

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]


# text
def number(value):
    return f"{value:.4g}"


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def codes_text(codes):
    # runs of three or more codes are written as a range
    codes, runs = sorted(codes), []
    for code in codes:
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    parts = []
    for run in runs:
        parts += [f"{run[0]} to {run[-1]}"] if len(run) > 2 else [str(code) for code in run]
    return f"code{'s' if len(codes) > 1 else ''} {join_words(parts)}"


def at_text(pairs):
    parts = []
    for key in dict.fromkeys(key for key, _ in pairs):
        items = list(dict.fromkeys(value for name, value in pairs if name == key))
        parts.append(f"{key}{'s' if len(items) > 1 else ''} {join_words(items)}")
    return ", ".join(parts)


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def link(target, document):
    return Path(os.path.relpath(Path(target).resolve(), Path(document).resolve().parent)).as_posix()


# inputs
def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: figure {name} is not a number ({value!r})") from None
    return figures


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    path = Path(path)
    config = read_toml(path)
    includes = config.get("include", [])
    parts = []
    for include in [includes] if isinstance(includes, str) else includes:
        candidates = [path.parent / include, ROOT / include]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise DatasheetError(f"{path}: the included file {include} is not found")
        parts.append(read_toml(found))
    parts.append(config)

    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corner is defined")
    specs = {}
    for part in parts:
        for entry in part.get("spec", []):
            bench, dot, _ = entry.get("figure", "").partition(".")
            if not dot or "name" not in entry or "about" not in entry:
                raise DatasheetError(f"{path}: a spec row lacks its name, bench figure or about")
            specs[entry["about"]] = Spec(entry["name"], bench, entry["about"], entry["figure"],
                                         entry.get("min"), entry.get("max"), entry.get("stretch", False))
    return corners, specs


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in lines if line.strip().startswith("|")]
    if len(rows) < 2:
        raise DatasheetError(f"{path}: holds no table")
    header = rows[0]
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{path}: the table has no column {', '.join(missing)}")

    entries = []
    for cells in rows[2:]:
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: row {cells[0]!r} has {len(cells)} cells, the header {len(header)}")
        entries.append(dict(zip(header, cells)))
    return entries


def read_csv(path, columns, label):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in columns if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: the {label} has no column {', '.join(missing)}")
            records = list(reader)
    except OSError as error:
        raise DatasheetError(f"{path}: the {label} cannot be read ({error.strerror})") from None

    if not records:
        raise DatasheetError(f"{path}: the {label} holds no lines")
    for line, record in enumerate(records, start=2):
        if None in record or any(record[column] is None for column in columns):
            raise DatasheetError(f"{path}: line {line} does not have the header's columns")
    return records


def as_number(path, line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line}, {column} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line}, {column} is not finite ({text!r})")
    return value


def parse_where(text):
    match = WHERE.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read the point {text!r}")
    corner, at, statistic, samples = match.groups()
    pairs = tuple(tuple(pair.split("=", 1)) for pair in at.split())
    return Point(corner, pairs, statistic or "", int(samples or 0))


def read_values(path, corners):
    values = {}
    for line, record in enumerate(read_csv(path, VALUE_COLUMNS, "values file"), start=2):
        try:
            point = parse_where(record["where"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}: line {line}, {error}") from None
        if point.corner not in corners:
            raise DatasheetError(f"{path}: line {line}, corner {point.corner!r} is not a corner of the run")
        value = as_number(path, line, "value", record["value"])
        values.setdefault(record["row"], []).append((point, value, record["unit"]))
    return values


def read_sweep(path, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the model sweep is missing (make model writes it)")

    sweep = {}
    for line, record in enumerate(read_csv(path, SWEEP_COLUMNS, "model sweep"), start=2):
        corner = record["corner"].strip()
        if corner not in corners:
            raise DatasheetError(f"{path}: line {line}, corner {corner!r} is not one of {', '.join(corners)}")
        code = as_number(path, line, "code", record["code"])
        if code != int(code) or not 1 <= code <= 31:
            raise DatasheetError(f"{path}: line {line}, code {record['code']!r} is not a code from 1 to 31")
        key = (corner, int(code))
        if key in sweep:
            raise DatasheetError(f"{path}: line {line} repeats {corner} code {int(code)}")
        sweep[key] = tuple(as_number(path, line, column, record[column]) for column in SWEEP_COLUMNS[2:])

    codes = {corner: sorted(code for name, code in sweep if name == corner) for corner in corners}
    for corner in corners:
        if not codes[corner]:
            raise DatasheetError(f"{path}: the model sweep has no line at corner {corner}")
        if codes[corner] != codes[corners[0]]:
            raise DatasheetError(f"{path}: corners {corners[0]} and {corner} are swept over different codes")
    return sweep


def read_model(run, corners):
    folder = Path(run) / "spec" / MODEL_BENCH
    found = []
    for path in sorted(folder.glob("*")) if folder.is_dir() else []:
        match = POINT_FOLDER.match(path.name)
        if not path.is_dir() or not match or match.group(1) not in corners:
            continue
        log = path / "command.log"
        figures = read_figures(log) if log.is_file() else {}
        measured = all(name in figures for name in MODEL_FIGURES)
        found.append((corners.index(match.group(1)), int(match.group(2)), match.group(1),
                      tuple(figures[name] for name in MODEL_FIGURES) if measured else None))
    return [entry[1:] for entry in sorted(found)]


def run_cell(bench, points, order):
    corners = [corner for corner in order if corner in {point.corner for point in points}]
    ats = list(dict.fromkeys(point.at for point in points))
    samples = max(point.samples for point in points)

    def braces(items):
        return items[0] if len(items) == 1 else "{" + ",".join(items) + "}"

    # a full grid of corners and one swept key is written in shell brace form
    keys = {tuple(key for key, _ in at) for at in ats}
    if len(keys) == 1 and len(next(iter(keys))) == 1 and len(points) == len(corners) * len(ats) \
            and len({point.samples for point in points}) == 1:
        key = next(iter(keys))[0]
        names = [f"{braces(corners)}_{key}_{braces([at[0][1] for at in ats])}"]
    else:
        names = list(dict.fromkeys(point.stem for point in points))
    if samples:
        names = [f"{name}_sample_{{1..{samples}}}" for name in names]
    return "signoff run, " + ", ".join(f"spec/{bench}/{name}" for name in names)


def gather(run, sweep_path, config_path):
    run = Path(run)
    corner_table, specs = load_config(config_path)
    corners = [corner["name"] for corner in corner_table]
    sweep = read_sweep(sweep_path, corners)
    entries = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv", corners)
    views = Views(run)
    readings = read_points(run, corners)

    lines = []
    for entry in entries:
        spec = specs.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"table row {entry['Row']!r} is not a spec row of {shown(config_path)}")
        lines.append(Line(spec, entry, values.pop(spec.name, [])))
    if values:
        raise DatasheetError(f"values.csv holds row {sorted(values)[0]}, which the table does not")

    for line in lines:
        units = {unit for _, _, unit in line.values}
        if units - {line.entry["Unit"]}:
            raise DatasheetError(f"row {line.spec.name}: values.csv gives unit {sorted(units)[0]!r}, "
                                 f"the table {line.entry['Unit']!r}")
        if not line.values:
            if line.status.startswith(("met", "missed")):
                raise DatasheetError(f"row {line.spec.name} is {line.status} in the table, "
                                     "but values.csv holds no value for it")
            continue
        bench = line.spec.bench
        line.view = " and ".join(sorted({views.of(bench, name) for point in line.points
                                         for name in point.folders()}))
        line.run = run_cell(bench, line.points, corners)
        if bench == "osc":
            line.withdrawn = [point for point in line.points if bursting(readings, point)]

    return Inputs(run, Path(sweep_path), corner_table, lines, sweep, read_model(run, corners), views, readings)


def point_code(point):
    codes = [value for key, value in point.at if key == "code"]
    if len(codes) != 1:
        raise DatasheetError(f"the osc point {point.stem} has no single code")
    try:
        return int(float(codes[0]))
    except ValueError:
        raise DatasheetError(f"the osc point {point.stem} has code {codes[0]!r}") from None


def reading_at(readings, corner, code):
    if (corner, code) not in readings:
        raise DatasheetError(f"the signoff run has no osc folder {corner}_code_{code}")
    return readings[(corner, code)]


def bursting(readings, point):
    return reading_at(readings, point.corner, point_code(point)).bursts


def withdrawn_text(line, corners):
    return points_text([(point.corner, point_code(point)) for point in line.withdrawn], corners)


# tables
def summary(line):
    kept = [(point, value) for point, value, _ in line.values if point not in line.withdrawn]
    numbers = [value for _, value in kept]
    if not numbers:
        return "", "", ""
    typical = [(point, value) for point, value in kept if point.corner == TYPICAL]
    typ = number(typical[0][1]) if len(typical) == 1 and not typical[0][0].statistic else ""
    return number(min(numbers)), typ, number(max(numbers))


def over(line, corners):
    points = line.points
    if not points:
        return ""
    names = [corner for corner in corners if corner in {point.corner for point in points}]
    parts = [join_words(names), at_text([pair for point in points for pair in point.at])]
    statistics = {point.statistic for point in points if point.statistic}
    if statistics:
        parts.append(points[0].describe().split(", ")[-1])
    text = ", ".join(part for part in parts if part)
    if line.withdrawn:
        text += f", without {withdrawn_text(line, corners)}, which burst"
    return text


def points_text(pairs, corners):
    # corners with the same codes are named together, in corner order
    codes = {}
    for corner, code in pairs:
        codes.setdefault(corner, []).append(code)
    groups = {}
    for corner in corners:
        if corner in codes:
            groups.setdefault(tuple(sorted(codes[corner])), []).append(corner)
    parts = [f"{join_words(names)} at {codes_text(key)}" for key, names in groups.items()]
    return join_words(parts)


def characteristics(inputs):
    rows = ["| Parameter | Limit | Min | Typ | Max | Unit | Taken over | View | Run | Status |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for line in inputs.lines:
        low, typ, high = summary(line)
        cells = [f"{line.spec.about} ({line.spec.name})", line.entry["Limit"], low, typ, high,
                 line.entry["Unit"], over(line, inputs.corner_names), line.view, line.run, line.status]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def unmet(inputs):
    missed = [line for line in inputs.lines if line.status.startswith("missed")]
    absent = [line.spec.name for line in inputs.lines if line.status == "not measured"]

    parts = []
    if missed:
        count = "One row is" if len(missed) == 1 else f"{len(missed)} rows are"
        parts.append(f"{count} missed in this run, given with the worst figure and the point where it was "
                     "taken. A stretch row is a goal beyond its limit.")
        table = ["| Row | Worst | Limit | At | View |", "|---|---|---|---|---|"]
        for line in missed:
            entry = line.entry
            stretch = ", stretch" if line.status.endswith("(stretch)") else ""
            worst, where = f"{entry['Worst']} {entry['Unit']}", parse_where(entry["Where"]).describe()
            if parse_where(entry["Where"]) in line.withdrawn:
                worst, where = "bursts", withdrawn_text(line, inputs.corner_names)
            table.append(f"| {line.spec.name}{stretch} | {worst} | {entry['Limit']} | {where} | {line.view} |")
        parts.append("\n".join(table))
    else:
        parts.append("Every measured row is met in this run.")
    if absent:
        parts.append(f"Not measured in this run: {join_words(absent)}.")
    return "\n\n".join(parts)


# readings beside the rows
def rows_of(inputs, figure):
    return [line for line in inputs.lines if line.spec.figure == figure and not line.spec.stretch]


def ordered(inputs, readings):
    corners = inputs.corner_names
    return sorted(readings, key=lambda reading: (corners.index(reading.corner), reading.code))


def osc_view(inputs, readings):
    return join_words(sorted({inputs.views.of("osc", reading.name) for reading in readings}))


def distortion_section(inputs):
    lines = rows_of(inputs, "osc.thd_pct")
    if len(lines) != 1:
        raise DatasheetError(f"the configuration has {len(lines)} THD rows on osc.thd_pct, one expected")
    line = lines[0]
    readings = ordered(inputs, [reading_at(inputs.readings, point.corner, point_code(point)) for point in line.points])
    if not readings:
        return f"The {line.spec.name} row has no figure in this run."
    single = len({reading.code for reading in readings}) == 1
    labels = [reading.corner if single else f"{reading.corner}, code {reading.code}" for reading in readings]

    rows = ["| Output | " + " | ".join(labels) + " |", "|---|" + "---|" * len(readings)]
    for name in ("io1p", "io1n", PAIR):
        label = f"{name} ({line.spec.name} row)" if name == "io1p" else name
        rows.append(f"| {label} | " + " | ".join(f"{reading.thd_pct[name]:.2f}" for reading in readings) + " |")

    over = []
    for name in ("io1n", PAIR):
        points = [reading for reading in readings if reading.thd_pct[name] > line.spec.high]
        if points:
            over.append(f"{name} at {points_text([(r.corner, r.code) for r in points], inputs.corner_names)}")
    verdict = (f"THD exceeds the row's {line.spec.high:g} % for {join_words(over)}." if over
               else f"Both stay within the row's {line.spec.high:g} %.")
    return (f"The {line.spec.name} row is measured on io1p alone. Over the same last {waveform.WINDOW_CYCLES} "
            f"cycles, io1n and {PAIR}, which is Io1 as the electrodes see it when driven from the pair, give "
            f"the THD in % below (signoff run, spec/osc, {osc_view(inputs, readings)}). {verdict}\n\n"
            + "\n".join(rows))


def burst_section(inputs):
    readings = ordered(inputs, [reading for reading in inputs.readings.values() if reading.bursts])
    if not readings:
        return ""
    rows = ["| Point | Cycle frequency (kHz) | Largest cycle (uA) | Largest Io1 (uA) | Run |",
            "|---|---|---|---|---|"]
    for reading in readings:
        rows.append(f"| {reading.corner}, code {reading.code} | {reading.cycle_freq_khz:.1f} | "
                    f"{reading.largest_cycle_ua:.1f} | {reading.peak_ua:.1f} | signoff run, spec/osc/{reading.name} |")
    ratios = sorted({f"{reading.largest_cycle_ua / NOMINAL_UA:.1f}" for reading in readings}, key=float)
    ratio = ratios[0] if len(ratios) == 1 else f"{ratios[0]} to {ratios[-1]}"
    where = points_text([(reading.corner, reading.code) for reading in readings], inputs.corner_names)
    return (f"At {where} the output does not settle to a sine. It comes in bursts whose largest cycle is "
            f"{ratio} times the {NOMINAL_UA:g} uA of the source, with gaps "
            f"between them. The last {waveform.WINDOW_CYCLES} cycles that the measurement takes then span bursts "
            "and gaps, so its frequency and amplitude there belong to no oscillation that is present, and these "
            "points are left out of the rows above. A point is taken to burst when Io1 within those cycles "
            f"reaches more than {BURST_RATIO:g} times the amplitude of their fundamental. Below, a cycle runs "
            "from one rising crossing of Io1 to the next after the enable edge, its amplitude is half its "
            f"peak-to-peak, and the cycle frequency is the median over the cycles larger than {BURST_CYCLE_UA:g} "
            f"uA ({osc_view(inputs, readings)}).\n\n" + "\n".join(rows))


def overshoot_section(inputs):
    lines = rows_of(inputs, "osc.overshoot_pct")
    if not lines:
        return ""
    found = []
    for line in lines:
        if line.spec.high is None:
            raise DatasheetError(f"the overshoot row {line.spec.name} has no upper limit")
        for point, value, _ in line.values:
            reading = reading_at(inputs.readings, point.corner, point_code(point))
            if not reading.bursts and reading.peak_pct > max(line.spec.high, value):
                found.append((reading, value, line.spec.name))
    names = join_words(line.spec.name for line in lines)
    text = (f"The overshoot rows ({names}) take each cycle's amplitude as half its peak-to-peak, from the first "
            "rising crossing of Io1 after the enable edge. The half-cycle before that crossing is not in their "
            "figures, and an excursion to one side within a cycle counts only by half its sum with the other "
            "side.")
    if not found:
        return text + " At no point of those rows does the largest Io1 after enable pass the rows' limit."

    corners = inputs.corner_names
    found.sort(key=lambda item: (corners.index(item[0].corner), item[0].code))
    rows = ["| Point | Final amplitude (uA) | Largest Io1 in the first half-cycle (uA) | Largest Io1 after enable "
            "(uA) | Over final (%) | Row figure (%) | Row |", "|---|---|---|---|---|---|---|"]
    for reading, value, name in found:
        rows.append(f"| {reading.corner}, code {reading.code} | {reading.final_ua:.2f} | "
                    f"{reading.first_half_ua:.1f} | {reading.peak_ua:.1f} | {reading.peak_pct:.1f} | "
                    f"{number(value)} | {name} |")
    text += (" At the points below, the largest Io1 after enable passes the final amplitude by more than the "
             "rows' limit and by more than the row figure. The first half-cycle runs from the enable edge to the "
             f"first rising crossing (signoff run, spec/osc, {osc_view(inputs, [item[0] for item in found])}).")
    twice = [(reading.corner, reading.code) for reading, _, _ in found if reading.peak_ua > 2 * reading.final_ua]
    first = [(reading.corner, reading.code) for reading, _, _ in found
             if reading.first_half_ua > 2 * reading.final_ua]
    if twice:
        text += f" Io1 exceeds twice the final amplitude at {points_text(twice, corners)}"
        text += f", in the first half-cycle at {points_text(first, corners)}." if first else "."
    return text + "\n\n" + "\n".join(rows)


def band(inputs):
    lines = rows_of(inputs, "osc.amplitude_ua")
    limits = {(line.spec.low, line.spec.high) for line in lines}
    if len(limits) != 1:
        raise DatasheetError(f"the amplitude rows on osc.amplitude_ua have {len(limits)} limits, one expected")
    low, high = limits.pop()
    corners = inputs.corner_names
    codes = sorted({code for _, code in inputs.readings})
    codes = [code for code in codes if all((corner, code) in inputs.readings for corner in corners)]

    def holds(code):
        return all(not reading.bursts and low <= reading.amplitude_ua <= high
                   for reading in (inputs.readings[(corner, code)] for corner in corners))

    start = None
    for code in reversed(codes):
        if not holds(code):
            break
        start = code
    return low, high, codes, start


def shortfall(inputs, code, low, high):
    corners = inputs.corner_names
    readings = [inputs.readings[(corner, code)] for corner in corners]
    parts = []
    burst = [reading.corner for reading in readings if reading.bursts]
    if burst:
        parts.append(f"bursts at {join_words(burst)}")
    for reading in readings:
        if not reading.bursts and not low <= reading.amplitude_ua <= high:
            parts.append(f"gives {reading.amplitude_ua:.2f} uA at {reading.corner}")
    return f"code {code} " + join_words(parts)


def tuning(inputs):
    low, high, codes, start = band(inputs)
    corners = inputs.corner_names
    text = "A 5-bit code scales the bias of the two all-pass sections and so sets the frequency."
    if start is None:
        return (text + f" No code of the signoff run holds {NOMINAL_UA:g} uA ({low:g} to {high:g} uA) at every "
                f"corner, so the tuning band of {TUNING_KHZ[0]} to {TUNING_KHZ[1]} kHz is not delivered yet.")

    def frequencies(code):
        return join_words(f"{inputs.readings[(corner, code)].freq_khz:.0f} kHz ({corner})" for corner in corners)

    top = codes[-1]
    readings = [inputs.readings[(corner, code)] for corner in corners for code in (start, top)]
    text += (f" The output holds its {NOMINAL_UA:g} uA ({low:g} to {high:g} uA) at every corner from code {start} "
             f"upward, at {codes_text(code for code in codes if code >= start)} of the signoff run.")
    if top == start:
        text += f" The frequency there is {frequencies(start)}"
    else:
        text += (f" The frequency there runs from {frequencies(start)} at code {start} to {frequencies(top)} "
                 f"at code {top}")
    text += f" (signoff run, spec/osc, {osc_view(inputs, readings)})."
    short = [corner for corner in corners if inputs.readings[(corner, top)].freq_khz < TUNING_KHZ[1]]
    if short:
        text += f" That falls short of {TUNING_KHZ[1]} kHz at {join_words(short)}."
    below = [code for code in codes if code < start]
    if below:
        unrun = [code for code in range(1, start) if code not in codes]
        text += (f" Below code {start} the source does not deliver {NOMINAL_UA:g} uA yet, so the band from "
                 f"{TUNING_KHZ[0]} kHz up to the code-{start} frequency is not delivered: "
                 + join_words(shortfall(inputs, code, low, high) for code in below))
        if unrun:
            text += f", and the signoff run does not run {codes_text(unrun)}"
        text += "."
    return text


def sweep_note(inputs):
    _, _, codes, start = band(inputs)
    swept = sorted({code for _, code in inputs.sweep})
    below = [code for code in swept if start is None or code < start]
    if not below:
        return ""
    if start is None:
        return (f"No code of the signoff run holds {NOMINAL_UA:g} uA at every corner on the transistors, so the "
                "sweep is not what the transistors give (Electrical characteristics, Unmet rows).")
    span, verb = (f"code {below[0]} lies", "is") if len(below) == 1 else (f"codes {below[0]} to {below[-1]} lie", "are")
    return (f"The sweep's {span} below code {start}, the lowest code of the signoff run from which the "
            f"transistors hold {NOMINAL_UA:g} uA at every corner, and {verb} not what the transistors give "
            "(Electrical characteristics, Unmet rows).")


def conditions(inputs):
    rows = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
            "|---|---|---|---|---|"]
    for corner in inputs.corners:
        rows.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
                    f"{corner.get('temp', '')} | {corner.get('res', 'typical')} |")
    text = "\n".join(rows)

    samples = sorted({point.samples for line in inputs.lines for point in line.points if point.samples})
    if samples:
        text += (f"\n\nMismatch is run under {join_words(str(count) for count in samples)} fixed seeds at the "
                 f"{TYPICAL} corner.")
    return text


def model_section(inputs):
    if not inputs.model:
        return ("The model's agreement with the transistors was not measured in this signoff run, "
                "which holds no model run folder.")
    rows = ["| Corner | Code | Model (kHz) | Transistors (kHz) | Error (%) |", "|---|---|---|---|---|"]
    for code, corner, figures in inputs.model:
        if figures is None:
            cells = ["not measured"] * 3
        else:
            cells = [f"{figures[0]:.1f}", f"{figures[1]:.1f}", f"{figures[2]:+.2f}"]
        rows.append(f"| {corner} | {code} | " + " | ".join(cells) + " |")
    return ("The model is fitted at each corner, and its frequency is compared with that of the transistors "
            "with the core extracted (model_frequency).\n\n" + "\n".join(rows))


def sweep_table(inputs):
    corners = inputs.corner_names
    codes = sorted({code for _, code in inputs.sweep})
    header = ["Code"] + [f"{label} {corner}" for label in ("f", "A", "THD") for corner in corners]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for code in codes:
        cells = [str(code)]
        for index, digits in ((0, 1), (1, 2), (2, 2)):
            cells += [f"{inputs.sweep[(corner, code)][index]:.{digits}f}" for corner in corners]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


# plots
def new_figure(rows=1, columns=1):
    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    return figure, figure.subplots(rows, columns)


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})

    # antialiased curves leave a full-colour png near 80 kB, so it is stored on a fixed 64-colour palette
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    image.save(path, format="png", optimize=True)


def read_osc(folder):
    path = folder / "osc.raw"
    names = ("time", *(name for name, _ in OUTPUTS), "i(vsup)", "v(en)")
    vectors = dict(zip(names, rawfile.read(path).require(*names)))

    time, io1 = vectors["time"], vectors["i(vmio1p)"]
    enable = waveform.enable_edge(time, vectors["v(en)"])
    tail = (time >= enable) & (time >= time[-1] - 0.2 * (time[-1] - enable))
    if np.count_nonzero(tail) < 3:
        raise DatasheetError(f"{path}: the run ends at the enable edge")
    swing = (io1[tail].max() - io1[tail].min()) / 2
    level = (io1[tail].max() + io1[tail].min()) / 2
    crossings = waveform.rising_crossings(time, io1 - level, 0.02 * swing)
    crossings = crossings[crossings > enable]
    if len(crossings) < waveform.WINDOW_CYCLES + 1:
        raise DatasheetError(f"{path}: only {max(len(crossings) - 1, 0)} whole cycles of Io1 after enable, "
                             f"{waveform.WINDOW_CYCLES} needed")
    return vectors, enable, crossings


# waveform readings at each osc point
@dataclass
class Reading:
    corner: str
    code: int
    freq_khz: float
    amplitude_ua: float
    final_ua: float
    window_peak_ua: float
    first_half_ua: float
    peak_ua: float
    thd_pct: dict
    cycle_freq_khz: float = math.nan
    largest_cycle_ua: float = math.nan

    @property
    def bursts(self):
        return self.window_peak_ua > BURST_RATIO * self.amplitude_ua

    @property
    def peak_pct(self):
        return 100 * (self.peak_ua / self.final_ua - 1)

    @property
    def name(self):
        return f"{self.corner}_code_{self.code}"


def read_point(folder, corner, code):
    log = folder / "post.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: the osc point has no post log")
    figures = read_figures(log)
    missing = [name for name in ("freq_khz", "amplitude_ua", "thd_pct") if name not in figures]
    if missing:
        raise DatasheetError(f"{log}: no {join_words(missing)}")

    vectors, enable, crossings = read_osc(folder)
    time, io1, io1n = vectors["time"], vectors["i(vmio1p)"], vectors["i(vmio1n)"]
    cycles = waveform.WINDOW_CYCLES
    start, stop = crossings[-cycles - 1], crossings[-1]

    # distortion over the measurement's own window
    signals = {"io1p": io1, "io1n": io1n, PAIR: (io1 - io1n) / 2}
    thd = {name: waveform.distortion(waveform.spectrum(time, signal, start, stop, cycles), cycles)[2]
           for name, signal in signals.items()}
    if abs(thd["io1p"] - figures["thd_pct"]) > 1e-3:
        raise DatasheetError(f"{folder}: THD of io1p is {thd['io1p']:.4f} % over the window read here and "
                             f"{figures['thd_pct']} % in the post log, so the windows differ")

    window = (time >= start) & (time <= stop)
    before = (time >= enable) & (time <= crossings[0])
    after = time >= enable
    amplitudes = waveform.cycle_amplitudes(time, io1, crossings)
    reading = Reading(corner, code, figures["freq_khz"], figures["amplitude_ua"],
                      amplitudes[-cycles:].mean() * 1e6, np.abs(io1[window]).max() * 1e6,
                      np.abs(io1[before]).max() * 1e6, np.abs(io1[after]).max() * 1e6, thd)
    if reading.bursts:
        burst_cycles(reading, time, io1, enable, folder)
    return reading


def burst_cycles(reading, time, io1, enable, folder):
    marks = waveform.rising_crossings(time, io1, 0.02 * reading.peak_ua * 1e-6)
    marks = marks[marks > enable]
    if len(marks) < 2:
        raise DatasheetError(f"{folder}: Io1 bursts, and has no whole cycle after enable")
    amplitudes = waveform.cycle_amplitudes(time, io1, marks)
    large = amplitudes > BURST_CYCLE_UA * 1e-6
    if not large.any():
        raise DatasheetError(f"{folder}: Io1 bursts, and has no cycle over {BURST_CYCLE_UA:g} uA")
    reading.cycle_freq_khz = 1e-3 / np.median(np.diff(marks)[large])
    reading.largest_cycle_ua = amplitudes.max() * 1e6


def read_points(run, corners):
    readings = {}
    for path in sorted((Path(run) / "spec" / "osc").glob("*")):
        match = POINT_FOLDER.match(path.name)
        if path.is_dir() and match and match.group(1) in corners:
            corner, code = match.group(1), int(match.group(2))
            readings[(corner, code)] = read_point(path, corner, code)
    if not readings:
        raise DatasheetError(f"{run}: the signoff run holds no osc point")
    return readings


def plot_outputs(vectors, crossings, path):
    start, stop = crossings[-3], crossings[-1]
    time = vectors["time"]
    window = (time >= start) & (time <= stop)

    figure, axes = new_figure()
    for (name, label), color in zip(OUTPUTS, COLORS):
        axes.plot((time[window] - start) * 1e6, vectors[name][window] * 1e6, color=color, label=label,
                  linewidth=1.2)
    peak = max(np.abs(vectors[name][window]).max() for name, _ in OUTPUTS) * 1e6
    axes.set_ylim(-1.35 * peak, 1.35 * peak)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper center", ncol=4, fontsize=8)
    save(figure, path)


def plot_spectrum(vectors, crossings, path):
    cycles = waveform.WINDOW_CYCLES
    start, stop = crossings[-cycles - 1], crossings[-1]
    values = np.abs(waveform.spectrum(vectors["time"], vectors["i(vmio1p)"], start, stop, cycles))
    top = cycles * max(waveform.HARMONICS)
    relative = 20 * np.log10(np.maximum(values[1:top + 1] / values[cycles], 1e-9))
    harmonics = np.array(list(waveform.HARMONICS))

    figure, axes = new_figure()
    axes.plot(np.arange(1, top + 1) / cycles, relative, color="tab:gray", linewidth=0.8)
    axes.plot(harmonics, relative[harmonics * cycles - 1], "o", color="tab:red", markersize=4,
              label=f"harmonics {harmonics[0]} to {harmonics[-1]}")
    axes.set_xlabel("frequency over the fundamental")
    axes.set_ylabel("Io1 relative to the fundamental (dB)")
    axes.set_ylim(-120, 10)
    axes.set_xticks(range(0, harmonics[-1] + 1))
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, path)


def plot_enable(vectors, enable, crossings, path):
    amplitudes = waveform.cycle_amplitudes(vectors["time"], vectors["i(vmio1p)"], crossings) * 1e6
    final = amplitudes[-waveform.WINDOW_CYCLES:].mean()

    figure, axes = new_figure()
    axes.plot((crossings[:-1] - enable) * 1e6, amplitudes, ".-", color="tab:blue", markersize=3,
              linewidth=0.8, label="cycle amplitude")
    for factor in (1 - waveform.SETTLE_BAND, 1 + waveform.SETTLE_BAND):
        axes.axhline(final * factor, color="tab:gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from the enable edge (us)")
    axes.set_ylabel("amplitude of Io1 (uA)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path)


def plot_frequency(inputs, points, path):
    figure, axes = new_figure()
    for corner, color in zip(inputs.corner_names, COLORS):
        codes = sorted(code for name, code in inputs.sweep if name == corner)
        axes.plot(codes, [inputs.sweep[(corner, code)][0] for code in codes], color=color, linewidth=1.0,
                  label=f"{corner}, model")
        if corner in points:
            axes.plot(*zip(*points[corner]), "o", color=color, markersize=5, markerfacecolor="none",
                      label=f"{corner}, transistors")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_xlim(0, 32)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    save(figure, path)


def sample_figures(run, bench, names, log):
    folder = Path(run) / "spec" / bench
    numbered = []
    for path in folder.glob(f"{TYPICAL}_code_{PLOT_CODE}_sample_*"):
        match = SAMPLE_FOLDER.search(path.name)
        if match and path.is_dir():
            numbered.append((int(match.group(1)), path))
    if not numbered:
        raise DatasheetError(f"{folder}: no {TYPICAL}_code_{PLOT_CODE} sample folder")

    values = {name: [] for name in names}
    absent = []
    for _, path in sorted(numbered):
        figures = read_figures(path / log) if (path / log).is_file() else {}
        if all(name in figures for name in names):
            for name in names:
                values[name].append(figures[name])
        else:
            absent.append(path.name)
    if absent == [path.name for _, path in numbered]:
        raise DatasheetError(f"{folder}: no {TYPICAL}_code_{PLOT_CODE} sample has {join_words(names)}")
    return {name: np.array(items) for name, items in values.items()}, len(numbered), absent


def plot_mismatch(quadrature, pins, path):
    figure, (left, right) = new_figure(1, 2)
    left.hist(quadrature, bins=10, color="tab:blue", edgecolor="white")
    left.set_xlabel("quadrature error (deg)")
    left.set_ylabel("samples")

    everything = np.concatenate([pins[name] for name, _ in PINS_DC])
    edges = np.linspace(everything.min(), everything.max(), 13) if np.ptp(everything) > 0 else 12
    for (name, label), color in zip(PINS_DC, COLORS):
        right.hist(pins[name], bins=edges, histtype="step", color=color, linewidth=1.2, label=label)
    right.set_xlabel("pin DC (uA)")
    right.legend(loc="upper right", fontsize=7)
    for axes in (left, right):
        axes.grid(True, linewidth=0.4)
    save(figure, path)


def plots(inputs, out, folder):
    folder.mkdir(parents=True, exist_ok=True)
    views = inputs.views
    osc_name = f"{TYPICAL}_code_{PLOT_CODE}"
    osc_source = f"signoff run, spec/osc/{osc_name}, {views.of('osc', osc_name)}"
    vectors, enable, crossings = read_osc(views.folder("osc", osc_name))
    sections = []

    def embed(name, alt, text, source):
        sections.append(f"![{alt}]({link(folder / name, out)})\n\n"
                        f"Figure {len(sections) + 1}. {text} ({source}).")

    # outputs and spectrum
    plot_outputs(vectors, crossings, folder / "outputs.png")
    embed("outputs.png", "output currents",
          f"The four output currents over the last two whole periods at {TYPICAL}, code {PLOT_CODE}", osc_source)

    plot_spectrum(vectors, crossings, folder / "spectrum.png")
    embed("spectrum.png", "spectrum of Io1",
          f"Spectrum of Io1 over the last {waveform.WINDOW_CYCLES} cycles at {TYPICAL}, code {PLOT_CODE}, "
          "relative to the fundamental", osc_source)

    # tuning
    # every osc point has its frequency, since gather reads each one's post log and fails without it
    points = {}
    for reading in ordered(inputs, inputs.readings.values()):
        points.setdefault(reading.corner, []).append((reading.code, reading.freq_khz))
    plot_frequency(inputs, points, folder / "frequency.png")
    source = (f"lines from the Verilog-A model sweep {shown(inputs.sweep_path)}, markers from the signoff run, "
              f"spec/osc/*_code_*, {osc_view(inputs, inputs.readings.values())}")
    embed("frequency.png", "frequency against code", "Frequency against code at the four corners", source)

    # start-up
    plot_enable(vectors, enable, crossings, folder / "enable.png")
    embed("enable.png", "amplitude from enable",
          f"Cycle amplitude of Io1 from the enable edge at {TYPICAL}, code {PLOT_CODE}, with the "
          f"{waveform.SETTLE_BAND * 100:.0f} % band around its final amplitude", osc_source)

    # mismatch
    quadrature, count_ac, absent_ac = sample_figures(inputs.run, "chain_ac", ["quad_error_deg"], "post.log")
    pins, count_op, absent_op = sample_figures(inputs.run, "chain_op", [name for name, _ in PINS_DC], "run.log")
    plot_mismatch(quadrature["quad_error_deg"], pins, folder / "mismatch.png")
    chain_views = {views.of(bench, f"{osc_name}_sample_1") for bench in ("chain_ac", "chain_op")}
    source = (f"signoff run, spec/chain_ac/{osc_name}_sample_* and spec/chain_op/{osc_name}_sample_*, "
              f"{join_words(sorted(chain_views))}")
    for bench, names in (("chain_ac", absent_ac), ("chain_op", absent_op)):
        if names:
            source += f", with no figure from {bench} {join_words(names)}"
    embed("mismatch.png", "mismatch spread",
          f"Quadrature error ({len(quadrature['quad_error_deg'])} of {count_ac} samples) and pin DC "
          f"({len(pins[PINS_DC[0][0]])} of {count_op} samples) under mismatch at {TYPICAL}, code {PLOT_CODE}",
          source)
    return sections


# document
def optional(title, text):
    return [title, text] if text else []


def document(inputs, out, plot_folder):
    figures = plots(inputs, out, plot_folder)
    parts = [
        f"<!-- generated by scripts/datasheet.py from the signoff run {shown(inputs.run)} and the model sweep "
        f"{shown(inputs.sweep_path)}; do not edit by hand -->",
        "# meaphase quadrature current source",
        INTRO,
        tuning(inputs),
        "## Block diagram",
        DIAGRAM,
        "## Pins",
        PINS,
        "## Operating conditions",
        "The rows of the specification are held at the following corners, with the outputs loaded as "
        "given under Pins.",
        conditions(inputs),
        "## Electrical characteristics",
        f"The figures come from the signoff run {shown(inputs.run)}. Min and Max are taken over the corners or "
        "the statistic given, and Typ is the typical corner's value where the row has exactly one. The view "
        "is read from each run folder's netlist. In an extracted-core run the drawn core (APF1, APF2, INV, "
        "C1, C2 and Ra) is extracted with capacitance only and the other blocks are schematics. The table "
        "of the signoff run calls every whole-circuit figure schematic, and that label is not used here.",
        characteristics(inputs),
        "### THD of each output",
        distortion_section(inputs),
        "### Unmet rows",
        unmet(inputs),
        *optional("### Bursts", burst_section(inputs)),
        *optional("### Overshoot after enable", overshoot_section(inputs)),
        "## Typical performance",
        "\n\n".join(figures),
        "## Verilog-A model",
        "### Agreement with the transistors",
        model_section(inputs),
        "### Model sweep",
        " ".join(filter(None, ["These figures come from the Verilog-A model, not from the transistors "
                               f"({shown(inputs.sweep_path)}). f is the frequency in kHz, A the peak amplitude of "
                               "Io1 in uA and THD that of Io1 in %.", sweep_note(inputs)])),
        sweep_table(inputs),
        "## Layout",
        f"![core layout]({link(ROOT / 'doc' / 'layout_core.png', out)})",
        f"Figure {len(figures) + 1}. The drawn core with APF1, APF2, INV, C1, C2 and Ra (layout view, "
        "written by make layout).",
    ]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--sweep", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--plots", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "meaphase.toml")
    args = parser.parse_args(argv)

    try:
        inputs = gather(args.run, args.sweep, args.config)
        text = document(inputs, args.out, args.plots)
    except (DatasheetError, rawfile.RawFileError, waveform.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"datasheet: wrote {shown(args.out)} and its plots in {shown(args.plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
