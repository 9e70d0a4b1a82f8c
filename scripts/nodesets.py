import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meaphase import rawfile

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "meaphase.toml"
HELD = {"vdd", "half", "enx", "c0x", "c1x", "c2x", "c3x", "c4x", "0"}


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


def from_rest(text):
    match = re.search(r"(?m)^\s*optran 0 0 0 (\S+) (\S+) 0$", text)
    if not match:
        raise Failure("the deck has no optran line for its transient from rest")
    step, stop = match.groups()
    return first_in_control(without(text), f"optran 0 0 0 {step} {stop} 0\nop\nwrite nodeset.raw")


def newton_only(text, body):
    text = first_in_control(without(text), "optran 1 0 0 10n 10n 0\nop\nwrite newton.raw")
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
        values[node] = float(vector[0].real)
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


def simulate(bench, codes, jobs, build, schematic):
    # the bench's own operating point may fail here, since its nodesets are what is being made,
    # so only its decks are taken
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", "typ", "--at",
               "code=" + ",".join(str(code) for code in codes), "--samples", "0", "-j", str(jobs), "--out", str(build)]
    subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, timeout=7200)
    spice = build / "spice"
    if not (spice / ".spiceinit").is_file():
        raise Failure(f"signoff sim wrote no {spice / '.spiceinit'}")
    folders = {}
    for code in codes:
        matches = [folder for folder in (build / "spec" / bench).glob(f"typ_code_{code}*")
                   if re.fullmatch(rf"typ_code_{code}(\.0)?", folder.name)]
        if len(matches) != 1 or not (matches[0] / "run.sp").is_file():
            raise Failure(f"no single run folder for code {code} under {build}")
        folders[code] = matches[0]
    return folders, spice


def from_rest_all(folders, spice, jobs):
    processes = {}
    pending = list(folders.items())
    for code, folder in pending:
        (folder / "rest.sp").write_text(from_rest((folder / "run.sp").read_text()))
    try:
        run_all(folders, spice, jobs, pending, processes)
    finally:
        # a failed run ends the script, so the runs still going are stopped with it
        for process, log in processes.values():
            process.kill()
            process.wait()
            log.close()


def run_all(folders, spice, jobs, pending, processes):
    while pending or processes:
        while pending and len(processes) < jobs:
            code, folder = pending.pop(0)
            env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
            log = open(folder / "rest.log", "w")
            processes[code] = (subprocess.Popen(["ngspice", "-b", "rest.sp"], cwd=folder, env=env,
                                                stdout=log, stderr=subprocess.STDOUT), log)
        for code, (process, log) in list(processes.items()):
            if process.poll() is not None:
                log.close()
                del processes[code]
                text = (folders[code] / "rest.log").read_text()
                if process.returncode != 0 or "Error" in text or "failed" in text:
                    raise Failure(f"{folders[code] / 'rest.log'}: the transient from rest failed")
        if processes:
            next(iter(processes.values()))[0].wait()


def flattened(values, instance):
    # the extracted core is flat, so xcore.xapf1.vcn becomes xcore.xapf1_vcn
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
        schematic, schematic_spice = simulate(args.bench, args.codes, args.jobs, build / "schematic", True)
        layout, layout_spice = simulate(args.bench, args.codes, args.jobs, build / "layout", False)
        from_rest_all(schematic, schematic_spice, args.jobs)

        blocks = []
        missed = []
        for code in args.codes:
            # the transient from rest holds every source at its value at time 0, so newton then moves
            # the point to the sources' dc values, on the schematic and then on the extracted core
            values = refined(schematic[code], schematic_spice, node_voltages(schematic[code] / "nodeset.raw"))
            if values is None:
                print(f"code {code}: newton does not converge from the transient's point, so the bench keeps its transient from rest")
                missed.append(code)
                continue
            extracted = refined(layout[code], layout_spice, values | flattened(values, "xcore"))
            if extracted is None:
                raise Failure(f"code {code}: newton on the extracted core does not converge from the schematic's point")
            values |= extracted
            keyword = ".if" if not blocks else ".elseif"
            blocks.append(f"{keyword} (code == {code})\n.csparam nodesets = 1\n" + "\n".join(lines_of(values)))
            print(f"code {code}: {len(values)} nodesets, newton converges from them on the schematic and the extracted core")

        covered = [code for code in args.codes if code not in missed]
        header = (f"* generated by scripts/nodesets.py: the operating point of {args.bench} at typ without mismatch,\n"
                  f"* from its transient from rest and then newton, at codes {', '.join(map(str, covered))}, with\n"
                  f"* the names of both the schematic and the extracted core; regenerate it after a change of either\n")
        if missed:
            header += f"* newton did not converge at codes {', '.join(map(str, missed))}, which keep the transient from rest\n"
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
