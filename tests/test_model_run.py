"""Loop model: measurements on signals with known answers, and the model's own answers."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from trisco import model_run
from trisco.model_run import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
EXACT = os.path.join(CASES, "model_params_exact.txt")


# Measurements

def test_lockin_amplitude_and_sign():
    print("checking the lock-in on a 0.3 ps sine at 5 MHz")
    time = np.arange(4000) * 10e-9
    sine = 0.3e-12 * np.sin(2 * np.pi * 5e6 * time) + 1e-12
    value = model_run.lockin(sine, time, 5e6)
    assert abs(value) == pytest.approx(0.3e-12, rel=1e-3, abs=0)
    assert value.imag == pytest.approx(-0.3e-12, rel=1e-3, abs=0)
    assert abs(model_run.lockin(-sine, time, 5e6) + value) < 1e-18


def test_lockin_needs_a_period():
    time = np.arange(50) * 10e-9
    with pytest.raises(ModelError):
        model_run.lockin(np.ones(50), time, 1e6)
    with pytest.raises(ModelError):
        model_run.lockin(np.ones(40), time, 1e6)


def first_order(frequencies, corner):
    return [1 / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]


def test_minus_3db_of_a_first_order_response():
    print("checking the -3 dB point of a 5 MHz first-order response")
    frequencies = [f * 1e6 for f in model_run.MODULATION_MHZ]
    assert model_run.minus_3db(frequencies, first_order(frequencies, 5e6)) == pytest.approx(5e6, rel=0.05)
    assert model_run.minus_3db(frequencies, first_order(frequencies, 2.5e6)) == pytest.approx(2.5e6, rel=0.05)


def test_minus_3db_takes_the_first_crossing():
    frequencies = [1e6, 2e6, 4e6, 8e6]
    assert model_run.minus_3db(frequencies, [1.0, 0.5, 0.9, 0.2]) < 2e6
    assert model_run.minus_3db(frequencies, [1.0, 0.9, 0.5, 0.2]) > 2e6


def test_minus_3db_undecided_fails():
    frequencies = [1e6, 2e6, 4e6]
    with pytest.raises(ModelError):
        model_run.minus_3db(frequencies, [1.0, 0.9, 0.8])
    with pytest.raises(ModelError):
        model_run.minus_3db(frequencies, [0.5, 0.4, 0.3])
    with pytest.raises(ModelError):
        model_run.minus_3db(frequencies, [1.0, 0.5])


def test_output_delay_sign():
    print("checking that a DCO behind the reference reads as a late edge")
    data = {"phase": np.array([-0.032]), "modulation": np.array([0.0])}
    assert model_run.output_delay(data, 3.2e9)[0] == pytest.approx(10e-12, rel=1e-3, abs=0)
    data = {"phase": np.array([0.0]), "modulation": np.array([4e-12])}
    assert model_run.output_delay(data, 3.2e9)[0] == pytest.approx(4e-12, rel=1e-3, abs=0)


def test_runs_and_wrap():
    assert list(model_run.runs_of([1, 1, 0, 0, 0, 1])) == [2, 3, 1]
    assert model_run.wrap(np.array([2.3, 2.7, -0.6]))  == pytest.approx([0.3, -0.3, 0.4])


def test_settled_crossing():
    phase = np.concatenate((np.linspace(0.4, 1.0, 300), 1.0 + 0.01 * np.sin(np.arange(300))))
    crossing, spread = model_run.settled_crossing(phase)
    assert crossing == 1
    assert spread == pytest.approx(0.01, abs=1e-3)


def test_handover_bound_and_nearest_band():
    params = model_run.read_params(EXACT)
    assert model_run.handover_bound(params) == pytest.approx(10e6)
    assert model_run.nearest_band(params) == 7


def test_runs_take_the_shipped_settings():
    print("checking that every run starts from the shipped settings")
    from trisco import defaults
    shipped = defaults.settings()
    assert model_run.shipped_settings() == shipped
    params = model_run.read_params(EXACT)
    settings = model_run.base_settings(params)
    for name, value in shipped.items():
        if name not in ("band", "acq", "integ", "search_en"):
            assert settings[name] == value, name


def split_trace():
    """Release at 5 ns, edges every 10 ns: 3 Start, 4 search, 2 acquisition, 5 gear A, 3 gear B, 1 gear C, 10 tracking with lock from the 7th."""
    states = [0] * 3 + [6] * 4 + [1] * 2 + [2] * 5 + [3] * 3 + [4] * 1 + [5] * 6 + [5] * 4
    time = 10e-9 * (np.arange(len(states)) + 1)
    lock = np.zeros(len(states))
    lock[24:] = 1
    return time, np.array(states), lock


def test_state_split_known_answer():
    print("checking the per-state split of a known trace")
    time, state, lock = split_trace()
    split, total = model_run.state_split(time, state, lock, 5e-9)
    assert total == pytest.approx(time[24] - 5e-9)
    assert sum(split.values()) == pytest.approx(total)
    want = {"start": 5e-9 + 20e-9, "band_search": 40e-9, "acquisition": 20e-9, "gear_a": 50e-9,
            "gear_b": 30e-9, "gear_c": 10e-9, "tracking": 70e-9}
    for name, value in want.items():
        assert split[name] == pytest.approx(value, abs=1e-15), name

    # A release twice as early lengthens only the start
    early, total_early = model_run.state_split(time, state, lock, 0.0)
    assert early["start"] - split["start"] == pytest.approx(5e-9)
    assert total_early - total == pytest.approx(5e-9)


def test_state_split_refuses_bad_traces():
    time, state, lock = split_trace()
    with pytest.raises(ModelError):
        model_run.state_split(time, state, np.zeros(len(lock)), 5e-9)
    with pytest.raises(ModelError):
        model_run.state_split(time, state, lock, None)
    with pytest.raises(ModelError):
        model_run.state_split(time, state, lock, 20e-9)
    with pytest.raises(ModelError):
        model_run.state_split(time[:1], state[:1], lock[:1], 5e-9)


def test_start_events_are_read():
    text = "\n".join(["model: presetn released at 2.510000e-08 s", "model: bias enabled at 5.500000e-08 s",
                      "model: bias started at 9.700000e-08 s", "model: core settings step_a=5 alpha_a=2",
                      "driver: power up ok at pclk 1353"])
    found = model_run.start_events(text)
    assert found["release"] == pytest.approx(25.1e-9)
    assert found["bias_started"] - found["bias_enabled"] == pytest.approx(42e-9)
    assert found["core_settings"] == {"step_a": 5, "alpha_a": 2}
    assert found["driver"] == "ok at pclk 1353"


def test_admitted_residual_known_answer(monkeypatch):
    print("checking gear A's admitted residual: 3 s / W decisions")
    params = model_run.read_params(EXACT)
    monkeypatch.setitem(model_run.CORE, "step_a", 5)
    monkeypatch.setattr(model_run, "balance_rule", lambda: (64, 2))
    assert model_run.admitted_residual(params) == pytest.approx(3 * 5 * 4e6 / 64)
    monkeypatch.setattr(model_run, "balance_rule", lambda: (128, 2))
    assert model_run.admitted_residual(params) == pytest.approx(3 * 5 * 4e6 / 128)
    monkeypatch.setattr(model_run, "balance_rule", lambda: (128, 1))
    assert model_run.admitted_residual(params) == pytest.approx(2 * 5 * 4e6 / 128)


def test_balance_rule_is_read_from_the_rtl(tmp_path):
    window, limit = model_run.balance_rule()
    assert window >= 64 and limit >= 1
    path = tmp_path / "gear_balance.sv"
    path.write_text("module gear_balance #(\n  parameter int WINDOW = 96,\n  parameter int LIMIT  = 3\n);\n")
    assert model_run.balance_rule(str(path)) == (96, 3)
    path.write_text("module gear_balance #(\n  parameter int LIMIT  = 3\n);\n")
    with pytest.raises(ModelError):
        model_run.balance_rule(str(path))
    with pytest.raises(ModelError):
        model_run.balance_rule(str(tmp_path / "none.sv"))


def test_harmonic_cycles_known_answer():
    print("checking that lock at a neighbouring harmonic is counted, either side")
    phase = np.concatenate((np.zeros(10), np.arange(1, 11)))
    lock = np.ones(20)
    assert model_run.harmonic_cycles(phase, lock) == 10
    assert model_run.harmonic_cycles(-phase, lock) == 10
    assert model_run.harmonic_cycles(phase, np.concatenate((np.ones(10), np.zeros(10)))) == 0
    assert model_run.harmonic_cycles(0.01 * phase, lock) == 0


def test_parameter_reader_refuses_bad_files(tmp_path):
    for name in ("garbled", "missing", "unknown"):
        print("checking that the %s parameter file is refused" % name)
        with pytest.raises(ModelError):
            model_run.read_params(os.path.join(CASES, "model_params_%s.txt" % name))
    with pytest.raises(ModelError):
        model_run.read_params(str(tmp_path / "none.txt"))


def test_trace_reader_refuses_bad_files(tmp_path):
    with pytest.raises(ModelError):
        model_run.read_trace(str(tmp_path / "none.csv"))
    bad = tmp_path / "bad.csv"
    bad.write_text("cycle,time\n1,2\n3,x\n")
    with pytest.raises(ModelError):
        model_run.read_trace(str(bad))


# Model

def build(root):
    result = subprocess.run(["make", "-s", "-C", root, "model"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(root, "build", "model", "obj", "Vloop_harness")


@pytest.fixture(scope="module")
def binary():
    print("building the model")
    return build(ROOT)


def harness(binary, params, **settings):
    args = [binary, "+params=" + params] + ["+%s=%s" % item for item in settings.items()]
    return subprocess.run(args, capture_output=True, text=True)


def test_model_refuses_bad_parameter_files(binary):
    for name in ("garbled", "missing", "unknown"):
        print("checking that the model refuses the %s parameter file" % name)
        result = harness(binary, os.path.join(CASES, "model_params_%s.txt" % name), cycles=5)
        assert result.returncode != 0
        assert "%Fatal" in result.stdout


def test_open_loop_dco_frequency(binary, tmp_path):
    print("checking the open-loop DCO at band 5, acq 40, DAC code 8")
    trace = tmp_path / "open.csv"
    result = harness(binary, EXACT, trace=trace, cycles=1200, reset_cycles=5000, band=5, acq=40,
                     integ=128, noisy=0)
    assert result.returncode == 0, result.stdout
    data = model_run.read_trace(str(trace))
    span = slice(100, 1100)
    frequency = 3.2e9 + np.diff(data["phase"][span][[0, -1]])[0] / np.diff(data["time"][span][[0, -1]])[0]
    expected = 3.2e9 - 2 * 30e6 + 8 * 4e6
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert data["frequency"][500] == pytest.approx(expected, rel=1e-6)


def tdc_code(binary, tmp_path, steps):
    trace = tmp_path / "tdc.csv"
    # Divider edge steps * 0.5 ns after the reference: div_delay - phase / f0 = steps * tdc_step
    phase = (500e-12 - steps * 0.5e-9) * 3.2e9
    result = harness(binary, EXACT, trace=trace, cycles=40, reset_cycles=5000, band=7, acq=32, integ=128,
                     noisy=0, initial_phase=repr(phase))
    assert result.returncode == 0, result.stdout
    return int(model_run.read_trace(str(trace))["code"][-1])


def test_tdc_is_mid_tread(binary, tmp_path):
    print("checking TDC codes around the 1.5 step threshold")
    assert tdc_code(binary, tmp_path, 1.501) == 2
    assert tdc_code(binary, tmp_path, 1.499) == 1
    assert tdc_code(binary, tmp_path, -1.501) == -2
    assert tdc_code(binary, tmp_path, 0.3) == 0
    assert tdc_code(binary, tmp_path, 4.0) == 3
    assert tdc_code(binary, tmp_path, -4.0) == -3
    # Levels are sampled, so an edge 4.9 ns ahead sets both lines, which decode to 0
    assert tdc_code(binary, tmp_path, -9.8) == 0


def relock(binary, tmp_path):
    trace = tmp_path / "relock.csv"
    result = harness(binary, EXACT, trace=trace, cycles=2000, relock=1, band=7, acq=32, integ=128,
                     initial_phase=repr(2.3), step_a=3)
    assert result.returncode == 0, result.stdout
    return model_run.read_trace(str(trace))


def test_relock_settles_at_the_nearest_crossing(binary, tmp_path):
    print("checking a relock 0.3 DCO cycle from the lock point")
    data = relock(binary, tmp_path)
    crossing, spread = model_run.settled_crossing(data["phase"])
    assert crossing == 2
    assert spread < 0.01
    assert data["lock"][-1] == 1


def test_swapped_early_sign_diverges(tmp_path):
    print("building the model with the early sign swapped")
    copy = tmp_path / "copy"
    for folder in ("model", "rtl", "cosim", "sw"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    shutil.copy(os.path.join(ROOT, "Makefile"), copy / "Makefile")
    patch = os.path.join(ROOT, "tests", "faults", "model_early_sign.patch")
    subprocess.run(["git", "apply", "-p1", patch], cwd=str(copy), check=True, capture_output=True)
    data = relock(build(str(copy)), tmp_path)
    crossing, spread = model_run.settled_crossing(data["phase"])
    assert crossing != 2 or spread > 0.1
    assert data["lock"][-1] == 0


def test_bang_bang_bandwidth_follows_the_tracking_step(binary, tmp_path):
    print("checking that four times the tracking step widens the jitter transfer")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    wide = str(tmp_path / "wide.txt")
    model_run.write_params(params, wide, k_track=4 * params["k_track"])
    normal, _ = model_run.jitter_transfer(params, EXACT, str(tmp_path), "normal", seeds=(5,))
    widened, _ = model_run.jitter_transfer(model_run.read_params(wide), wide, str(tmp_path), "wide", seeds=(5,))
    assert 1.0 < normal < 12.0
    assert widened > 2.5 * normal


def test_lock_with_a_large_phase_error_is_flagged(binary, tmp_path):
    print("checking that lock with the phase beyond the bound fails the run")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    settings = model_run.relock_settings(params)
    settings.update({"cycles": 1500, "lock_bound": 1e-5})
    data = model_run.run(EXACT, str(tmp_path), "bound", settings)
    assert data["violations"] > 0
    assert any("lock high" in message for message in data["messages"])
    settings["lock_bound"] = 0.25
    assert model_run.run(EXACT, str(tmp_path), "bound", settings)["violations"] == 0


def test_step_response_in_gear_b(binary, tmp_path):
    print("checking the gear B response to a 15 ps phase step")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    # Gear B moves 1 MHz * 10 ns = 3.125 ps in each cycle where the two runs decide
    # apart, and not at all where they agree
    gear_b = 1e6 / params["f_ref"] / params["f0"] * 1e12
    for step in (15.0, -15.0):
        response = model_run.step_response(params, EXACT, str(tmp_path), step_ps=step)
        sign = 1 if step > 0 else -1
        assert sign * response[0] == pytest.approx(15.0, abs=0.05)
        moves = -np.diff(sign * response[:6]) / gear_b
        assert np.all(np.abs(moves - np.round(moves)) < 0.15)
        assert set(np.round(moves)) <= {0.0, 1.0}
        assert np.round(moves).sum() >= 2


def test_dco_outside_its_fitted_span_fails(binary):
    print("checking that a DCO pushed outside its fitted span stops the run")
    result = harness(binary, EXACT, cycles=50, relock=1, band=7, integ=128, drift=1e9)
    assert result.returncode != 0
    assert "outside the fitted span" in result.stdout


def test_loop_margins_of_a_proportional_loop():
    print("checking the margins of a proportional TDC loop with a known answer")
    # With alpha = 0, |L| = g / (2 sin(w/2)) and the phase is -90 - 3w/2 degrees' worth
    for gain in (0.5, 0.25):
        crossing = 2 * math.asin(gain / 2)
        margin, _ = model_run.loop_margins(gain, 0.0, 1.0, 100e6)
        assert margin == pytest.approx(90 - math.degrees(1.5 * crossing), abs=0.1)


def test_loop_margins_follow_the_gain():
    narrow = model_run.loop_margins(0.05, 1 / 8, 4, 100e6)
    wide = model_run.loop_margins(0.10, 1 / 8, 4, 100e6)
    assert wide[1] > 1.7 * narrow[1]
    assert wide[0] < narrow[0]
    with pytest.raises(ModelError):
        model_run.loop_margins(1e-9, 0.0, 1e-9, 100e6)


def test_runner_refuses_a_missing_binary(tmp_path, monkeypatch):
    print("checking that the runner fails without a model binary")
    monkeypatch.setattr(model_run, "BINARY", model_run.BINARY)
    monkeypatch.setattr(model_run, "KEEP_TRACES", model_run.KEEP_TRACES)
    with pytest.raises(ModelError):
        model_run.main(["--params", EXACT, "--dir", str(tmp_path), "--binary", str(tmp_path / "none")])


@pytest.mark.parametrize("phase", [0.0, 90.0, -135.0])
def test_open_loop_ripple_phase(binary, tmp_path, phase):
    print("checking the DCO's ripple term with a %g degree lead" % phase)
    params = model_run.read_params(EXACT)
    path = str(tmp_path / "params.txt")
    model_run.write_params(params, path, push_ripple=20e6, push_phase=phase)
    trace = tmp_path / "ripple.csv"
    result = harness(binary, path, trace=trace, cycles=300, reset_cycles=5000, band=7, acq=32,
                     integ=128, noisy=0, ripple=0.01, ripple_paths=1)
    assert result.returncode == 0, result.stdout
    data = model_run.read_trace(str(trace))
    expected = 3.2e9 + 20e6 * 0.01 * np.sin(2 * np.pi * 10e6 * data["time"] + np.radians(phase))
    assert np.max(np.abs(data["frequency"][50:] - expected[50:])) < 1e3


def test_supply_jitter_output_path_follows_its_phase():
    print("checking the output path's ripple term and its phase")
    time = np.linspace(0, 1e-7, 101)
    assert model_run.ripple_at(time, 90.0)[0] == pytest.approx(0.01)
    assert model_run.ripple_at(time, 0.0)[25] == pytest.approx(0.01)
    assert model_run.ripple_at(time, -90.0)[0] == pytest.approx(-0.01)


# Relock, edge and gear-step cases

ONE_SIDED = os.path.join(CASES, "model_params_onesided.txt")


def test_locked_excursion_known_answers():
    print("checking the phase error while lock is high against the settled phase")
    settled = np.full(400, 2.0)
    slipping = np.concatenate((np.linspace(-1.0, 2.0, 200), settled[:200]))
    late_lock = (np.arange(400) >= 300).astype(int)
    early_lock = (np.arange(400) >= 50).astype(int)
    assert model_run.locked_excursion(slipping, late_lock) == pytest.approx(0.0)
    assert model_run.locked_excursion(slipping, early_lock) == pytest.approx(2.25, abs=0.02)
    assert model_run.locked_excursion(-slipping, early_lock) == pytest.approx(2.25, abs=0.02)
    assert model_run.locked_excursion(slipping, np.zeros(400)) is None
    with pytest.raises(ModelError):
        model_run.locked_excursion(slipping[:300], late_lock)
    with pytest.raises(ModelError):
        model_run.locked_excursion(slipping[:100], late_lock[:100])


def entry_trace(before_hz, after_hz, entry=300, length=400, k=1e6, gear_after=1):
    """Trace of a gear entry: the phase moves at one offset, then at another plus -/+ k/2."""
    time = np.arange(length) * 10e-9
    early = (np.arange(length) // 2) % 2
    gear = np.where(np.arange(length) > entry, gear_after, 0)
    half = np.where(early > 0, -0.5, 0.5) * k * (gear & 1)
    offset = np.where(np.arange(length) > entry, after_hz, before_hz) + half
    phase = np.cumsum(offset * 10e-9)
    return {"time": time, "phase": phase, "early": early, "gear": gear, "units": np.zeros(length)}


def test_entry_step_known_answers():
    print("checking the mean frequency step at a gear entry, both ways")
    params = {"k_gear_b": 1e6, "k_gear_c": 250e3, "k_track": 10e3}
    up = model_run.entry_step(entry_trace(0.0, 300e3), params, 300)
    assert up == pytest.approx(300e3, rel=0.02)
    down = model_run.entry_step(entry_trace(300e3, 0.0), params, 300)
    assert down == pytest.approx(-300e3, rel=0.02)
    # Half the proportional step left in would read as a step of its own
    assert abs(model_run.entry_step(entry_trace(0.0, 0.0), params, 300)) < 10e3
    with pytest.raises(ModelError):
        model_run.entry_step(entry_trace(0.0, 0.0), params, None)
    with pytest.raises(ModelError):
        model_run.entry_step(entry_trace(0.0, 0.0), params, 390)


@pytest.mark.parametrize("delay", [0.0, 250e-12, -250e-12])
def test_placement_puts_the_edge_on_its_mark(delay):
    print("checking the divided edge at %.0f ps after the reference at the lock point" % (delay * 1e12))
    params = model_run.read_params(os.path.join(CASES, "model_params_typ.txt"))
    crossing, extra = model_run.placement(params, delay)
    phase = crossing - params["sampler_offset"] * params["f0"]
    edge = model_run.edge_delay({"phase": np.array([phase])}, params, extra)[0]
    assert edge == pytest.approx(delay, abs=0.01e-12)
    with pytest.raises(ModelError):
        model_run.placement(dict(params, div_delay=5.0 / params["f0"]), delay)


def test_gear_step_case_sees_a_one_sided_step(binary, tmp_path):
    print("checking gear entries with centred steps, and with steps on early or late decisions only")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    results, failures = model_run.case_gear_step(params, EXACT, str(tmp_path))
    assert failures == []
    assert abs(results["gear_c"][0]) < 125e3 and abs(results["track"][0]) < 40e3

    # Early only: gear C starts (1000 - 250) / 2 kHz and tracking (250 - 80) / 2 kHz
    # above where the gear before held
    results, failures = model_run.case_gear_step(model_run.read_params(ONE_SIDED), ONE_SIDED, str(tmp_path))
    assert any(failure.startswith("step_gear_b_gear_c") for failure in failures)
    assert any(failure.startswith("step_gear_c_track") for failure in failures)
    assert 200e3 < results["gear_c"][0] < 450e3
    assert 40e3 < results["track"][0] < 120e3

    # Late only: the same steps the other way
    late = str(tmp_path / "late.txt")
    model_run.write_params(params, late, centre_gear_b=500e3, centre_gear_c=125e3, centre_track=5e3)
    results, failures = model_run.case_gear_step(model_run.read_params(late), late, str(tmp_path))
    assert any(failure.startswith("step_gear_c_track") for failure in failures)
    assert -120e3 < results["track"][0] < -40e3


def test_relock_case_catches_a_short_lock_window(binary, tmp_path):
    print("checking relocks 13 and 2 MHz off, and a lock window short enough to rise while slipping")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    _, _, failures = model_run.case_relock(params, EXACT, str(tmp_path))
    assert not [failure for failure in failures if "_codes" in failure]
    phase, _, failures = model_run.case_relock(params, EXACT, str(tmp_path), changes={"lock_hold": 32})
    assert any("DCO cycles from the settled phase" in failure for failure in failures)
    assert phase > 0.5 / params["f0"] * 1e12


def test_edge_case_locks_and_fails_when_cut_short(binary, tmp_path):
    print("checking the divided edge on a TDC threshold and a Johnson step, in gear A and tracking")
    model_run.BINARY = binary
    params = model_run.read_params(EXACT)
    _, failures = model_run.case_edge(params, EXACT, str(tmp_path))
    assert failures == []
    _, failures = model_run.case_edge(params, EXACT, str(tmp_path), changes={"cycles": 200})
    assert len([failure for failure in failures if "never rose" in failure]) == 4


def test_model_refuses_a_centre_beyond_its_step(binary, tmp_path):
    print("checking that a gear centre beyond its whole step is refused")
    params = model_run.read_params(EXACT)
    path = str(tmp_path / "centre.txt")
    model_run.write_params(params, path, centre_gear_c=-300e3)
    result = harness(binary, path, cycles=5)
    assert result.returncode != 0
    assert "centre" in result.stdout


def test_lock_time_runs_from_presetn(binary, tmp_path):
    print("checking lock time through the top from presetn, with the driver's settings")
    params = model_run.read_params(EXACT)
    worst, start, split = model_run.lock_time(params, EXACT, str(tmp_path), starts=2)
    assert 2 < worst < 30
    assert sum(split.values()) == pytest.approx(worst, abs=1e-6)
    assert split["start"] > 0.3 and split["band_search"] > 0


def test_bias_start_holds_the_loop(binary, tmp_path):
    print("checking that the reference and DCO wait bias_start after the bias enable")
    params = model_run.read_params(EXACT)
    times = {}
    for delay in (0.1e-6, 1.0e-6):
        path = str(tmp_path / "params.txt")
        model_run.write_params(params, path, bias_start=delay)
        data = model_run.run(path, str(tmp_path), "bias", {"through_logic": 1, "cycles": 400})
        assert data["bias_started"] - data["bias_enabled"] == pytest.approx(delay, rel=1e-6)
        assert data["time"][0] > data["bias_started"]
        times[delay] = data["time"][0] - data["bias_enabled"]
    assert times[1.0e-6] - times[0.1e-6] == pytest.approx(0.9e-6, abs=11e-9)


def test_lock_time_fails_when_the_bias_never_starts(binary, tmp_path):
    params = model_run.read_params(EXACT)
    path = str(tmp_path / "params.txt")
    model_run.write_params(params, path, bias_start=1.0)
    with pytest.raises(ModelError):
        model_run.lock_time(params, path, str(tmp_path), starts=1)
