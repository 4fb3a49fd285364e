"""Logic settings written for the cosimulated core."""
import pytest

from trisco import bench


def test_file_has_marker_and_order():
    text = bench.cosim_file({"band": 9, "dwell_c": 300})
    lines = text.split()
    assert lines[0] == "c0f1"
    assert len(lines) == 1 + len(bench.COSIM_DEFAULTS)
    assert lines[2] == "9"
    assert lines[-1] == "12c"


def test_unknown_and_out_of_range_settings_fail():
    with pytest.raises(ValueError, match="unknown"):
        bench.cosim_file({"gain": 3})
    with pytest.raises(ValueError, match="outside"):
        bench.cosim_file({"band": -1})


def test_corner_lines_override(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*cosim band 8\n*cosim.slow band 10\n.model x d_cosim\n")
    assert bench.cosim_settings(deck, "typ") == {"band": 8}
    assert bench.cosim_settings(deck, "slow") == {"band": 10}


def test_garbled_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*cosim band eight\n.model x d_cosim\n")
    with pytest.raises(ValueError, match="unreadable"):
        bench.cosim_settings(deck, "typ")


def test_deck_without_logic(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    assert bench.cosim_settings(deck, "typ") is None
