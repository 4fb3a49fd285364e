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


def test_run_plan():
    print("checking every run's setting and length")
    runs = blocks.dco_runs(9)
    assert set(runs) == set(blocks.STATIC) | set(blocks.BANDS) | set(blocks.PAIR) | {"dac_step"}
    assert all(run["band"] == 9 for name, run in runs.items() if name not in blocks.BANDS)
    assert runs["acq_high"]["acq"] - runs["acq_low"]["acq"] == 8
    assert runs["gear_b_early"] == {**runs["gear_b_late"], "early": 1}
    assert runs["track_early"]["units"] == 15
    assert [runs[f"band_{code}"]["band"] for code in blocks.BAND_CODES] == list(blocks.BAND_CODES)
    assert blocks.DAC_START > blocks.STOP
    assert runs["ripple_plus"] == {**runs["ripple_minus"], "rsign": 1}
    assert runs["ripple_minus"]["rsign"] == -1
    assert {key: runs["ripple_plus"][key] for key in runs["dac_step"]} == runs["dac_step"]
    assert blocks.RIPPLE_START >= blocks.STOP
    assert set(blocks.MODEL_STATIC) <= set(blocks.STATIC)


BASE = 3.2e9
# Gears step half their step either side of the base run: 1 MHz, 250 kHz and 150 kHz
STEPS = {"acq_high": 16e6, "acq_low": -16e6, "gear_b_early": -0.5e6, "gear_b_late": 0.5e6,
         "gear_c_early": -0.125e6, "gear_c_late": 0.125e6, "track_early": -75e3,
         "track_late": 75e3, "dac_high": 5e6}


def pair_cycles(time, h0, h1, sign, start=5e-9, f0=BASE, ripple=0.01, frequency=10e6):
    """Phase in cycles of a DCO whose frequency follows h0 v + h1 (integral of v)."""
    omega = 2 * np.pi * frequency
    t = np.clip(time - start, 0, None)
    once = ripple * (1 - np.cos(omega * t)) / omega
    twice = ripple * (t - np.sin(omega * t) / omega) / omega
    return f0 * time + sign * (h0 * once + h1 * twice)


def pair_edges(h0, h1, sign, stop=blocks.DAC_STOP * 1e-9):
    """Rising edges of that DCO, where its phase passes a whole cycle."""
    time = np.arange(0, stop, 0.2e-12)
    cycles = pair_cycles(time, h0, h1, sign)
    index = np.nonzero(np.diff(np.floor(cycles)) > 0)[0]
    fraction = (np.ceil(cycles[index]) - cycles[index]) / (cycles[index + 1] - cycles[index])
    return time[index] + fraction * 0.2e-12


def synthetic_runs(h0=-14e6, h1=-1e15):
    """Runs of a tank whose frequency follows each setting exactly, and a ripple pair."""
    time = np.arange(0, 5.5e-9, 3e-12)
    runs = {}
    for name in list(blocks.STATIC):
        freq = BASE + STEPS.get(name, 0.0)
        volts = 0.6 + (0.12 if name == "dac_high" else 0.0)
        runs[name] = (time, {"tank": np.sin(2 * np.pi * freq * time),
                             "vfine": np.full_like(time, volts)})
    step_time = np.arange(0, blocks.DAC_STOP * 1e-9, 2e-12)
    vfine = 0.6 + 0.12 * blocks.dac_response(step_time, 40e-9, blocks.DAC_START * 1e-9,
                                             blocks.HALF * 1e-9)
    runs["dac_step"] = (step_time, {"tank": np.sin(2 * np.pi * BASE * step_time), "vfine": vfine})
    for name, sign in blocks.PAIR.items():
        tank = np.sin(2 * np.pi * pair_cycles(step_time, h0, h1, sign))
        ripple = 0.002 * sign * np.sin(2 * np.pi * 10e6 * np.clip(step_time - 5e-9, 0, None))
        runs[name] = (step_time, {"tank": tank, "vfine": vfine + ripple})
    return runs


def test_model_dco_figures_known_answers():
    print("checking every DCO figure of the model bench on synthetic runs")
    figures = blocks.model_dco_figures(synthetic_runs())
    assert figures["f_base"] == pytest.approx(BASE, rel=1e-7)
    assert figures["k_acq"] == pytest.approx(4e6, rel=1e-4)
    assert figures["k_gear_b"] == pytest.approx(1e6, rel=2e-3)
    assert figures["k_gear_c"] == pytest.approx(0.25e6, rel=1e-2)
    assert figures["k_track"] == pytest.approx(10e3, rel=0.05)
    assert figures["dac_lsb"] == pytest.approx(0.03)
    assert figures["dac_mid"] == pytest.approx(0.6)
    assert figures["k_vfine"] == pytest.approx(5e6 / 0.12, rel=1e-3)
    assert figures["tau_dac"] == pytest.approx(40e-9, rel=0.02)
    expected = -14e6 + -1e15 / (1j * 2 * np.pi * 10e6)
    assert figures["push_ripple"] == pytest.approx(abs(expected), rel=0.01)
    assert figures["push_phase"] == pytest.approx(np.degrees(np.angle(expected)), abs=1.0)


