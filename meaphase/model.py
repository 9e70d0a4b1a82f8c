import json
import re
import subprocess
from pathlib import Path

import numpy as np

from . import fit, rawfile, waveform


ROOT = Path(__file__).resolve().parent.parent
MODULE = "meaphase_va"
PORTS = "vdd 0 iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
STOP = re.compile(r"(?m)^\.param cycles = \{.*\}$")
STEP = re.compile(r"(?m)^\.param tstep = \{1 / \((\d+) \* fguess\)\}$")


class RunError(Exception):
    pass


def run(folder, name, text, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder / name}.sp ran past {seconds} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise RunError(f"{folder / name}.sp: ngspice exited {done.returncode}, see {log}")
    if found := ERRORS.search(output):
        raise RunError(f"{folder / name}.sp: ngspice printed '{found.group(0).strip()}', see {log}")
    return output


def with_includes(deck, includes):
    # the deck's own includes give way to the corner's header and netlist
    lines = deck.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], *(f'.include "{path}"' for path in includes), *body]) + "\n"


def osc_deck(includes, code, cycles, dut, steps=100):
    deck = (ROOT / "benches/osc.sp").read_text()
    deck, count = STOP.subn(f".param cycles = {cycles}", deck)
    deck, also = STEP.subn(f".param tstep = {{1 / ({steps} * fguess)}}", deck)
    if count != 1 or also != 1:
        raise RunError("benches/osc.sp has no line '.param cycles = {...}' or '.param tstep = {1 / (N * fguess)}'")
    deck, count = re.subn(r"(?m)^xdut .*$", lambda _: dut, deck)
    if count != 1:
        raise RunError("benches/osc.sp has no xdut line")
    return with_includes(deck, includes).replace("\n.control", f"\n.param code = {code}\n.control", 1)


def model_lines(params):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))
    return f"ndut {PORTS} meaphase_fit\n.model meaphase_fit {MODULE} {values}"


def measure_osc(folder):
    # as osc_post
    if waveform.transient_op_started((folder / "osc.log").read_text()):
        raise RunError(f"{folder / 'osc.sp'}: the disabled operating point came from the transient fallback")
    plot = rawfile.read(folder / "osc.raw")
    vectors = plot.require("time", "i(vmio1p)", "i(vmio1n)", "i(vmio2p)", "i(vmio2n)", "i(vsup)", "v(en)")
    return waveform.measure(*vectors)


# block benches and fit

def block_decks(includes):
    return {name: with_includes((ROOT / f"benches/model/{name}.sp").read_text(), includes)
            for name in ("ccdu_rp", "section", "inverter")}


def fit_blocks(rp_log, sections, inverter_log):
    rp_values = fit.read_values(rp_log, "ccdu_rp")
    codes = [1, 2, 4, 8, 16, 31]
    ib = np.array(codes) * 0.3125e-6
    rp = np.array(fit.require(rp_values, [f"rp_code{code}" for code in codes], "ccdu_rp"))
    a0, a1, a2 = fit.fit_rp(ib, rp)

    large = [1, 16, 31]
    u = fit.require(rp_values, [f"u_code{code}" for code in large], "ccdu_rp")
    swing = fit.require(rp_values, [f"rp_large_code{code}" for code in large], "ccdu_rp")
    ratio = np.array(swing) / fit.rp_law(np.array(large) * 0.3125e-6, a0, a1, a2)
    alpha = fit.fit_alpha(u, ratio)

    if 16 not in sections:
        raise fit.FitError("section: no response at code 16")
    section_ib, found = [], []
    for code, text in sorted(sections.items()):
        freq, response = fit.read_response(text, f"section at code {code}")
        # the tap current flows into the bench's source, so the section's passband reads negative
        found.append(fit.fit_section(freq, response, -1))
        section_ib.append(code * 0.3125e-6)
    taus, gains_p, gains_n, tap_taus = np.array(found).T
    cap = taus[sorted(sections).index(16)] / float(fit.rp_law(fit.IB16, a0, a1, a2))
    gain_p16, gain_p_m = fit.power_law(section_ib, gains_p)
    gain_n16, gain_n_m = fit.power_law(section_ib, gains_n)
    tap_tau16, tap_slope = fit.power_law(section_ib, tap_taus)

    inverter_values = fit.read_values(inverter_log, "inverter")
    steps = sorted(int(name[2:]) for name in inverter_values if re.fullmatch(r"k_\d+", name))
    iba = fit.require(inverter_values, [f"iba_{step}" for step in steps], "inverter")
    gain = fit.require(inverter_values, [f"k_{step}" for step in steps], "inverter")
    lag = fit.require(inverter_values, [f"lag_deg_{step}" for step in steps], "inverter")
    k_max, k_i, k_m, inv_tau = fit.fit_inverter(iba, gain, lag, 400e3)

    return dict(rp_a0=a0, rp_a1=a1, rp_a2=a2, rp_alpha=alpha, cap=cap, gain_p16=gain_p16, gain_p_m=gain_p_m,
                gain_n16=gain_n16, gain_n_m=gain_n_m,
                tap_tau16=tap_tau16, tap_m=-tap_slope, k_max=k_max, k_i=k_i, k_m=k_m, inv_tau=inv_tau)


def fit_corner(folder, includes, seconds=300):
    logs = {name: run(folder, name, text, seconds) for name, text in block_decks(includes).items()}
    sections = {}
    for code in (4, 16, 31):
        path = folder / f"section_code{code}"
        if not path.is_file():
            raise fit.FitError(f"section: {path} was not written")
        sections[code] = path.read_text()
    params = fit_blocks(logs["ccdu_rp"], sections, logs["inverter"])
    (folder / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return params
