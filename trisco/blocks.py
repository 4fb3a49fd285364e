"""Block figures for the loop model from short transistor runs."""
import pathlib

import numpy as np

from trisco import div_measure
from trisco.waves import WaveError, crossings, read_wrdata

# Runs of the DCO deck. Every static run holds its setting from its operating
# point and is measured over the same window, so the start-up cancels between
# runs. The DAC run steps the DAC code 8 to 12 at DAC_START and to 4 HALF later.
# The ripple pair does the same DAC steps under a 10 MHz ripple of either sign
# that starts at RIPPLE_START, after the static window.
START = 3.8
STOP = 5.0
BAND_CODES = (0, 15)
DAC_START = 6.0
HALF = 9.0
DAC_STOP = DAC_START + 2 * HALF
ACQ_WORDS = (36, 28)
UNITS = 15
DAC_CODES = (8, 12, 4)
TAU_GRID = np.geomspace(2e-9, 500e-9, 800)
RIPPLE = 10e-3
RIPPLE_HZ = 10e6
RIPPLE_START = STOP

STATIC = {
    "base": {},
    "acq_high": {"acq": ACQ_WORDS[0]},
    "acq_low": {"acq": ACQ_WORDS[1]},
    "gear_b_late": {"gear": 1},
    "gear_b_early": {"gear": 1, "early": 1},
    "gear_c_late": {"gear": 2},
    "gear_c_early": {"gear": 2, "early": 1},
    "track_late": {"units": UNITS},
    "track_early": {"units": UNITS, "early": 1},
    "dac_high": {"dac": DAC_CODES[1]},
}
BANDS = {f"band_{code}": {"band": code} for code in BAND_CODES}

# Every proportional varactor rests at half its capacitance with its gear off
# and steps about as far either way (two halves, one held on), so the figures
# here take each step as twice the early run's offset from the gear-off run.
# The model bench runs the late side as well and replaces these with late minus
# early and a measured centre, because the tracking halves are not equal. The
# DAC step comes from the ripple pair.
MODEL_STATIC = ["acq_high", "acq_low", "gear_b_early", "gear_c_early", "track_early", "dac_high"]
PAIR = {"ripple_plus": 1, "ripple_minus": -1}

SIGNALS = ["tank", "vfine", "clk1", "clk2", "clk4", "div"]


class BlockError(ValueError):
    pass


def dco_runs(band):
    """Deck parameters of every DCO run, by name."""
    common = {"band": band, "d1": f"{DAC_START:g}n", "dh": f"{HALF:g}n"}
    runs = {name: {**common, **setting, "tstop": f"{STOP:g}n"}
            for name, setting in {**STATIC, **BANDS}.items()}
    runs["dac_step"] = {**common, "mode": 2, "tstop": f"{DAC_STOP:g}n"}
    for name, sign in PAIR.items():
        runs[name] = {**runs["dac_step"], "ripple": RIPPLE, "fripple": RIPPLE_HZ, "rsign": sign,
                      "tdripple": f"{RIPPLE_START:g}n"}
    return runs


def static_window():
    return START * 1e-9, STOP * 1e-9


def fine_crossings(time, value, rising=True):
    """Zero crossings refined by a cubic through the two samples either side.

    Linear interpolation on the simulator's uneven steps leaves errors of
    about 0.01 ps, as large as a tracking unit's phase over a short window.
    """
    above = value >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[(index >= 1) & (index + 2 < len(time))]
    found = []
    for i in index:
        t = time[i - 1:i + 3]
        v = value[i - 1:i + 3]
        origin, span = t[1], t[2] - t[1]
        coefficients = np.polyfit((t - origin) / span, v, 3)
        roots = np.roots(coefficients)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if len(inside) != 1:
            inside = [-v[1] / (v[2] - v[1])]
        found.append(origin + inside[0] * span)
    return np.array(found)


