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
def test_dac_fit(tau):
    print(f"checking the DAC's up-down response with a {tau * 1e9:.0f} ns pole")
    time = np.arange(4e-9, 30e-9, 5e-12)
    ripple = 0.01 * np.sin(2 * np.pi * 3.2e9 * time)
    vfine = 0.59 + 0.136 * blocks.dac_response(time, tau, 6e-9, 12e-9) + ripple
    assert blocks.fit_dac(time, vfine, 6e-9, 12e-9, 0.136) == pytest.approx(tau, rel=0.02)


def test_dac_fit_catches_a_wrong_step():
    print("checking that half the true step reads a different pole")
    time = np.arange(4e-9, 30e-9, 5e-12)
    vfine = 0.59 + 0.136 * blocks.dac_response(time, 54e-9, 6e-9, 12e-9)
    assert blocks.fit_dac(time, vfine, 6e-9, 12e-9, 0.068) < 35e-9


def test_dac_fit_rejects_no_pole():
    print("checking that a response with no pole in range fails")
    time = np.arange(4e-9, 30e-9, 5e-12)
    vfine = 0.59 + 0.1 * blocks.dac_response(time, 1e-12, 6e-9, 12e-9)
    with pytest.raises(blocks.BlockError):
        blocks.fit_dac(time, vfine, 6e-9, 12e-9, 0.1)


def test_band_table_recovers_a_bank():
    print("checking the band table on an LC tank with a linear bank")
    inductance, base, unit = 1.5e-9, 1.4e-12, 35e-15
    exact = 1 / (2 * np.pi * np.sqrt(inductance * (base + unit * np.arange(16))))
    table, misfit = blocks.band_table({code: exact[code] for code in (0, 5, 9, 10, 15)})
    assert np.allclose(table, exact, rtol=1e-9)
    assert misfit < 1.0
    assert table[0] > table[15]
    rising, _ = blocks.band_table({code: exact[15 - code] for code in (0, 5, 10, 15)})
    assert np.allclose(rising, exact[::-1], rtol=1e-9)


def test_band_table_reports_misfit():
    print("checking that a code off the line shows in the misfit")
    inductance, base, unit = 1.5e-9, 1.4e-12, 35e-15
    exact = 1 / (2 * np.pi * np.sqrt(inductance * (base + unit * np.arange(16))))
    points = {code: exact[code] for code in (0, 5, 10, 15)}
    points[10] += 20e6
    _, misfit = blocks.band_table(points)
    assert misfit > 5e6


@pytest.mark.parametrize("points", [{0: 3.5e9, 15: 2.9e9}, {0: 2.9e9, 5: 3.6e9, 15: 3.5e9},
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


def test_run_plan():
    print("checking every run's setting and length")
    runs = blocks.dco_runs(9)
    assert set(runs) == set(blocks.STATIC) | set(blocks.BANDS) | {"dac_step"}
    assert all(run["band"] == 9 for name, run in runs.items() if name not in blocks.BANDS)
    assert runs["acq_high"]["acq"] - runs["acq_low"]["acq"] == 8
    assert runs["gear_b_early"] == {**runs["gear_b_late"], "early": 1}
    assert runs["track_early"]["units"] == 15
    assert [runs[f"band_{code}"]["band"] for code in blocks.BAND_CODES] == list(blocks.BAND_CODES)
    assert blocks.DAC_START > blocks.STOP


def synthetic_runs(step=150e3):
    """Static runs of a tank whose frequency follows each setting exactly."""
    time = np.arange(0, 5.5e-9, 3e-12)
    table = {"base": 3.2e9, "acq_high": 3.2e9 + 16e6, "acq_low": 3.2e9 - 16e6,
             "gear_b_late": 3.2e9 + 0.5e6, "gear_b_early": 3.2e9 - 0.5e6,
             "gear_c_late": 3.2e9 + 0.125e6, "gear_c_early": 3.2e9 - 0.125e6,
             "track_late": 3.2e9 + step / 2, "track_early": 3.2e9 - step / 2,
             "dac_high": 3.2e9 + 5e6, "push_core": 3.2e9 - 0.2e6, "push_drivers": 3.2e9 + 0.1e6}
    runs = {}
    for name, freq in table.items():
        volts = 0.6 + (0.12 if name == "dac_high" else 0.0)
        runs[name] = (time, {"tank": np.sin(2 * np.pi * freq * time),
                             "vfine": np.full_like(time, volts)})
    step_time = np.arange(5e-9, 30e-9, 5e-12)
    runs["dac_step"] = (step_time, {"vfine": 0.6 + 0.12 * blocks.dac_response(
        step_time, 40e-9, 6e-9, 12e-9)})
    return runs


def test_dco_figures_known_answers():
    print("checking every DCO figure on synthetic runs")
    figures = blocks.dco_figures(synthetic_runs())
    assert figures["k_acq"] == pytest.approx(4e6, rel=1e-4)
    assert figures["k_gear_b"] == pytest.approx(1e6, rel=1e-3)
    assert figures["k_gear_c"] == pytest.approx(0.25e6, rel=5e-3)
    assert figures["k_track"] == pytest.approx(10e3, rel=0.05)
    assert figures["dac_lsb"] == pytest.approx(0.03)
    assert figures["dac_mid"] == pytest.approx(0.6)
    assert figures["k_vfine"] == pytest.approx(5e6 / 0.12, rel=1e-3)
    assert figures["push_core"] == pytest.approx(-10e6, rel=1e-3)
    assert figures["push_drivers"] == pytest.approx(5e6, rel=2e-3)
    assert figures["tau_dac"] == pytest.approx(40e-9, rel=0.02)


def test_gear_b_figures_match():
    print("checking the agree bench's subset against the full set")
    runs = synthetic_runs()
    full = blocks.dco_figures(runs)
    subset = blocks.gear_b_figures(runs)
    for name, value in subset.items():
        assert value == pytest.approx(full[name])


def test_missing_run_fails():
    print("checking that a missing run fails")
    runs = synthetic_runs()
    del runs["gear_c_early"]
    with pytest.raises(KeyError):
        blocks.dco_figures(runs)


def test_fine_crossings_on_uneven_steps():
    print("checking cubic crossings of a sine sampled at uneven steps")
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, 3000))
    freq = 3.2e9
    value = np.sin(2 * np.pi * freq * time)
    rising = blocks.fine_crossings(time, value, rising=True)
    falling = blocks.fine_crossings(time, value, rising=False)
    assert np.max(np.abs(rising * freq - np.round(rising * freq))) / freq < 1e-16
    assert np.max(np.abs(falling * freq - 0.5 - np.round(falling * freq - 0.5))) / freq < 1e-16
    assert len(rising) > 10 and len(falling) > 10
