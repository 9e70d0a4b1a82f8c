import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meaphase import rawfile

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "meaphase.toml"
HELD = {"vdd", "half", "enx", "c0x", "c1x", "c2x", "c3x", "c4x", "rret", "0"}
CORE = "xdut.xcore"
# seconds that signoff sim may take to extract the core and write the decks
DECK_POLLS = 1800
# the transient from rest, which ends where the slowest node of the chain at typ has settled (doc/notes/core.md)
REST_STEP, REST_STOP = "10n", "60u"
# volts a step of the reference's return from vdd to vss
RETURN_STEP = 0.1


class Failure(Exception):
    pass


def without(text):
    # signoff inlines the included nodesets, so their lines are taken out again here
    inlined = (".nodeset", ".csparam nodesets", ".if (code ==", ".elseif (code ==", ".else", ".endif")
    lines = [line for line in text.splitlines() if not line.lower().startswith(inlined)]
    return "\n".join(lines) + "\n"


def first_in_control(text, commands):
    if text.count(".control\n") != 1:
        raise Failure("the deck has no single .control section")
    return text.replace(".control\n", ".control\n" + commands + "\nquit\n", 1)


def bias_sweep(text):
    # the source, first value and step of a bench's dc sweep of its inverter bias, or None
    match = re.search(r"(?m)^\s*dc (\S+) (\S+) \S+ (\S+)$", text)
    return match.groups() if match else None


def start(text):
    # a bench that steps its inverter bias starts from the first step, elsewhere from its operating point
    sweep = bias_sweep(text)
    if sweep:
        source, first, step = sweep
        return f"dc {source} {first} {first} {step}"
    return "op"


def with_return(text):
    # the reference's source resistance returns to vdd through a source of its own, because to vss it
    # stopped the transient from rest on a timestep failure at iref, and newton alone did not reach the
    # bench's own return from there
    text, count = re.subn(r"(?m)^rsrc iref 0 (\S+)$", r"rsrc iref rret \1\nvret rret 0 {vdd}\n.csparam rettop = {vdd}",
                          text)
    if count != 1:
        raise Failure("the deck has no line 'rsrc iref 0 R' for the reference's source resistance")

    # a bench that steps its inverter bias starts from its first step
    sweep = bias_sweep(text)
    bias = f"alter @{sweep[0]}[dc] = {sweep[1]}\n" if sweep else ""
    return without(text), bias


def from_rest(text):
    # a dc analysis does not take this transient, so it is the op's
    text, bias = with_return(text)
    return first_in_control(text, f"optran 0 0 0 {REST_STEP} {REST_STOP} 0\n{bias}op\nwrite nodeset.raw")


def to_vss(text, body):
    # from the transient's point the return is moved to vss in steps, each by newton from the one before
    text, bias = with_return(text)
    # at code 15 newton needed more than the default 100 iterations at the first point
    text = first_in_control(text, f"option itl1=1000 itl2=200\noptran 1 0 0 10n 10n 0\n{bias}dc vret $&rettop 0 {-RETURN_STEP}\nwrite return.raw")
    return text.replace(".control\n", body + ".control\n", 1)


def newton_only(text, body):
    text = first_in_control(without(text), f"optran 1 0 0 10n 10n 0\n{start(text)}\nwrite newton.raw")
    return text.replace(".control\n", body + ".control\n", 1)


# nodes that newton may start from
def node_voltages(path):
    plot = rawfile.read(path)
    values = {}
    for name, vector in plot.vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in name:
            continue
        node = match.group(1)
        # device internals of the kit's subcircuits and nodes held by the bench's sources
        if re.search(r"\.\d+$|\.dt$", node) or "." not in node and node in HELD:
            continue
        values[node] = float(vector[-1].real)
    if not values:
        raise Failure(f"{path}: no node voltages")
    return values


def lines_of(values):
    return [f".nodeset v({node})={value:.6f}" for node, value in values.items()]


def converged(out, raw):
    return raw.is_file() and "Transient op started" not in out and "Error" not in out


def newton(folder, deck, spice, lines):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    text = newton_only((folder / deck).read_text(), "\n".join(lines) + "\n")
    (folder / "check.sp").write_text(text)
    (folder / "newton.raw").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=1800)
    return result.stdout + result.stderr


def simulate(bench, codes, build, schematic):
    # only the decks are taken: signoff sim writes them, and is stopped once every code's deck is there,
    # since the bench's own start would run without nodesets, which are what is being made
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", "typ", "--at",
               "code=" + ",".join(str(code) for code in codes), "--samples", "0", "-j", str(len(codes)),
               "--out", str(build)]
    spice = build / "spice"
    process = subprocess.Popen(command + (["--schematic"] if schematic else []), cwd=ROOT, start_new_session=True,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        for _ in range(DECK_POLLS):
            folders = decks(build, bench, codes)
            if folders is not None and (spice / ".spiceinit").is_file():
                # a last second for the files being written
                time.sleep(1)
                break
            if process.poll() is not None:
                folders = decks(build, bench, codes)
                break
            time.sleep(1)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
        process.wait()
    if not (spice / ".spiceinit").is_file():
        raise Failure(f"signoff sim wrote no {spice / '.spiceinit'}")
    if folders is None:
        raise Failure(f"signoff sim did not write a deck for every code under {build}")
    return folders, spice


def decks(build, bench, codes):
    folders = {}
    for code in codes:
        matches = [folder for folder in (build / "spec" / bench).glob(f"typ_code_{code}*")
                   if re.fullmatch(rf"typ_code_{code}(\.0)?", folder.name)]
        if len(matches) != 1 or not all((matches[0] / name).is_file() for name in ("run.sp", "cells.spice")):
            return None
        folders[code] = matches[0]
    return folders


def run_decks(folders, spice, jobs, deck):
    # the codes whose run failed
    failed = set()
    processes = {}
    pending = list(folders.items())
    try:
        while pending or processes:
            while pending and len(processes) < jobs:
                code, folder = pending.pop(0)
                env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
                log = open(folder / f"{deck}.log", "w")
                processes[code] = (subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=env,
                                                    stdout=log, stderr=subprocess.STDOUT), log)
            for code, (process, log) in list(processes.items()):
                if process.poll() is not None:
                    log.close()
                    del processes[code]
                    text = (folders[code] / f"{deck}.log").read_text()
                    if process.returncode != 0 or "Error" in text or "failed" in text:
                        failed.add(code)
            if processes:
                next(iter(processes.values()))[0].wait()
    finally:
        # an exception ends the script, so the runs still going are stopped with it
        for process, log in processes.values():
            process.kill()
            process.wait()
            log.close()
    return failed


