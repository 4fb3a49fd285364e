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


def test_code_conditions_bits_and_order(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*ic band 0 b3 b2 b1 b0\n*ic integ 4 d3 d2 d1 d0\n.model x d_cosim\n")
    lines = bench.code_conditions(deck, {"band": 9, "integ": 0x6b}, 1.2)
    assert lines[:4] == [".ic v(b0)=1.2", ".ic v(b1)=0", ".ic v(b2)=0", ".ic v(b3)=1.2"]
    assert ".ic v(d1)=1.2" in lines and ".ic v(d2)=1.2" in lines and ".ic v(d0)=0" in lines


def test_code_conditions_overflow_and_garble(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*ic band 0 b1 b0\n")
    with pytest.raises(ValueError, match="does not fit"):
        bench.code_conditions(deck, {"band": 9}, 1.2)
    deck.write_text("title\n*ic gain 0 b1 b0\n")
    with pytest.raises(ValueError, match="unreadable"):
        bench.code_conditions(deck, {"band": 9}, 1.2)