def frequency(time, tank, start, stop):
    """Mean frequency over a window from the rising and falling zero crossings.

    Each direction is a straight line in its cycle count, with one period for
    both and an intercept each, so a window of four cycles is enough.
    """
    rows, times = [], []
    for rising in (True, False):
        inside = (time >= start - 20e-12) & (time <= stop + 20e-12)
        edges = fine_crossings(time[inside], tank[inside], rising)
        edges = edges[(edges >= start) & (edges <= stop)]
        rows += [(float(rising), float(not rising), k) for k in range(len(edges))]
        times += list(edges)
    if len(times) < 6:
        raise BlockError(f"{len(times)} tank crossings between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns")
    period = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0][2]
    if period <= 0:
        raise BlockError("the tank crossings do not advance")
    return 1 / period


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def dac_response(time, tau, start, half):
    """vfine for code steps of +1 unit at start and -2 units half later, per unit."""
    first = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    second = 1 - np.exp(-np.clip(time - start - half, 0, None) / tau)
    return first - 2 * second


def fit_dac(time, vfine, start, half, step):
    """Time constant of the DAC's up-down response whose full step is known.

    The static runs give the step, so only the time constant is searched; a
    free amplitude trades against the time constant over so short a run.
    """
    before = (time > start - 2e-9) & (time <= start)
    if np.count_nonzero(before) < 2:
        raise BlockError("no vfine samples before the DAC step")
    level = np.trapezoid(vfine[before], time[before]) / (time[before][-1] - time[before][0])
    after = time > start
    errors = [np.sum((level + step * dac_response(time[after], tau, start, half)
                      - vfine[after]) ** 2) for tau in TAU_GRID]
    best = int(np.argmin(errors))
    if best in (0, len(TAU_GRID) - 1):
        raise BlockError(f"the DAC's time constant is at the end of the search "
                         f"({TAU_GRID[best] * 1e9:.1f} ns)")
    return float(TAU_GRID[best])


def static_frequencies(runs, names):
    window = static_window()
    return {name: frequency(runs[name][0], runs[name][1]["tank"], *window) for name in names}


def integral_figures(runs, freq):
    """DAC step, vfine gain and the DAC pole with the fine bank as load."""
    window = static_window()
    vfine = {name: window_mean(runs[name][0], runs[name][1]["vfine"], *window)
             for name in ("base", "dac_high")}
    if abs(vfine["dac_high"] - vfine["base"]) < 1e-3:
        raise BlockError("vfine does not follow the DAC code")
    figures = {
        "dac_mid": vfine["base"],
        "dac_lsb": (vfine["dac_high"] - vfine["base"]) / (DAC_CODES[1] - DAC_CODES[0]),
        "k_vfine": (freq["dac_high"] - freq["base"]) / (vfine["dac_high"] - vfine["base"]),
    }
    if figures["dac_lsb"] <= 0:
        raise BlockError("the DAC steps the wrong way")

    # Code stepping up and down
    time, wave = runs["dac_step"]
    start, half = DAC_START * 1e-9, HALF * 1e-9
    inside = time > start - 1e-9
    step = figures["dac_lsb"] * (DAC_CODES[1] - DAC_CODES[0])
    figures["tau_dac"] = fit_dac(time[inside], wave["vfine"][inside], start, half, step)
    return figures


def gear_b_figures(runs):
    """What the gear-B model needs: gear B's step and the integral path."""
    freq = static_frequencies(runs, ["base", "gear_b_late", "gear_b_early", "dac_high"])
    return {"k_gear_b": freq["gear_b_late"] - freq["gear_b_early"],
            **integral_figures(runs, freq)}


