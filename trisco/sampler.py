"""Sampler bench driven with the DCO's own swing at its corner."""
import argparse
import contextlib
import os
import pathlib
import sys

from trisco import bench, spice, swing as tank
from trisco.spice import ROOT, figures
from trisco.waves import WaveError

SWING_DECK = ROOT / "benches/dco_swing.sp"
SAMPLER_DECK = ROOT / "benches/sampler.sp"

# Acquisition word of every run. The band's rounding leaves at most half a band
# step from 3.2 GHz, so the word stays at mid-scale.
WORD = 32

# Bounds of a swing that the tank can give at 1.2 V, to refuse a garbled figure
LEAST_SWING = 0.1
MOST_SWING = 2.0

# The swing run must land within a band or two of 3.2 GHz
FREQUENCY = 3.2
FREQUENCY_TOLERANCE = 0.08


class DriveError(RuntimeError):
    pass


def drive_swing(log_text):
    """The differential peak swing that a dco_swing run printed."""
    found = figures(log_text)
    for name in ("swing_v", "f_ghz"):
        if name not in found:
            raise DriveError(f"the swing run printed no {name}")
    swing, frequency = found["swing_v"], found["f_ghz"]
    if not LEAST_SWING <= swing <= MOST_SWING:
        raise DriveError(f"swing of {swing} V is outside {LEAST_SWING} to {MOST_SWING} V")
    if not abs(frequency - FREQUENCY) <= FREQUENCY_TOLERANCE:
        raise DriveError(f"the swing run ran at {frequency} GHz, not near {FREQUENCY} GHz")
    return swing, frequency


def run_swing_deck(folder, params, where, post=None):
    """Run the swing deck in folder; the text it printed, or None if it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    argv = [str(SWING_DECK), "--dir", str(folder)] + where
    argv += [f"--param={name}={value}" for name, value in params.items()]
    if post:
        argv += ["--post", post]

    # Keep the run's figures out of the bench's own output
    with open(folder / "bench.log", "w") as log:
        with contextlib.redirect_stdout(log), contextlib.redirect_stderr(log):
            status = bench.main(argv)
    if status != 0:
        print(f"sampler: the run in {folder} failed (see {folder / 'bench.log'})", file=sys.stderr)
        return None
    return (folder / "bench.log").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", help="corner for runs outside signoff")
    parser.add_argument("--dir", help="run folder for runs outside signoff")
    args = parser.parse_args(argv)

    signoff = "SIGNOFF_HEADER" in os.environ
    if signoff:
        base = pathlib.Path(args.dir or os.environ["SIGNOFF_DIR"])
        where = []
    else:
        base = pathlib.Path(args.dir or ROOT / "build/run" / f"sampler-{args.corner}")
        where = ["--corner", args.corner]
    base = base.resolve()

    # Run the swing deck at the upper probe band, with a short run at the lower one.
    # A pick that lands on the upper band then needs no second swing run.
    first = max(tank.PROBES)
    folder = base / "swing"
    print(f"sampler: DCO swing run at band {first} and probe run in {folder}", flush=True)
    text = run_swing_deck(folder, {"band": first, "word": WORD, "probe": 1}, where, post="swing")
    if text is None:
        return 1

    # Pick the band for 3.2 GHz from both runs' frequencies
    try:
        frequencies = tank.probe(folder)
        band = tank.pick_band(frequencies)
    except WaveError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for code, frequency in sorted(frequencies.items()):
        print(f"probe_band{code}_ghz = {frequency / 1e9:.5f}")
    print(f"drive_band = {band}")
    print(f"drive_word = {WORD}")

    # Run the swing deck again at that band, unless it was the first
    if band != first:
        folder = base / f"swing_band{band}"
        print(f"sampler: DCO swing run at band {band} in {folder}", flush=True)
        text = run_swing_deck(folder, {"band": band, "word": WORD}, where, post="swing")
        if text is None:
            return 1
    try:
        swing, frequency = drive_swing(text)
    except DriveError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    print(f"drive_swing_v = {swing:.5f}")
    print(f"drive_f_ghz = {frequency:.5f}")

    # Run the sampler bench with that drive
    print(f"sampler: sampler bench driven with {swing:.4f} V", flush=True)
    return bench.main([str(SAMPLER_DECK), "--param", f"swing={swing:.5f}",
                       "--dir", str(base / "sampler")] + where)


if __name__ == "__main__":
    sys.exit(spice.timed(main))
