"""Sampler bench driven with the DCO's own swing at its corner."""
import argparse
import os
import pathlib
import subprocess
import sys

from trisco import bench
from trisco.spice import ROOT, figures

SWING_DECK = "benches/dco_swing.sp"
SAMPLER_DECK = "benches/sampler.sp"

# Band and word for 3.2 GHz at each corner, from the dco bench with the tank's
# real loads (band_3g2 and acq_3g2)
CODES = {"typ": (10, 30), "slow": (12, 33), "fast": (7, 34)}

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
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if corner not in CODES:
        print(f"sampler: no band and word for corner {corner}", file=sys.stderr)
        return 1
    band, word = CODES[corner]

    # Measure the tank swing at this corner
    folder = base / "swing"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"sampler: DCO swing run in {folder}", flush=True)
    command = [sys.executable, "-m", "trisco.bench", SWING_DECK, "--post", "swing",
               "--param", f"band={band}", "--param", f"word={word}", "--dir", str(folder)] + where
    with open(folder / "bench.log", "w") as log:
        proc = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "bench.log").read_text()
    if proc.returncode != 0:
        print(f"sampler: the swing run failed (see {folder / 'bench.log'})", file=sys.stderr)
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
    return bench.main([SAMPLER_DECK, "--param", f"swing={swing:.5f}",
                       "--dir", str(base / "sampler")] + where)


if __name__ == "__main__":
    sys.exit(main())
