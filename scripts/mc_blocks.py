import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mc_blocks"
CONFIG = ROOT / "signoff" / "meaphase.toml"
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")
FIGURES = {
    "chain_op": ("dc_io1p_ua", "dc_io1n_ua", "dc_io2p_ua", "dc_io2n_ua"),
    "chain_ac": ("amp_mismatch_pct", "quad_error_deg"),
}

# cells that keep their mismatch, None for every device
SETS = {
    "all": None,
    "ccdu": ("ccdu",),
    "core": ("core",),
    "iout": ("iout",),
    "bias": ("bias",),
    "dac5": ("dac5",),
    "bias_dac5": ("bias", "dac5"),
    "none": (),
}
HEADER = ["row", "where", "value", "unit", "netlist"]


class Failure(Exception):
    pass


# netlist edit
def device(line):
    words = [word for word in re.split(r"\s[$;]", line, maxsplit=1)[0].split() if "=" not in word]
    if len(words) > 2 and words[0].lower().startswith("x") and words[-1].lower() in KIT_DEVICES:
        return words[0]
    return None


def switch_off(line):
    if device(line) is None:
        return line
    body, comment = re.match(r"(.*?)(\s[$;].*)?\Z", line, re.S).groups()
    comment = comment or ""
    if re.search(r"\bmm_ok=", body):
        return re.sub(r"\bmm_ok=\S+", "mm_ok=0", body) + comment
    text = body.rstrip()
    return text + " mm_ok=0" + body[len(text):] + comment


def switch_off_all(text):
    return "".join(switch_off(line) for line in text.splitlines(keepends=True))


def devices(text):
    return [name for name in map(device, text.splitlines()) if name]


# copies for one set
def build(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "benches").mkdir()
    shutil.copytree(ROOT / "benches" / "nodesets", folder / "benches" / "nodesets")
    kept = SETS[name]
    used = set()
    left_on = {}
    for bench in FIGURES:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        used.update(re.findall(r"^\.include \.\./cells/(\w+)\.sp", text, re.M))
        if kept is None:
            left_on[f"benches/{bench}.sp"] = len(devices(text))
        else:
            text = switch_off_all(text)
        (folder / "benches" / f"{bench}.sp").write_text(text)
    for path in sorted((ROOT / "cells").glob("*.sp")):
        text = path.read_text()
        if kept is None or path.stem in kept:
            if path.stem in used:
                left_on[f"cells/{path.name}"] = len(devices(text))
        else:
            text = switch_off_all(text)
        (folder / "cells" / path.name).write_text(text)

    config = CONFIG.read_text()
    relative = folder.relative_to(ROOT)
    config, found = re.subn(r'schematic = "cells/', f'schematic = "{relative}/cells/', config)
    for bench in FIGURES:
        deck = f"benches/{bench}.sp"
        config, count = re.subn(f'deck = "{deck}"', f'deck = "{relative}/{deck}"', config)
        found += count
    if found != 1 + len(FIGURES):
        raise Failure(f"{CONFIG.relative_to(ROOT)}: schematic or chain decks not found")
    (folder / "meaphase.toml").write_text(config)
    return left_on


def statement(name, left_on):
    parts = ", ".join(f"the {count} of {path}" for path, count in left_on.items())
    if SETS[name] is None:
        return f"{name}: mismatch on in every kit instance ({parts})"
    if not left_on:
        return f"{name}: mismatch off in every kit instance"
    return f"{name}: mismatch on in {parts}, off in every other kit instance and in the bench loads"


# simulation
def simulate(name, seeds, codes, jobs):
    folder = BUILD / name
    out = folder / "run"
    # on the schematic, since the extracted core would keep every device's mismatch
    command = ["signoff", "sim", str((folder / "meaphase.toml").relative_to(ROOT)), *FIGURES,
               "--corner", "typ", "--samples", str(seeds), "--at", "code=" + ",".join(map(str, codes)),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT)), "--schematic"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # exit 1 is also a missed row, so values.csv decides
    if result.returncode not in (0, 1):
        raise Failure(f"{name}: signoff sim exited {result.returncode}, see {folder / 'sim.log'}")
    return out


