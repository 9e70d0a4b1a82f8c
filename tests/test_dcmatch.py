import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dcmatch  # noqa: E402

CELLS = """* two cells of the project
.subckt pair vdd vss in out
xm1 out in vss vss sg13_hv_nmos w=4u l=1u m=2
xm2 out out vdd vdd sg13_hv_pmos w=8u l=2u ng=2
.ends pair
.subckt top vdd vss in out
xa vdd vss in mid pair
xb vdd vss mid out pair
.ends top
"""

BENCH = """* bench
vsup vdd 0 3.3
xdut vdd 0 in out top
xload out 0 0 rppd w=1u l=10u
.control
op
.endc
.end
"""


def devices():
    cells, top = dcmatch.parse([BENCH, CELLS])
    return dcmatch.expand(cells, top, {"pair", "top"})


def test_every_kit_transistor_is_found_with_its_path_and_block():
    found = {device.path: device for device in devices()}
    assert sorted(found) == ["xdut.xa.xm1", "xdut.xa.xm2", "xdut.xb.xm1", "xdut.xb.xm2"]
    assert found["xdut.xa.xm1"].m == 2 and found["xdut.xa.xm2"].ng == 2
    assert found["xdut.xb.xm2"].block == "xdut.xb" and found["xdut.xb.xm2"].cell_device == "pair xm2"
    assert found["xdut.xa.xm1"].vector == "@n.xdut.xa.xm1.nsg13_hv_nmos"


def test_pelgrom_sigma_follows_the_whole_gate_area():
    found = {device.path: device for device in devices()}
    nmos = found["xdut.xa.xm1"].sigmas()
    assert math.isclose(nmos["delvto"], 7e-3 / math.sqrt(8)) and math.isclose(nmos["factuo"], 0.5e-2 / math.sqrt(8))
    pmos = found["xdut.xa.xm2"].sigmas()
    assert math.isclose(pmos["delvto"], 4.5e-3 / 4) and math.isclose(pmos["factuo"], 0.4e-2 / 4)


def test_a_conditional_netlist_or_a_bare_transistor_fails():
    with pytest.raises(dcmatch.Failure):
        dcmatch.parse([BENCH.replace("xload", ".if (code == 1)\nxload"), CELLS])
    with pytest.raises(dcmatch.Failure):
        dcmatch.parse([BENCH.replace("xload out 0 0 rppd w=1u l=10u", "m1 out in 0 0 nch"), CELLS])


def test_each_device_moves_once_by_each_term_between_two_nominal_points():
    part = devices()[:2]
    text = dcmatch.control(part, ["vmio1p#branch"], "op", "print i(vmio1p)")
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert len(alters) == 8
    sigma = part[0].sigmas()["delvto"]
    assert alters[0] == f"alter {part[0].vector}[delvto] = {sigma:.12g}" and alters[1] == f"alter {part[0].vector}[delvto] = 0"
    assert alters[3] == f"alter {part[0].vector}[factuo] = 1"
    # newton alone, one thread
    assert "optran 1 0 0 10n 10n 0" in text and "set num_threads=1" in text
    assert len(dcmatch.sequence(part)) == 2 * len(part) + 2


def log_of(part, values, extra=""):
    lines = ["dcmatch geometry"]
    for device in part:
        wanted = {"w": device.w, "l": device.l, "nf": device.ng, "mult": device.m, "delvto": 0.0, "factuo": 1.0}
        lines += [f"{device.vector}[{name}] = {wanted[name]:g}" for name in dcmatch.GEOMETRY]
    for k, value in enumerate(values):
        lines += [f"dcmatch begin {k}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                  "No. of Data Rows : 1", f"i(vmio1p) = {value}", *([extra] if extra and k == 1 else []),
                  f"dcmatch end {k}"]
    return "\n".join(lines + ["dcmatch done", "Note: Simulation executed from .control section"]) + "\n"


def test_the_log_gives_one_value_a_step():
    part = devices()[:1]
    steps = dcmatch.read_log(log_of(part, [1e-6, 1.1e-6, 0.9e-6, 1e-6]), part, "log", ["i(vmio1p)"])
    assert [step["i(vmio1p)"] for step in steps] == [1e-6, 1.1e-6, 0.9e-6, 1e-6]


def test_a_step_that_left_newton_fails():
    part = devices()[:1]
    with pytest.raises(dcmatch.Failure, match="Transient op started"):
        dcmatch.read_log(log_of(part, [1e-6, 1.1e-6, 0.9e-6, 1e-6], "Note: Transient op started"), part, "log",
                         ["i(vmio1p)"])


def test_a_log_that_stops_early_fails():
    part = devices()[:1]
    text = log_of(part, [1e-6, 1.1e-6, 0.9e-6, 1e-6])
    with pytest.raises(dcmatch.Failure):
        dcmatch.read_log(text.split("dcmatch begin 3")[0], part, "log", ["i(vmio1p)"])


def test_the_seed_interval_holds_the_sample_sigma():
    low, high = dcmatch.interval(1.0, 30)
    assert 0.79 < low < 0.8 and 1.34 < high < 1.35
    with pytest.raises(dcmatch.Failure):
        dcmatch.interval(1.0, 1)


def test_the_units_of_an_extracted_cell_keep_their_own_names():
    cells, top = dcmatch.parse([BENCH, CELLS])
    found = {device.path: device for device in dcmatch.expand(cells, top, {"pair", "top"}, {"pair"})}
    assert found["xdut.xa.xm1"].cell_device == "pair (extracted unit)" and found["xdut.xa.xm1"].block == "xdut.xa"


def test_a_subcircuit_defined_twice_must_be_the_same():
    cells, _ = dcmatch.parse([BENCH, CELLS, CELLS])
    assert len(cells["pair"].instances) == 2
    with pytest.raises(dcmatch.Failure, match="differently"):
        dcmatch.parse([BENCH, CELLS, CELLS.replace("w=4u l=1u m=2", "w=4u l=1u m=3")])
