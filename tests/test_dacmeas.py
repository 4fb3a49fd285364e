"""DAC transfer figures on known transfers."""
import pathlib

import pytest

from trisco import dacmeas

CASES = pathlib.Path(__file__).parent / "cases"


def ramp(lsb=0.04, start=0.3):
    return [start + lsb * code for code in range(16)]


def write(path, volts):
    path.write_text("".join(f" {code:.10e}  {value:.10e} \n" for code, value in enumerate(volts)))
    return path


def test_ideal_ramp():
    print("checking an ideal 40 mV ramp")
    figures = dacmeas.linearity(dacmeas.read_transfer(CASES / "dac_codes_ideal.txt"))
    assert figures["lsb_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["vout_code0_v"] == pytest.approx(0.3)
    assert figures["vout_code15_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_worst_error_either_order(first, second):
    print(f"checking code errors {first} and {second} LSB")
    volts = ramp()
    volts[4] += first * 0.04
    volts[10] += second * 0.04
    figures = dacmeas.linearity(volts)
    worst = first if abs(first) > abs(second) else second
    assert figures["inl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert abs(figures["dnl_lsb"]) == pytest.approx(abs(worst), abs=1e-9)


def test_dnl_sign():
    print("checking a wide step reads as positive DNL")
    volts = ramp()
    for code in range(8, 16):
        volts[code] += 0.5 * 0.04
    lsb = (volts[-1] - volts[0]) / 15
    figures = dacmeas.linearity(volts)
    assert figures["dnl_lsb"] == pytest.approx(1.5 * 0.04 / lsb - 1, abs=1e-9)
    assert figures["dnl_lsb"] > 0.4


def test_non_monotonic():
    print("checking a step back is caught")
    volts = ramp()
    volts[6] = volts[5] - 0.001
    figures = dacmeas.linearity(volts)
    assert figures["monotonic"] == 0
    assert abs(figures["dnl_lsb"]) > 1


def test_falling_transfer_fails():
    print("checking a falling transfer is refused")
    with pytest.raises(ValueError):
        dacmeas.linearity(list(reversed(ramp())))


def test_garbled_file_fails():
    print("checking a garbled line is refused")
    with pytest.raises(ValueError):
        dacmeas.read_transfer(CASES / "dac_codes_garbled.txt")


def test_missing_inputs_fail(tmp_path):
    print("checking missing files and codes are refused")
    with pytest.raises(ValueError):
        dacmeas.read_transfer(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        dacmeas.read_transfer(write(tmp_path / "short.txt", ramp()[:15]))
    (tmp_path / "three.txt").write_text("0 0.3 1\n")
    with pytest.raises(ValueError):
        dacmeas.read_transfer(tmp_path / "three.txt")
    with pytest.raises(ValueError):
        dacmeas.main(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    write(tmp_path / "dac_codes.txt", ramp(lsb=0.0375))
    assert dacmeas.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "lsb_mv = 37.5" in out
    assert "monotonic = 1" in out
