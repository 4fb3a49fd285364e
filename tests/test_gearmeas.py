"""Gear steps and their centring on tank waveforms with known answers."""
import math
import pathlib
import shutil

import numpy as np
import pytest

from trisco import gearmeas

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 5e-12
F0 = 3.2e9
SCHEDULE = {"schedule_start_ns": 16.0, "decision_period_ns": 10.0, "decisions_per_gear": 4,
            "tracking_units": 8}
STEPS = {"gear_b": 1.1e6, "gear_c": 235e3, "track": 82e3}
DRIFT = 1e6 / 100e-9


def tank(offsets, steps=STEPS, drift=DRIFT, sign=1.0, schedule=SCHEDULE):
    """Tank of a run whose gears sit offsets[gear] * step from the held frequency.

    Early decisions lower the frequency by half the step and late ones raise
    it (sign -1 swaps them). offsets None gives the held run. The frequency
    drifts by the same ramp in every run.
    """
    start = schedule["schedule_start_ns"] * 1e-9 + gearmeas.EDGE_DELAY
    period = schedule["decision_period_ns"] * 1e-9
    count = schedule["decisions_per_gear"]
    stop = start + 3 * count * period + 0.5e-9
    time = np.arange(0, round(stop / STEP) + 1) * STEP
    middle = time[:-1] + STEP / 2
    frequency = F0 + drift * middle
    if offsets is not None:
        decision = np.floor((middle - start) / period).astype(int)
        for index, name in enumerate(gearmeas.GEARS):
            inside = (decision >= index * count) & (decision < (index + 1) * count)
            late = decision % 2 == 1
            half = np.where(late, 0.5, -0.5) * sign
            frequency += inside * steps[name] * (offsets[name] + half)
    phase = np.concatenate([[0.0], np.cumsum(frequency * STEP)])
    return time, 0.8 * np.sin(2 * math.pi * phase)


def figures(offsets, **options):
    return gearmeas.gear_figures(tank(None, **options), tank(offsets, **options), SCHEDULE)


def test_centred_steps():
    print("checking gears centred on the held frequency, with drift in both runs")
    result = figures({name: 0.0 for name in gearmeas.GEARS})
    for name in gearmeas.GEARS:
        assert result[name]["step"] == pytest.approx(STEPS[name], rel=0.005)
        assert result[name]["share"] == pytest.approx(0.0, abs=0.005)


def test_one_sided_steps():
    print("checking early-only steps sit half a step below the held frequency")
    result = figures({name: -0.5 for name in gearmeas.GEARS})
    for name in gearmeas.GEARS:
        assert result[name]["step"] == pytest.approx(STEPS[name], rel=0.005)
        assert result[name]["share"] == pytest.approx(-0.5, abs=0.005)
        assert result[name]["offset"] == pytest.approx(-0.5 * STEPS[name], rel=0.01)


def test_different_offsets_per_gear():
    print("checking each gear's offset is read in its own decisions")
    offsets = {"gear_b": 0.2, "gear_c": -0.05, "track": 0.08}
    result = figures(offsets)
    for name, share in offsets.items():
        assert result[name]["share"] == pytest.approx(share, abs=0.005)


def test_swapped_sign_fails():
    print("checking a step that rises on early decisions fails")
    with pytest.raises(gearmeas.GearError, match="wrong sign"):
        figures({name: 0.0 for name in gearmeas.GEARS}, sign=-1.0)


def test_missing_step_fails():
    print("checking a gear with no step fails")
    steps = {**STEPS, "gear_c": 0.0}
    with pytest.raises(gearmeas.GearError, match="gear_c"):
        figures({name: 0.0 for name in gearmeas.GEARS}, steps=steps)


@pytest.mark.parametrize("first, second", [(0.03, -0.08), (-0.08, 0.03), (0.08, -0.03), (-0.03, 0.08)])
def test_worst_either_order(first, second):
    print(f"checking the worst of shares {first} and {second}")
    result = {"gear_b": {"share": first}, "gear_c": {"share": second}, "track": {"share": 0.0}}
    expected = first if abs(first) > abs(second) else second
    assert result[gearmeas.worst(result)]["share"] == expected


def test_odd_decision_count_fails():
    print("checking an odd number of decisions a gear fails")
    schedule = {**SCHEDULE, "decisions_per_gear": 3}
    held = tank(None)
    with pytest.raises(gearmeas.GearError, match="even"):
        gearmeas.gear_figures(held, held, schedule)


def test_short_run_fails():
    print("checking a run that ends before the last gear fails")
    time, wave = tank(None)
    keep = time < 100e-9
    with pytest.raises(gearmeas.GearError, match="span"):
        gearmeas.gear_figures((time[keep], wave[keep]), (time[keep], wave[keep]), SCHEDULE)


def write_run(folder, offsets, log_lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, run_offsets in (("held", None), ("geared", offsets)):
        time, wave = tank(run_offsets)
        rows = "".join(f" {t:.12e}  {v:.12e} \n" for t, v in zip(time, wave))
        (folder / f"gear_steps_{name}.txt").write_text(" time              tank \n" + rows)
    if log_lines is None:
        log_lines = [f"{name} = {value}" for name, value in SCHEDULE.items()]
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")
    return folder


def test_main_prints_figures(tmp_path, capsys):
    print("checking the post script on files of centred gears")
    run = write_run(tmp_path / "run", {name: 0.0 for name in gearmeas.GEARS})
    assert gearmeas.main(run) == 0
    out = capsys.readouterr().out
    assert "gear_b_step_mhz = 1.1" in out
    assert "track_offset_pct" in out
    assert "worst_offset_pct" in out


def test_main_fails_over_limit(tmp_path, capsys):
    print("checking the post script fails a gear 20 % of its step off centre")
    run = write_run(tmp_path / "run", {"gear_b": 0.0, "gear_c": 0.2, "track": 0.0})
    assert gearmeas.main(run) == 1
    assert "gear_c" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    print("checking a run folder without its waveforms fails")
    run = write_run(tmp_path / "run", {name: 0.0 for name in gearmeas.GEARS})
    (run / "gear_steps_geared.txt").unlink()
    assert gearmeas.main(run) == 1


def test_garbled_file_fails(tmp_path):
    print("checking a garbled waveform file fails")
    with pytest.raises(gearmeas.GearError):
        gearmeas.read_tank(CASES / "gear_steps_garbled.txt")


def test_missing_schedule_fails(tmp_path):
    print("checking a log without the schedule fails")
    run = write_run(tmp_path / "run", {name: 0.0 for name in gearmeas.GEARS})
    shutil.copy(CASES / "gear_steps_no_schedule.log", run / "run.log")
    assert gearmeas.main(run) == 1
    with pytest.raises(gearmeas.GearError, match="decisions_per_gear"):
        gearmeas.read_schedule(run / "run.log")
