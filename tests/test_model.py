"""Parameter file and SystemVerilog model figures of the model bench."""
import numpy as np
import pytest

from trisco import model, ref_path
from trisco.waves import WaveError


def full_parameters():
    params = {name: 1.0 for name in model.PARAMETERS}
    params["corner"] = "typ"
    params["k_acq"] = 3.79e6
    params["tdc_step"] = 0.5e-9
    return params


def test_parameter_file_has_every_name_once(tmp_path):
    print("checking the parameter file's names and values")
    path = tmp_path / "params.txt"
    model.write_parameters(path, full_parameters(), "typ")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == model.PARAMETERS
    assert all(len(row) == 2 for row in rows)
    values = dict(rows)
    assert values["corner"] == "typ"
    assert float(values["k_acq"]) == pytest.approx(3.79e6)
    assert float(values["tdc_step"]) == pytest.approx(0.5e-9)


def test_parameter_file_refuses_a_gap(tmp_path):
    print("checking that a missing parameter fails")
    params = full_parameters()
    del params["push_ripple"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", params, "typ")


def test_acquisition_uses_the_logic_shifts():
    print("checking the acquisition figures from the logic's shifts")
    figures = model.acquisition(full_parameters())
    assert figures["acq_gain"] == pytest.approx(3.79e6 / (1e8 * 3.2e9 * 0.5e-9))
    assert 55 < figures["acq_pm_deg"] < 75
    assert 1.5 < figures["acq_bw_mhz"] < 3.5


def test_sv_figures():
    print("checking the model runner's figures, with others and garbage left out")
    text = "\n".join(["model: corner typ", "model.lock_time_us = 6.250", "model.case.capture = 1",
                      "model.bb_bw_mhz = 4.5x", "acq_bw_mhz = 2.5", "sij_pp_ps = 1.75"])
    assert model.sv_figures(text) == {"lock_time_us": 6.25, "sij_pp_ps": 1.75}


def fake_decisions(amplitude, phase, flip=0.5e-9, drift=-0.9e-12):
    """Decisions of a sampler whose decision instant leads the deck's ripple by phase."""
    def decide(jobs):
        rows = []
        for _, words in jobs:
            params = dict(words[k + 1].split("=") for k, word in enumerate(words) if word == "--param")
            sign = float(params["rsign"])
            row = []
            for k in range(model.REF_PATH_EDGES):
                delay = float(params[f"d{k}"].rstrip("p")) * 1e-12
                time = model.REF_PATH_TSETTLE + k / model.F_REF + model.REF_PATH_LEAD + delay
                shift = sign * amplitude * np.sin(2 * np.pi * 10e6 * time + np.radians(phase))
                edge = flip + k * drift - shift
                row.append((delay - edge) % model.DCO_PERIOD < model.DCO_PERIOD / 2)
            rows.append(row)
        return np.array(rows)
    return decide


@pytest.mark.parametrize("amplitude, phase", [(0.05e-12, 30.0), (0.03e-12, -120.0)])
def test_ref_path_response_known_answer(monkeypatch, tmp_path, amplitude, phase):
    print(f"checking the reference path's shift of {amplitude * 1e12} ps at {phase} degrees")
    monkeypatch.setattr(model, "ref_path_decisions", fake_decisions(amplitude, phase))
    sens, found = model.ref_path_response(tmp_path, "typ")
    assert sens == pytest.approx(amplitude / 0.01, rel=0.3)
    assert found == pytest.approx(phase, abs=20.0)


def test_ref_path_response_swapped_passes(monkeypatch, tmp_path):
    print("checking that a ripple of the other sign turns the phase by 180 degrees")
    monkeypatch.setattr(model, "ref_path_decisions", fake_decisions(-0.05e-12, 30.0))
    sens, found = model.ref_path_response(tmp_path, "typ")
    assert sens == pytest.approx(5e-12, rel=0.3)
    assert abs(found - 30.0 - 180.0) < 20.0 or abs(found - 30.0 + 180.0) < 20.0


def test_ref_path_response_without_a_flip_fails(monkeypatch, tmp_path):
    print("checking that a sampler that never flips fails")
    monkeypatch.setattr(model, "ref_path_decisions",
                        lambda jobs: np.zeros((len(jobs), model.REF_PATH_EDGES), dtype=bool))
    with pytest.raises(ref_path.RefPathError):
        model.ref_path_response(tmp_path, "typ")


def gear_runs(offsets, base=3.2e9):
    """Static DCO runs, each a sine at the base frequency plus its offset."""
    time = np.arange(0, 6e-9, 1e-12)
    runs = {"ripple_plus": (time, {"tank": np.sin(2 * np.pi * base * time + 0.3)})}
    for name, offset in offsets.items():
        runs[name] = (time, {"tank": np.sin(2 * np.pi * (base + offset) * time + 0.3)})
    return runs


CENTRED = {"gear_b_early": -0.5e6, "gear_b_late": 0.5e6, "gear_c_early": -125e3, "gear_c_late": 125e3,
           "track_early": -75e3, "track_late": 75e3}


def test_gear_steps_of_centred_varactors():
    print("checking gear steps and centres from runs either side of the gear-off frequency")
    steps = model.gear_steps(gear_runs(CENTRED))
    assert steps["k_gear_b"] == pytest.approx(1e6, rel=1e-3)
    assert steps["k_gear_c"] == pytest.approx(250e3, rel=1e-3)
    assert steps["k_track"] == pytest.approx(10e3, rel=1e-3)
    for name in ("centre_gear_b", "centre_gear_c", "centre_track"):
        assert abs(steps[name]) < 1e3


def test_gear_steps_of_one_sided_varactors():
    print("checking that a varactor moving on early decisions only reads a centre of -k/2, and on late +k/2")
    early_only = {name: (0.0 if "late" in name else 2 * offset) for name, offset in CENTRED.items()}
    steps = model.gear_steps(gear_runs(early_only))
    assert steps["k_gear_b"] == pytest.approx(1e6, rel=1e-3)
    assert steps["centre_gear_b"] == pytest.approx(-0.5e6, rel=1e-3)
    assert steps["centre_gear_c"] == pytest.approx(-125e3, rel=1e-3)
    assert steps["centre_track"] == pytest.approx(-5e3, rel=1e-2)
    late_only = {name: (0.0 if "early" in name else 2 * offset) for name, offset in CENTRED.items()}
    assert model.gear_steps(gear_runs(late_only))["centre_gear_b"] == pytest.approx(0.5e6, rel=1e-3)


def test_gear_steps_refuse_missing_or_swapped_runs():
    print("checking that a missing run or a gear stepping the wrong way fails")
    partial = dict(CENTRED)
    del partial["track_late"]
    with pytest.raises(model.ModelError):
        model.gear_steps(gear_runs(partial))
    swapped = dict(CENTRED, gear_c_early=125e3, gear_c_late=-125e3)
    with pytest.raises(model.ModelError):
        model.gear_steps(gear_runs(swapped))


def test_model_bench_runs_the_late_runs():
    print("checking that the model bench runs every gear's early and late runs")
    for early, late, _ in model.GEAR_RUNS.values():
        assert early in model.DCO_RUNS and late in model.DCO_RUNS


def bias_waves(ready_at=200e-9, ramp=(30e-9, 80e-9), enable_at=20e-9, vdd=1.2):
    """Enable and ready steps, tails rising linearly over ramp, 1.5 us at 0.5 ns."""
    time = np.arange(3001) * 0.5e-9
    enable = np.where(time >= enable_at, vdd, 0.0)
    ready = np.where(time >= ready_at, vdd, 0.0)
    tail = np.clip((time - ramp[0]) / (ramp[1] - ramp[0]), 0, 1) * 4e-3
    return time, enable, ready, {"dco": tail, "cml": 0.9 * tail}


def test_bias_start_known_answer():
    print("checking the bias start-up figures of a known waveform")
    time, enable, ready, tails = bias_waves()
    ready_delay, settled = model.bias_start(time, enable, ready, tails, 1.2)
    assert ready_delay == pytest.approx(180e-9, abs=1e-9)
    # within 3 % from 30 + 0.97 * 50 ns
    assert settled == pytest.approx(78.5e-9 - 20e-9, abs=1e-9)

    # A ramp twice as long doubles the time from the ramp's start
    time, enable, ready, tails = bias_waves(ramp=(30e-9, 130e-9))
    _, slower = model.bias_start(time, enable, ready, tails, 1.2)
    assert slower - 10e-9 == pytest.approx(2 * (settled - 10e-9), abs=1e-9)

    # The later tail counts
    time, enable, ready, tails = bias_waves()
    tails["cml"] = np.clip((time - 30e-9) / 150e-9, 0, 1) * 3e-3
    _, later = model.bias_start(time, enable, ready, tails, 1.2)
    assert later == pytest.approx(30e-9 + 0.97 * 150e-9 - 20e-9, abs=1e-9)


def test_bias_start_refuses_swapped_and_missing_edges(tmp_path):
    time, enable, ready, tails = bias_waves()
    with pytest.raises(model.ModelError):
        model.bias_start(time, 1.2 - enable, ready, tails, 1.2)
    with pytest.raises(model.ModelError):
        model.bias_start(time, enable, 1.2 - ready, tails, 1.2)
    with pytest.raises(model.ModelError):
        model.bias_start(time, enable, ready, {"dco": np.zeros(len(time))}, 1.2)
    with pytest.raises(model.ModelError):
        model.bias_start(time, enable, ready, {"dco": time * 1e3}, 1.2)
    with pytest.raises(model.ModelError):
        model.bias_start(time[:5], enable[:5], ready[:5], {"dco": tails["dco"][:5]}, 1.2)
    with pytest.raises(WaveError):
        model.bias_response(tmp_path)
