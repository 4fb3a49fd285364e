"""Block figures of the model bench on signals with known answers."""
import numpy as np
import pytest

from trisco import blocks


def sine(freq, stop=10e-9, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


@pytest.mark.parametrize("freq", [3.1e9, 3.2e9, 3.3e9])
def test_frequency_of_a_sine(freq):
    print(f"checking a {freq / 1e9} GHz sine")
    time, tank = sine(freq)
    assert blocks.frequency(time, tank, 4e-9, 5.5e-9) == pytest.approx(freq, rel=2e-6)


def test_frequency_window_is_respected():
    print("checking that only the window's crossings count")
    time = np.arange(0, 10e-9, 1e-12)
    freq = np.where(time < 5e-9, 3.0e9, 3.3e9)
    tank = np.sin(2 * np.pi * np.cumsum(freq) * 1e-12)
    assert blocks.frequency(time, tank, 1e-9, 4.9e-9) == pytest.approx(3.0e9, rel=1e-4)
    assert blocks.frequency(time, tank, 5.5e-9, 9.5e-9) == pytest.approx(3.3e9, rel=1e-4)


def test_frequency_needs_crossings():
    print("checking that a flat tank fails")
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.frequency(time, np.zeros_like(time) + 0.1, 4e-9, 5.5e-9)


@pytest.mark.parametrize("tau", [20e-9, 54e-9, 90e-9])
def test_exponential(tau):
    print(f"checking a first-order step of {tau * 1e9:.0f} ns")
    final, start = 0.76, 0.6
    value = [final - (final - start) * np.exp(-t / tau) for t in (4e-9, 12e-9, 20e-9)]
    found_tau, found_final = blocks.exponential(*value, 8e-9)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    assert found_final == pytest.approx(final, rel=1e-9)


@pytest.mark.parametrize("values", [(0.6, 0.7, 0.9), (0.6, 0.7, 0.7), (0.7, 0.6, 0.65)])
def test_exponential_rejects_other_shapes(values):
    print(f"checking that {values} is not taken as a settling")
    with pytest.raises(blocks.BlockError):
        blocks.exponential(*values, 8e-9)


def test_step_between_cancels_drift():
    print("checking that a linear drift cancels and the sign is late minus early")
    drift = 0.3e6
    assert blocks.step_between(3.2e9, 3.2e9 - 1e6 + drift, 3.2e9 + 2 * drift) == pytest.approx(1e6)
    assert blocks.step_between(3.2e9, 3.2e9 + 1e6, 3.2e9) == pytest.approx(-1e6)


def test_band_table_recovers_a_bank():
    print("checking the band table on an LC tank with a linear bank")
    inductance, base, unit = 1.5e-9, 1.4e-12, 35e-15
    exact = 1 / (2 * np.pi * np.sqrt(inductance * (base + unit * np.arange(16))))
    table, misfit = blocks.band_table({code: exact[code] for code in (0, 5, 9, 10, 15)})
    assert np.allclose(table, exact, rtol=1e-9)
    assert misfit < 1.0
    assert table[0] > table[15]


def test_band_table_reports_misfit():
    print("checking that a code off the line shows in the misfit")
    inductance, base, unit = 1.5e-9, 1.4e-12, 35e-15
    exact = 1 / (2 * np.pi * np.sqrt(inductance * (base + unit * np.arange(16))))
    points = {code: exact[code] for code in (0, 5, 10, 15)}
    points[10] += 20e6
    _, misfit = blocks.band_table(points)
    assert misfit > 5e6


@pytest.mark.parametrize("points", [{0: 3.5e9, 15: 2.9e9}, {0: 2.9e9, 5: 3.1e9, 15: 3.5e9},
                                    {0: 3.5e9, 5: -1.0, 15: 2.9e9}])
def test_band_table_bad_inputs(points):
    print(f"checking that {points} fails")
    with pytest.raises(blocks.BlockError):
        blocks.band_table(points)


def test_supply_sensitivity_sign():
    print("checking the sign and scale of a sensitivity")
    assert blocks.supply_sensitivity(3.2e9, 3.2e9 - 200e3, 0.02) == pytest.approx(-10e6)
    assert blocks.supply_sensitivity(3.2e9, 3.2e9 + 200e3, 0.02) == pytest.approx(10e6)
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(1.0, 2.0, 0.0)


def test_window_plan_is_ordered():
    print("checking that every window lies after its settling and before the next step")
    windows = list(blocks.dco_windows().values())
    for start, stop in windows:
        assert stop - start >= 1.4
    assert all(windows[k][1] <= windows[k + 1][0] for k in range(len(windows) - 1))
    assert windows[-1][1] == blocks.STEPS[-1]
    assert blocks.STEPS[-1] + blocks.DAC_SAMPLES[-1] + 0.5 < blocks.DCO_STOP
