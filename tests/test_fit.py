"""Behavioural fit read from bench logs."""
import pytest

from trisco import fit

DCO_LOG = """fmin_ghz = 2.84
k_band_mhz = 31.17
k_acq_mhz = 3.79
k_vfine_mhz_per_v = 39.25
k_gearb_mhz = 0.968
k_gearc_khz = 249.8
k_unit_khz = 10.66
swing_v = 0.891
band_3g2 = 9
acq_3g2 = 29
f_3g2_ghz = 3.2044
"""


def test_scales(tmp_path):
    dco = tmp_path / "dco.log"
    div = tmp_path / "div.log"
    dco.write_text(DCO_LOG)
    div.write_text("delay_ps = 537.5\n")
    params = fit.fit(dco, div)
    # f_3g2 is read with 15 tracking units late, 7.5 units above gear off
    assert params["fnom"] == pytest.approx(3.2044e9 - 7.5 * 10.66e3, abs=1.0)
    assert params["kacq"] == pytest.approx(3.79e6)
    assert params["kgearc"] == pytest.approx(249.8e3)
    assert params["div_delay"] == pytest.approx(537.5e-12, rel=1e-3, abs=0)


def test_missing_figure_fails(tmp_path):
    dco = tmp_path / "dco.log"
    div = tmp_path / "div.log"
    dco.write_text(DCO_LOG.replace("k_acq_mhz = 3.79\n", ""))
    div.write_text("delay_ps = 537.5\n")
    with pytest.raises(ValueError, match="k_acq_mhz"):
        fit.fit(dco, div)
    with pytest.raises(OSError):
        fit.fit(tmp_path / "none.log", div)