def model_dco_figures(runs):
    """Gains, the integral path and the ripple's modulation from the model bench's DCO runs.

    The plus run of the ripple pair serves as the base run, the gear-off
    frequency, because its ripple starts after the static window.
    """
    missing = [name for name in list(PAIR) + MODEL_STATIC if name not in runs]
    if missing:
        raise BlockError(f"no DCO run {', '.join(missing)}")
    view = {**runs, "base": runs[next(iter(PAIR))], "dac_step": pair_dac_step(runs)}
    freq = static_frequencies(view, ["base"] + MODEL_STATIC)
    amplitude, phase, misfit = ripple_response(*pair_edges(runs), RIPPLE_START * 1e-9)
    figures = {
        "f_base": freq["base"],
        "k_acq": (freq["acq_high"] - freq["acq_low"]) / (ACQ_WORDS[0] - ACQ_WORDS[1]),
        "k_gear_b": 2 * (freq["base"] - freq["gear_b_early"]),
        "k_gear_c": 2 * (freq["base"] - freq["gear_c_early"]),
        "k_track": 2 * (freq["base"] - freq["track_early"]) / UNITS,
        "push_ripple": amplitude, "push_phase": phase, "push_misfit": misfit,
        **integral_figures(view, freq),
    }
    if figures["k_acq"] <= 0:
        raise BlockError("the acquisition bank steps the wrong way")
    return figures


def divider_delay(time, wave):
    """DCO crossing to divider output edge, traced through each stage."""
    edges = {
        div_measure.INPUT: crossings(time, wave["tank"], 0.0),
        div_measure.STAGES[0]: crossings(time, wave["clk1"], 0.6),
        div_measure.STAGES[1]: crossings(time, wave["clk2"], 0.6),
        div_measure.STAGES[2]: crossings(time, wave["clk4"], 0.6),
        div_measure.STAGES[3]: crossings(time, wave["div"], 0.6),
    }
    if len(edges[div_measure.STAGES[3]]) < 2:
        raise BlockError("the divider gave fewer than two edges")
    try:
        return div_measure.trace_delay(edges)
    except div_measure.MeasureError as error:
        raise BlockError(str(error)) from None


def band_table(points):
    """Frequency of all 16 coarse codes from a few measured ones.

    A binary capacitor bank switches capacitance in proportion to its code, so
    1/f^2 is fitted as a straight line in the code. Returns the table and the
    largest misfit of a measured code in Hz.
    """
    codes = np.array(sorted(points), dtype=float)
    if len(codes) < 3:
        raise BlockError("at least three coarse codes are needed for the band table")
    freqs = np.array([points[int(code)] for code in codes])
    if np.any(freqs <= 0):
        raise BlockError("a coarse code has no frequency")
    if not (np.all(np.diff(freqs) > 0) or np.all(np.diff(freqs) < 0)):
        raise BlockError("the frequency is not monotonic in the coarse code")
    slope, offset = np.polyfit(codes, freqs ** -2, 1)
    table = (offset + slope * np.arange(16)) ** -0.5
    misfit = float(np.max(np.abs(table[codes.astype(int)] - freqs)))
    return table, misfit


def read_dco(folder):
    return read_wrdata(pathlib.Path(folder) / "dco_waves.txt", SIGNALS)


def band_frequencies(runs):
    """Frequency of each coarse code that has its own run."""
    return {setting["band"]: frequency(runs[name][0], runs[name][1]["tank"], *static_window())
            for name, setting in BANDS.items()}


