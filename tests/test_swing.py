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
    print("checking 2.9 GHz")
    _, frequency = swing.measure(*tank(0.8, frequency=2.9e9))
    assert frequency == pytest.approx(2.9e9, rel=0.002)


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
        swing.measure(*tank(0.8, length=4e-9))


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
