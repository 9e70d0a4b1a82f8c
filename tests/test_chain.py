import numpy as np
import pytest

from meaphase.chain import quadrature, zero_phase
from meaphase.waveform import MeasurementError

F0 = 312.5e3


def sweep(points_per_decade=50, start=10e3, stop=2e6):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * points_per_decade) + 1) / points_per_decade)


def resonator(frequency, gain=1.3, quality=2.0, f0=F0):
    return gain / (1 + 1j * quality * (frequency / f0 - f0 / frequency))


# crossing
def test_zero_phase_frequency():
    frequency = sweep()
    crossing = zero_phase(frequency, resonator(frequency), {})
    assert crossing.frequency == pytest.approx(F0, rel=1e-4)


def test_zero_phase_on_a_sweep_point():
    frequency = np.sort(np.append(sweep(), F0))
    crossing = zero_phase(frequency, resonator(frequency), {"io1": resonator(frequency)})
    assert crossing.frequency == F0
    assert crossing.values["io1"] == pytest.approx(1.3)


def test_complex_frequency_vector_is_accepted():
    frequency = sweep().astype(complex)
    crossing = zero_phase(frequency, resonator(frequency.real), {})
    assert crossing.frequency == pytest.approx(F0, rel=1e-4)


def test_values_are_interpolated_at_the_crossing():
    frequency = sweep(points_per_decade=20)
    pole = 180e3
    io1 = 10e-6 / (1 + 1j * frequency / pole)
    crossing = zero_phase(frequency, resonator(frequency), {"io1": io1})
    expected = 10e-6 / (1 + 1j * crossing.frequency / pole)
    assert abs(crossing.values["io1"] - expected) < 1e-3 * abs(expected)


def test_crossing_at_negative_real_part_is_ignored():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="no crossing"):
        zero_phase(frequency, -resonator(frequency), {})


def test_two_crossings_raise():
    frequency = sweep()
    x = np.log10(frequency)
    phase = np.radians(np.clip(20.0 * ((x - 5.5) ** 2 - 0.09) / 0.09, -60, 60))
    with pytest.raises(MeasurementError, match="2 crossings"):
        zero_phase(frequency, np.exp(1j * phase), {})


def test_no_crossing_in_the_sweep_raises():
    frequency = sweep(stop=200e3)
    with pytest.raises(MeasurementError, match="no crossing"):
        zero_phase(frequency, resonator(frequency), {})


def test_bad_sweeps_raise():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="rising"):
        zero_phase(frequency[::-1], resonator(frequency), {})
    with pytest.raises(MeasurementError, match="io2"):
        zero_phase(frequency, resonator(frequency), {"io2": resonator(frequency)[:-1]})
    loop = resonator(frequency)
    loop[7] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        zero_phase(frequency, loop, {})


# quadrature and amplitude
@pytest.mark.parametrize("lag, ratio, error, mismatch", [
    (88.5, 1.02, 1.5, 2.0),
    (92.0, 0.97, -2.0, -3.0),
    (90.0, 1.0, 0.0, 0.0),
])
def test_quadrature(lag, ratio, error, mismatch):
    io1 = 7e-6 * np.exp(1j * 0.7)
    io2 = io1 * ratio * np.exp(-1j * np.radians(lag))
    quad_error, amp_mismatch = quadrature(io1, io2)
    assert quad_error == pytest.approx(error, abs=1e-9)
    assert amp_mismatch == pytest.approx(mismatch, abs=1e-9)


def test_leading_io2_is_a_large_error():
    io1 = 5e-6 + 0j
    quad_error, _ = quadrature(io1, 1j * io1)
    assert abs(quad_error) == pytest.approx(180.0)


def test_quadrature_through_the_crossing():
    frequency = sweep()
    io1 = 10e-6 * np.exp(1j * np.radians(20.0)) * np.ones_like(frequency)
    io2 = io1 * 0.98 * np.exp(-1j * np.radians(91.2))
    crossing = zero_phase(frequency, resonator(frequency), {"io1": io1, "io2": io2})
    quad_error, mismatch = quadrature(crossing.values["io1"], crossing.values["io2"])
    assert quad_error == pytest.approx(-1.2, abs=1e-6)
    assert mismatch == pytest.approx(-2.0, abs=1e-6)
