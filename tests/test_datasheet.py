import shutil
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from meaphase import waveform  # noqa: E402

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


def oscillation(io1n_hd2=0.0):
    # 250 kHz from an enable edge at 10 us, rising to 20 uA peak, 40 cycles after the edge
    time = np.arange(0, 10e-6 + 40 * PERIOD, PERIOD / 32)
    started = np.clip(time - 10e-6, 0, None)
    envelope = 20e-6 * (1 - np.exp(-started / 20e-6)) * (time > 10e-6)
    phase = 2 * np.pi * started / PERIOD
    return {
        "time": time,
        "i(vmio1p)": envelope * (np.sin(phase) + 0.01 * np.sin(3 * phase)),
        "i(vmio1n)": -envelope * (np.sin(phase) + io1n_hd2 * np.sin(2 * phase)),
        "i(vmio2p)": -envelope * np.cos(phase),
        "i(vmio2n)": envelope * np.cos(phase),
        "i(vsup)": np.full(time.size, -400e-6),
        "v(en)": np.where(time >= 10e-6, 3.3, 0.0),
    }


def outputs(time, io1, enable_at):
    return {"time": time, "i(vmio1p)": io1, "i(vmio1n)": -io1, "i(vmio2p)": io1, "i(vmio2n)": -io1,
            "i(vsup)": np.full(time.size, -400e-6), "v(en)": np.where(time >= enable_at, 3.3, 0.0)}


def bursts():
    # bursts of 10 cycles at 250 kHz and 100 uA every 100 us, with nothing between them
    time = np.arange(0, 1010e-6, PERIOD / 32)
    started = np.clip(time - 10e-6, 0, None)
    on = (time > 10e-6) & (started % 100e-6 < 10 * PERIOD)
    return outputs(time, 100e-6 * np.sin(2 * np.pi * started / PERIOD) * on, 10e-6)


def kick():
    # a first half-cycle down to -48 uA, then 40 cycles of 20 uA from a rising crossing
    time = np.arange(0, 10e-6 + 41 * PERIOD, PERIOD / 32)
    started = np.clip(time - 10e-6, 0, None)
    first = (time > 10e-6) & (started < PERIOD / 2)
    io1 = np.where(first, -48e-6 * np.sin(2 * np.pi * started / PERIOD),
                   20e-6 * np.sin(2 * np.pi * (started - PERIOD / 2) / PERIOD) * (started >= PERIOD / 2))
    return outputs(time, io1, 10e-6)


def write_point(path, vectors, freq):
    # the post log is what osc_post prints for the same waveform, with the frequency given
    write_raw(path / "osc.raw", vectors)
    figures = asdict(waveform.measure(*(vectors[name] for name in (
        "time", "i(vmio1p)", "i(vmio1n)", "i(vmio2p)", "i(vmio2n)", "i(vsup)", "v(en)"))))
    figures["freq_khz"] = freq
    (path / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))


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
            write_point(folder(spec / "osc" / f"{corner}_code_{code}", EXTRACTED), oscillation(), freq)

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



# waveform readings
def replace_point(run, corner, code, vectors, freq=100):
    write_point(run / "spec" / "osc" / f"{corner}_code_{code}", vectors, freq)


@pytest.mark.parametrize("corners", [("typ", "fast"), ("slow", "cold")])
def test_bursting_point_is_withdrawn_and_read(run, tmp_path, corners):
    for corner in corners:
        replace_point(run, corner, 1, bursts())
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 45 | 75 | met on the schematic |",
                                               "| 45 | 75 | missed on the schematic |"))
    inputs = gather(run)
    line = lines_by_name(inputs)["freq_code1"]

    kept = {"typ": 60, "slow": 45, "fast": 75, "cold": 50}
    for corner in corners:
        kept.pop(corner)
    typ = str(kept["typ"]) if "typ" in kept else ""
    assert datasheet.summary(line) == (str(min(kept.values())), typ, str(max(kept.values())))
    assert datasheet.over(line, inputs.corner_names).endswith(f"without {corners[0]} and {corners[1]} at code 1, "
                                                              "which burst")

    text = build(run, tmp_path).read_text()
    # the table's worst point is fast, code 1, so its figure stands unless fast bursts
    if "fast" in corners:
        assert (f"| freq_code1 | bursts | at most 100 | {corners[0]} and {corners[1]} at code 1 | "
                "extracted core |") in text
    else:
        assert "| freq_code1 | 75 kHz | at most 100 | fast, code 1 | extracted core |" in text
    bursts_text = section(text, "Bursts")
    for corner in corners:
        assert f"| {corner}, code 1 | 250.0 | 100.0 | 100.0 | signoff run, spec/osc/{corner}_code_1 |" in bursts_text
    assert "largest cycle is 5.0 times the 20 uA" in bursts_text
    assert "| fast, code 16 |" not in bursts_text


