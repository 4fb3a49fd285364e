"""Loop presets from the dco bench."""
import pytest

from trisco import presets

FIGURES = {"band_3g2": 9, "acq_3g2": 30, "k_band_mhz": 20.0, "k_acq_mhz": 3.0}
DECK = f"""title
*cosim relock 1
{presets.BEGIN}
*cosim band 1
*kacq typ 1
{presets.END}
*cosim integ 128
"""


def test_word_raised_by_the_loop_shift():
    band, word, gain = presets.loop_codes({**FIGURES, "k_acq_mhz": 1.0})
    assert (band, word) == (9, 35)
    assert gain == pytest.approx(1e6)


def test_high_word_moves_up_a_band():
    band, word, _ = presets.loop_codes({**FIGURES, "acq_3g2": 58})
    assert (band, word) == (10, 53)


def test_low_word_moves_down_a_band():
    band, word, _ = presets.loop_codes({**FIGURES, "acq_3g2": -4, "k_acq_mhz": 5.0})
    assert (band, word) == (7, 5)


def test_block_rewrites_only_the_codes():
    codes = {"typ": (9, 35, 3.0e6), "slow": (11, 40, 2.9e6), "fast": (6, 20, 3.2e6)}
    text = presets.rewrite(DECK, presets.block(codes, "runs"))
    assert "*cosim band 9\n*cosim acq 35\n*cosim.slow band 11\n*cosim.slow acq 40" in text
    assert "*cosim band 1" not in text and text.endswith("*cosim integ 128\n")
    assert presets.word_gains(text) == {"typ": 3.0e6, "slow": 2.9e6, "fast": 3.2e6}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "dco-typ.log"
    log.write_text("band_3g2 = 9\nacq_3g2 = 30\nk_band_mhz = 20\n")
    with pytest.raises(presets.PresetError):
        presets.read_log(log)
    with pytest.raises(presets.PresetError):
        presets.read_log(tmp_path / "none.log")


def test_deck_without_block_or_gain_fails():
    with pytest.raises(presets.PresetError):
        presets.rewrite("title\n*cosim band 1\n", [])
    with pytest.raises(presets.PresetError):
        presets.word_gains(DECK)
