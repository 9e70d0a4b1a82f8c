import re
import sys
from pathlib import Path

import numpy as np
import pytest

from meaphase.rawfile import RawFileError, read

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_raw  # noqa: E402


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    return make_raw.generate(tmp_path_factory.mktemp("raw"), decks=("resistors",))


# ngspice files
@pytest.mark.parametrize("name", ["tran_binary", "tran_ascii"])
def test_transient(raw, name):
    plot = read(raw / f"{name}.raw")
    assert list(plot.vectors) == ["time", "v(a)", "i(vmeas)"]
    assert not plot.is_complex
    assert plot.plotname == "Transient Analysis"

    time = plot["time"]
    assert len(time) == plot.points > 200
    assert time[0] == 0 and time[-1] == pytest.approx(20e-6)
    assert np.all(np.diff(time) > 0)
    assert plot["v(a)"] == pytest.approx(np.sin(2 * np.pi * 100e3 * time), abs=1e-9)
    assert plot["I(Vmeas)"] == pytest.approx(plot["v(a)"] / 1e3, abs=1e-15)


def test_ascii_matches_binary(raw):
    ascii_plot, binary_plot = read(raw / "tran_ascii.raw"), read(raw / "tran_binary.raw")
    for name in binary_plot.vectors:
        assert ascii_plot[name] == pytest.approx(binary_plot[name], rel=1e-12, abs=1e-300)


@pytest.mark.parametrize("name", ["ac_binary", "ac_ascii"])
def test_ac(raw, name):
    plot = read(raw / f"{name}.raw")
    assert plot.is_complex
    assert list(plot.vectors) == ["frequency", "v(a)", "v(c)", "i(vmeas)"]

    frequency = plot["frequency"]
    assert frequency.imag == pytest.approx(np.zeros(31))
    assert frequency.real == pytest.approx(1e3 * 10 ** (np.arange(31) / 10), rel=1e-9)
    expected = 1 / (1 + 2j * np.pi * frequency.real * 2e3 * 1e-9)
    assert np.abs(plot["v(c)"] - expected) == pytest.approx(np.zeros(31), abs=1e-9)
    assert plot["i(vmeas)"] == pytest.approx(np.full(31, 1e-3 + 0j))


def test_require_returns_in_order(raw):
    time, current = read(raw / "tran_binary.raw").require("time", "i(vmeas)")
    assert time[0] == 0 and len(current) == len(time)


# missing input
def test_missing_vector(raw):
    plot = read(raw / "tran_binary.raw")
    with pytest.raises(RawFileError, match=r"tran_binary\.raw: no vector 'v\(en\)'"):
        plot["v(en)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw: cannot be read"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw: file is empty"):
        read(path)


# broken files
def cut_header(content):
    return content[:content.index(b"Variables:") + 20]


def cut_data(content):
    return content[:-100]


def point_count(change):
    def edit(content):
        found = re.search(rb"No\. Points: (\d+)", content)
        return content.replace(found.group(0), b"No. Points: %d" % (int(found.group(1)) + change))
    return edit


def replace(old, new, count=1):
    def edit(content):
        assert old in content
        return content.replace(old, new, count)
    return edit


def ascii_value(new, point=17, column=2, width=4):
    def edit(content):
        header, data = content.split(b"Values:\n")
        tokens = re.split(rb"(\s+)", data)
        values = [i for i, token in enumerate(tokens) if token.strip()]
        tokens[values[point * width + column]] = new
        return header + b"Values:\n" + b"".join(tokens)
    return edit


def binary_nan(content):
    start = content.index(b"Binary:\n") + 8 + (17 * 3 + 2) * 8
    return content[:start] + np.array([np.nan]).tobytes() + content[start + 8:]


BROKEN = {
    "binary cut in header": ("tran_binary", cut_header, "no 'Binary:' or 'Values:' line"),
    "ascii cut in header": ("tran_ascii", cut_header, "no 'Binary:' or 'Values:' line"),
    "binary cut in data": ("tran_binary", cut_data, r"binary data holds .* header announces"),
    "ascii cut in data": ("tran_ascii", cut_data, r"ascii data holds .* header announces"),
    "ac binary cut in data": ("ac_binary", cut_data, r"binary data holds .* header announces"),
    "binary point count high": ("tran_binary", point_count(1), r"header announces \d+ points"),
    "binary point count low": ("tran_binary", point_count(-1), r"header announces \d+ points"),
    "ascii point count high": ("tran_ascii", point_count(1), r"header announces \d+ points"),
    "ascii point count low": ("tran_ascii", point_count(-1), r"header announces \d+ points"),
    "ascii value not a number": ("tran_ascii", ascii_value(b"1.5e-0x3"), r"'1.5e-0x3' of vector 'v\(a\)' at point 17"),
    "ascii complex value not a number": ("ac_ascii", ascii_value(b"1.0,abc", point=3, column=1, width=5),
                                         r"'1.0,abc' of vector 'frequency' at point 3"),
    "ascii nan": ("tran_ascii", ascii_value(b"nan"), r"vector 'v\(a\)' is not finite at point 17"),
    "binary nan": ("tran_binary", binary_nan, r"vector 'i\(vmeas\)' is not finite at point 17"),
    "ascii point misnumbered": ("tran_ascii", replace(b"\n 5\t", b"\n 6\t"), "point 5 is numbered '6'"),
    "variable count not a number": ("tran_binary", replace(b"No. Variables: 3", b"No. Variables: three"),
                                    "garbled variable or point count"),
    "variable count too high": ("tran_binary", replace(b"No. Variables: 3", b"No. Variables: 4"),
                                "announces 4 variables but lists 3"),
    "variable line garbled": ("tran_binary", replace(b"\t1\tv(a)", b"\t2\tv(a)"), "garbled variable line"),
    "header line garbled": ("tran_ascii", replace(b"Flags: real", b"Flags real"), "garbled header at line"),
    "flags unknown": ("ac_binary", replace(b"Flags: complex", b"Flags: quaternion"), "unknown flags"),
    "plotname missing": ("tran_binary", replace(b"Plotname: Transient Analysis\n", b""), "no 'plotname' line"),
    "second plot": ("tran_ascii", lambda content: content + content, r"ascii data holds .* header announces"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file_raises(raw, tmp_path, case):
    source, edit, message = BROKEN[case]
    path = tmp_path / f"broken_{source}.raw"
    path.write_bytes(edit((raw / f"{source}.raw").read_bytes()))
    with pytest.raises(RawFileError, match=message) as error:
        read(path)
    assert str(error.value).startswith(str(path))
