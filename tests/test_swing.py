"""Tank swing measurement and the sampler's drive on signals with known answers."""
import numpy as np
import pytest

from trisco import sampler, swing
from trisco.spice import figures
from trisco.waves import WaveError

FREQUENCY = 3.2e9


def tank(amplitude, step=2e-12, length=10e-9, offset=0.0, frequency=FREQUENCY):
    """Tank nodes at 0.6 V, each swinging by amplitude / 2 in opposite phase."""
    time = np.arange(0.0, length, step)
    phase = np.sin(2 * np.pi * frequency * time + 0.3)
    return time, 0.6 + offset + amplitude / 2 * phase, 0.6 - amplitude / 2 * phase


def write(path, time, outp, outn):
    rows = "".join(f" {t:.10e} {p:.10e} {n:.10e}\n" for t, p, n in zip(time, outp, outn))
    path.write_text(" time v(outp) v(outn)\n" + rows)


def test_known_swing_and_frequency():
    print("checking 0.84 V and 0.42 V differential at 3.2 GHz")
    for amplitude in (0.84, 0.42):
        value, frequency = swing.measure(*tank(amplitude))
        assert value == pytest.approx(amplitude, rel=0.005)
        assert frequency == pytest.approx(FREQUENCY, rel=0.002)


def test_other_frequency():
    print("checking 3.12 GHz, the lowest that the drive accepts")
    _, frequency = swing.measure(*tank(0.8, frequency=3.12e9))
    assert frequency == pytest.approx(3.12e9, rel=0.002)


def test_common_mode_offset_and_swapped_sides():
    print("checking a 50 mV offset on one side and swapped sides")
    time, outp, outn = tank(0.7, offset=0.05)
    value, _ = swing.measure(time, outp, outn)
    swapped, _ = swing.measure(time, outn, outp)
    assert value == pytest.approx(0.7, rel=0.005)
    assert swapped == pytest.approx(0.7, rel=0.005)


def test_only_the_window_counts():
    print("checking that a larger swing outside the window is ignored")
    time, outp, outn = tank(0.6)
    late = time > swing.STOP
    outp[late] = 0.6 + 2 * (outp[late] - 0.6)
    outn[late] = 0.6 + 2 * (outn[late] - 0.6)
    value, _ = swing.measure(time, outp, outn)
    assert value == pytest.approx(0.6, rel=0.005)


def test_too_few_cycles_fail():
    print("checking a window with too few cycles")
    with pytest.raises(WaveError):
        swing.measure(*tank(0.8), start=5e-9, stop=5.9e-9)
    with pytest.raises(WaveError):
        swing.measure(*tank(0.8, length=3.5e-9))


def test_not_a_number_fails():
    print("checking a waveform with a NaN")
    time, outp, outn = tank(0.8)
    outp[3000] = np.nan
    with pytest.raises(WaveError):
        swing.measure(time, outp, outn)


