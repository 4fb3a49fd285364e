"""Parameters of the behavioural DCO and divider."""
import pathlib
import sys

import numpy as np

from trisco import blocks, div_measure
from trisco.spice import figures
from trisco.waves import WaveError, read_wrdata

FNOM = 3.2e9

# Figure of each bench that sets each parameter, with its scale
DCO = {
    "fnom": ("f_3g2_ghz", 1e9),
    "band_at": ("band_3g2", 1),
    "acq_at": ("acq_3g2", 1),
    "kband": ("k_band_mhz", 1e6),
    "kacq": ("k_acq_mhz", 1e6),
    "kvfine": ("k_vfine_mhz_per_v", 1e6),
    "kgearb": ("k_gearb_mhz", 1e6),
    "kgearc": ("k_gearc_khz", 1e3),
    "kunit": ("k_unit_khz", 1e3),
    "amp": ("swing_v", 1),
}
DIV = {"div_delay": ("delay_ps", 1e-12)}

# The dco bench takes f_3g2 with all 15 tracking units enabled and late, and
# each unit then sits half its step above its resting, gear-off capacitance
DCO_BENCH_UNITS = 15


def fit(dco_log, div_log):
    found = {}
    for log, table in ((dco_log, DCO), (div_log, DIV)):
        values = figures(pathlib.Path(log).read_text())
        for name, (figure, scale) in table.items():
            if figure not in values:
                raise ValueError(f"{log}: no figure {figure}")
            found[name] = values[figure] * scale
    # Centre the steps on the gear-off frequency
    found["fnom"] -= DCO_BENCH_UNITS * found["kunit"] / 2

    # The dco bench's preset is measured at vfine = 0.6 V
    found["vfine_at"] = 0.6
    return found


# Short runs of benches/model_dco.sp for the settling run. The bands come
# first, because the rest run in the band they pick.
BAND_RUNS = ["band_0", "band_15"]
GAIN_RUNS = ["base", "acq_low", "gear_b_late", "gear_b_early", "dac_high"]
BAND_CODES = (0, 15)
BASE_WORD = 32

DIV_SIGNALS = [div_measure.INPUT] + div_measure.STAGES


def nearest_band(f_low, f_high, target=FNOM):
    """Coarse code nearest the target from the bank's two end codes.

    A binary capacitor bank switches capacitance in proportion to its code, so
    1/f^2 is a straight line in the code.
    """
    if not (f_low > 0 and f_high > 0) or f_low == f_high:
        raise ValueError(f"the coarse bank's ends give {f_low / 1e9:.4f} and "
                         f"{f_high / 1e9:.4f} GHz")
    first, last = BAND_CODES
    slope = (f_high ** -2 - f_low ** -2) / (last - first)
    code = first + (target ** -2 - f_low ** -2) / slope
    if not first - 0.5 <= code <= last + 0.5:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the coarse bank "
                         f"({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz)")
    return int(min(max(round(code), first), last))


def swing(time, tank, start, stop):
    """Half the tank's peak-to-peak over a window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("no tank samples in the swing window")
    return float(np.ptp(tank[inside]) / 2)


def from_runs(freq, vfine, amplitude, div_delay, band):
    """Parameters from the short DCO runs' frequencies and vfine, by run name.

    Gear C and tracking are not fitted, so their steps are zero. The bench
    holds gear B and checks that the run never leaves it.
    """
    missing = [name for name in BAND_RUNS + GAIN_RUNS if name not in freq]
    missing += [name for name in ("base", "dac_high") if name not in vfine]
    if missing:
        raise ValueError(f"no run {', '.join(sorted(set(missing)))}")
    dvfine = vfine["dac_high"] - vfine["base"]
    if dvfine < 1e-3:
        raise ValueError("vfine does not rise with the DAC code")
    params = {
        "fnom": freq["base"],
        "band_at": band,
        "acq_at": BASE_WORD,
        "vfine_at": vfine["base"],
        "kband": (freq["band_15"] - freq["band_0"]) / (BAND_CODES[1] - BAND_CODES[0]),
        "kacq": (freq["base"] - freq["acq_low"]) / (BASE_WORD - blocks.ACQ_WORDS[1]),
        "kvfine": (freq["dac_high"] - freq["base"]) / dvfine,
        "kgearb": freq["gear_b_late"] - freq["gear_b_early"],
        "kgearc": 0.0,
        "kunit": 0.0,
        "amp": amplitude,
        "div_delay": div_delay,
    }
    for name in ("kacq", "kvfine", "kgearb"):
        if not params[name] > 0:
            raise ValueError(f"{name} is {params[name]:.4g}, the bank steps the wrong way")
    if not 0.1 < amplitude < 2:
        raise ValueError(f"the tank swing is {amplitude:.3g} V")
    return params


def read_gain_runs(runs):
    """Frequencies, vfine and swing of the DCO runs' (time, wave), by run name."""
    window = blocks.static_window()
    freq = {name: blocks.frequency(time, wave["tank"], *window)
            for name, (time, wave) in runs.items()}
    vfine = {name: blocks.window_mean(runs[name][0], runs[name][1]["vfine"], *window)
             for name in ("base", "dac_high")}
    amplitude = swing(runs["base"][0], runs["base"][1]["tank"], *window)
    return freq, vfine, amplitude


def divider_delay(path):
    """Input crossing to div edge at 3.2 GHz, traced through every stage."""
    time, columns = read_wrdata(path, DIV_SIGNALS + ["v(vdd)"])
    vdd = float(np.median(columns["v(vdd)"]))
    peak = float(np.max(np.abs(columns[div_measure.INPUT])))
    if peak < 0.05:
        raise WaveError(f"{path}: input peak {peak:.3g} V, no input signal")
    edges = {div_measure.INPUT: div_measure.rising_edges(
        time, columns[div_measure.INPUT], -0.2 * peak, 0.2 * peak)}
    for name in div_measure.STAGES:
        edges[name] = div_measure.rising_edges(time, columns[name], 0.3 * vdd, 0.7 * vdd)
    if len(edges["v(div)"]) < 2:
        raise WaveError(f"{path}: the divider gave {len(edges['v(div)'])} edges, fewer than two")
    try:
        return div_measure.trace_delay(edges)
    except div_measure.MeasureError as error:
        raise WaveError(f"{path}: {error}") from None


def write(path, params, source):
    """The parameters as a deck fragment that says what generated it."""
    lines = [f"* Generated by {source}; do not edit"]
    lines += [f".param {name}={value:.8g}" for name, value in params.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    dco_log, div_log, out = argv
    try:
        params = fit(dco_log, div_log)
    except (OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write(out, params, f"trisco/fit.py from {dco_log} and {div_log}")
    print(f"fit: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