def test_steady_point_does_not_burst(run):
    readings = gather(run).readings
    assert not any(reading.bursts for reading in readings.values())
    assert readings[("typ", 16)].amplitude_ua == pytest.approx(19.6, abs=0.3)


@pytest.mark.parametrize("corner", ["typ", "cold"])
def test_band_starts_above_the_lowest_failing_code(run, corner):
    intro = datasheet.tuning(gather(run))
    assert "from code 1 upward, at codes 1 and 16 of the signoff run" in intro
    assert ("runs from 60 kHz (typ), 55 kHz (slow), 50 kHz (fast) and 45 kHz (cold) at code 1 to 250 kHz (typ), "
            "240 kHz (slow), 230 kHz (fast) and 220 kHz (cold) at code 16") in intro
    assert "falls short of 400 kHz at typ, slow, fast and cold" in intro

    replace_point(run, corner, 1, bursts())
    inputs = gather(run)
    intro = datasheet.tuning(inputs)
    assert "from code 16 upward" in intro
    assert f"code 1 bursts at {corner}, and the signoff run does not run codes 2 to 15." in intro
    assert "codes 1 to 8 lie below code 16" in datasheet.sweep_note(inputs)

    replace_point(run, "slow", 16, bursts())
    intro = datasheet.tuning(gather(run))
    assert "No code of the signoff run holds 20 uA (18 to 22 uA) at every corner" in intro


@pytest.mark.parametrize("corner", ["cold", "typ"])
def test_overshoot_after_enable_is_listed(run, corner):
    assert "At no point of those rows" in datasheet.overshoot_section(gather(run))

    replace_point(run, corner, 1, kick())
    text = datasheet.overshoot_section(gather(run))
    assert f"| {corner}, code 1 | 20.00 | 48.0 | 48.0 | 140.0 |" in text
    assert (f"exceeds twice the final amplitude at {corner} at code 1, in the first half-cycle at {corner} "
            "at code 1.") in text
    assert text.count("| overshoot |") == 1


def test_one_sided_excursion_is_listed(run):
    # one negative half-cycle of -38 uA in the fifth cycle, which a cycle's half peak-to-peak reads as 29 uA
    vectors = kick()
    time, io1 = vectors["time"], vectors["i(vmio1p)"]
    started = time - 10e-6 - PERIOD / 2
    excursion = (started >= 4.5 * PERIOD) & (started < 5 * PERIOD)
    io1[excursion] *= 1.9
    io1[(time > 10e-6) & (time < 10e-6 + PERIOD / 2)] *= 0.5
    replace_point(run, "slow", 1, vectors)
    text = datasheet.overshoot_section(gather(run))
    assert "| slow, code 1 | 20.00 | 24.0 | 38.0 | 90.0 |" in text
    assert "exceeds twice" not in text


@pytest.mark.parametrize("corner", ["slow", "cold"])
def test_distortion_of_each_output(run, corner):
    text = datasheet.distortion_section(gather(run))
    assert "| io1p (thd row) | 0.97 | 0.97 | 0.97 | 0.97 |" in text
    assert "| (io1p - io1n)/2 | 0.49 | 0.49 | 0.49 | 0.49 |" in text
    assert "Both stay within the row's 1 %." in text

    replace_point(run, corner, 16, oscillation(io1n_hd2=0.015))
    text = datasheet.distortion_section(gather(run))
    cells = {"typ": "0.01", "slow": "0.01", "fast": "0.01", "cold": "0.01", corner: "1.49"}
    assert "| io1n | " + " | ".join(cells[name] for name in CORNERS) + " |" in text
    assert f"THD exceeds the row's 1 % for io1n at {corner} at code 16." in text


def test_codes_are_written_as_ranges():
    assert datasheet.codes_text([3, 2]) == "codes 2 and 3"
    assert datasheet.codes_text([2, 3, 4, 5, 8]) == "codes 2 to 5 and 8"
    assert datasheet.codes_text([4]) == "code 4"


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



@pytest.mark.parametrize("edit, message", [
    (lambda point: (point / "osc.raw").unlink(), "cannot be read"),
    (lambda point: (point / "post.log").write_text("freq_khz = 60\namplitude_ua = 19.6\n"), "no thd_pct"),
    (lambda point: (point / "post.log").write_text(
        (point / "post.log").read_text().replace("thd_pct = 0.9", "thd_pct = 1.9")), "windows differ"),
])
def test_broken_osc_point_fails(run, edit, message):
    edit(run / "spec" / "osc" / "slow_code_1")
    with pytest.raises((datasheet.DatasheetError, datasheet.rawfile.RawFileError), match=message):
        gather(run)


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
