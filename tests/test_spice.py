"""Corner headers."""
import pytest

from trisco import spice


def test_crossing_header():
    header = spice.corner_header("fast_hot")
    assert "mos_ff" in header and "res_bcs" in header
    assert ".temp 105" in header and ".param vdd=1.14" in header
    cold = spice.corner_header("slow_cold")
    assert "mos_ss" in cold and ".temp -40" in cold


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header("hot")
