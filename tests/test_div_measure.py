"""Divide-by-32 sweep figures"""
import numpy as np
import pytest

from trisco import div_measure, waves

VDD = 1.2
STAGE_DELAYS = (100e-12, 70e-12, 100e-12, 260e-12)


def square(time, frequency, first_rise):
    """Logic wave whose rising mid-level crossings are first_rise + k / frequency."""
    phase = 2 * np.pi * frequency * (time - first_rise)
    return VDD * np.clip(0.5 + 4 * np.sin(phase), 0, 1)


def write_point(folder, mhz, ratio=32, content_mhz=None, cycles=122, current=-1e-3, div_stuck=False):
    """Synthetic wrdata file of one sweep point with known edges."""
    frequency = (content_mhz or mhz) * 1e6
    time = np.arange(0, (cycles + 0.6) / frequency, 1 / (50 * frequency))
    first, second, third, fourth = STAGE_DELAYS
    vin = 0.45 * np.sin(2 * np.pi * frequency * time)
    clk1 = square(time, frequency, first)
    clk2 = square(time, frequency / 2, first + second)
    clk4 = square(time, frequency / 4, first + second + third)
    start = first + second + third + fourth + 20 / frequency
    div = np.where(time < start - 0.25 * ratio / frequency, 0.0,
                   square(time, frequency / ratio, start))
    if div_stuck:
        div = np.zeros_like(time)
    supply = np.full_like(time, VDD)
    idd = current * (1 + 0.5 * np.sin(2 * np.pi * frequency * time))
    path = folder / f"sweep_{mhz}"
    header = " ".join(["time"] + div_measure.NAMES)
    np.savetxt(path, np.column_stack([time, vin, clk1, clk2, clk4, div, supply, idd]),
               header=header, comments="")
    return path


def test_known_chain(tmp_path):
    print("three points that divide by 32, 530 ps through the chain")
    for mhz in (2800, 3200, 3600):
        write_point(tmp_path, mhz)
    figures = div_measure.measure(tmp_path)
    assert figures["fmax_ghz"] == pytest.approx(3.6)
    assert figures["delay_ps"] == pytest.approx(530, abs=2)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=0.02)


def test_first_failure_sets_fmax(tmp_path):
    print("a failing point below a passing one ends the sweep")
    for mhz in (2800, 3200, 4000):
        write_point(tmp_path, mhz)
    write_point(tmp_path, 3600, ratio=28)
    assert div_measure.measure(tmp_path)["fmax_ghz"] == pytest.approx(3.2)


def test_last_failure_sets_fmax(tmp_path):
    print("the same failure at the top of the sweep")
    for mhz in (2800, 3200, 3600):
        write_point(tmp_path, mhz)
    write_point(tmp_path, 4000, ratio=28)
    assert div_measure.measure(tmp_path)["fmax_ghz"] == pytest.approx(3.6)


@pytest.mark.parametrize("ratio", [16, 36, 64])
def test_wrong_ratio_fails(tmp_path, ratio):
    print(f"a chain that divides by {ratio}")
    write_point(tmp_path, 2800)
    write_point(tmp_path, 3200)
    write_point(tmp_path, 3600, ratio=ratio)
    assert div_measure.measure(tmp_path)["fmax_ghz"] == pytest.approx(3.2)


def test_fmax_order():
    print("fmax from result tables")
    assert div_measure.fmax_mhz({3600: True, 2800: True, 3200: False}) == 2800
    assert div_measure.fmax_mhz({3200: True, 2800: True, 3600: False}) == 3200
    with pytest.raises(div_measure.MeasureError):
        div_measure.fmax_mhz({2800: False, 3200: True})


def test_three_periods_needed():
    print("count rules")
    assert div_measure.divides([32, 32, 32])
    assert not div_measure.divides([32, 32])
    assert not div_measure.divides([32, 31, 32])
    assert not div_measure.divides([32, 32, 33])


def test_small_wiggle_is_no_edge():
    print("a stage that stopped toggling")
    time = np.linspace(0, 1e-9, 1001)
    value = 0.6 + 0.2 * np.sin(2 * np.pi * 10e9 * time)
    assert len(div_measure.rising_edges(time, value, 0.36, 0.84)) == 0
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 10e9 * time)
    edges = div_measure.rising_edges(time, value, 0.36, 0.84)
    assert edges == pytest.approx(np.arange(1, 10) * 1e-10, abs=1e-13)


def test_stuck_output_at_delay_point(tmp_path, capsys):
    print("div never toggles at 3.2 GHz")
    write_point(tmp_path, 2800)
    write_point(tmp_path, 3200, div_stuck=True)
    assert div_measure.main(tmp_path) != 0
    assert "fmax_ghz" not in capsys.readouterr().out


def test_empty_folder(tmp_path, capsys):
    print("no sweep files")
    assert div_measure.main(tmp_path) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_delay_point(tmp_path):
    print("sweep without 3.2 GHz")
    write_point(tmp_path, 2800)
    write_point(tmp_path, 3600)
    with pytest.raises(div_measure.MeasureError):
        div_measure.measure(tmp_path)


def test_garbled_file(tmp_path):
    print("unreadable waveform")
    write_point(tmp_path, 2800)
    (tmp_path / "sweep_3200").write_text("time v(inp,inn)\n1 2 oops\n")
    with pytest.raises((div_measure.MeasureError, waves.WaveError)):
        div_measure.measure(tmp_path)


def test_short_run(tmp_path):
    print("a run cut short")
    write_point(tmp_path, 3200, cycles=80)
    with pytest.raises(div_measure.MeasureError):
        div_measure.measure(tmp_path)


def test_stale_point(tmp_path):
    print("a file that holds another frequency")
    write_point(tmp_path, 3200)
    write_point(tmp_path, 3600, content_mhz=3200)
    with pytest.raises(div_measure.MeasureError):
        div_measure.measure(tmp_path)


def test_missing_column(tmp_path):
    print("a file without the supply current")
    path = write_point(tmp_path, 3200)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vdd)", "i(vload)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        div_measure.measure(tmp_path)
