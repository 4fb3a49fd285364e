"""Tank swing, frequency and band from runs of benches/dco_swing.sp."""
import pathlib
import sys

import numpy as np

from trisco.waves import WaveError, crossings, read_wrdata

SIGNALS = ["v(outp)", "v(outn)"]
WAVES = "swing_waves.txt"

# Swing window, up to the end of the deck's run
START = 2.4e-9
STOP = 4.1e-9
LEAST_CYCLES = 4

# Band search runs: band, file. The swing run at band 12 opens with the upper
# probe window, and a short run at band 4 gives the lower one.
PROBES = {4: "probe_low.txt", 12: WAVES}
PROBE_START = 0.55e-9
PROBE_STOP = 1.3e-9

# Coarse bank and carrier
BANDS = 16
TARGET = 3.2e9


def _difference(time, outp, outn, start, stop):
    """outp - outn between start and stop, with its time."""
    time, outp, outn = (np.asarray(x, dtype=float) for x in (time, outp, outn))
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise WaveError("the tank waveform holds a value that is not a number")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    return time[inside], outp[inside] - outn[inside]


def measure(time, outp, outn, start=START, stop=STOP):
    """Differential peak swing and frequency over whole cycles in a window.

    The swing is half the peak-to-peak of outp - outn in each cycle between
    rising zero crossings, averaged over the cycles.
    """
    time, diff = _difference(time, outp, outn, start, stop)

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


def cycle_frequency(time, outp, outn, start=PROBE_START, stop=PROBE_STOP):
    """Frequency over the whole cycles between start and stop."""
    time, diff = _difference(time, outp, outn, start, stop)
    edges = crossings(time, diff, 0.0, rising=True)
    if len(edges) < 2:
        raise WaveError(f"no whole cycle between {start:g} and {stop:g} s")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def pick_band(frequencies, target=TARGET):
    """The band nearest to target from two bands' frequencies at the same word.

    The tank's 1/f^2 is taken as a straight line in the band code through the
    two points, and the result is held within the bank.
    """
    if len(frequencies) != 2:
        raise WaveError(f"{len(frequencies)} probe frequencies, 2 needed")
    (low, f_low), (high, f_high) = sorted(frequencies.items())
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0):
        raise WaveError(f"unusable probe frequencies {f_low:g} and {f_high:g} Hz")
    if f_high <= f_low:
        raise WaveError(f"band {high} runs at {f_high / 1e9:.4f} GHz, not above band {low} "
                        f"at {f_low / 1e9:.4f} GHz")
    slope = (f_high ** -2 - f_low ** -2) / (high - low)
    band = low + (target ** -2 - f_low ** -2) / slope
    return int(min(max(round(band), 0), BANDS - 1))


def probe(run):
    """Frequencies of the probe runs in folder run, by band."""
    run = pathlib.Path(run)
    found = {}
    for band, name in PROBES.items():
        time, wave = read_wrdata(run / name, SIGNALS)
        found[band] = cycle_frequency(time, wave["v(outp)"], wave["v(outn)"])
    return found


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