def test_gear_b_figures_match():
    print("checking the agree bench's subset against the model bench's figures")
    runs = synthetic_runs()
    full = blocks.model_dco_figures(runs)
    subset = blocks.gear_b_figures(runs)
    for name, value in subset.items():
        assert value == pytest.approx(full[name], rel=2e-3)


def test_missing_run_fails():
    print("checking that a missing run fails")
    runs = synthetic_runs()
    del runs["gear_c_early"]
    with pytest.raises(blocks.BlockError):
        blocks.model_dco_figures(runs)
    runs = synthetic_runs()
    del runs["ripple_minus"]
    with pytest.raises(blocks.BlockError):
        blocks.model_dco_figures(runs)


@pytest.mark.parametrize("h0, h1", [(-14e6, -1e15), (20e6, 0.0), (0.0, 3e15)])
def test_ripple_response_known_answers(h0, h1):
    print(f"checking the pushing fit with h0 {h0 / 1e6:.0f} MHz/V and h1 {h1:.0e} Hz/V/s")
    plus, minus = pair_edges(h0, h1, 1), pair_edges(h0, h1, -1)
    amplitude, phase, misfit = blocks.ripple_response(plus, minus, 5e-9)
    expected = h0 + h1 / (1j * 2 * np.pi * 10e6)
    assert amplitude == pytest.approx(abs(expected), rel=0.01)
    assert phase == pytest.approx(np.degrees(np.angle(expected)), abs=1.0)
    assert misfit < 1e-15


def test_ripple_response_swapped_pair_turns_the_phase():
    print("checking that swapping the pair turns the phase by 180 degrees")
    plus, minus = pair_edges(-14e6, -1e15, 1), pair_edges(-14e6, -1e15, -1)
    _, phase, _ = blocks.ripple_response(plus, minus, 5e-9)
    _, swapped, _ = blocks.ripple_response(minus, plus, 5e-9)
    assert abs((swapped - phase) % 360 - 180) < 1.0


def test_ripple_response_bad_pairs_fail():
    print("checking that a short pair, or one that differs before the ripple, fails")
    plus, minus = pair_edges(-14e6, 0.0, 1), pair_edges(-14e6, 0.0, -1)
    with pytest.raises(blocks.BlockError):
        blocks.ripple_response(plus[:15], minus[:15], 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.ripple_response(plus, minus + 1e-13, 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.ripple_response(plus, minus[:-5], 5e-9)


@pytest.mark.parametrize("phase", [-150.0, 0.0, 75.0])
def test_sine_fit_known_answer(phase):
    print(f"checking a sine fit at {phase} degrees over a constant")
    time = np.linspace(0, 60e-9, 200)
    values = 3.0 + 0.5 * np.sin(2 * np.pi * 10e6 * time + np.radians(phase))
    amplitude, found = blocks.sine_fit(time, values, 10e6)
    assert amplitude == pytest.approx(0.5, rel=1e-6)
    assert found == pytest.approx(phase, abs=1e-4)
    amplitude, found = blocks.sine_fit(time, -values, 10e6)
    assert abs((found - phase) % 360 - 180) < 1e-4


def test_sine_fit_bad_records_fail():
    print("checking that a short, garbled or mismatched record fails")
    time = np.linspace(0, 60e-9, 200)
    values = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(blocks.BlockError):
        blocks.sine_fit(time[:3], values[:3], 10e6)
    with pytest.raises(blocks.BlockError):
        blocks.sine_fit(time[:20], values[:20], 10e6)
    with pytest.raises(blocks.BlockError):
        blocks.sine_fit(time, np.where(time > 30e-9, np.nan, values), 10e6)
    with pytest.raises(blocks.BlockError):
        blocks.sine_fit(time, values[:-1], 10e6)


def output_path(sens, phase, stop=60e-9, step=1e-12, delay=40e-12):
    """Tank input and an output that follows it delay + sens ripple later."""
    time = np.arange(0, stop, step)
    omega = 2 * np.pi * 10e6
    late = delay + sens * 0.01 * np.sin(omega * time + np.radians(phase))
    vin = np.sin(2 * np.pi * 3.2e9 * time)
    vout = np.sin(2 * np.pi * 3.2e9 * (time - late))
    return time, vin, vout


@pytest.mark.parametrize("sens, phase", [(3e-12, 178.0), (6e-12, -40.0)])
def test_delay_ripple_known_answer(sens, phase):
    print(f"checking the output delay fit at {sens * 1e12} ps/V and {phase} degrees")
    time, vin, vout = output_path(sens, phase)
    found, angle = blocks.delay_ripple(time, vin, vout, 20e-9)
    assert found == pytest.approx(sens, rel=0.03)
    assert angle == pytest.approx(phase, abs=3.0)


def test_delay_ripple_needs_edges():
    print("checking that a quiet output or a short record fails")
    time, vin, vout = output_path(3e-12, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.delay_ripple(time, vin, np.full_like(vout, -0.5), 20e-9)
    with pytest.raises(blocks.BlockError):
        blocks.delay_ripple(time, vin, vout, 58e-9)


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
