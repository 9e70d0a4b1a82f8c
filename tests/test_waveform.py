import numpy as np
import pytest

from meaphase.waveform import MeasurementError, enable_edge, measure, wrap_degrees

FREQUENCY = 237e3
PERIOD = 1 / FREQUENCY
T_ENABLE = 13e-6
UA = 1e-6


def synthetic(cycles=40, frequency=FREQUENCY, amplitudes=(20, 20, 20, 20), phases=(0, 180, -90, 90),
              dc=(0, 0, 0, 0), harmonics=None, envelope=None, supply=None, delay=0.8, points_per_cycle=300, enable=None, seed=1):
    # Io1 first crosses zero rising at t_first after a negative half wave, and each output carries
    # its DC alone before that half wave, so the expected cycle count and settling are exact
    period = 1 / frequency
    t_first = T_ENABLE + delay * period
    t_start = t_first - period / 2
    t_stop = t_first + (cycles + 0.5) * period

    rng = np.random.default_rng(seed)
    steps = period / points_per_cycle * rng.uniform(0.5, 1.5, size=int(1.2 * t_stop / period * points_per_cycle))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]

    running = time >= t_start
    cycle_index = np.floor((time - t_first) / period).astype(int)
    if envelope is None:
        scale = np.ones_like(time)
    else:
        levels = np.asarray(envelope, dtype=float)
        scale = levels[np.clip(cycle_index + 1, 0, len(levels) - 1)]

    angle = 2 * np.pi * frequency * (time - t_first)
    outputs = []
    for k in range(4):
        wave = amplitudes[k] * np.sin(angle + np.radians(phases[k]))
        if k == 0 and harmonics:
            for order, fraction in harmonics.items():
                wave += fraction * amplitudes[0] * np.sin(order * angle + 0.4 * order)
        outputs.append((dc[k] + np.where(running, scale * wave, 0.0)) * UA)

    if supply is None:
        supply = (-330.0 + 12.0 * np.sin(2 * angle)) * UA
    if enable is None:
        enable = np.clip((time - T_ENABLE) / 10e-9 + 0.5, 0, 1) * 3.3
    return dict(time=time, io1p=outputs[0], io1n=outputs[1], io2p=outputs[2], io2n=outputs[3],
                supply=supply, enable=enable), T_ENABLE


def run(**options):
    signals, _ = synthetic(**options)
    return measure(**signals)


# frequency, phase, amplitude
def test_frequency_phases_and_amplitudes():
    result = run(amplitudes=(20, 19.5, 20.6, 19.8), phases=(0, 178.5, -87.0, 93.2))

    assert result.freq_khz == pytest.approx(FREQUENCY / 1e3, rel=1e-5)
    assert result.phase_io1n_deg == pytest.approx(178.5, abs=0.01)
    assert result.phase_io2p_deg == pytest.approx(-87.0, abs=0.01)
    assert result.phase_io2n_deg == pytest.approx(93.2, abs=0.01)
    assert result.amplitude_ua == pytest.approx(20.0, rel=1e-3)
    assert result.amplitude_io1n_ua == pytest.approx(19.5, rel=1e-3)
    assert result.amplitude_io2p_ua == pytest.approx(20.6, rel=1e-3)
    assert result.amplitude_io2n_ua == pytest.approx(19.8, rel=1e-3)
    assert result.amp_mismatch_pct == pytest.approx(3.0, abs=0.02)
    assert result.phase_error_deg == pytest.approx(3.2, abs=0.01)


def test_other_frequency():
    result = run(frequency=412.3e3, cycles=30)
    assert result.freq_khz == pytest.approx(412.3, rel=1e-5)
    assert result.cycles == 30


def test_amplitude_mismatch_both_signs():
    assert run(amplitudes=(20, 20, 19.4, 20)).amp_mismatch_pct == pytest.approx(-3.0, abs=0.02)
    assert run(amplitudes=(19.4, 20, 20, 20)).amp_mismatch_pct == pytest.approx(100 * (20 / 19.4 - 1), abs=0.02)


def test_phase_wraps_past_180():
    result = run(phases=(0, -178.0, -90, 90))
    assert result.phase_io1n_deg == pytest.approx(-178.0, abs=0.01)
    assert result.phase_error_deg == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("phases, worst", [
    ((0, 182.5, -91.0, 90.5), 2.5),
    ((0, 179.5, -87.0, 89.0), 3.0),
    ((0, 181.0, -89.3, 86.0), 4.0),
    ((0, 176.0, -90.7, 91.0), 4.0),
    ((0, 180.3, -93.0, 91.0), 3.0),
    ((0, 180.2, -90.1, 92.5), 2.5),
])
def test_phase_error_takes_the_worst(phases, worst):
    assert run(phases=phases).phase_error_deg == pytest.approx(worst, abs=0.01)


