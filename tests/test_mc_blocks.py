import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import mc_blocks  # noqa: E402

CODES = [15, 16]


# the copies must lie under the project, since the configuration names them from its root
@pytest.fixture
def build_folder(monkeypatch):
    folder = ROOT / "build" / "mc_blocks_test"
    monkeypatch.setattr(mc_blocks, "BUILD", folder)
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


# netlist edit
def test_edit_matches_the_expected_cell():
    text = (CASES / "mc_blocks_cell.sp").read_text()
    assert mc_blocks.switch_off_all(text) == (CASES / "mc_blocks_cell_off.sp").read_text()


def test_block_keeps_its_cell_and_switches_off_kit_devices_only(build_folder):
    paths = [*ROOT.glob("cells/*.sp"), *ROOT.glob("benches/chain_*.sp")]
    products = {path: path.read_text() for path in paths}
    left_on = mc_blocks.build("core")
    assert left_on == {"cells/core.sp": 30}

    for path, text in products.items():
        assert path.read_text() == text
        copy = (build_folder / "core" / path.parent.name / path.name).read_text()
        if path.name == "core.sp":
            assert copy == text
            continue
        for before, after in zip(text.splitlines(), copy.splitlines(), strict=True):
            if mc_blocks.device(before):
                assert after.replace(" mm_ok=0", "", 1) == before
                assert after != before
            else:
                assert after == before


def test_set_all_copies_unchanged(build_folder):
    mc_blocks.build("all")
    for path in [*ROOT.glob("cells/*.sp"), *ROOT.glob("benches/chain_*.sp")]:
        assert (build_folder / "all" / path.parent.name / path.name).read_text() == path.read_text()
    config = (build_folder / "all" / "meaphase.toml").read_text()
    assert f'schematic = "{build_folder.relative_to(ROOT)}/all/cells/{{cell}}.sp"' in config


# variance sum
def test_variance_sum_holds_at_equal_variance():
    total, whole, ratio, error, within = mc_blocks.variance_sum(1.0, [0.6, 0.8], 100)
    assert ratio == pytest.approx(1.0)
    assert within


@pytest.mark.parametrize("blocks", [[1.0, 1.0], [0.5, 0.5]])
def test_variance_sum_catches_a_factor_of_two(blocks):
    total, whole, ratio, error, within = mc_blocks.variance_sum(1.0, blocks, 100)
    assert ratio in (pytest.approx(2.0), pytest.approx(0.5))
    assert not within


# values.csv
def read(path, seeds=100):
    return mc_blocks.read_values(path, mc_blocks.figure_rows(), CODES, seeds)


def test_values_give_mean_and_sigma():
    figures = read(CASES / "mc_blocks_values.csv")
    assert figures["chain_op.dc_io1p_ua", 15] == pytest.approx((0.6, 1.7))
    assert figures["chain_ac.quad_error_deg", 16] == pytest.approx((0.3, 0.6))
    assert len(figures) == 12


def garble(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(change((CASES / "mc_blocks_values.csv").read_text()))
    return path


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: "\n".join(text.splitlines()[:20]) + "\n",
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text.replace("5.7,uA", "5.7e,uA", 1),
    lambda text: text.replace("code=16.0, 3sigma of 100 samples", "code=16.0 3sigma", 1),
    lambda text: text.replace(",schematic\n", "\n", 1),
    lambda text: "",
])
def test_garbled_or_truncated_values_fail(tmp_path, change):
    with pytest.raises(mc_blocks.Failure):
        read(garble(tmp_path, change))


def test_alike_figure_may_be_missing(tmp_path):
    text = (CASES / "mc_blocks_values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in text.splitlines(keepends=True)
                            if not (line.startswith("dc_io2p,") and "code=16.0" in line)))
    with pytest.raises(mc_blocks.Failure, match="missing"):
        read(path)
    figures = mc_blocks.read_values(path, mc_blocks.figure_rows(), CODES, 100, {("chain_op.dc_io2p_ua", 16)})
    assert len(figures) == 11


def test_other_sample_count_fails():
    with pytest.raises(mc_blocks.Failure, match="not 30"):
        read(CASES / "mc_blocks_values.csv", seeds=30)


def test_missing_values_fail(tmp_path):
    with pytest.raises(mc_blocks.Failure, match="missing"):
        read(tmp_path / "values.csv")


# sample spread
def test_alike_samples_fail_where_mismatch_acts():
    samples = {("chain_ac.quad_error_deg", 16): np.array([0.146, 0.146, 0.146])}
    with pytest.raises(mc_blocks.Failure, match="alike"):
        mc_blocks.alike("ccdu", samples)
    mc_blocks.alike("none", samples)


def test_one_untouched_figure_is_a_zero_share():
    samples = {("chain_op.dc_io2p_ua", 16): np.array([-0.035, -0.035, -0.035]),
               ("chain_op.dc_io1p_ua", 16): np.array([-0.054, -0.052, -0.057])}
    assert mc_blocks.alike("core", samples) == {("chain_op.dc_io2p_ua", 16)}
    reordered = dict(reversed(list(samples.items())))
    assert mc_blocks.alike("core", reordered) == {("chain_op.dc_io2p_ua", 16)}


def test_spread_fails_with_every_mismatch_off():
    samples = {("chain_ac.quad_error_deg", 16): np.array([0.146, 0.151, 0.146])}
    with pytest.raises(mc_blocks.Failure, match="varies"):
        mc_blocks.alike("none", samples)
    mc_blocks.alike("ccdu", samples)


# operating point
def test_fallback_to_a_transient_operating_point_is_found(tmp_path):
    notes = (
        (1, "Note: Dynamic gmin stepping completed"),
        (2, "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started"),
        (3, "Note: Transient op started\nNote: Transient op finished successfully"),
    )
    for sample, note in notes:
        folder = tmp_path / "spec" / "chain_op" / f"typ_code_16.0_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"{note}\ndc_io1p_ua = 0.1\n")
    # sample 3 is the bench's own transient from rest, asked for by optran
    assert mc_blocks.fallbacks(tmp_path) == ["chain_op/typ_code_16.0_sample_2"]
