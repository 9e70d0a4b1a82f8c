import math

import numpy as np
import pytest

from meaphase import fit, model


IB = np.array([1, 2, 4, 8, 16, 31]) * 0.3125e-6
LAW = (10.3, -0.72, -0.03)


def test_rp_law_recovered():
    a0, a1, a2 = fit.fit_rp(IB, fit.rp_law(IB, *LAW))
    assert (a0, a1, a2) == pytest.approx(LAW, abs=1e-9)


def test_rp_in_either_order():
    forward = fit.fit_rp(IB, fit.rp_law(IB, *LAW))
    backward = fit.fit_rp(IB[::-1], fit.rp_law(IB, *LAW)[::-1])
    assert forward == pytest.approx(backward)


def test_rp_factor_of_two_seen():
    a0, _, _ = fit.fit_rp(IB, 2 * fit.rp_law(IB, *LAW))
    assert a0 - LAW[0] == pytest.approx(math.log(2), abs=1e-9)


def test_rp_rising_with_bias_fails():
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_rp(IB, fit.rp_law(IB, *LAW)[::-1])


def test_rp_too_few_points_fails():
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.fit_rp(IB[:3], fit.rp_law(IB[:3], *LAW))


def peak_ratio(alpha, u):
    # q at the peak of i = q (1 + alpha q^2), in units of ib
    roots = np.roots([alpha, 0, 1, -u])
    q = min(root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 0)
    return q / u


def test_alpha_recovered():
    u = np.array([2.84, 1.42, 0.73])
    ratio = [peak_ratio(0.08, value) for value in u]
    assert fit.fit_alpha(u, ratio) == pytest.approx(0.08, rel=1e-6)


def test_alpha_out_of_range_fails():
    with pytest.raises(fit.FitError, match="out of range"):
        fit.fit_alpha([1.42], [3.0])


FREQ = np.logspace(np.log10(20e3), np.log10(5e6), 51)
SECTION = (3.7e-7, 0.95, 0.89, 19e-9)


def test_section_recovered():
    response = fit.section_response(FREQ, *SECTION, -1)
    assert fit.fit_section(FREQ, response, -1) == pytest.approx(SECTION, rel=1e-4)


def test_section_gain_of_two_seen():
    response = 2 * fit.section_response(FREQ, *SECTION, -1)
    _, gain_p, gain_n, _ = fit.fit_section(FREQ, response, -1)
    assert (gain_p, gain_n) == pytest.approx((2 * SECTION[1], 2 * SECTION[2]), rel=1e-4)


def test_section_swapped_sign_fails():
    response = fit.section_response(FREQ, *SECTION, 1)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_section(FREQ, response, -1)


def test_section_short_sweep_fails():
    low = FREQ[FREQ < 100e3]
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.fit_section(low, fit.section_response(low, *SECTION, -1), -1)


IBA = 0.5e-6 * np.exp(np.arange(9) * math.log(2) / 2)
INVERTER = (1.6, 3.1e-6, 1.1)


def test_inverter_recovered():
    gain = fit.inverter_gain(IBA, *INVERTER)
    lag = np.degrees(np.arctan(2 * math.pi * 400e3 * 25e-9)) * np.ones_like(IBA)
    k_max, k_i, k_m, tau = fit.fit_inverter(IBA, gain, lag, 400e3)
    assert (k_max, k_i, k_m) == pytest.approx(INVERTER, rel=1e-4)
    assert tau == pytest.approx(25e-9, rel=1e-9)


def test_inverter_in_either_order():
    gain = fit.inverter_gain(IBA, *INVERTER)
    lag = 5 * np.ones_like(IBA)
    forward = fit.fit_inverter(IBA, gain, lag, 400e3)
    backward = fit.fit_inverter(IBA[::-1], gain[::-1], lag, 400e3)
    assert forward == pytest.approx(backward, rel=1e-6)


def test_inverter_never_at_one_fails():
    gain = 0.5 * fit.inverter_gain(IBA, *INVERTER)
    with pytest.raises(fit.FitError, match="never crosses 1"):
        fit.fit_inverter(IBA, gain, 5 * np.ones_like(IBA), 400e3)


def test_garbled_value_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_values("rp_code1 = 12k3x\n")


def test_value_printed_twice_fails():
    with pytest.raises(fit.FitError, match="twice"):
        fit.read_values("k_0 = 1\nk_0 = 2\n")


def test_missing_value_fails():
    with pytest.raises(fit.FitError, match="rp_code31"):
        fit.require(fit.read_values("rp_code16 = 9000\n"), ["rp_code16", "rp_code31"])


def response_text(freq, response):
    return "".join(f" {f:.10e} {h.real:.10e} {h.imag:.10e}\n" for f, h in zip(freq, response))


def test_response_read_back():
    response = fit.section_response(FREQ, *SECTION, -1)
    freq, read = fit.read_response(response_text(FREQ, response))
    assert np.allclose(freq, FREQ) and np.allclose(read, response)


def test_truncated_response_fails():
    text = response_text(FREQ[:3], fit.section_response(FREQ[:3], *SECTION, -1))
    with pytest.raises(fit.FitError, match="3 frequency points"):
        fit.read_response(text)


def test_response_missing_column_fails():
    with pytest.raises(fit.FitError, match="2 columns"):
        fit.read_response(" 1e5 -0.99\n" * 10)


def block_logs():
    a0, a1, a2 = LAW
    rp = "".join(f"rp_code{code} = {fit.rp_law(code * 0.3125e-6, a0, a1, a2):.6g}\n" for code in (1, 2, 4, 8, 16, 31))
    for code, u in ((1, 2.84), (16, 1.42), (31, 0.7329)):
        rp += f"rp_large_code{code} = {fit.rp_law(code * 0.3125e-6, a0, a1, a2) * peak_ratio(0.05, u):.6g}\n"
        rp += f"u_code{code} = {u}\n"
    sections = {code: response_text(FREQ, fit.section_response(FREQ, SECTION[0] * (16 / code) ** 0.7, *SECTION[1:], -1))
                for code in (4, 16, 31)}
    gains = fit.inverter_gain(IBA, *INVERTER)
    inverter = "".join(f"iba_{step} = {iba:.6g}\nk_{step} = {gain:.6g}\nlag_deg_{step} = 5\n"
                       for step, (iba, gain) in enumerate(zip(IBA, gains)))
    return rp, sections, inverter


def test_blocks_fit_together():
    params = model.fit_blocks(*block_logs())
    assert params["rp_alpha"] == pytest.approx(0.05, rel=1e-3)
    assert params["cap"] == pytest.approx(SECTION[0] / fit.rp_law(fit.IB16, *LAW), rel=1e-4)
    assert params["k_i"] == pytest.approx(INVERTER[1], rel=1e-3)


def test_blocks_missing_line_fails():
    rp, sections, inverter = block_logs()
    rp = "\n".join(line for line in rp.splitlines() if not line.startswith("u_code16"))
    with pytest.raises(fit.FitError, match="u_code16"):
        model.fit_blocks(rp, sections, inverter)


def test_blocks_missing_section_fails():
    rp, sections, inverter = block_logs()
    del sections[16]
    with pytest.raises(fit.FitError, match="code 16"):
        model.fit_blocks(rp, sections, inverter)