def test_swapped_quadrature_is_a_large_error():
    result = run(phases=(0, 180, 90, -90))
    assert result.phase_io2p_deg == pytest.approx(90.0, abs=0.01)
    assert result.phase_error_deg == pytest.approx(180.0, abs=0.01)


# dc and harmonics
@pytest.mark.parametrize("dc, worst", [
    ((0.3, -0.7, 0.1, 0.2), -0.7),
    ((-0.3, 0.7, 0.1, 0.2), 0.7),
    ((0.1, 0.2, -0.4, 0.9), 0.9),
    ((0.1, 0.2, 0.4, -0.9), -0.9),
    ((-0.8, 0.2, 0.4, 0.5), -0.8),
    ((0.8, 0.2, -0.4, 0.5), 0.8),
])
def test_dc_components_and_worst(dc, worst):
    result = run(dc=dc)
    measured = (result.dc_io1p_ua, result.dc_io1n_ua, result.dc_io2p_ua, result.dc_io2n_ua)
    assert measured == pytest.approx(dc, abs=2e-3)
    assert result.dc_worst_ua == pytest.approx(worst, abs=2e-3)


def test_thd_counts_harmonics_two_to_ten():
    result = run(harmonics={2: 0.005, 3: 0.003, 10: 0.001, 11: 0.02})
    expected = 100 * np.sqrt(0.005 ** 2 + 0.003 ** 2 + 0.001 ** 2)
    assert result.thd_pct == pytest.approx(expected, abs=0.005)
    assert result.amplitude_ua == pytest.approx(20.0, rel=1e-3)


def test_thd_of_a_clean_sine():
    assert run().thd_pct < 0.01


def test_supply_current_is_drawn_current():
    assert run().idd_ua == pytest.approx(330.0, abs=0.05)


# start-up
def test_settling_and_overshoot():
    envelope = [0.3, 0.5, 0.7, 0.9, 1.1, 1.2, 1.12, 1.08, 1.06, 1.04, 1.02, 0.94, 0.98] + [1.0, 1.01, 0.99] * 20
    result = run(envelope=[0.2] + envelope, cycles=60, delay=0.8)

    # the last cycle outside 5 % is the twelfth, which ends 12 periods after the first crossing
    assert result.settle_cycles == pytest.approx(12.8, abs=0.01)
    assert result.overshoot_pct == pytest.approx(20.0, abs=0.1)
    assert result.amplitude_ua == pytest.approx(20.0, rel=2e-3)
    assert result.cycles == 60


def test_settling_without_overshoot():
    envelope = [0.1, 0.3, 0.6, 0.8, 0.9, 0.94, 0.96, 0.98] + [1.0] * 60
    result = run(envelope=envelope, cycles=60, delay=2.3)
    assert result.settle_cycles == pytest.approx(5 + 2.3, abs=0.01)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.05)


def test_enable_edge_is_the_first_rise():
    signals, t_enable = synthetic(envelope=[0.5, 0.5, 1.2, 1.0])
    signals["enable"] = np.where(signals["time"] < 3e-6, 3.3, signals["enable"])
    assert enable_edge(signals["time"], signals["enable"]) == pytest.approx(t_enable, abs=5e-9)

    result = measure(**signals)
    assert result.settle_cycles == pytest.approx(2.8, abs=0.01)
    assert result.overshoot_pct == pytest.approx(20.0, abs=0.1)


# failures
def test_too_few_cycles_raise():
    with pytest.raises(MeasurementError, match="24 whole cycles"):
        run(cycles=24)
    assert run(cycles=25).cycles == 25


def test_no_enable_edge_raises():
    signals, _ = synthetic()
    signals["enable"] = np.zeros_like(signals["time"])
    with pytest.raises(MeasurementError, match="enable"):
        measure(**signals)


def test_flat_outputs_raise():
    with pytest.raises(MeasurementError, match="no oscillation"):
        run(amplitudes=(0, 0, 0, 0), dc=(0.5, -0.5, 0.2, 0.1))


def test_dying_oscillation_raises():
    envelope = list(np.geomspace(1.0, 0.002, 40))
    with pytest.raises(MeasurementError, match="no oscillation"):
        run(envelope=envelope, cycles=40)


def test_small_steady_oscillation_is_measured():
    envelope = [5.0, 5.0] + [1.0] * 40
    result = run(envelope=envelope, amplitudes=(0.2, 0.2, 0.2, 0.2))
    assert result.amplitude_ua == pytest.approx(0.2, rel=2e-3)


def test_mismatched_lengths_raise():
    signals, _ = synthetic()
    signals["io2n"] = signals["io2n"][:-1]
    with pytest.raises(MeasurementError, match="io2n"):
        measure(**signals)


def test_wrap_degrees():
    assert wrap_degrees(190.0) == pytest.approx(-170.0)
    assert wrap_degrees(-190.0) == pytest.approx(170.0)
    assert wrap_degrees(-180.0) == pytest.approx(180.0)
    assert wrap_degrees(540.0) == pytest.approx(180.0)