def test_main_reads_file(tmp_path, capsys):
    print("checking the post script on a written file")
    write(tmp_path / swing.WAVES, *tank(0.9))
    assert swing.main(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert found["swing_v"] == pytest.approx(0.9, rel=0.005)
    assert found["f_ghz"] == pytest.approx(3.2, rel=0.002)


def test_main_missing_or_garbled_file_fails(tmp_path):
    print("checking a missing and a garbled waveform file")
    assert swing.main(tmp_path) == 1
    (tmp_path / swing.WAVES).write_text(" time v(outp) v(outn)\n 1e-9 0.6 zero\n")
    assert swing.main(tmp_path) == 1
    (tmp_path / swing.WAVES).write_text(" time v(outp)\n 1e-9 0.6\n")
    assert swing.main(tmp_path) == 1


def test_cycle_frequency_known_answers():
    print("checking the probe frequency at 2.9 and 3.3 GHz")
    for frequency in (2.9e9, 3.3e9):
        found = swing.cycle_frequency(*tank(0.7, step=10e-12, length=1.3e-9, frequency=frequency))
        assert found == pytest.approx(frequency, rel=0.002)


def test_cycle_frequency_short_or_broken_wave_fails():
    print("checking a probe window without a whole cycle, and a NaN")
    with pytest.raises(WaveError):
        swing.cycle_frequency(*tank(0.7, step=10e-12, length=1.3e-9), start=0.55e-9, stop=0.8e-9)
    time, outp, outn = tank(0.7, step=10e-12, length=1.3e-9)
    outn[80] = np.nan
    with pytest.raises(WaveError):
        swing.cycle_frequency(time, outp, outn)


def band_frequency(band, base=2.7e9, unit=0.02):
    """A tank whose capacitance falls by unit of its total with every band step."""
    return base / np.sqrt(1 - unit * band)


def test_pick_band_known_answers():
    print("checking the band picked from two probe frequencies")
    for base, expected in ((2.8e9, 12), (2.9e9, 9), (3.05e9, 5)):
        target = [abs(band_frequency(band, base) - swing.TARGET) for band in range(16)]
        assert int(np.argmin(target)) == expected
        probes = {band: band_frequency(band, base) for band in swing.PROBES}
        assert swing.pick_band(probes) == expected


def test_pick_band_either_order():
    print("checking that the order of the probes does not matter")
    low, high = sorted(swing.PROBES)
    forward = {low: band_frequency(low), high: band_frequency(high)}
    backward = {high: band_frequency(high), low: band_frequency(low)}
    assert swing.pick_band(forward) == swing.pick_band(backward) == 14


def test_pick_band_held_within_the_bank():
    print("checking targets beyond both ends of the bank")
    low, high = sorted(swing.PROBES)
    slow_tank = {band: band_frequency(band, 2.2e9) for band in (low, high)}
    fast_tank = {band: band_frequency(band, 3.6e9) for band in (low, high)}
    assert swing.pick_band(slow_tank) == 15
    assert swing.pick_band(fast_tank) == 0


def test_pick_band_swapped_or_garbled_fails():
    print("checking swapped, equal, missing and unusable probe frequencies")
    low, high = sorted(swing.PROBES)
    for probes in ({low: 3.3e9, high: 3.0e9}, {low: 3.1e9, high: 3.1e9}, {low: 3.1e9},
                   {low: float("nan"), high: 3.3e9}, {low: 0.0, high: 3.3e9},
                   {low: -3.0e9, high: 3.3e9}):
        with pytest.raises(WaveError):
            swing.pick_band(probes)


def test_probe_reads_both_runs(tmp_path):
    print("checking the probe files of a run folder")
    low, high = sorted(swing.PROBES)
    write(tmp_path / swing.PROBES[low], *tank(0.7, step=10e-12, length=1.3e-9, frequency=2.95e9))
    write(tmp_path / swing.PROBES[high], *tank(0.8, step=10e-12, length=1.3e-9, frequency=3.25e9))
    found = swing.probe(tmp_path)
    assert found[low] == pytest.approx(2.95e9, rel=0.002)
    assert found[high] == pytest.approx(3.25e9, rel=0.002)


def test_probe_missing_or_garbled_file_fails(tmp_path):
    print("checking a missing and a garbled probe file")
    low, high = sorted(swing.PROBES)
    write(tmp_path / swing.PROBES[low], *tank(0.7, step=10e-12, length=1.3e-9))
    with pytest.raises(WaveError):
        swing.probe(tmp_path)
    (tmp_path / swing.PROBES[high]).write_text(" time v(outp) v(outn)\n 1e-10 0.6 x\n")
    with pytest.raises(WaveError):
        swing.probe(tmp_path)


def test_drive_swing_from_log():
    print("checking the drive taken from a swing run's log")
    log = "bench: dco_swing.sp in /tmp\nswing_v = 0.71234\nf_ghz = 3.18\n"
    swing_value, frequency = sampler.drive_swing(log)
    assert swing_value == pytest.approx(0.71234)
    assert frequency == pytest.approx(3.18)


def test_drive_swing_missing_garbled_or_absurd_fails():
    print("checking a missing, garbled and absurd swing")
    for swing_line in ("", "swing_v = 0.7x1\n", "swing_v = 0.0071\n", "swing_v = 7.1\n",
                       "swing_v = nan\n"):
        log = swing_line + "f_ghz = 3.18\n"
        with pytest.raises(sampler.DriveError):
            sampler.drive_swing(log)


def test_drive_run_far_from_carrier_fails():
    print("checking a swing run at the wrong frequency or with none")
    for tail in ("f_ghz = 3.0\n", "f_ghz = 3.4\n", ""):
        with pytest.raises(sampler.DriveError):
            sampler.drive_swing("swing_v = 0.75\n" + tail)


def fake_tank(base, calls):
    """A stand-in for the swing deck whose tank follows band_frequency."""
    def run(folder, params, where, post=None):
        calls.append(dict(params))
        folder.mkdir(parents=True, exist_ok=True)
        frequency = band_frequency(params["band"], base)
        write(folder / swing.WAVES, *tank(0.8, step=10e-12, length=4.1e-9, frequency=frequency))
        if params.get("probe"):
            low = min(swing.PROBES)
            write(folder / swing.PROBES[low],
                  *tank(0.7, step=10e-12, length=1.3e-9, frequency=band_frequency(low, base)))
        return f"swing_v = 0.8\nf_ghz = {frequency / 1e9:.5f}\n"
    return run


def run_bench(monkeypatch, tmp_path, base):
    calls, decks = [], []
    monkeypatch.setattr(sampler, "run_swing_deck", fake_tank(base, calls))
    monkeypatch.setattr(sampler.bench, "main", lambda argv: decks.append(argv) or 0)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status = sampler.main(["--corner", "slow", "--dir", str(tmp_path)])
    return status, calls, decks


def test_bench_reuses_the_first_run(monkeypatch, tmp_path, capsys):
    print("checking a tank whose band is the first swing run's")
    status, calls, decks = run_bench(monkeypatch, tmp_path, 2.8e9)
    found = figures(capsys.readouterr().out)
    assert status == 0 and len(calls) == 1 and len(decks) == 1
    assert found["drive_band"] == 12 and found["drive_word"] == sampler.WORD
    assert "swing=0.80000" in decks[0]


def test_bench_runs_again_at_the_picked_band(monkeypatch, tmp_path, capsys):
    print("checking a tank whose band is 9")
    status, calls, decks = run_bench(monkeypatch, tmp_path, 2.9e9)
    found = figures(capsys.readouterr().out)
    assert status == 0 and [call["band"] for call in calls] == [12, 9]
    assert found["drive_band"] == 9
    assert found["drive_f_ghz"] == pytest.approx(band_frequency(9, 2.9e9) / 1e9, abs=1e-4)
    assert len(decks) == 1


def test_bench_refuses_a_band_beyond_reach(monkeypatch, tmp_path):
    print("checking a tank that cannot reach 3.2 GHz")
    status, calls, decks = run_bench(monkeypatch, tmp_path, 2.2e9)
    assert status == 1 and calls[-1]["band"] == 15 and not decks
