"""Gear-B model and the step agreement on trajectories with known answers."""
import pathlib

import numpy as np
import pytest

from trisco import agree

CASES = pathlib.Path(__file__).parent / "cases"
GAINS = {"k_gear_b": 1.0e6, "integral_hz": 50e3, "pole": 0.17}


def synthetic(point=30e-12, drift=0.2e-12, start=28e-12, step=15e-12, gains=GAINS):
    """A pair of runs made by the model itself."""
    runs = [agree.gear_b_model(begin, point, drift, gains["k_gear_b"], gains["integral_hz"],
                               gains["pole"], agree.CYCLES) for begin in (start, start + step)]
    return {"unstepped": runs[0][0], "stepped": runs[1][0],
            "early_unstepped": runs[0][1], "early_stepped": runs[1][1]}


def test_proportional_step_size():
    print("checking 1 MHz of gear B moves the phase 1.5625 ps a cycle")
    phase, decisions = agree.gear_b_model(50e-12, 0.0, 0.0, 1e6, 0.0, 0.1, 4)
    assert np.allclose(np.diff(phase), -1.5625e-12, rtol=1e-9, atol=0)
    assert decisions.all()


def test_late_side_moves_up():
    print("checking a late DCO is pulled earlier")
    phase, decisions = agree.gear_b_model(-50e-12, 0.0, 0.0, 1e6, 0.0, 0.1, 4)
    assert np.allclose(np.diff(phase), 1.5625e-12, rtol=1e-9, atol=0)
    assert not decisions.any()


def test_integral_held_until_reversal():
    print("checking that the integral waits for the first reversal")
    held, _ = agree.gear_b_model(10e-12, 0.0, 0.0, 1e6, 200e3, 1.0, 6)
    free, _ = agree.gear_b_model(10e-12, 0.0, 0.0, 1e6, 0.0, 1.0, 6)
    assert np.allclose(held, free, rtol=0, atol=1e-16)
    after, _ = agree.gear_b_model(0.5e-12, 0.0, 0.0, 1e6, 200e3, 1.0, 8)
    plain, _ = agree.gear_b_model(0.5e-12, 0.0, 0.0, 1e6, 0.0, 1.0, 8)
    assert not np.allclose(after, plain, rtol=0, atol=1e-14)


def test_drift_recovered():
    print("checking the run's own drift is found cycle by cycle from its steps")
    drift = np.array([11.7, 4.0, 1.9, 1.45, 1.05, 0.5, 0.57, 0.25, 0.67]) * 1e-12
    table = synthetic(drift=drift)
    found = agree.fit_drift(table["unstepped"], table["early_unstepped"], GAINS)
    assert np.allclose(found, drift, rtol=0, atol=1e-18)


def test_model_agrees_with_itself():
    print("checking a model run against its own trajectory")
    error, detail = agree.compare(synthetic(), GAINS)
    assert error < 1e-6
    assert 28e-12 < detail["point"] < 32e-12


def test_model_agrees_under_a_start_up_drift():
    print("checking runs that a decaying drift carries across the point")
    drift = np.array([11.7, 4.0, 1.9, 1.45, 1.05, 0.5, 0.57, 0.25, 0.67]) * 1e-12
    table = synthetic(point=-32.5e-12, drift=drift, start=-58e-12)
    assert (table["early_unstepped"] != table["early_stepped"]).sum() >= 2
    error, _ = agree.compare(table, GAINS)
    assert error < 1e-6
    half, _ = agree.compare(table, {**GAINS, "k_gear_b": 0.5 * GAINS["k_gear_b"]})
    assert half > 20.0


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_wrong_gain_fails(scale):
    print(f"checking that a model at {scale} times the gain is caught")
    table = synthetic()
    error, _ = agree.compare(table, {**GAINS, "k_gear_b": scale * GAINS["k_gear_b"]})
    assert error > 20.0


def test_swapped_sign_fails():
    print("checking that a model steering the wrong way is caught")
    table = synthetic()
    error, _ = agree.compare(table, {**GAINS, "k_gear_b": -GAINS["k_gear_b"]})
    assert error > 20.0


def test_step_error_largest_gap_either_order():
    print("checking that the worst cycle is picked wherever it lies")
    base = np.zeros(agree.CYCLES)
    stepped = np.full(agree.CYCLES, 15e-12)
    for first, second in ((1e-12, 3e-12), (3e-12, 1e-12)):
        model = stepped.copy()
        model[2] += first
        model[7] -= second
        assert agree.step_error(stepped, base, model, base) == pytest.approx(20.0)


def test_no_step_fails():
    print("checking that two runs from the same phase fail")
    base = np.zeros(agree.CYCLES)
    with pytest.raises(agree.AgreeError):
        agree.step_error(base, base, base, base)


def test_short_table_fails():
    print("checking that fewer than ten cycles fail")
    table = {name: value[:5] for name, value in synthetic().items()}
    with pytest.raises(agree.AgreeError):
        agree.compare(table, GAINS)


def test_table_round_trip(tmp_path):
    print("checking a written trajectory reads back")
    table = synthetic()
    path = tmp_path / "trajectory.txt"
    agree.write_table(path, table, GAINS, "synthetic")
    back, gains = agree.read_table(path)
    assert gains == pytest.approx(GAINS, rel=1e-5)
    assert np.allclose(back["stepped"], table["stepped"], atol=1e-15)
    assert (back["early_unstepped"] == table["early_unstepped"]).all()


def test_garbled_table_fails(tmp_path):
    print("checking that a garbled trajectory fails")
    path = tmp_path / "garbled.txt"
    path.write_text("# k_gear_b 1e6\n# pole 0.1\ncycle a b c d\n0 1.0 2.0 x\n")
    with pytest.raises((agree.AgreeError, ValueError)):
        agree.read_table(path)
    path.write_text("# k_gear_b 1e6\ncycle a b c d\n" + "".join(
        f"{k} 1.0 2.0 1 1\n" for k in range(10)))
    with pytest.raises(agree.AgreeError):
        agree.read_table(path)


def test_recorded_transistor_step_agrees():
    print("checking the recorded typical transistor step against the model")
    table, gains = agree.read_table(CASES / "agree_trajectory_typ.txt")
    error, _ = agree.compare(table, gains)
    assert error < 20.0


@pytest.mark.parametrize("scale", [0.5, 0.0, 2.0])
def test_recorded_step_fails_a_wrong_loop_gain(scale):
    print(f"checking that a model at {scale} times the loop gain fails the recorded step")
    table, gains = agree.read_table(CASES / "agree_trajectory_typ.txt")
    error, _ = agree.compare(table, {**gains, "k_gear_b": scale * gains["k_gear_b"]})
    assert error > 20.0