# values.csv
def figure_rows():
    config = tomllib.loads(CONFIG.read_text())
    rows = config.get("spec", [])
    if "include" in config:
        rows = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", []) + rows
    found = {}
    for row in rows:
        if row.get("statistic") == "3sigma" and row.get("samples"):
            found.setdefault(row["figure"], row["name"])
    return {f"{bench}.{figure}": found.get(f"{bench}.{figure}")
            for bench, names in FIGURES.items() for figure in names}


def read_values(path, rows, codes, seeds, alike=()):
    if not path.is_file():
        raise Failure(f"{path}: missing")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != HEADER:
        raise Failure(f"{path}: garbled header")

    bounds = {}
    wanted = set(rows.values())
    for index, line in enumerate(table[1:], start=2):
        if len(line) != len(HEADER):
            raise Failure(f"{path}: garbled line {index}")
        row, where, text = line[:3]
        if row not in wanted:
            continue
        match = re.fullmatch(r"typ code=([0-9.]+), 3sigma of (\d+) samples", where)
        try:
            value = float(text)
        except ValueError:
            match = None
        if not match or not np.isfinite(value):
            raise Failure(f"{path}: garbled line {index}")
        if int(match[2]) != seeds:
            raise Failure(f"{path}: {row} at code {match[1]} has {match[2]} samples, not {seeds}")
        bounds.setdefault((row, float(match[1])), []).append(value)

    figures = {}
    for figure, row in rows.items():
        for code in codes:
            if (figure, code) in alike:
                continue
            pair = bounds.get((row, float(code)))
            if row is None or pair is None:
                raise Failure(f"{path}: {figure} at code {code} missing")
            if len(pair) != 2:
                raise Failure(f"{path}: {figure} at code {code} has {len(pair)} values, not 2")
            low, high = sorted(pair)
            figures[figure, code] = ((low + high) / 2, (high - low) / 6)
    return figures


# sample runs
def read_samples(out, codes, seeds):
    samples = {}
    for bench, names in FIGURES.items():
        for code in codes:
            folders = sorted((out / "spec" / bench).glob(f"typ_code_{float(code)}_sample_*"))
            if len(folders) != seeds:
                raise Failure(f"{out}: {len(folders)} runs of {bench} at code {code}, not {seeds}")
            texts = ["".join(path.read_text() for path in (folder / "run.log", folder / "post.log")
                             if path.is_file()) for folder in folders]
            for figure in names:
                found = [re.findall(rf"^{figure} = (\S+)$", text, re.M) for text in texts]
                if not all(found):
                    raise Failure(f"{out}: {figure} missing from a run of {bench} at code {code}")
                try:
                    samples[f"{bench}.{figure}", code] = np.array([float(values[-1]) for values in found])
                except ValueError:
                    raise Failure(f"{out}: {figure} of {bench} at code {code} is no number")
    return samples


# ngspice takes a transient operating point when the dc one fails, and says so only in the log; the chain
# benches ask for one from rest (optran), which starts with no failed stepping before it
def fallbacks(out):
    return sorted(path.parent.relative_to(out / "spec").as_posix() for path in (out / "spec").glob("*/*/run.log")
                  if "Transient op started" in (text := path.read_text()) and "stepping failed" in text)


# a block may leave one figure untouched (C1, C2 and Ra carry no dc into io2), which is a zero share;
# a set whose every figure is alike shows that the edit missed its block
def alike(name, samples):
    same = {key for key, values in samples.items() if np.ptp(values) == 0}
    for (figure, code), values in samples.items():
        if name == "none" and (figure, code) not in same:
            raise Failure(f"none: {figure} at code {code} varies with every mismatch off")
    if name != "none" and same == set(samples):
        raise Failure(f"{name}: every sample of every figure is alike")
    return same


# variance check
def variance_sum(whole, blocks, seeds):
    blocks = np.asarray(blocks, dtype=float) ** 2
    total = blocks.sum()
    ratio = total / whole ** 2 if whole > 0 else np.inf
    shares = blocks / total if total > 0 else blocks
    error = np.sqrt(2 / (seeds - 1)) * np.sqrt(1 + np.sum(shares ** 2))
    return total, whole ** 2, ratio, error, abs(ratio - 1) <= 2 * error


