"""Output-path delay per volt on signals with known answers."""
import math

import pytest

from trisco import delaymeas

PERIOD = 1 / 3.2e9


def waves(delay, invert=False, step=1e-12, length=20e-9, amplitude=0.3):
    time = [k * step for k in range(int(length / step))]
    vin = [amplitude * math.sin(2 * math.pi * t / PERIOD) for t in time]
    sign = -1 if invert else 1
    vout = [sign * 0.4 * math.tanh(3 * math.sin(2 * math.pi * (t - delay) / PERIOD)) for t in time]
    return time, vin, vout


def write(path, time, vin, vout):
    path.write_text("".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} \n"
                            for t, a, b in zip(time, vin, vout)))
    return path


def test_known_delay():
    print("checking a 40 ps delay")
    assert delaymeas.mean_delay(*waves(40e-12)) == pytest.approx(40e-12, abs=0.05e-12)
    assert delaymeas.mean_delay(*waves(80e-12)) == pytest.approx(80e-12, abs=0.05e-12)


def test_inverted_output_reads_half_period_later():
    print("checking a swapped output edge")
    delay = delaymeas.mean_delay(*waves(40e-12, invert=True))
    assert delay == pytest.approx(40e-12 + PERIOD / 2, abs=0.05e-12)


def test_rising_crossings():
    print("checking rising crossings only")
    time = [k * 1e-3 for k in range(1001)]
    values = [math.sin(2 * math.pi * 2 * t) for t in time]
    assert delaymeas.rising_crossings(time, values) == pytest.approx([0.5], abs=1e-3)


@pytest.mark.parametrize("low, high, worst", [(41.0, 39.9, 0.05), (40.1, 39.0, 0.05),
                                              (40.4, 40.0, 0.02), (40.0, 39.6, 0.02)])
def test_worst_slope_either_side(low, high, worst):
    print(f"checking delays {low}, 40, {high} ps")
    found, central = delaymeas.sensitivity({"low": low, "nom": 40.0, "high": high})
    assert found == pytest.approx(worst, abs=1e-9)
    assert central == pytest.approx((high - low) / 40, abs=1e-9)


def test_slope_sign():
    print("checking a delay that grows with supply")
    worst, central = delaymeas.sensitivity({"low": 39.0, "nom": 40.0, "high": 41.0})
    assert central == pytest.approx(0.05)
    assert worst == pytest.approx(0.05)


def test_bad_inputs_fail(tmp_path):
    print("checking missing and garbled inputs are refused")
    with pytest.raises(ValueError):
        delaymeas.read_pair(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 x 0.2\n")
    with pytest.raises(ValueError):
        delaymeas.read_pair(tmp_path / "garbled.txt")
    (tmp_path / "skew.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 2e-12 0.2\n2e-12 0 2e-12 0\n")
    with pytest.raises(ValueError):
        delaymeas.read_pair(tmp_path / "skew.txt")
    with pytest.raises(ValueError):
        delaymeas.sensitivity({"low": 40.0, "nom": 40.0})
    with pytest.raises(ValueError):
        delaymeas.main(tmp_path)


def test_flat_output_fails():
    print("checking an output that never switches")
    time, vin, vout = waves(40e-12)
    with pytest.raises(ValueError):
        delaymeas.mean_delay(time, vin, [0.1] * len(time))


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    for label, delay in (("low", 41e-12), ("nom", 40e-12), ("high", 39.5e-12)):
        write(tmp_path / f"out_path_{label}.txt", *waves(delay, length=4e-9))
    assert delaymeas.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "out_path_ps_per_mv = 0.05" in out
    assert "out_path_ps_per_mv_signed = -0.0375" in out
