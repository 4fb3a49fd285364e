"""Milestones of the settling run on waveforms with known answers."""
import numpy as np
import pytest

from trisco import settle_post
from trisco.waves import WaveError

VDD = 1.2
STEP = 1e-9

# State entries of a start in which gear B times out once into gear A
SCHEDULE = [(0.0, 0), (0.2e-6, 1), (0.5e-6, 2), (1.0e-6, 3), (1.5e-6, 2), (1.7e-6, 3), (2.1e-6, 4),
            (2.4e-6, 5)]


def waves(stop=4e-6, lock_at=3.1005e-6, tail_khz=40.0, schedule=SCHEDULE):
    """State, lock and frequency of a run with known milestones."""
    time = np.arange(0, stop + STEP / 2, STEP)
    code = np.zeros(len(time))
    for at, value in schedule:
        code[time >= at] = value
    lock = np.where(time >= lock_at, VDD, 0.0) if lock_at is not None else np.zeros(len(time))
    freq = np.where(time >= stop - settle_post.TAIL, settle_post.FNOM + tail_khz * 1e3, settle_post.FNOM + 5e6)
    return time, code * VDD, lock, freq


def decisions(time, pattern):
    """Reference clock at 100 MHz and a latch that shows decision k 50 ps after edge k."""
    ref_clk = np.where((time % 10e-9) < 5e-9, VDD, 0.0)
    index = np.clip(np.floor((time - 50e-12) / 10e-9).astype(int), 0, None)
    early = np.array([pattern(k) for k in range(index.max() + 1)])[index] * VDD
    return early, ref_clk


def write_run(folder, columns=("freq", "state", "acq", "dac", "v(lock)", "v(early)", "v(ref_clk)"), **options):
    time, state, lock, freq = waves(**options)
    early, ref_clk = decisions(time, lambda k: (k // 3) % 2)
    data = {"freq": freq, "state": state, "acq": 32 * VDD + 0 * time, "dac": 7 * VDD + 0 * time, "v(lock)": lock,
            "v(early)": early, "v(ref_clk)": ref_clk}
    table = np.column_stack([time] + [data[name] for name in columns])
    np.savetxt(folder / "settle_waves.txt", table, header="time " + " ".join(columns), comments="")
    (folder / "vdd.txt").write_text(f"{VDD}\n")


def test_every_entry_and_the_first_of_each():
    print("checking the state entries of a start with one gear B time-out")
    time, state, _, _ = waves()
    changes = settle_post.entries(time, state, VDD)
    assert [name for _, name in changes] == ["start", "acquisition", "gear_a", "gear_b", "gear_a", "gear_b",
                                             "gear_c", "tracking"]
    assert [at for at, _ in changes] == pytest.approx([at for at, _ in SCHEDULE], abs=STEP / 2)
    found = settle_post.milestones(time, state, VDD)
    assert found["gear_b"] == pytest.approx(1.0e-6, abs=STEP / 2)
    assert found["tracking"] == pytest.approx(2.4e-6, abs=STEP / 2)


def test_missing_or_swapped_states_fail():
    print("checking that a run without tracking or with gear C before gear B fails")
    time, state, _, _ = waves(schedule=SCHEDULE[:-1])
    with pytest.raises(WaveError, match="tracking"):
        settle_post.milestones(time, state, VDD)
    swapped = [(0.0, 0), (0.2e-6, 1), (0.5e-6, 2), (1.0e-6, 4), (1.5e-6, 3), (2.4e-6, 5)]
    time, state, _, _ = waves(schedule=swapped)
    with pytest.raises(WaveError, match="order"):
        settle_post.milestones(time, state, VDD)


def test_lock_rise_and_a_falling_lock():
    print("checking the lock time, a lock that only falls and no lock")
    time, _, lock, _ = waves()
    assert settle_post.lock_rise(time, lock, VDD) == pytest.approx(3.1005e-6, abs=STEP / 2)
    assert settle_post.lock_rise(time, VDD - lock, VDD) is None
    assert settle_post.lock_rise(time, 0 * lock, VDD) is None


def test_final_error_over_the_tail():
    print("checking the mean error over the last 200 ns, +40 kHz and -40 kHz")
    time, _, _, freq = waves(tail_khz=40.0)
    assert settle_post.final_error(time, freq) == pytest.approx(40e3, rel=0.02)
    time, _, _, freq = waves(tail_khz=-40.0)
    assert settle_post.final_error(time, freq) == pytest.approx(-40e3, rel=0.02)
    with pytest.raises(WaveError, match="shorter"):
        settle_post.final_error(time[:150], freq[:150])


def test_main_records_the_milestones(tmp_path):
    print("checking the post script on a run that locks at 3.1 us")
    write_run(tmp_path)
    assert settle_post.main(tmp_path) == 0
    text = (tmp_path / "settle_milestones.txt").read_text()
    assert "entry gear_a at 1.5000 us" in text
    assert "t_lock_us = 3.1" in text
    table = np.loadtxt(tmp_path / "settle_words.txt", skiprows=1)
    assert table.shape[1] == 6 and table[-1, 5] == 1 and table[0, 5] == 0


def test_main_fails_without_lock_or_a_column(tmp_path):
    print("checking that a run without lock or without its lock column fails")
    write_run(tmp_path, lock_at=None)
    assert settle_post.main(tmp_path) == 1
    assert "lock never rose" in (tmp_path / "settle_milestones.txt").read_text()
    write_run(tmp_path, columns=("freq", "state", "acq", "dac", "v(early)", "v(ref_clk)"))
    assert settle_post.main(tmp_path) == 1


def test_cycle_means_of_a_step():
    print("checking cycle means across a step from 0 to 1 MHz in the middle of a cycle")
    time = np.arange(0, 40e-9 + 1e-12, 0.1e-9)
    value = np.where(time >= 15e-9, 1e6, 0.0)
    means = settle_post.cycle_means(time, value, np.array([0.0, 10e-9, 20e-9]))
    assert means == pytest.approx([0.0, 0.5e6, 1e6], abs=0.01e6)
    with pytest.raises(WaveError):
        settle_post.cycle_means(time, value, np.array([35e-9]))


def test_longest_runs_in_each_stay():
    print("checking the longest runs: 7 early in gear B, 9 late in gear C, runs of 3 elsewhere")
    schedule = [(0.0, 0), (0.2e-6, 1), (0.5e-6, 2), (1.0e-6, 3), (1.5e-6, 4), (2.0e-6, 5)]
    time, state, _, _ = waves(stop=2.5e-6, schedule=schedule)

    def pattern(k):
        if 121 <= k < 128:
            return 1
        if 174 <= k < 183:
            return 0
        return (k // 3) % 2

    early, ref_clk = decisions(time, pattern)
    stays = settle_post.visits(time, state, early, ref_clk, VDD)
    longest = {name: run for name, _, _, _, run in stays}
    assert longest["gear_a"] == 3 and longest["gear_b"] == 7 and longest["gear_c"] == 9
    assert [cycles for name, _, _, cycles, _ in stays if name == "gear_b"] == [50]
    early, ref_clk = decisions(time, lambda k: 1 - pattern(k))
    longest = {name: run for name, _, _, _, run in settle_post.visits(time, state, early, ref_clk, VDD)}
    assert longest["gear_b"] == 7 and longest["gear_c"] == 9
    with pytest.raises(WaveError, match="edges"):
        settle_post.visits(time, state, early, 0 * ref_clk, VDD)