# table
def markdown(results, statements, failed, codes, seeds):
    names = [f"{bench}.{figure}" for bench, figures in FIGURES.items() for figure in figures]
    lines = ["Kit instances with mismatch on, by set, counted as lines of each file:", ""]
    lines += [f"- {text}" for text in statements]
    lines += ["", "cells/ccdu.sp is instantiated as APF1, APF2 and the inverter, and in chain_ac also as the replica."]
    lines += ["", "| set | code | " + " | ".join(f"{name.split('.')[1]} sigma | mean" for name in names) + " |"]
    lines.append("|---|---|" + "---:|---:|" * len(names))
    for name, figures in results.items():
        for code in codes:
            cells = [f"{figures[figure, code][1]:.4g} | {figures[figure, code][0]:.4g}" for figure in names]
            lines.append(f"| {name} | {code} | " + " | ".join(cells) + " |")
    if failed:
        lines += ["", "In these runs the operating point failed and ngspice fell back to a transient one, "
                  "so their figures are no DC solution, and the table above holds them:", ""]
        lines += [f"- {run}" for run in failed]

    blocks = [name for name in results if name not in ("all", "none")]
    if "all" not in results or not blocks:
        lines += ["", "No variance check: it needs the set all and at least one block."]
        return "\n".join(lines) + "\n"
    lines += ["", f"Sum of the variances of {', '.join(blocks)} against the variance of all, {seeds} samples a set.",
              "The set all also holds the mismatch of the bench loads, which no block set does.",
              "The bound is two relative standard errors of the ratio, sqrt(2/(N-1)) times",
              "sqrt(1 + sum of the squared block shares), with the sets taken as independent.", ""]
    lines.append("| code | figure | sum of blocks | all | ratio | bound | within |")
    lines.append("|---|---|---:|---:|---:|---:|---|")
    for code in codes:
        for figure in names:
            total, whole, ratio, error, within = variance_sum(
                results["all"][figure, code][1], [results[name][figure, code][1] for name in blocks], seeds)
            lines.append(f"| {code} | {figure.split('.')[1]} | {total:.4g} | {whole:.4g} | {ratio:.3f} "
                         f"| {1 - 2 * error:.2f} to {1 + 2 * error:.2f} | {'yes' if within else 'no'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="per-block mismatch of the open chain")
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--codes", type=int, nargs="+", default=[15, 16])
    parser.add_argument("--sets", nargs="+", default=["all", "ccdu", "core", "iout", "bias", "dac5"])
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    try:
        unknown = [name for name in arguments.sets if name not in SETS]
        if unknown:
            raise Failure(f"unknown sets {', '.join(unknown)}")
        if "bias_dac5" in arguments.sets and {"bias", "dac5"} & set(arguments.sets):
            raise Failure("bias_dac5 overlaps bias and dac5")
        if arguments.seeds < 2:
            raise Failure("signoff needs two seeds at least")
        rows = figure_rows()
        results, statements, failed = {}, [], []
        for name in arguments.sets:
            statements.append(statement(name, build(name)))
            print(statements[-1], flush=True)
            out = simulate(name, arguments.seeds, arguments.codes, arguments.jobs)
            samples = read_samples(out, arguments.codes, arguments.seeds)
            same = alike(name, samples)
            failed += [f"{name} {run}" for run in fallbacks(out)]

            # signoff leaves rows with every sample alike out of values.csv
            values = out / "spec" / "values.csv"
            if name == "none":
                results[name] = {key: (numbers[0], 0.0) for key, numbers in samples.items()}
            else:
                results[name] = read_values(values, rows, arguments.codes, arguments.seeds, same)
                results[name] |= {key: (samples[key][0], 0.0) for key in same}
    except Failure as error:
        print(f"mc_blocks: {error}", file=sys.stderr)
        return 1

    text = markdown(results, statements, failed, arguments.codes, arguments.seeds)
    (BUILD / "table.md").write_text(text)
    print()
    print(text, end="")
    if failed:
        print(f"mc_blocks: {len(failed)} runs without a dc operating point, listed in table.md", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