def start_points(folders, spice, jobs):
    # a code whose transient or return fails has no starting point (None)
    for folder in folders.values():
        (folder / "rest.sp").write_text(from_rest((folder / "run.sp").read_text()))
    failed = run_decks(folders, spice, jobs, "rest")
    for code in sorted(failed):
        print(f"code {code}: the transient from rest failed ({folders[code] / 'rest.log'})")
    rested = {code: folder for code, folder in folders.items() if code not in failed}
    for folder in rested.values():
        lines = lines_of(node_voltages(folder / "nodeset.raw"))
        (folder / "return.sp").write_text(to_vss((folder / "run.sp").read_text(), "\n".join(lines) + "\n"))
    returned = run_decks(rested, spice, jobs, "return")
    for code in sorted(returned):
        print(f"code {code}: newton did not take the reference's return to vss ({folders[code] / 'return.log'})")
    failed |= returned
    return {code: None if code in failed else node_voltages(folder / "return.raw") for code, folder in folders.items()}


def flattened(values, instance):
    # the extracted core is flat, so xdut.xcore.xapf1.vcn becomes xdut.xcore.xapf1_vcn
    prefix = instance + "."
    return {prefix + node[len(prefix):].replace(".", "_"): value
            for node, value in values.items() if node.startswith(prefix) and "." in node[len(prefix):]}


def refined(folder, spice, values):
    if not converged(newton(folder, "run.sp", spice, lines_of(values)), folder / "newton.raw"):
        return None
    values = node_voltages(folder / "newton.raw")
    if not converged(newton(folder, "run.sp", spice, lines_of(values)), folder / "newton.raw"):
        raise Failure(f"newton from its own point did not converge ({folder / 'check.sp'})")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    target = ROOT / "benches" / "nodesets" / f"{args.bench}.inc"
    build = ROOT / "build" / "nodesets" / args.bench
    shutil.rmtree(build, ignore_errors=True)
    if not target.exists():
        target.parent.mkdir(exist_ok=True)
        target.write_text(".csparam nodesets = 0\n")

    try:
        schematic, schematic_spice = simulate(args.bench, args.codes, build / "schematic", True)
        layout, layout_spice = simulate(args.bench, args.codes, build / "layout", False)
        starts = start_points(schematic, schematic_spice, args.jobs)

        # the transient from rest holds every source at its value at time 0, so newton then moves
        # the point to the sources' dc values, on the schematic and then on the extracted core
        points = {}
        missed = []
        for code in args.codes:
            values = None if starts[code] is None else refined(schematic[code], schematic_spice, starts[code])
            if values is None:
                print(f"code {code}: newton does not converge from the transient's point, so no point is stored and the bench takes its own course there")
                missed.append(code)
            else:
                points[code] = values

        # the extraction names only some inner nets of the ccdus, so where the schematic's point leaves newton
        # short on the extracted core, that view gets its own transient from rest and return
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            extracted = dict(zip(points, pool.map(
                lambda code: refined(layout[code], layout_spice, points[code] | flattened(points[code], CORE)), points)))
            own = [code for code, values in extracted.items() if values is None]
            if own:
                own_starts = start_points({code: layout[code] for code in own}, layout_spice, args.jobs)
                ready = [code for code in own if own_starts[code] is not None]
                extracted.update(zip(ready, pool.map(
                    lambda code: refined(layout[code], layout_spice, own_starts[code]), ready)))
        for code in own:
            if extracted[code] is None:
                raise Failure(f"code {code}: newton on the extracted core converges neither from the schematic's point nor from its own")
            print(f"code {code}: the extracted core's point comes from its own transient from rest")

        blocks = []
        for code, values in points.items():
            values |= extracted[code]
            keyword = ".if" if not blocks else ".elseif"
            blocks.append(f"{keyword} (code == {code})\n.csparam nodesets = 1\n" + "\n".join(lines_of(values)))
            print(f"code {code}: {len(values)} nodesets, newton converges from them on the schematic and the extracted core")

        covered = [code for code in args.codes if code not in missed]
        header = (f"* generated by scripts/nodesets.py: the starting point of {args.bench} at typ without mismatch,\n"
                  f"* from a transient from rest and then newton, at codes {', '.join(map(str, covered))}, with\n"
                  f"* the names of both the schematic and the extracted core; regenerate it after a change of either\n")
        if missed:
            header += f"* newton did not converge at codes {', '.join(map(str, missed))}, which have no point here\n"
        if blocks:
            text = header + "\n".join(blocks) + "\n.else\n.csparam nodesets = 0\n.endif\n"
        else:
            text = header + ".csparam nodesets = 0\n"
        target.write_text(text)
        print(f"wrote {target.relative_to(ROOT)}")
    except (Failure, subprocess.TimeoutExpired, rawfile.RawFileError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
