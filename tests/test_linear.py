"""Sampled-loop margins and bandwidths on loops with known answers."""
import numpy as np
import pytest

from trisco import linear


@pytest.mark.parametrize("gain", [0.25, 0.5, 1.0, 1.5])
def test_integrator_margin(gain):
    print(f"checking the margin of an integrator loop of gain {gain}")
    # |g / (e^jt - 1)| = 1 at 2 sin(t/2) = g, where the phase is -90 - t/2 degrees
    crossing = 2 * np.arcsin(gain / 2)
    margin, fraction = linear.phase_margin(linear.integrator_open_loop(gain))
    assert fraction == pytest.approx(crossing / (2 * np.pi), rel=1e-9)
    assert margin == pytest.approx(90 - np.degrees(crossing) / 2, abs=1e-6)


def test_integrator_unit_gain_is_sixty_degrees():
    print("checking 60 degrees at unit gain")
    margin, fraction = linear.phase_margin(linear.integrator_open_loop(1.0))
    assert margin == pytest.approx(60.0, abs=1e-6)
    assert fraction == pytest.approx(1 / 6, rel=1e-9)


@pytest.mark.parametrize("gain", [0.1, 0.3, 0.5])
def test_integrator_bandwidth(gain):
    print(f"checking the -3 dB point of an integrator loop of gain {gain}")
    # T = g / (z - 1 + g); |e^jt - (1 - g)|^2 = 2 g^2 at the -3 dB point
    pole = 1 - gain
    cosine = (1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)
    expected = np.arccos(cosine) / (2 * np.pi)
    assert linear.closed_loop_bandwidth(linear.integrator_open_loop(gain)) == pytest.approx(
        expected, rel=1e-9)


def test_bandwidth_scales_with_gain():
    print("checking that twice the gain is not mistaken for the same loop")
    low = linear.acquisition_figures(3.8e6, 0.5e-9, 3.2e9, 1e8, 1 / 8, 4)
    high = linear.acquisition_figures(7.6e6, 0.5e-9, 3.2e9, 1e8, 1 / 8, 4)
    assert high["acq_bw_mhz"] > 1.6 * low["acq_bw_mhz"]
    assert high["acq_gain"] == pytest.approx(2 * low["acq_gain"])


def test_acquisition_gain_units():
    print("checking the codes per word per cycle")
    # 4 MHz for 10 ns at 3.2 GHz moves the edges by 12.5 ps, a 40th of 0.5 ns
    assert linear.acquisition_gain(4e6, 0.5e-9, 3.2e9, 1e8) == pytest.approx(0.025)


def test_acquisition_margin_type_two():
    print("checking the acquisition loop against its own factors")
    gain, alpha, beta = 0.025, 1 / 8, 4
    loop = linear.acquisition_open_loop(gain, alpha, beta)
    margin, fraction = linear.phase_margin(loop)
    z = np.exp(2j * np.pi * fraction)
    # Phase of each factor at the crossing, from the lowest frequency upwards
    zero = np.angle(alpha + beta * (1 - 1 / z))
    poles = 2 * np.angle(1 / (1 - 1 / z))
    delays = -2 * 2 * np.pi * fraction
    assert abs(loop(z)) == pytest.approx(1, rel=1e-9)
    assert margin == pytest.approx(180 + np.degrees(zero + poles + delays), abs=1e-6)
    assert 50 < margin < 80


@pytest.mark.parametrize("gain, alpha, beta", [(0.2, 1, 4), (0.15, 1, 4), (0.025, 1 / 8, 4)])
def test_margin_sign_matches_poles(gain, alpha, beta):
    print(f"checking the margin's sign against the poles at gain {gain}, alpha {alpha}")
    # 1 + L = 0 is z (z - 1)^2 + g (alpha + beta) z - g beta = 0
    poles = np.roots([1, -2, 1 + gain * (alpha + beta), -gain * beta])
    stable = np.all(np.abs(poles) < 1)
    margin, _ = linear.phase_margin(linear.acquisition_open_loop(gain, alpha, beta))
    assert (margin > 0) == stable


def test_sign_of_beta_matters():
    print("checking that a swapped proportional sign is caught")
    good, _ = linear.phase_margin(linear.acquisition_open_loop(0.025, 1 / 8, 4))
    bad, _ = linear.phase_margin(linear.acquisition_open_loop(0.025, 1 / 8, -4))
    assert good > 45 > bad


@pytest.mark.parametrize("k_acq, tdc_step", [(0.0, 0.5e-9), (4e6, -0.5e-9), (float("nan"), 0.5e-9),
                                             (4e6, float("inf"))])
def test_bad_inputs_fail(k_acq, tdc_step):
    print(f"checking that k_acq {k_acq} and step {tdc_step} fail")
    with pytest.raises(linear.LoopError):
        linear.acquisition_figures(k_acq, tdc_step, 3.2e9, 1e8, 1 / 8, 4)


def test_no_crossing_fails():
    print("checking that a loop above unity everywhere fails")
    with pytest.raises(linear.LoopError):
        linear.phase_margin(linear.integrator_open_loop(2.5))
