"""Quiet-rail figures on waveforms with known answers."""
import math
import pathlib

import numpy as np
import pytest

from trisco import railmeas

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 10e-12
STOP = 500e-9
CYCLES = 32
TAU = 5e-9


def held_wave(time, level=0.93):
    """A flat rail with the tank's 6.4 GHz feedthrough on it."""
    return level + 2e-4 * np.sin(2 * math.pi * 6.4e9 * time)


def sag(time, depth, tau=TAU, cycles=CYCLES):
    """Constant sag over the pattern, then an exponential return."""
    first = railmeas.FIRST_EDGE
    last = first + (cycles - 1) * railmeas.PERIOD
    shape = np.where((time >= first) & (time < last), depth, 0.0)
    late = time >= last
    shape[late] = depth * np.exp(-(time[late] - last) / tau)
    return shape


def write(path, time, vdrv, vctl):
    rows = "".join(f" {t:.10e}  {a:.10e}  {b:.10e} \n" for t, a, b in zip(time, vdrv, vctl))
    path.write_text(" time              v(vdrv)           v(vctl)          \n" + rows)
    return path


def runs(tmp_path, vdrv_extra, vctl_extra=None):
    time = np.arange(0, STOP, STEP)
    held = write(tmp_path / "held.txt", time, held_wave(time), held_wave(time, 0.94))
    vctl = held_wave(time, 0.94) + (0 if vctl_extra is None else vctl_extra)
    pattern = write(tmp_path / "pattern.txt", time, held_wave(time) + vdrv_extra, vctl)
    return railmeas.read_waves(pattern), railmeas.read_waves(held)


def test_sag_and_recovery(tmp_path):
    print("checking a 0.5 mV sag that returns with a 5 ns time constant")
    time = np.arange(0, STOP, STEP)
    result = railmeas.rail_figures(*runs(tmp_path, sag(time, -5e-4)), CYCLES)
    assert result["vdrv_move_mv"] == pytest.approx(-0.5, rel=0.01)
    assert result["vdrv_end_mv"] == pytest.approx(-0.5, rel=0.01)
    assert result["vctl_move_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["vdrv_v"] == pytest.approx(0.93, abs=1e-5)
    assert result["vctl_v"] == pytest.approx(0.94, abs=1e-5)
    expected = TAU * math.log(5) * 1e9
    assert result["vdrv_recovery_ns"] == pytest.approx(expected, abs=1.0)


def test_rise_reads_positive(tmp_path):
    print("checking a rail that rises reads as positive movement")
    time = np.arange(0, STOP, STEP)
    result = railmeas.rail_figures(*runs(tmp_path, sag(time, 3e-4), sag(time, -2e-3)), CYCLES)
    assert result["vdrv_move_mv"] == pytest.approx(0.3, rel=0.01)
    assert result["vctl_move_mv"] == pytest.approx(-2.0, rel=0.01)


def test_recovery_scales_with_time_constant(tmp_path):
    print("checking a time constant twice as long doubles the recovery")
    time = np.arange(0, STOP, STEP)
    short = railmeas.rail_figures(*runs(tmp_path, sag(time, -1e-3, tau=4e-9)), CYCLES)
    long = railmeas.rail_figures(*runs(tmp_path, sag(time, -1e-3, tau=8e-9)), CYCLES)
    assert long["vdrv_recovery_ns"] / short["vdrv_recovery_ns"] == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("first, second", [(-3e-4, 6e-4), (6e-4, -3e-4), (3e-4, -6e-4), (-6e-4, 3e-4)])
def test_worst_cycle_either_order(tmp_path, first, second):
    print(f"checking cycle deviations {first * 1e3} and {second * 1e3} mV")
    time = np.arange(0, STOP, STEP)
    extra = np.zeros_like(time)
    for cycle, depth in ((3, first), (20, second)):
        start = railmeas.FIRST_EDGE + cycle * railmeas.PERIOD
        extra[(time >= start) & (time < start + railmeas.PERIOD)] = depth
    result = railmeas.rail_figures(*runs(tmp_path, extra), CYCLES)
    expected = first if abs(first) > abs(second) else second
    assert result["vdrv_move_mv"] == pytest.approx(expected * 1e3, rel=0.02)


def test_pattern_cycles_counted_from_first_edge(tmp_path):
    print("checking a step before the first edge is not counted")
    time = np.arange(0, STOP, STEP)
    extra = np.where(time < railmeas.FIRST_EDGE - 1e-9, 5e-3, 0.0)
    result = railmeas.rail_figures(*runs(tmp_path, extra), CYCLES)
    assert result["vdrv_move_mv"] == pytest.approx(0.0, abs=1e-6)


def test_not_recovered_fails(tmp_path):
    print("checking a rail still out of band at the end is an error")
    time = np.arange(0, STOP, STEP)
    with pytest.raises(railmeas.RailError, match="not back"):
        railmeas.rail_figures(*runs(tmp_path, sag(time, -1e-3, tau=200e-9)), CYCLES)


def test_cycles_past_data_fail(tmp_path):
    print("checking more cycles than the run holds is an error")
    time = np.arange(0, STOP, STEP)
    with pytest.raises(railmeas.RailError, match="run past"):
        railmeas.rail_figures(*runs(tmp_path, sag(time, -1e-4)), 48)


def test_missing_file(tmp_path):
    print("checking a missing waveform file is an error")
    with pytest.raises(railmeas.RailError, match="missing"):
        railmeas.read_waves(tmp_path / "absent.txt")


def test_garbled_file():
    print("checking a garbled waveform file is an error")
    with pytest.raises(railmeas.RailError, match="not numbers"):
        railmeas.read_waves(CASES / "rail_garbled.txt")


def test_missing_column(tmp_path):
    print("checking a file without vctl is an error")
    path = tmp_path / "short.txt"
    path.write_text(" time v(vdrv)\n 0 0.9\n 1e-9 0.9\n")
    with pytest.raises(railmeas.RailError, match="no column v\\(vctl\\)"):
        railmeas.read_waves(path)


def test_main_without_log(tmp_path, capsys):
    print("checking the post script fails without the bench log")
    assert railmeas.main(tmp_path) == 1
    assert "missing" in capsys.readouterr().err
