import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from meaphase import chain, rawfile, waveform  # noqa: E402
from nodesets import Failure as NodesetFailure, decks, node_voltages, without  # noqa: E402

CONFIG = ROOT / "signoff" / "meaphase.toml"
INNER = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
# one sigma of one device times the square root of its gate area: threshold in v um, current factor in um
PELGROM = {"sg13_hv_nmos": (7e-3, 0.5e-2), "sg13_hv_pmos": (4.5e-3, 0.4e-2)}
TERMS = ("delvto", "factuo")
NOMINAL = {"delvto": 0.0, "factuo": 1.0}
GEOMETRY = ("w", "l", "nf", "mult", "delvto", "factuo")
AC_VECTORS = ("i(vmloop)", "i(vmio1p)", "i(vmio2p)")
AC_FIGURES = ("quad_error_deg", "amp_mismatch_pct")
UNITS = {"quad_error_deg": "deg", "amp_mismatch_pct": "%"}
TOP = 25
LEVEL = 0.95

# the ac list spans the nominal crossing by this factor either way, at this many points a decade
SPAN = 1.05
PER_DECADE = 400

# the worker's nominal point is taken again after the last perturbation, and the two must agree
RESTORED_UA = 1e-4
RESTORED = {"quad_error_deg": 1e-4, "amp_mismatch_pct": 1e-4}

# the worker's first nominal point against the bench's own run of the deck
AGREE_UA = 0.01
AGREE = {"quad_error_deg": 0.02, "amp_mismatch_pct": 0.02}

# ngspice lines that a perturbation may print besides its values
QUIET = re.compile(r"Doing analysis at TEMP = \S+ and TNOM = \S+|Using SPARSE 1\.3 as Direct Linear Solver"
                   r"|Note: \w+: dc value used for op instead of transient time=0 value\.")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Failure(Exception):
    pass


@dataclass
class Device:
    path: str
    kind: str
    w: float
    l: float
    ng: int = 1
    m: int = 1
    block: str = ""
    cell_device: str = ""

    @property
    def vector(self):
        return f"@n.{self.path}.{INNER[self.kind]}"

    def sigmas(self):
        area = self.w * self.l * self.m * 1e12
        if area <= 0:
            raise Failure(f"{self.path}: gate area {area} um2")
        vt, beta = PELGROM[self.kind]
        return {"delvto": vt / math.sqrt(area), "factuo": beta / math.sqrt(area)}

    def perturbed(self):
        sigmas = self.sigmas()
        return {"delvto": NOMINAL["delvto"] + sigmas["delvto"], "factuo": NOMINAL["factuo"] + sigmas["factuo"]}


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


