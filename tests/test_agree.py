"""Gear-B model and the step agreement on trajectories with known answers."""
import math
import pathlib

import numpy as np
import pytest

from trisco import agree, blocks

CASES = pathlib.Path(__file__).parent / "cases"
GAINS = {"k_gear_b": 1.0e6, "dac_lsb_hz": 1.5e6, "pole": 0.15, "integ": 131, "alpha_shift": 5}
PLAIN = {**GAINS, "integ": 128, "alpha_shift": 15}


def synthetic(point=30e-12, drift=0.2e-12, start=24e-12, step=15e-12, gains=GAINS):
    """A pair of runs made by the model itself."""
    runs = [agree.gear_b_model(begin, point, drift, gains, agree.CYCLES)
            for begin in (start, start + step)]
    return {"unstepped": runs[0][0], "stepped": runs[1][0],
            "early_unstepped": runs[0][1], "early_stepped": runs[1][1]}


def modulator_codes(preset, clocks):
    value = preset << (agree.FRACTION_BITS - agree.PRESET_BITS)
    state, codes = (0, 0, 0), []
    for _ in range(clocks):
        code, state = agree.modulator(value, state)
        codes.append(code)
    return codes


def test_modulator_sequence():
    print("checking the modulator's codes for a preset of 8 3/16")
    # Codes of the DAC in cycles 1 to 9 of the slow transistor loop run at
    # preset 0x83, before any integral step
    assert modulator_codes(0x83, 9) == [8, 8, 9, 7, 9, 8, 9, 7, 9]


@pytest.mark.parametrize("preset", [0x83, 0x6D, 0xA0])
def test_modulator_mean(preset):
    print(f"checking that the modulator's codes average to preset {preset / 16}")
    codes = modulator_codes(preset, 1024)
    assert abs(sum(codes) - 1024 * preset / 16) <= 2
    assert max(codes) - min(codes) <= 3


def test_modulator_clamps():
    print("checking the modulator's input clamp at codes 1 and 14")
    assert set(modulator_codes(0x08, 16)) == {1}
    high = modulator_codes(0xF8, 1024)
    assert max(high) <= 15
    assert sum(high) / 1024 == pytest.approx(14, abs=0.01)


def test_settled_share():
    print("checking the mean of one cycle of an exponential")
    tau = 60e-9
    pole = 1 - math.exp(-10e-9 / tau)
    assert agree.settled_share(pole) == pytest.approx(tau / 10e-9 * pole, rel=1e-9)
    assert agree.settled_share(1.0) == 0.0
    assert agree.settled_share(0.0) == 1.0


def test_proportional_step_size():
    print("checking 1 MHz of gear B moves the phase 1.5625 ps a cycle")
    phase, decisions = agree.gear_b_model(50e-12, 0.0, 0.0, PLAIN, 4)
    assert np.allclose(np.diff(phase), -1.5625e-12, rtol=1e-9, atol=0)
    assert decisions.all()


def test_late_side_moves_up():
    print("checking a late DCO is pulled earlier")
    phase, decisions = agree.gear_b_model(-50e-12, 0.0, 0.0, PLAIN, 4)
    assert np.allclose(np.diff(phase), 1.5625e-12, rtol=1e-9, atol=0)
    assert not decisions.any()


def test_integral_held_until_reversal():
    print("checking that the integral waits for the first reversal")
    whole = {**PLAIN, "alpha_shift": 0, "pole": 1.0}
    held, _ = agree.gear_b_model(10e-12, 0.0, 0.0, whole, 6)
    free, _ = agree.gear_b_model(10e-12, 0.0, 0.0, PLAIN, 6)
    assert np.allclose(held, free, rtol=0, atol=1e-16)


def test_integral_reaches_the_dco_two_edges_late():
    print("checking that a reversal in cycle 2 moves the DCO from cycle 4")
    whole = {**PLAIN, "alpha_shift": 0, "pole": 1.0}
    forced = [True, True, False, False, False, False, False, False]
    stepped, _ = agree.gear_b_model(0.0, 0.0, 0.0, whole, 8, forced=forced)
    plain, _ = agree.gear_b_model(0.0, 0.0, 0.0, PLAIN, 8, forced=forced)
    gap = np.diff(stepped) - np.diff(plain)
    assert np.allclose(gap[:4], 0.0, atol=1e-18)
    assert gap[4] == pytest.approx(1.5e6 * agree.SCALE, rel=1e-9)
    assert gap[5] == pytest.approx(2 * 1.5e6 * agree.SCALE, rel=1e-9)


