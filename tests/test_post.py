import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_raw  # noqa: E402

OSC_FIGURES = [
    "freq_khz", "phase_error_deg", "phase_io1n_deg", "phase_io2p_deg", "phase_io2n_deg",
    "amplitude_ua", "amplitude_io1n_ua", "amplitude_io2p_ua", "amplitude_io2n_ua", "amp_mismatch_pct",
    "dc_io1p_ua", "dc_io1n_ua", "dc_io2p_ua", "dc_io2n_ua", "dc_worst_ua",
    "thd_pct", "settle_cycles", "overshoot_pct", "idd_ua", "cycles",
]


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = make_raw.generate(tmp_path_factory.mktemp("raw"), decks=("osc_sources", "chain_sources"))
    shutil.copy(folder / "osc_sources.log", folder / "run.log")
    return folder


def post(script, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return run, figures


def broken_copy(raw, tmp_path, name):
    content = (raw / name).read_bytes()
    (tmp_path / name).write_bytes(content[:len(content) // 2])
    return tmp_path


# osc
def test_osc_post_prints_the_deck_figures(raw):
    run, figures = post("osc_post.py", raw)
    assert run.returncode == 0, run.stderr
    assert list(figures) == OSC_FIGURES

    # sources of osc_sources.sp
    expected = {
        "freq_khz": 250.0, "phase_error_deg": 2.0,
        "phase_io1n_deg": -179.0, "phase_io2p_deg": -92.0, "phase_io2n_deg": 89.5,
        "amplitude_ua": 20.0, "amplitude_io1n_ua": 19.9, "amplitude_io2p_ua": 20.4, "amplitude_io2n_ua": 20.2,
        "amp_mismatch_pct": 2.0,
        "dc_io1p_ua": 0.3, "dc_io1n_ua": -0.6, "dc_io2p_ua": 0.1, "dc_io2n_ua": 0.25, "dc_worst_ua": -0.6,
        "thd_pct": 1.0, "idd_ua": 330.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name

    # constant amplitude from the enable edge, 120 us of 250 kHz
    assert figures["settle_cycles"] == pytest.approx(1.0, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["cycles"] == 29


def test_osc_post_fails_on_a_truncated_file(raw, tmp_path):
    run, figures = post("osc_post.py", broken_copy(raw, tmp_path, "osc.raw"))
    assert run.returncode != 0
    assert figures == {}
    assert "osc.raw" in run.stderr


def test_osc_post_fails_on_a_missing_vector(raw, tmp_path):
    shutil.copy(raw / "chain_ac.raw", tmp_path / "osc.raw")
    run, figures = post("osc_post.py", tmp_path)
    assert run.returncode != 0
    assert figures == {}
    assert "no vector 'time'" in run.stderr


def test_osc_post_fails_on_a_transient_operating_point(raw, tmp_path):
    # the log of a run whose disabled operating point came from ngspice's transient fallback
    shutil.copy(raw / "osc.raw", tmp_path / "osc.raw")
    (tmp_path / "run.log").write_text((raw / "run.log").read_text() + "Note: Transient op started\n")
    run, figures = post("osc_post.py", tmp_path)
    assert run.returncode != 0 and figures == {}
    assert "transient fallback" in run.stderr


def test_osc_post_fails_without_a_run_folder(tmp_path):
    run, figures = post("osc_post.py", tmp_path)
    assert run.returncode != 0 and figures == {}
    assert "cannot be read" in run.stderr

    run, figures = post("osc_post.py", None)
    assert run.returncode != 0 and figures == {}
    assert "SIGNOFF_DIR" in run.stderr


# chain_ac
def test_chain_ac_post_prints_the_deck_figures(raw):
    run, figures = post("chain_ac_post.py", raw)
    assert run.returncode == 0, run.stderr
    assert list(figures) == ["freq_zero_phase_khz", "quad_error_deg", "amp_mismatch_pct", "loop_gain"]

    # components of chain_sources.sp
    f0 = 1 / (2 * math.pi * math.sqrt(1e-3 * 280e-12))
    reactance = 2 * math.pi * f0 * 5.2e-3
    quad_error = 90 - math.degrees(math.atan2(reactance, 340))
    mismatch = 100 * (10e3 / math.hypot(340, reactance) - 1)

    assert figures["freq_zero_phase_khz"] == pytest.approx(f0 / 1e3, rel=5e-4)
    assert figures["quad_error_deg"] == pytest.approx(quad_error, abs=0.01)
    assert figures["amp_mismatch_pct"] == pytest.approx(mismatch, abs=0.01)
    assert quad_error > 1 and mismatch > 1
    # at resonance the loop current is the source's 1 v over rloop's 1 kohm
    assert figures["loop_gain"] == pytest.approx(1e-3, abs=1e-4)


def test_chain_ac_post_fails_on_a_truncated_file(raw, tmp_path):
    run, figures = post("chain_ac_post.py", broken_copy(raw, tmp_path, "chain_ac.raw"))
    assert run.returncode != 0
    assert figures == {}
    assert "chain_ac.raw" in run.stderr


def test_chain_ac_post_fails_on_a_transient_file(raw, tmp_path):
    shutil.copy(raw / "osc.raw", tmp_path / "chain_ac.raw")
    run, figures = post("chain_ac_post.py", tmp_path)
    assert run.returncode != 0
    assert figures == {}
    assert "no vector 'frequency'" in run.stderr
