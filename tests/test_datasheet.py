import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typ", "slow", "fast", "cold")
EXTRACTED = "* meaphase\n* core, extracted by Magic\n"
SCHEMATIC = "* meaphase\n* core\n"
PERIOD = 4e-6


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: synthetic osc", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def oscillation():
    # 250 kHz from an enable edge at 10 us, rising to 20 uA peak, 40 cycles after the edge
    time = np.arange(0, 10e-6 + 40 * PERIOD, PERIOD / 32)
    started = np.clip(time - 10e-6, 0, None)
    envelope = 20e-6 * (1 - np.exp(-started / 20e-6)) * (time > 10e-6)
    phase = 2 * np.pi * started / PERIOD
    return {
        "time": time,
        "i(vmio1p)": envelope * (np.sin(phase) + 0.01 * np.sin(3 * phase)),
        "i(vmio1n)": -envelope * np.sin(phase),
        "i(vmio2p)": -envelope * np.cos(phase),
        "i(vmio2n)": envelope * np.cos(phase),
        "i(vsup)": np.full(time.size, -400e-6),
        "v(en)": np.where(time >= 10e-6, 3.3, 0.0),
    }


def folder(path, cells, log_name=None, log=""):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    if log_name:
        (path / log_name).write_text(log)
    return path


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASE / "table.md", spec)
    shutil.copy(CASE / "values.csv", spec)

    for index, corner in enumerate(CORNERS):
        for code, freq in ((1, 60 - 5 * index), (16, 250 - 10 * index)):
            folder(spec / "osc" / f"{corner}_code_{code}", EXTRACTED, "post.log", f"freq_khz = {freq}\n")
    write_raw(spec / "osc" / "typ_code_16" / "osc.raw", oscillation())

    for sample in range(1, 4):
        folder(spec / "chain_ac" / f"typ_code_16_sample_{sample}", EXTRACTED, "post.log",
               f"quad_error_deg = {0.1 * sample}\namp_mismatch_pct = 1.0\n")
        pins = "".join(f"dc_{pin}_ua = {0.2 * sample - 0.3}\n" for pin in ("io1p", "io1n", "io2p", "io2n"))
        folder(spec / "chain_op" / f"typ_code_16_sample_{sample}", SCHEMATIC, "run.log",
               "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + pins)
    return tmp_path / "run"


def gather(run, sweep=CASE / "sweep.csv"):
    return datasheet.gather(run, sweep, CASE / "signoff.toml")


def build(run, tmp_path, name="out"):
    out = tmp_path / name / "datasheet.md"
    code = datasheet.main(["--run", str(run), "--sweep", str(CASE / "sweep.csv"), "--out", str(out),
                           "--plots", str(out.parent / "datasheet"), "--config", str(CASE / "signoff.toml")])
    assert code == 0
    return out


def lines_by_name(inputs):
    return {line.spec.name: line for line in inputs.lines}


def section(text, title):
    return text.split(f"### {title}\n", 1)[1].split("\n## ", 1)[0]


# characteristics
def test_min_typ_max_in_either_order(run):
    lines = lines_by_name(gather(run))
    assert datasheet.summary(lines["freq_code1"]) == ("45", "60", "75")
    assert datasheet.summary(lines["amplitude"]) == ("18.1", "19", "21.5")
    assert datasheet.summary(lines["quadrature_error"]) == ("-0.5", "", "1.2")
    assert datasheet.summary(lines["model_frequency"]) == ("", "", "")


def test_row_line_names_its_corners_view_and_run(run):
    table = datasheet.characteristics(gather(run))
    assert ("| oscillation frequency at code 1 (freq_code1) | at most 100 | 45 | 60 | 75 | kHz | "
            "typ, slow, fast and cold, code 1 | extracted core | signoff run, spec/osc/{typ,slow,fast,cold}_code_1 "
            "| met |") in table
    assert ("typ, code 16, mean plus and minus 3 sigma of 3 samples | schematic | "
            "signoff run, spec/chain_op/typ_code_16_sample_{1..3} | met |") in table


def test_missed_row_is_listed_with_its_figure(run, tmp_path):
    text = build(run, tmp_path).read_text()
    unmet = section(text, "Unmet rows")
    assert "| thd | 1.4 % | at most 1 | fast, code 16 | extracted core |" in unmet
    assert "| amplitude |" not in unmet
    assert "Not measured in this run: model_frequency." in unmet


def test_view_follows_the_run_folders_netlist(run):
    lines = lines_by_name(gather(run))
    assert lines["thd"].view == "extracted core"
    assert lines["dc_io1p"].view == "schematic"

    for corner in CORNERS:
        (run / "spec" / "osc" / f"{corner}_code_16" / "cells.spice").write_text(SCHEMATIC)
    assert lines_by_name(gather(run))["thd"].view == "schematic"


def test_model_agreement_is_read_or_said_to_be_missing(run):
    assert "was not measured" in datasheet.model_section(gather(run))

    model = folder(run / "spec" / "model" / "typ_code_16", "")
    (model / "command.log").write_text("freq_model_khz = 251.5\nfreq_transistor_khz = 250.0\n"
                                       "freq_error_pct = 0.6\n")
    assert "| typ | 16 | 251.5 | 250.0 | +0.60 |" in datasheet.model_section(gather(run))


# broken inputs
@pytest.mark.parametrize("edit, message", [
    (None, "cannot be read"),
    (lambda text: text.replace("row,where,value", "row,point,value"), "no column where"),
    (lambda text: text.replace("0.8,%", "0.8x,%"), "value is not a number"),
])
def test_broken_values_file_fails(run, edit, message):
    values = run / "spec" / "values.csv"
    if edit is None:
        values.unlink()
    else:
        values.write_text(edit(values.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        gather(run)


@pytest.mark.parametrize("edit, message", [
    (None, "model sweep is missing"),
    (lambda text: text.replace(",thd_pct", ""), "no column thd_pct"),
    (lambda text: text.replace("102.83", "fast"), "freq_khz is not a number"),
    (lambda text: text.replace("cold,31,", "cold,30,"), "different codes"),
])
def test_broken_sweep_fails(run, tmp_path, capsys, edit, message):
    sweep = tmp_path / "sweep.csv"
    if edit is not None:
        sweep.write_text(edit((CASE / "sweep.csv").read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        gather(run, sweep)

    out = tmp_path / "out" / "datasheet.md"
    code = datasheet.main(["--run", str(run), "--sweep", str(sweep), "--out", str(out),
                           "--plots", str(tmp_path / "out"), "--config", str(CASE / "signoff.toml")])
    assert code != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


# output
def test_output_is_repeatable(run, tmp_path):
    first = build(run, tmp_path, "first")
    second = build(run, tmp_path, "second")
    assert first.read_text() == second.read_text()
    assert first.read_text().startswith("<!-- generated by scripts/datasheet.py")

    names = sorted(path.name for path in (first.parent / "datasheet").glob("*.png"))
    assert names == ["enable.png", "frequency.png", "mismatch.png", "outputs.png", "spectrum.png"]
    for name in names:
        image = (first.parent / "datasheet" / name).read_bytes()
        assert image == (second.parent / "datasheet" / name).read_bytes()
        assert len(image) < 80_000
        assert Image.open(first.parent / "datasheet" / name).size == (640, 400)
        assert f"](datasheet/{name})" in first.read_text()