# netlist reading
def number(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise Failure(f"{where}: '{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith(("*", "$")):
            continue
        if line.startswith("+"):
            if not lines:
                raise Failure(f"continuation line with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def instance(line):
    line = re.sub(r"\s*=\s*", "=", line)
    params = dict(re.findall(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", line))
    words = re.sub(r"\w+=(\{[^}]*\}|'[^']*'|\S+)", " ", line).split()
    if len(words) < 3:
        raise Failure(f"garbled instance '{line}'")
    return words[0], words[1:-1], words[-1], params


def parse(texts):
    cells, top, repeated = {}, [], []
    current, in_control = None, False
    for text in texts:
        for line in statements(text):
            word = line.split()[0]
            if word == ".control":
                in_control = True
            elif word == ".endc":
                in_control = False
            elif in_control:
                continue
            elif word == ".subckt":
                words = line.split()
                ports = []
                for port in words[2:]:
                    if "=" in port or port == "params:":
                        break
                    ports.append(port)
                current = Subckt(words[1], ports)
                if current.name in cells:
                    # ngspice keeps the first definition and ignores a second, which must then be the same
                    repeated.append((cells[current.name], current))
                else:
                    cells[current.name] = current
            elif word == ".ends":
                current = None
            elif word in (".if", ".elseif", ".else", ".endif"):
                raise Failure(f"the netlist holds a conditional block ('{line}'), so its devices are not fixed")
            elif word[0] in "mn":
                raise Failure(f"'{word}' is a transistor outside the kit's subcircuits")
            elif word[0] == "x":
                (current.instances if current else top).append(instance(line))
    for first, second in repeated:
        if (first.ports, first.instances) != (second.ports, second.instances):
            raise Failure(f"subcircuit {first.name} is defined twice, and differently")
    return cells, top


def kit_device(path, name, nodes, target, params):
    if len(nodes) != 4:
        raise Failure(f"{path}: {target} with {len(nodes)} terminals")
    if "w" not in params or "l" not in params:
        raise Failure(f"{path}: no w or l")
    values = {key: number(params[key], f"{path} {key}") for key in params if key in ("w", "l", "ng", "m")}
    ng, m = values.get("ng", 1.0), values.get("m", 1.0)
    if ng != int(ng) or m != int(m) or ng < 1 or m < 1:
        raise Failure(f"{path}: ng={ng} m={m}")
    return Device(path, target, values["w"], values["l"], int(ng), int(m))


def expand(cells, top, library, extracted=()):
    # the devices of an extracted cell keep the extractor's unit names, since the layout carries no names
    devices = []

    def walk(instances, prefix, chain_of):
        for name, nodes, target, params in instances:
            path = prefix + name
            if target in INNER:
                device = kit_device(path, name, nodes, target, params)
                parent = chain_of[-1][1] if chain_of else "bench"
                device.cell_device = f"{parent} (extracted unit)" if parent in extracted else f"{parent} {name}"
                device.block = block_of(chain_of, library)
                devices.append(device)
            elif target in cells:
                if "m" in params:
                    raise Failure(f"{path}: m= on a subcircuit of the project")
                if len(nodes) != len(cells[target].ports):
                    raise Failure(f"{path}: {len(nodes)} nodes for the {len(cells[target].ports)} ports of {target}")
                walk(cells[target].instances, path + ".", chain_of + [(name, target)])
            elif re.fullmatch(r"sg13_\w*[np]mos\w*", target):
                raise Failure(f"{path}: {target} has no mismatch coefficients here")

    walk(top, "", [])
    if not devices:
        raise Failure("the netlist holds no kit transistor")
    paths = [device.path for device in devices]
    if len(set(paths)) != len(paths):
        raise Failure("a device path appears twice")
    return devices


def block_of(chain_of, library):
    depth = max((i + 1 for i, (_, cell) in enumerate(chain_of) if cell in library), default=0)
    if depth == 0:
        return chain_of[0][0] if chain_of else "bench"
    return ".".join(name for name, _ in chain_of[:depth])


# configuration
def configuration():
    config = tomllib.loads(CONFIG.read_text())
    return {
        "cells": config.get("library", {}).get("cells", []),
        "layouts": [cell["name"] for cell in config.get("cell", []) if cell.get("layout")],
    }


def devices_of(folder, config, schematic):
    deck = without((folder / "run.sp").read_text())
    texts = [deck]
    for include in re.findall(r"(?im)^\.include\s+(\S+)", deck):
        path = Path(include.strip("'\""))
        if not path.is_absolute():
            texts.append((folder / path).read_text())
    cells, top = parse(texts)
    cells_text = (folder / "cells.spice").read_text().lower()
    extracted = set()
    for cell in config["layouts"]:
        drawn = f"* {cell}, extracted by magic" in cells_text
        if drawn == schematic:
            view = "schematic" if schematic else "extracted"
            raise Failure(f"{folder / 'cells.spice'}: {cell} is not the {view} view that was asked for")
        if drawn:
            extracted.add(cell)
    return expand(cells, top, set(config["cells"]), extracted)


# signoff run folders
def nominal_run(bench, code, out, jobs, schematic):
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", "typ", "--at", f"code={code}",
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    command += ["--schematic"] if schematic else []
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (out.parent / "signoff.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # signoff sim exits non-zero on a missed row, so the files tell
    found = decks(out, bench, [code])
    if found is None:
        raise Failure(f"signoff sim {bench} at code {code} left no single run folder with its deck (see {out.parent / 'signoff.log'})")
    folder = found[code]
    spice = out / "spice"
    for path in (folder / "run.log", spice / ".spiceinit"):
        if not path.is_file():
            raise Failure(f"{path} is missing (see {out.parent / 'signoff.log'})")
    libraries = re.findall(r"(?im)^\.lib\s+(\S+)\s+(\S+)", (folder / "run.sp").read_text())
    mos = [section for path, section in libraries if re.search(r"cornermos(hv|lv)\.lib$", path.lower())]
    if len(mos) != 2 or any(section.lower() != "mos_tt" for section in mos):
        raise Failure(f"{folder / 'run.sp'}: the mos libraries are {mos or 'missing'}, not the nominal mos_tt")
    return folder, spice


def printed(text, name, where):
    found = set(re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text))
    if len(found) != 1:
        raise Failure(f"{where}: {name} printed {len(found)} different values, not one")
    value = found.pop()
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
        raise Failure(f"{where}: {name} = {value} is no number")
    return float(value)


# the bench's own vectors
def pin_sources(deck):
    sources = dict(re.findall(r"(?im)^let (dc_io\w+_ua) = i\((\w+)\)(?:\[\w+\])? \* 1e6$", deck))
    if len(sources) != 4:
        raise Failure(f"the bench measures {len(sources)} pin currents ({', '.join(sources) or 'none'}), not four")
    return sources


def ngspice(folder, deck, spice):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
    return process


def finish(processes, deadline):
    try:
        while processes:
            for folder, process in list(processes.items()):
                if process.poll() is None:
                    continue
                del processes[folder]
                if process.returncode != 0:
                    raise Failure(f"ngspice exited {process.returncode} in {folder} (see {folder / 'ngspice.log'})")
            if processes and time.monotonic() > deadline:
                raise Failure(f"ngspice timed out in {', '.join(map(str, processes))}")
            time.sleep(0.5)
    finally:
        for process in processes.values():
            process.kill()
            process.wait()


# nominal point
def nominal(folder, spice, work, bench):
    work.mkdir(parents=True, exist_ok=True)
    text = (folder / "run.sp").read_text()
    if len(re.findall(r"(?m)^\.endc$", text)) != 1:
        raise Failure(f"{folder / 'run.sp'} has no single .endc")
    tail = "op\nwrite dcmatch_nominal.raw\n" if bench == "chain_ac" else "write dcmatch_nominal.raw\n"
    (work / "nominal.sp").write_text(text.replace("\n.endc\n", "\n" + tail + ".endc\n", 1))
    for name in ("cells.spice", *(path.name for path in folder.glob("*.osdi"))):
        shutil.copy(folder / name, work / name)
    (work / "dcmatch_nominal.raw").unlink(missing_ok=True)
    finish({work: ngspice(work, "nominal.sp", spice)}, time.monotonic() + 3600)
    if not (work / "dcmatch_nominal.raw").is_file():
        raise Failure(f"the nominal run wrote no operating point (see {work / 'ngspice.log'})")
    return operating_point(work / "dcmatch_nominal.raw"), (work / "ngspice.log").read_text()


def operating_point(path):
    # the nodes that newton may start from, as make nodesets takes them
    if rawfile.read(path).is_complex:
        raise Failure(f"{path}: the last analysis is no dc one")
    try:
        return node_voltages(path)
    except NodesetFailure as error:
        raise Failure(str(error)) from None


# worker decks
def circuit(text, nodesets):
    text = without(text)
    blocks = re.findall(r"(?ms)^\.control$.*?^\.endc$\n?", text)
    if len(blocks) != 1:
        raise Failure("the deck has no single .control block")
    lines = "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodesets.items())
    return text.replace(blocks[0], lines + "{control}")


def sequence(devices):
    steps = [("nominal", None)]
    steps += [(device, term) for device in devices for term in TERMS]
    return steps + [("nominal", None)]


def control(devices, saved, analysis, measure):
    lines = ["set num_threads=1", "set numdgt=12", "save " + " ".join(saved),
             # newton alone: no gmin or source stepping, and a transient point, if it comes, shows in the log
             "optran 1 0 0 10n 10n 0", "echo \"dcmatch geometry\""]
    for device in devices:
        lines.append("print " + " ".join(f"{device.vector}[{name}]" for name in GEOMETRY))
    for k, (device, term) in enumerate(sequence(devices)):
        lines.append(f"destroy all\necho \"dcmatch begin {k}\"")
        if device != "nominal":
            lines.append(f"alter {device.vector}[{term}] = {device.perturbed()[term]:.12g}")
        lines += [analysis, measure.format(k=k)]
        if device != "nominal":
            lines.append(f"alter {device.vector}[{term}] = {NOMINAL[term]:.12g}")
        lines.append(f"echo \"dcmatch end {k}\"")
    lines += ["echo \"dcmatch done\"", "quit"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def share(devices, jobs):
    return [devices[i::jobs] for i in range(jobs) if devices[i::jobs]]


def run_workers(template, shares, spice, work, saved, analysis, measure, reuse=False):
    # with reuse, a worker whose deck and netlist are unchanged and whose log is finished is not run again
    processes = {}
    folders = []
    waiting = []
    try:
        for i, devices in enumerate(shares, start=1):
            folder = work / f"worker_{i}"
            deck = template.replace("{control}", control(devices, saved, analysis, measure))
            cells = (work / "nominal" / "cells.spice").read_text()
            folders.append(folder)
            if reuse and finished(folder, deck, cells):
                continue
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            for path in (work / "nominal").glob("*.osdi"):
                shutil.copy(path, folder / path.name)
            (folder / "cells.spice").write_text(cells)
            (folder / "worker.sp").write_text(deck)
            waiting.append(folder)
        steps = max(len(devices) for devices in shares) * 2 + 2
        started = time.monotonic()
        for folder in waiting:
            processes[folder] = ngspice(folder, "worker.sp", spice)
        finish(processes, time.monotonic() + 600 + 120 * steps)
        for folder in waiting:
            (folder / "seconds").write_text(f"{time.monotonic() - started:.1f}\n")
    finally:
        for process in processes.values():
            process.kill()
            process.wait()
    return folders


def wall_time(folders):
    # the longest worker's wall time, from the call that ran it
    return max(float((folder / "seconds").read_text()) for folder in folders)


def finished(folder, deck, cells):
    # the nodesets only steer newton to the same point, which each worker's first step checks against the bench
    paths = [folder / name for name in ("worker.sp", "cells.spice", "ngspice.log", "seconds")]
    if not all(path.is_file() for path in paths):
        return False
    return (without_nodesets(paths[0].read_text()) == without_nodesets(deck) and paths[1].read_text() == cells
            and "dcmatch done" in paths[2].read_text().splitlines()[-3:])


def without_nodesets(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(".nodeset "))


# worker logs
def read_log(text, devices, where, values):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    try:
        start = lines.index("dcmatch geometry")
    except ValueError:
        raise Failure(f"{where}: the run never reached its device list") from None
    for line in lines[:start]:
        if re.search(r"error|fatal|abort", line, re.I):
            raise Failure(f"{where}: '{line.strip()}' while loading")

    # geometry
    position = start + 1
    for device in devices:
        got = {}
        for name in GEOMETRY:
            if position >= len(lines):
                raise Failure(f"{where}: the device list ends early at {device.path}")
            match = re.fullmatch(rf"{re.escape(device.vector)}\[{name}\] = ({NUMBER})", lines[position].strip())
            if not match:
                raise Failure(f"{where}: '{lines[position].strip()}' where {device.vector}[{name}] was due")
            got[name] = float(match[1])
            position += 1
        check_geometry(device, got, where)

    # perturbations
    steps = sequence(devices)
    results = []
    for k, (device, term) in enumerate(steps):
        name = "nominal" if device == "nominal" else f"{device.path} {term}"
        if position >= len(lines) or lines[position].strip() != f"dcmatch begin {k}":
            found = lines[position].strip() if position < len(lines) else "the end of the log"
            raise Failure(f"{where}: '{found}' where step {k} ({name}) was due")
        position += 1
        body = []
        while position < len(lines) and lines[position].strip() != f"dcmatch end {k}":
            body.append(lines[position].strip())
            position += 1
        if position >= len(lines):
            raise Failure(f"{where}: step {k} ({name}) never ended")
        position += 1
        results.append(read_step(body, values, f"{where}, step {k} ({name})"))
    rest = [line.strip() for line in lines[position:] if line.strip()]
    if not rest or rest[0] != "dcmatch done":
        raise Failure(f"{where}: the run did not finish ('{rest[0] if rest else 'end of log'}')")
    for line in rest[1:]:
        if line != "Note: Simulation executed from .control section" and not re.fullmatch(r"ngspice-\d+ done", line):
            raise Failure(f"{where}: '{line}' after the last step")
    return results


def check_geometry(device, got, where):
    wanted = {"w": device.w, "l": device.l, "nf": device.ng, "mult": device.m, **NOMINAL}
    for name, value in wanted.items():
        if not abs(got[name] - value) <= 1e-9 * max(abs(value), 1e-6):
            raise Failure(f"{where}: {device.path} has {name} = {got[name]:g} in ngspice, {value:g} in the netlist")


def read_step(body, values, where):
    rows = 0
    found = {}
    for line in body:
        if not line or QUIET.fullmatch(line):
            continue
        if re.fullmatch(r"No\. of Data Rows : \d+", line):
            rows += 1
            continue
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        raw = re.fullmatch(r'binary raw file "(\S+)"', line)
        if match and match[1] in values and match[1] not in found:
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                raise Failure(f"{where}: {match[1]} = {match[2]} is no number")
            found[match[1]] = float(match[2])
        elif raw and "raw" in values and "raw" not in found:
            found["raw"] = raw[1]
        else:
            raise Failure(f"{where}: '{line}'")
    if rows != 1:
        raise Failure(f"{where}: {rows} analyses finished, not one")
    missing = [name for name in values if name not in found]
    if missing:
        raise Failure(f"{where}: no {', '.join(missing)}")
    return found




# dc analysis
def dc_match(folder, spice, work, jobs, devices, reuse=False):
    deck = (folder / "run.sp").read_text()
    sources = pin_sources(deck)
    reference = {pin: printed((folder / "run.log").read_text(), pin, folder / "run.log") for pin in sources}
    point, log = nominal(folder, spice, work / "nominal", "chain_op")
    again = {pin: printed(log, pin, work / "nominal" / "ngspice.log") for pin in sources}
    for pin in sources:
        if abs(again[pin] - reference[pin]) > AGREE_UA:
            raise Failure(f"the nominal rerun gives {pin} = {again[pin]}, signoff's run {reference[pin]}")

    vectors = {pin: f"i({source})" for pin, source in sources.items()}
    saved = [f"{source}#branch" for source in sources.values()]
    shares = share(devices, jobs)
    folders = run_workers(circuit(deck, point), shares, spice, work, saved, "op", "print " + " ".join(vectors.values()),
                          reuse)
    seconds = wall_time(folders)

    shifts = {}
    for folder_of, part in zip(folders, shares):
        where = folder_of / "ngspice.log"
        steps = read_log(where.read_text(), part, where, list(vectors.values()))
        first, last = steps[0], steps[-1]
        for pin, vector in vectors.items():
            if abs(first[vector] * 1e6 - reference[pin]) > AGREE_UA:
                raise Failure(f"{where}: nominal {pin} is {first[vector] * 1e6:.6g} uA, the bench's {reference[pin]}")
            if abs(last[vector] - first[vector]) * 1e6 > RESTORED_UA:
                raise Failure(f"{where}: nominal {pin} moved by {(last[vector] - first[vector]) * 1e6:.3g} uA over the run")
        for i, device in enumerate(part):
            shifts[device.path] = {term: {pin: (steps[1 + 2 * i + j][vector] - first[vector]) * 1e6
                                          for pin, vector in vectors.items()} for j, term in enumerate(TERMS)}
    return Result("chain_op", list(sources), {pin: "uA" for pin in sources}, reference, devices, shifts,
                  seconds, 2 * len(devices) + 2 * len(shares), len(shares))


# ac analysis
def ac_figures(path):
    plot = rawfile.read(path)
    frequency, loop, io1, io2 = plot.require("frequency", *AC_VECTORS)
    crossing = chain.zero_phase(frequency, loop, {"io1": io1, "io2": io2})
    quad_error, mismatch = chain.quadrature(crossing.values["io1"], crossing.values["io2"])
    return {"freq_khz": crossing.frequency / 1e3, "quad_error_deg": quad_error, "amp_mismatch_pct": mismatch}


def ac_match(folder, spice, work, jobs, devices, reuse=False):
    deck = (folder / "run.sp").read_text()
    for vector in AC_VECTORS:
        if vector not in deck.lower():
            raise Failure(f"{folder / 'run.sp'} never names {vector}")
    post = folder / "post.log"
    if not post.is_file():
        raise Failure(f"{post} is missing, so the bench's measurement did not run")
    reference = {name: printed(post.read_text(), name, post) for name in AC_FIGURES}
    point, _ = nominal(folder, spice, work / "nominal", "chain_ac")
    try:
        f0 = ac_figures(folder / "chain_ac.raw")["freq_khz"] * 1e3
    except (rawfile.RawFileError, waveform.MeasurementError) as error:
        raise Failure(f"the bench's own run: {error}") from None

    analysis = f"ac dec {PER_DECADE} {f0 / SPAN:.9g} {f0 * SPAN:.9g}"
    saved = [vector[2:-1] + "#branch" for vector in AC_VECTORS]
    shares = share(devices, jobs)
    folders = run_workers(circuit(deck, point), shares, spice, work, saved, analysis,
                          "write dcmatch_ac_{k}.raw frequency " + " ".join(AC_VECTORS), reuse)
    seconds = wall_time(folders)

    shifts = {}
    for folder_of, part in zip(folders, shares):
        where = folder_of / "ngspice.log"
        steps = read_log(where.read_text(), part, where, ["raw"])
        figures = []
        for k, step in enumerate(steps):
            if step["raw"] != f"dcmatch_ac_{k}.raw":
                raise Failure(f"{where}: step {k} wrote {step['raw']}")
            try:
                figures.append(ac_figures(folder_of / step["raw"]))
            except (rawfile.RawFileError, waveform.MeasurementError) as error:
                raise Failure(f"{where}, step {k}: {error}") from None
        first, last = figures[0], figures[-1]
        for name in AC_FIGURES:
            if abs(first[name] - reference[name]) > AGREE[name]:
                raise Failure(f"{where}: nominal {name} is {first[name]:.5g}, the bench's {reference[name]}")
            if abs(last[name] - first[name]) > RESTORED[name]:
                raise Failure(f"{where}: nominal {name} moved by {last[name] - first[name]:.3g} over the run")
        for i, device in enumerate(part):
            shifts[device.path] = {term: {name: figures[1 + 2 * i + j][name] - first[name] for name in AC_FIGURES}
                                   for j, term in enumerate(TERMS)}
    result = Result("chain_ac", list(AC_FIGURES), UNITS, reference, devices, shifts, seconds,
                    2 * len(devices) + 2 * len(shares), len(shares))
    result.note = f"ac from {f0 / SPAN / 1e3:.5g} to {f0 * SPAN / 1e3:.5g} kHz, {PER_DECADE} points a decade"
    return result


# sums
@dataclass
class Result:
    bench: str
    figures: list
    units: dict
    nominal: dict
    devices: list
    shifts: dict
    seconds: float
    analyses: int
    workers: int
    note: str = ""

    def device_sigma(self, device, figure):
        return quadrature([self.shifts[device.path][term][figure] for term in TERMS])

    def total(self, figure, devices=None, terms=TERMS):
        return quadrature([self.shifts[device.path][term][figure] for device in (devices or self.devices)
                           for term in terms])

    def share_of(self, figure, term):
        total = self.total(figure)
        return self.total(figure, terms=(term,)) ** 2 / total ** 2 if total > 0 else 0.0


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def ranked(result, count=TOP):
    def size(device):
        return quadrature([result.device_sigma(device, figure) for figure in result.figures])

    return sorted(result.devices, key=lambda device: (-size(device), device.path))[:count]


def groups(result, key):
    members = {}
    for device in result.devices:
        members.setdefault(getattr(device, key), []).append(device)
    sums = {name: {figure: result.total(figure, devices) for figure in result.figures}
            for name, devices in members.items()}
    counts = {name: len(devices) for name, devices in members.items()}
    order = sorted(sums, key=lambda name: (-quadrature(sums[name].values()), name))
    return [(name, counts[name], sums[name]) for name in order]


# seeds
def interval(sigma, samples, level=LEVEL):
    if samples < 2:
        raise Failure(f"{samples} samples give no sigma")
    low = sigma * math.sqrt((samples - 1) / stats.chi2.ppf((1 + level) / 2, samples - 1))
    high = sigma * math.sqrt((samples - 1) / stats.chi2.ppf((1 - level) / 2, samples - 1))
    return low, high


def seed_samples(run, bench, code, figures):
    folder = run / "spec" / bench
    pattern = re.compile(rf"typ_code_{code}(\.0)?_sample_(\d+)")
    found = [path for path in folder.glob(f"typ_code_{code}*_sample_*") if pattern.fullmatch(path.name)]
    if not found:
        return None
    if len({pattern.fullmatch(path.name)[1] for path in found}) != 1:
        raise Failure(f"{folder}: samples of code {code} under two names")
    samples = {figure: [] for figure in figures}
    for path in sorted(found, key=lambda path: int(pattern.fullmatch(path.name)[2])):
        logs = [path / name for name in ("run.log", "post.log") if (path / name).is_file()]
        if not logs:
            raise Failure(f"{path}: no run.log")
        text = "".join(log.read_text() for log in logs)
        for figure in figures:
            samples[figure].append(printed(text, figure, path))
    return {figure: np.array(values) for figure, values in samples.items()}


def seed_check(result, code, run, config):
    if run is None:
        return None
    samples = seed_samples(run, result.bench, code, result.figures)
    if samples is None:
        return None
    checks = {}
    for figure, values in samples.items():
        if len(values) < 2:
            raise Failure(f"{run}: {len(values)} sample of {result.bench} at code {code}")
        sigma = float(np.std(values, ddof=1))
        low, high = interval(sigma, len(values))
        linear = result.total(figure)
        checks[figure] = {"samples": len(values), "sigma": sigma, "low": low, "high": high,
                          "linear": linear, "within": low <= linear <= high}
    return checks


# tables
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" if i == 0 else "---:" for i in range(len(header))) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def markdown(result, code, view, checks, run):
    figures = result.figures
    units = [f"{figure} ({result.units[figure]})" for figure in figures]
    kinds = {kind: sum(device.kind == kind for device in result.devices) for kind in INNER}
    lines = [f"# {result.bench} at code {code}, {view}", "",
             f"{len(result.devices)} kit transistors ({kinds['sg13_hv_nmos']} nmos, {kinds['sg13_hv_pmos']} pmos), "
             f"each moved by its one-sigma threshold and then its one-sigma current factor from the nominal point; "
             f"{result.analyses} analyses in {result.workers} ngspice runs, {result.seconds:.0f} s.", ""]
    if result.note:
        lines += [result.note + ".", ""]
    lines += ["Nominal: " + ", ".join(f"{figure} = {result.nominal[figure]:.6g}" for figure in figures) + ".", ""]

    lines += [f"## Largest {min(TOP, len(result.devices))} devices", "", "One sigma of each device, both terms in quadrature.", ""]
    rows = []
    for device in ranked(result):
        sigmas = device.sigmas()
        rows.append([device.path, device.cell_device, f"{device.w * 1e6:.4g}/{device.l * 1e6:.4g}" + (f" m={device.m}" if device.m > 1 else ""),
                     f"{sigmas['delvto'] * 1e3:.3f}", f"{sigmas['factuo'] * 100:.3f}",
                     *(f"{result.device_sigma(device, figure):.4f}" for figure in figures)])
    lines += table(["device", "cell device", "w/l (um)", "vt (mV)", "beta (%)", *units], rows) + [""]

    for title, key in (("block instance", "block"), ("cell and device", "cell_device")):
        found = groups(result, key)
        lines += [f"## By {title}", ""]
        if len(found) > TOP:
            lines += [f"The largest {TOP} of {len(found)}; the csv beside the report holds every device.", ""]
        rows = [[name, str(count), *(f"{sums[figure]:.4f}" for figure in figures)] for name, count, sums in found[:TOP]]
        if len(found) > TOP:
            rest = [device for device in result.devices if getattr(device, key) not in {name for name, _, _ in found[:TOP]}]
            rows.append([f"the other {len(found) - TOP}", str(len(rest)),
                         *(f"{result.total(figure, rest):.4f}" for figure in figures)])
        lines += table([title, "devices", *units], rows) + [""]

    lines += ["## Total", ""]
    rows = []
    for figure in figures:
        row = [f"{figure} ({result.units[figure]})", f"{result.total(figure):.4f}", f"{100 * result.share_of(figure, 'delvto'):.1f}"]
        check = checks.get(figure) if checks else None
        if check:
            row += [f"{check['sigma']:.4f} ({check['samples']})", f"{check['low']:.4f} to {check['high']:.4f}",
                    "pass" if check["within"] else "miss"]
        else:
            row += ["", "", "not checked"]
        rows.append(row)
    lines += table(["figure", "linear sigma", "threshold share (%)", "seeds sigma (n)", "95 % interval", "check"], rows)
    lines += [""]
    if checks is None:
        lines += [f"Not checked: {'no seed run was given' if run is None else f'{run} holds no samples of {result.bench} at code {code}'}.", ""]
    lines += ["The seeds also draw the mismatch of the kit's resistors and capacitors and of w and l, which this analysis leaves out.", ""]
    return "\n".join(lines)


def write_csv(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "cell_device", "kind", "w_um", "l_um", "ng", "m",
                         "sigma_vt_mv", "sigma_beta_pct",
                         *(f"{figure}_{term}" for figure in result.figures for term in TERMS),
                         *(f"{figure}_sigma" for figure in result.figures)])
        for device in result.devices:
            sigmas = device.sigmas()
            writer.writerow([device.path, device.block, device.cell_device, device.kind,
                             f"{device.w * 1e6:.6g}", f"{device.l * 1e6:.6g}", device.ng, device.m,
                             f"{sigmas['delvto'] * 1e3:.6g}", f"{sigmas['factuo'] * 100:.6g}",
                             *(f"{result.shifts[device.path][term][figure]:.9g}" for figure in result.figures for term in TERMS),
                             *(f"{result.device_sigma(device, figure):.9g}" for figure in result.figures)])


def summary(entries):
    lines = ["# dcmatch", "", "Linear one-sigma mismatch of the open chain at typ, kit transistors only, "
             "against the sample sigma of the signoff seeds and its 95 % interval.", ""]
    rows = []
    for bench, code, view, result, checks in entries:
        for figure in result.figures:
            check = checks.get(figure) if checks else None
            rows.append([bench, str(code), view, f"{figure} ({result.units[figure]})", f"{result.total(figure):.4f}",
                         f"{100 * result.share_of(figure, 'delvto'):.1f}",
                         f"{check['sigma']:.4f} ({check['samples']})" if check else "",
                         f"{check['low']:.4f} to {check['high']:.4f}" if check else "",
                         ("pass" if check["within"] else "miss") if check else "not checked"])
    lines += table(["bench", "code", "view", "figure", "linear sigma", "threshold share (%)", "seeds sigma (n)",
                    "95 % interval", "check"], rows)
    return "\n".join(lines) + "\n"


def collect(out, target):
    # the reports of the runs under out, chain_op by code and then chain_ac, into one file for the notes
    reports = []
    for path in out.glob("*/report.md"):
        match = re.fullmatch(r"(chain_op|chain_ac)_code_(\d+)_(schematic|extracted)", path.parent.name)
        if not match:
            raise Failure(f"{path.parent}: not a run folder of this script")
        reports.append(((match[1] != "chain_op", match[3] != "schematic", int(match[2])), path))
    if not reports:
        raise Failure(f"{out} holds no report")
    tree = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "an unknown commit"
    lines = ["<!-- generated by scripts/dcmatch.py --collect from the reports of make dcmatch; do not edit -->", "",
             "# Linear mismatch analysis of the open chain", "",
             f"Reports of scripts/dcmatch.py at typ, collected on the tree of {tree}. Each kit transistor's threshold (delvto) "
             "and then its current factor (factuo) was moved by its one-sigma Pelgrom value from the nominal "
             "operating point, one at a time, by Newton from the nominal point. Sums are in quadrature.", ""]
    for _, path in sorted(reports):
        text = path.read_text()
        lines += ["#" + line if line.startswith("#") else line for line in text.splitlines()]
        lines.append("")
    target.write_text("\n".join(lines).rstrip() + "\n")
    return len(reports)


def analyse(bench, code, args, config, run):
    view = "schematic" if args.schematic else "extracted core"
    work = args.out / f"{bench}_code_{code}_{'schematic' if args.schematic else 'extracted'}"
    if not args.reuse:
        shutil.rmtree(work, ignore_errors=True)
    folder, spice = nominal_run(bench, code, work / "signoff", args.jobs, args.schematic)
    devices = devices_of(folder, config, args.schematic)
    print(f"{bench} code {code}, {view}: {len(devices)} kit transistors, {args.jobs} ngspice runs", flush=True)
    result = (ac_match if bench == "chain_ac" else dc_match)(folder, spice, work, args.jobs, devices, args.reuse)
    checks = seed_check(result, code, run, config)
    (work / "report.md").write_text(markdown(result, code, view, checks, run))
    write_csv(work / "devices.csv", result)
    for figure in result.figures:
        check = checks.get(figure) if checks else None
        verdict = (f"seeds {check['sigma']:.4f} of {check['samples']}, 95 % {check['low']:.4f} to {check['high']:.4f}: "
                   f"{'pass' if check['within'] else 'miss'}") if check else "not checked"
        print(f"  {figure}: linear sigma {result.total(figure):.4f} {result.units[figure]}, {verdict}")
    print(f"  {result.seconds:.0f} s, {work / 'report.md'}", flush=True)
    return view, result, checks


def main():
    parser = argparse.ArgumentParser(description="linear mismatch of the open chain, device by device")
    parser.add_argument("--codes", type=int, nargs="*", default=[16])
    parser.add_argument("--ac-code", type=int)
    parser.add_argument("--jobs", type=int, default=3)
    # the schematic by default, where every device has its name; the extracted core adds wiring capacitance
    # only, so its dc is the schematic's, and its devices are the extractor's unnamed units
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "dcmatch")
    parser.add_argument("--seeds-run", type=Path)
    parser.add_argument("--reuse", action="store_true", help="keep the finished worker runs of an earlier call")
    parser.add_argument("--collect", type=Path, metavar="FILE", help="write the reports under --out into FILE, and run nothing")
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.schematic = not args.extracted

    if args.collect:
        try:
            count = collect(args.out.resolve(), args.collect)
        except (Failure, OSError) as error:
            print(f"dcmatch: {error}", file=sys.stderr)
            return 1
        print(f"wrote {count} reports into {args.collect}")
        return 0

    try:
        if args.jobs < 1:
            raise Failure("--jobs takes 1 or more")
        if not args.schematic and not (ROOT / "build" / "layout" / "core.gds").is_file():
            raise Failure("build/layout/core.gds is missing: make layout")
        if not (ROOT / "build" / "model" / "meaphase.osdi").is_file():
            raise Failure("build/model/meaphase.osdi is missing: make osdi")
        run = args.seeds_run or ROOT / "build" / "signoff" / "meaphase"
        if not run.is_dir():
            if args.seeds_run:
                raise Failure(f"{run} is no folder")
            print(f"{run} does not exist, so no code is checked against seeds")
            run = None
        config = configuration()
    except (Failure, OSError) as error:
        print(f"dcmatch: {error}", file=sys.stderr)
        return 1

    # a code that fails is reported and the others still run; the script then fails
    entries, failed = [], []
    for bench, codes in (("chain_op", args.codes), ("chain_ac", [args.ac_code] if args.ac_code is not None else [])):
        for code in codes:
            try:
                entries.append((bench, code, *analyse(bench, code, args, config, run)))
            except (Failure, rawfile.RawFileError, subprocess.TimeoutExpired, OSError) as error:
                print(f"dcmatch: {bench} code {code}: {error}", file=sys.stderr)
                failed.append(f"{bench} code {code}")

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "summary.md").write_text(summary(entries))
    print(f"wrote {args.out / 'summary.md'}")
    if failed:
        print(f"dcmatch: no analysis of {', '.join(failed)}", file=sys.stderr)
        return 1
    misses = [f"{bench} code {code} {figure}" for bench, code, _, _, checks in entries if checks
              for figure, check in checks.items() if not check["within"]]
    if misses:
        print(f"dcmatch: outside the seeds' 95 % interval: {', '.join(misses)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