def test_dac_pole_spreads_a_code():
    print("checking that the DAC's pole delays a code step")
    forced = [True, True, False, False, False, False, False, False]
    slow, _ = agree.gear_b_model(0.0, 0.0, 0.0, {**PLAIN, "alpha_shift": 0, "pole": 0.2},
                                 8, forced=forced)
    plain, _ = agree.gear_b_model(0.0, 0.0, 0.0, PLAIN, 8, forced=forced)
    gap = np.diff(slow) - np.diff(plain)
    assert gap[4] == pytest.approx(1.5e6 * agree.SCALE * (1 - agree.settled_share(0.2)),
                                   rel=1e-9)


def test_drift_recovered():
    print("checking the run's own drift is found cycle by cycle from its steps")
    drift = np.array([11.7, 4.0, 1.9, 1.45, 1.05, 0.5, 0.57, 0.25, 0.67]) * 1e-12
    table = synthetic(drift=drift)
    found = agree.fit_drift(table["unstepped"], table["early_unstepped"], GAINS)
    assert np.allclose(found, drift, rtol=0, atol=1e-18)


def test_model_agrees_with_itself():
    print("checking a model run against its own trajectory")
    table = synthetic()
    assert (table["early_unstepped"] != table["early_stepped"]).sum() >= 2
    error, detail = agree.compare(table, GAINS)
    assert error < 1e-6
    assert 24e-12 < detail["point"] < 36e-12


def test_model_agrees_under_a_start_up_drift():
    print("checking runs that a decaying drift carries across the point")
    drift = np.array([6.6, 3.0, 1.5, 0.9, 0.0, -0.1, 0.5, 0.7, 0.2]) * 1e-12
    table = synthetic(point=-14e-12, drift=drift, start=-21.5e-12)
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


def test_runs_that_never_part_fail():
    print("checking that two runs deciding alike throughout give no figure")
    table = synthetic(point=80e-12)
    assert (table["early_unstepped"] == table["early_stepped"]).all()
    with pytest.raises(agree.AgreeError):
        agree.compare(table, GAINS)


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
    header = "".join(f"# {name} {value}\n" for name, value in GAINS.items())
    path.write_text(header + "cycle a b c d\n0 1.0 2.0 x\n")
    with pytest.raises((agree.AgreeError, ValueError)):
        agree.read_table(path)
    path.write_text("# k_gear_b 1e6\ncycle a b c d\n" + "".join(
        f"{k} 1.0 2.0 1 1\n" for k in range(10)))
    with pytest.raises(agree.AgreeError):
        agree.read_table(path)


def tank_run(freq, vfine, stop=10e-9, step=3e-12):
    time = np.arange(0, stop, step)
    return time, {"tank": np.sin(2 * np.pi * freq * time), "vfine": vfine(time)}


def swelling(time):
    """vfine drifting up as the tank's swing builds, the same in both runs."""
    return 0.58 + 0.006 * (1 - np.exp(-time / 3e-9))


def step_runs(tau, volts=0.036, late=3.2005e9, early=3.1995e9):
    """Gear runs whose DAC steps 4 codes up (late) and down (early) at STEP_AT."""
    def moved(sign):
        def vfine(time):
            rise = 1 - np.exp(-np.clip(time - agree.STEP_AT - 10e-12, 0, None) / tau)
            return swelling(time) + sign * 4 * volts * rise
        return vfine
    return tank_run(late, moved(+1)), tank_run(early, moved(-1))


PRESET_LOW = {"frequency": 3.1962e9, "vfine": 0.514}
PRESET_HIGH = {"frequency": 3.2032e9, "vfine": 0.658}


