import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sim  # noqa: E402

CASE = ROOT / "tests" / "cases" / "osc_post.log"


def test_complete_run_gives_every_figure():
    figures = sim.read_figures(CASE.read_text())
    assert figures["freq_khz"] == pytest.approx(386.7065)
    assert figures["dc_io1n_ua"] == pytest.approx(-0.0603)
    assert "| frequency | 386.7 | kHz |" in sim.table(figures)


def test_missing_figure_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("thd_pct"))
    with pytest.raises(sim.SimError, match="thd_pct"):
        sim.read_figures(text)


def test_garbled_figure_fails():
    text = CASE.read_text().replace("idd_ua = 363.9884", "idd_ua = 36#3.98")
    with pytest.raises(sim.SimError, match="idd_ua"):
        sim.read_figures(text)


def test_empty_output_fails():
    with pytest.raises(sim.SimError):
        sim.read_figures("")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(sim.SimError, match="found 0"):
        sim.run_folder(tmp_path)
