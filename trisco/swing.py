"""Tank swing and frequency from a run of benches/dco_swing.sp."""
import pathlib
import sys

import numpy as np

from trisco.waves import WaveError, crossings, read_wrdata

SIGNALS = ["v(outp)", "v(outn)"]
WAVES = "swing_waves.txt"

# Window after start-up, as in the deck
START = 5e-9
STOP = 8e-9
LEAST_CYCLES = 4


def measure(time, outp, outn, start=START, stop=STOP):
    """Differential peak swing and frequency over whole cycles in a window.

    The swing is half the peak-to-peak of outp - outn in each cycle between
    rising zero crossings, averaged over the cycles.
    """
    time, outp, outn = (np.asarray(x, dtype=float) for x in (time, outp, outn))
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise WaveError("the tank waveform holds a value that is not a number")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    time, diff = time[inside], outp[inside] - outn[inside]

    # Cut whole cycles at the rising zero crossings
    edges = crossings(time, diff, 0.0, rising=True)
    if len(edges) < LEAST_CYCLES + 1:
        raise WaveError(f"{len(edges) - 1 if len(edges) else 0} whole cycles in the window, "
                        f"{LEAST_CYCLES} needed")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = diff[(time >= first) & (time <= last)]
        if cycle.size < 8:
            raise WaveError("fewer than 8 samples in a cycle")
        halves.append((cycle.max() - cycle.min()) / 2)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return float(np.mean(halves)), float(frequency)


def main(run):
    """Post script: print the swing and frequency of the run in folder run."""
    run = pathlib.Path(run)
    try:
        time, wave = read_wrdata(run / WAVES, SIGNALS)
        swing, frequency = measure(time, wave["v(outp)"], wave["v(outn)"])
    except WaveError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print(f"swing_v = {swing:.5f}")
    print(f"f_ghz = {frequency / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
