import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)


def tie(x, y):
    return {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.5, y - 0.5, x + 1.5, y + 1.5)]}


def join(*cases):
    merged = {}
    for case in cases:
        for name, boxes in case.items():
            merged.setdefault(name, []).extend(boxes)
    return merged


# one well and one narrow line on each lower metal, far from the cases
METALS = {"NWell": [(-90, -100, -85, -95)],
          **{f"Metal{n}": [(-100, -90 + n, -95, -89.75 + n)] for n in range(1, 6)}}
DEVICES = join(tie(-100, -100), {"Activ": [(-97, -100, -96, -99)]})


def write(path, shapes, devices=True, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = join(METALS, DEVICES, shapes) if devices else join(METALS, shapes)
    for name, boxes in drawn.items():
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def measure(tmp_path, capsys):
    def measure(shapes, *options, devices=True):
        code = rules.main([str(write(tmp_path / "core.gds", shapes, devices)), *options])
        output = capsys.readouterr()
        lines = {line.split(":")[0]: line for line in output.out.splitlines()}
        return code, lines, output.err
    return measure


def figure(line, word):
    words = line.replace(",", "").split()
    return float(words[words.index(word) + 1])


# latch-up
@pytest.mark.parametrize("gap, code", [(15, 0), (25, 1)])
def test_latchup_distance(measure, gap, code):
    result, lines, _ = measure(join(tie(0, 0), {"Activ": [(gap, 0, gap + 1, 1)]}), devices=False)
    assert result == code
    assert figure(lines["LU.b"], "LU.b:") == code
    assert figure(lines["LU.b"], "distance") == pytest.approx(gap, abs=0.02)


def test_latchup_long_strip(measure):
    code, lines, _ = measure(join(tie(0, 0), {"Activ": [(2, 0, 30, 1)]}), devices=False)
    assert code == 1
    assert figure(lines["LU.b"], "distance") == pytest.approx(29, abs=0.02)


@pytest.mark.parametrize("first, second", [(12, 18), (18, 12)])
def test_latchup_worst_of_two(measure, first, second):
    shapes = join(tie(0, 0), {"Activ": [(first, 0, first + 1, 1)]},
                  tie(0, 100), {"Activ": [(second, 100, second + 1, 101)]})
    code, lines, _ = measure(shapes, devices=False)
    assert code == 0
    assert figure(lines["LU.b"], "distance") == pytest.approx(18, abs=0.02)
    assert figure(lines["LU.b"], "over") == 2


def test_latchup_ring_tie_and_well(measure):
    sides = [(0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)]
    ring = {"Activ": sides, "pSD": [(left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
                                    for left, bottom, right, top in sides]}
    well = {"NWell": [(100, 0, 140, 40)], "Activ": [(110, 10, 130, 30)]}
    code, lines, _ = measure(join(ring, {"Activ": [(19, 19, 21, 21)]}, well), devices=False)
    assert code == 0
    assert figure(lines["LU.b"], "over") == 1
    # the centre of the area is the farthest point, 1 um beyond its corners
    assert figure(lines["LU.b"], "distance") == pytest.approx(19, abs=0.02)


def test_latchup_without_tie(measure):
    code, lines, _ = measure({"Activ": [(0, 0, 1, 1)], "pSD": [(10, 10, 11, 11)]}, devices=False)
    assert code == 1
    assert "no substrate tie" in lines["LU.b"]


# wide metal
def pair(layer, width, space, length, run=None, other=None, y=0):
    run = length if run is None else run
    other = width if other is None else other
    return {layer: [(0, y, width, y + length),
                    (width + space, y + length - run, width + space + other, y + 2 * length - run)]}


@pytest.mark.parametrize("layer, rule, width, space, length, code", [
    ("Metal1", "M1.e", 0.5, 0.23, 5, 0),
    ("Metal1", "M1.e", 0.5, 0.21, 5, 1),
    ("Metal1", "M1.e", 0.25, 0.21, 5, 0),
    ("Metal2", "M2.e", 0.5, 0.24, 5, 0),
    ("Metal2", "M2.e", 0.5, 0.23, 5, 1),
    ("Metal5", "M5.e", 0.5, 0.23, 5, 1),
    ("Metal1", "M1.f", 11, 0.6, 12, 0),
    ("Metal1", "M1.f", 11, 0.55, 12, 1),
    ("Metal3", "M3.f", 11, 0.55, 12, 1),
    ("TopMetal2", "TM2.bR", 6, 5.0, 60, 0),
    ("TopMetal2", "TM2.bR", 6, 4.9, 60, 1),
])
def test_wide_spacing(measure, layer, rule, width, space, length, code):
    result, lines, _ = measure(pair(layer, width, space, length))
    line = lines[f"{rule} wide spacing"]
    assert result == code
    assert figure(line, "spacing:") == code
    if width > 0.4:
        assert figure(line, "closest") == pytest.approx(space)


def test_wide_spacing_short_run(measure):
    code, lines, _ = measure(pair("Metal1", 0.5, 0.21, 5, run=0.9))
    assert code == 0
    assert "none closer" in lines["M1.e wide spacing"]


def test_wide_spacing_beside_narrow(measure):
    code, lines, _ = measure(join(pair("Metal1", 0.5, 0.21, 5, other=0.2),
                                  pair("Metal1", 0.2, 0.21, 5, other=0.5, y=20)))
    assert code == 1
    assert figure(lines["M1.e wide spacing"], "spacing:") == 2


@pytest.mark.parametrize("first, second", [(0.23, 0.3), (0.3, 0.23)])
def test_wide_spacing_closest_of_two(measure, first, second):
    code, lines, _ = measure(join(pair("Metal1", 0.5, first, 5), pair("Metal1", 0.5, second, 5, y=20)))
    assert code == 0
    assert figure(lines["M1.e wide spacing"], "closest") == pytest.approx(0.23)


def test_wide_line_alone(measure):
    code, lines, _ = measure({"Metal1": [(0, 0, 20, 20), (20, 5, 40, 5.2), (5, 20, 5.2, 30)]})
    assert code == 0
    assert figure(lines["M1.f wide spacing"], "spacing:") == 0
    assert "none closer" in lines["M1.e wide spacing"]


def test_top_metal_not_drawn(measure):
    code, lines, _ = measure({})
    assert code == 0
    assert "TopMetal2 not drawn, nothing to measure" in lines["TM2.bR wide spacing"]
    assert lines["core"] == "core: 12 of 12 rules pass"


# inputs that cannot be measured
def test_missing_layer(measure, monkeypatch):
    monkeypatch.delitem(METALS, "Metal3")
    code, _, error = measure({})
    assert code == 2
    assert "no Metal3" in error


def test_missing_layer_declared(measure, monkeypatch):
    monkeypatch.delitem(METALS, "Metal3")
    code, lines, _ = measure({}, "--optional", "Metal3,TopMetal2")
    assert code == 0
    assert "Metal3 not drawn, nothing to measure" in lines["M3.e wide spacing"]


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "core.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["noise", "truncated"])
def test_garbled_file(tmp_path, capsys, garble):
    path = write(tmp_path / "core.gds", pair("Metal1", 0.5, 0.21, 5))
    data = path.read_bytes()
    path.write_bytes(bytes(range(256)) * 8 if garble == "noise" else data[:len(data) // 2])
    assert rules.main([str(path)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_missing_cell(tmp_path, capsys):
    assert rules.main([str(write(tmp_path / "core.gds", {})), "--cell", "meaphase"]) == 2
    assert "no cell meaphase" in capsys.readouterr().err


def test_command_line(tmp_path):
    path = write(tmp_path / "core.gds", pair("Metal2", 0.5, 0.23, 5))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", "core"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "M2.e wide spacing: 1 violations, closest 0.230 um" in result.stdout
    assert "core: 11 of 12 rules pass" in result.stdout
