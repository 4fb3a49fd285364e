"""Loop presets for 3.2 GHz from the dco bench at each corner."""
import argparse
import pathlib
import re
import sys

from trisco import spice

CORNERS = ("typ", "slow", "fast")
NEEDED = ("band_3g2", "acq_3g2", "k_band_mhz", "k_acq_mhz")

# The loop deck's tank runs below the dco bench's at the same code, from its
# real loads and the 8 ps step. On the extracted cells at typical, word 30 in
# band 6 gave 3.198 GHz at DAC code 8 in the loop deck against 3.203 GHz in the
# bench (signoff sim of the cycles bench, commit 1c4e778). The preset word is
# raised by this much.
LOOP_SHIFT_MHZ = 5.0

# Words kept free at each end of the acquisition word
MARGIN = 4

BEGIN = "* Codes for 3.2 GHz, written by make presets (trisco/presets.py)"
END = "* end of the written codes"


class PresetError(ValueError):
    pass


def read_log(path):
    """The dco bench's code and gain figures from one run's output."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PresetError(f"no dco bench output at {path}")
    found = spice.figures(path.read_text())
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise PresetError(f"{path} has no {', '.join(missing)}")
    if found["k_band_mhz"] <= 0 or found["k_acq_mhz"] <= 0:
        raise PresetError(f"{path}: a gain is not positive")
    return found


def loop_codes(figures):
    """Band, word and word gain for the loop deck from one corner's figures."""
    band, word = int(figures["band_3g2"]), figures["acq_3g2"]
    word += LOOP_SHIFT_MHZ / figures["k_acq_mhz"]

    # Move to the next band while the word runs into its margin
    per_band = figures["k_band_mhz"] / figures["k_acq_mhz"]
    while word > 63 - MARGIN and band < 15:
        band, word = band + 1, word - per_band
    while word < MARGIN and band > 0:
        band, word = band - 1, word + per_band
    word = int(round(word))
    if not 0 <= word <= 63:
        raise PresetError(f"word {word} for 3.2 GHz is outside the acquisition bank")
    return band, word, figures["k_acq_mhz"] * 1e6


def block(codes, source):
    """The deck lines that hold every corner's codes."""
    lines = [BEGIN, f"* from the dco bench runs in {source}"]
    band, word, _ = codes["typ"]
    lines += [f"*cosim band {band}", f"*cosim acq {word}"]
    for corner in CORNERS[1:]:
        band, word, _ = codes[corner]
        lines += [f"*cosim.{corner} band {band}", f"*cosim.{corner} acq {word}"]
    lines += [f"*kacq {corner} {codes[corner][2]:.4g}" for corner in CORNERS]
    return lines + [END]


def rewrite(deck_text, lines):
    """The deck with its written block replaced."""
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(deck_text)) != 1:
        raise PresetError("the deck has no single block of written codes")
    return pattern.sub(lambda _: "\n".join(lines), deck_text)


def word_gains(deck_text):
    """Acquisition word gain of each corner from the deck's written block, in Hz."""
    gains = {}
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0] == "*kacq":
            if len(words) != 3 or words[1] not in CORNERS:
                raise PresetError(f"unreadable line: {line}")
            gains[words[1]] = float(words[2])
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise PresetError(f"the deck has no word gain for {', '.join(missing)}")
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("runs", help="folder with dco-CORNER.log of each corner")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    try:
        codes = {}
        for corner in CORNERS:
            codes[corner] = loop_codes(read_log(pathlib.Path(args.runs) / f"dco-{corner}.log"))
            band, word, gain = codes[corner]
            print(f"presets: {corner} band {band} word {word}, {gain / 1e6:.3g} MHz a word")
        deck.write_text(rewrite(deck.read_text(), block(codes, args.runs)))
    except PresetError as error:
        print(f"presets: {error}", file=sys.stderr)
        return 1
    print(f"presets: wrote {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