def sine_fit(time, values, frequency, degree=0):
    """Amplitude and phase (degrees) of values = amplitude sin(2 pi f t + phase) + polynomial."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < degree + 4:
        raise BlockError(f"{values.size} samples are too few for a sine fit")
    if not np.all(np.isfinite(values)):
        raise BlockError("a sample of the sine fit is not a number")
    span = time[-1] - time[0]
    if span * frequency < 0.25:
        raise BlockError(f"the record spans {span * frequency:.2f} of a ripple period, under a quarter")
    omega = 2 * np.pi * frequency
    scaled = (time - time[0]) / span
    columns = [scaled ** k for k in range(degree + 1)] + [np.sin(omega * time), np.cos(omega * time)]
    solution = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    sine, cosine = solution[-2:]
    return float(np.hypot(sine, cosine)), float(np.degrees(np.arctan2(cosine, sine)))


def ripple_response(plus, minus, start, frequency=RIPPLE_HZ, ripple=RIPPLE):
    """Frequency modulation per volt of ripple from the pair's tank edges.

    plus and minus are the rising tank crossings of two runs that differ only
    in the sign of a ripple ripple sin(2 pi f (t - start)) from start on. Their
    difference is twice the odd response. The DCO is taken to follow the
    ripple through h0 + h1/s: h0 for what passes the ripple at once and h1 for
    rails filtered well below the ripple, which integrate it over a short run.
    Returns the amplitude (Hz/V) and phase (degrees) of h0 + h1/(j omega), and
    the rms misfit of the edges (s).
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    count = min(plus.size, minus.size)
    if count < 20 or abs(plus.size - minus.size) > 1:
        raise BlockError(f"the ripple pair has {plus.size} and {minus.size} tank edges")
    plus, minus = plus[:count], minus[:count]
    period = float(np.median(np.diff(plus)))
    shift = plus - minus
    before = plus < start
    if not np.any(before) or np.max(np.abs(shift[before])) > 1e-14:
        raise BlockError("the ripple pair differs before the ripple starts")
    if np.max(np.abs(shift)) > period / 4:
        raise BlockError("the ripple pair slips a quarter cycle apart")

    # Edges after the start against the once- and twice-integrated ripple
    after = ~before
    if np.count_nonzero(after) < 20:
        raise BlockError("fewer than 20 tank edges under the ripple")
    t = plus[after] - start
    omega = 2 * np.pi * frequency
    once = ripple * (1 - np.cos(omega * t)) / omega
    twice = ripple * (t - np.sin(omega * t) / omega) / omega
    columns = np.array([once, twice]).T * (-2 * period)
    scale = np.max(np.abs(columns), axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, shift[after], rcond=None)
    h0, h1 = solution / scale
    misfit = float(np.std(shift[after] - columns @ (solution / scale)))
    gain = h0 + h1 / (1j * omega)
    return float(abs(gain)), float(np.degrees(np.angle(gain))), misfit


def pair_edges(runs):
    """Rising tank crossings of the ripple pair, plus first."""
    return [fine_crossings(runs[name][0], runs[name][1]["tank"]) for name in PAIR]


def pair_dac_step(runs):
    """The DAC step run as the mean of the pair, in which the ripple cancels."""
    (time, plus), (other, minus) = (runs[name] for name in PAIR)
    vfine = (plus["vfine"] + np.interp(time, other, minus["vfine"])) / 2
    return time, {**plus, "vfine": vfine}


def delay_ripple(time, vin, vout, settle, frequency=RIPPLE_HZ, ripple=RIPPLE):
    """Output delay per volt of ripple, amplitude (s/V) and phase (degrees).

    Each rising input crossing after settle is paired with the next rising
    output crossing, and the delays are fitted with a constant and the ripple's
    sine. The ripple is ripple sin(2 pi f t) from time zero.
    """
    inputs = crossings(time, vin, 0.0)
    outputs = crossings(time, vout, 0.0)
    inputs = inputs[inputs >= settle]
    found = np.searchsorted(outputs, inputs, side="right")
    keep = found < outputs.size
    if np.count_nonzero(keep) < 20:
        raise BlockError(f"only {np.count_nonzero(keep)} output edges after {settle * 1e9:.1f} ns")
    delays = outputs[found[keep]] - inputs[keep]
    period = float(np.median(np.diff(inputs)))
    if np.ptp(delays) > 0.05 * period:
        raise BlockError("the output delay spreads over 5 % of a period")
    amplitude, phase = sine_fit(inputs[keep], delays, frequency)
    return amplitude / ripple, phase