@pytest.mark.parametrize("tau", [40e-9, 60e-9, 90e-9])
def test_dac_pole_from_the_gear_runs(tau):
    print(f"checking the DAC pole of a {tau * 1e9:.0f} ns step under a common drift")
    late, early = step_runs(tau)
    pole = agree.dac_pole(late, early, 8 * 0.036)
    assert pole == pytest.approx(1 - math.exp(-10e-9 / tau), rel=0.03)


def test_dac_pole_catches_a_wrong_step():
    print("checking that half the true step reads a different pole")
    late, early = step_runs(60e-9)
    assert agree.dac_pole(late, early, 4 * 0.036) > 0.25


def test_gains_known_answers():
    print("checking the model's gains from synthetic gear and preset runs")
    late, early = step_runs(60e-9, volts=0.036)
    gains = agree.gains_from(late, early, PRESET_LOW, PRESET_HIGH, {"integ": 131}, 4)
    assert gains["k_gear_b"] == pytest.approx(1.0e6, rel=1e-3)
    assert gains["dac_lsb_hz"] == pytest.approx(1.75e6, rel=1e-6)
    assert gains["pole"] == pytest.approx(1 - math.exp(-1 / 6), rel=0.03)
    assert gains["integ"] == 131


def test_gains_swapped_runs_fail():
    print("checking that swapped gear runs or swapped preset runs fail")
    late, early = step_runs(60e-9)
    with pytest.raises(blocks.BlockError):
        agree.gains_from(early, late, PRESET_LOW, PRESET_HIGH, {"integ": 131}, 4)
    with pytest.raises(agree.AgreeError):
        agree.gains_from(late, early, PRESET_HIGH, PRESET_LOW, {"integ": 131}, 4)


def test_gains_missing_tank_fails():
    print("checking that a gear run without a tank fails")
    late, early = step_runs(60e-9)
    with pytest.raises(KeyError):
        agree.gains_from((late[0], {"vfine": late[1]["vfine"]}), early, PRESET_LOW,
                         PRESET_HIGH, {"integ": 131}, 4)


RECORDED_CODES = {
    "typ": ([7, 7, 9, 7, 9, 7, 8, 7, 9, 7], [7, 7, 9, 7, 9, 7, 8, 8, 7, 9]),
    "slow": ([8, 8, 8, 9, 7, 9, 8, 8, 8, 9], [8, 8, 8, 9, 7, 9, 8, 9, 7, 9]),
    "fast": ([10, 10, 10, 11, 10, 10, 11, 10, 10, 10], [10, 10, 10, 11, 10, 10, 11, 10, 11, 10]),
}


@pytest.mark.parametrize("corner", sorted(RECORDED_CODES))
def test_recorded_dac_codes_replayed(corner):
    print(f"checking the logic's DAC codes against both recorded {corner} runs")
    # Codes of the DAC in each cycle, read from the runs' waveforms
    table, gains = agree.read_table(CASES / f"agree_trajectory_{corner}.txt")
    unstepped, stepped = RECORDED_CODES[corner]
    assert agree.dac_codes(table["early_unstepped"], gains) == unstepped
    assert agree.dac_codes(table["early_stepped"], gains) == stepped


@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_recorded_transistor_step_agrees(corner):
    print(f"checking the recorded {corner} transistor step against the model")
    table, gains = agree.read_table(CASES / f"agree_trajectory_{corner}.txt")
    error, _ = agree.compare(table, gains)
    assert error < 20.0


def test_recorded_slow_step_is_a_listed_miss():
    print("checking that the recorded slow step still misses, as listed")
    # The 8 ps steps of the loop deck shrink gear B by a quarter at slow
    table, gains = agree.read_table(CASES / "agree_trajectory_slow.txt")
    error, _ = agree.compare(table, gains)
    assert 20.0 < error < 30.0


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("scale", [0.5, 0.0, 2.0])
def test_recorded_step_fails_a_wrong_loop_gain(corner, scale):
    print(f"checking that a model at {scale} times the loop gain fails the recorded {corner} step")
    table, gains = agree.read_table(CASES / f"agree_trajectory_{corner}.txt")
    error, _ = agree.compare(table, {**gains, "k_gear_b": scale * gains["k_gear_b"]})
    assert error > 25.0
