"""Block figures for the loop model from short transistor runs."""
import math
import pathlib

import numpy as np

from trisco import div_measure
from trisco.waves import WaveError, crossings, read_wrdata

# Step times of the DCO run in ns, passed to the deck as s1 to s12
STEPS = [5.5, 7.7, 9.9, 12.6, 15.3, 18.0, 20.7, 23.4, 26.1, 29.8, 33.5, 37.2]
START = 4.0
SETTLE = 0.7
DAC_STEP = 4
DAC_SAMPLES = (4.0, 12.0, 20.0)
DAC_WINDOWS = ((2.0, 4.0), (20.0, 22.0))
DCO_STOP = STEPS[-1] + 24.0
SWEEP_CODES = (0, 5, 10, 15)
SWEEP_STOP = STEPS[2] + 2.5
PUSH_STOP = STEPS[0]
PUSH_STEP = 0.02

SIGNALS = ["tank", "vfine", "clk1", "clk2", "clk4", "div"]


class BlockError(ValueError):
    pass


def step_params():
    return {f"s{k + 1}": f"{value:g}n" for k, value in enumerate(STEPS)}


def dco_windows():
    """Frequency windows of the DCO run in ns, named by their state."""
    names = ["base", "acq_up", "acq_down", "gear_b_late", "gear_b_early", "gear_b_late2",
             "gear_c_late", "gear_c_early", "gear_c_late2", "track_late", "track_early",
             "track_late2"]
    edges = [START - SETTLE] + STEPS
    return {name: (edges[k] + SETTLE, edges[k + 1]) for k, name in enumerate(names)}


def sweep_windows():
    edges = [START - 1.0] + STEPS[:3] + [SWEEP_STOP]
    return {code: (edges[k] + 1.0, edges[k + 1]) for k, code in enumerate(SWEEP_CODES)}


def frequency(time, tank, start, stop):
    """Mean frequency over a window from a straight-line fit to the rising zero crossings."""
    edges = crossings(time, tank, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise BlockError(f"{len(edges)} tank crossings between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if period <= 0:
        raise BlockError("the tank crossings do not advance")
    return 1 / period


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def exponential(first, second, third, spacing):
    """Time constant and final value of a first-order step from three equally spaced samples."""
    rise, later = second - first, third - second
    if rise == 0 or later / rise <= 0 or later / rise >= 1:
        raise BlockError(f"samples {first:.5g}, {second:.5g}, {third:.5g} are not a "
                         "first-order settling")
    ratio = later / rise
    tau = -spacing / math.log(ratio)
    return tau, third + later * ratio / (1 - ratio)


def step_between(late, early, late2):
    """Frequency step from late to early, with a linear drift cancelled by the return."""
    return 0.5 * (late + late2) - early


def dco_figures(time, wave):
    """Bank gains, vfine gain, DAC step and pole, and the base frequency from one run."""
    freq = {name: frequency(time, wave["tank"], a * 1e-9, b * 1e-9)
            for name, (a, b) in dco_windows().items()}
    figures = {
        "f_base": freq["base"],
        "k_acq": 0.5 * (freq["acq_up"] - freq["acq_down"]),
        "k_gear_b": step_between(freq["gear_b_late"], freq["gear_b_early"], freq["gear_b_late2"]),
        "k_gear_c": step_between(freq["gear_c_late"], freq["gear_c_early"], freq["gear_c_late2"]),
        "k_track": step_between(freq["track_late"], freq["track_early"], freq["track_late2"]) / 15,
    }

    # DAC step from code 8 to 12 into the fine bank
    step = STEPS[-1]
    samples = [window_mean(time, wave["vfine"], (step + t - 0.5) * 1e-9, (step + t + 0.5) * 1e-9)
               for t in DAC_SAMPLES]
    tau, final = exponential(*samples, (DAC_SAMPLES[1] - DAC_SAMPLES[0]) * 1e-9)
    middle = window_mean(time, wave["vfine"], (step - 2.0) * 1e-9, step * 1e-9)
    figures["tau_dac"] = tau
    figures["dac_mid"] = middle
    figures["dac_lsb"] = (final - middle) / DAC_STEP
    points = []
    for a, b in DAC_WINDOWS:
        points.append((window_mean(time, wave["vfine"], (step + a) * 1e-9, (step + b) * 1e-9),
                       frequency(time, wave["tank"], (step + a) * 1e-9, (step + b) * 1e-9)))
    (v1, f1), (v2, f2) = points
    if abs(v2 - v1) < 1e-3:
        raise BlockError(f"vfine moved {abs(v2 - v1) * 1e3:.2f} mV between the windows")
    figures["k_vfine"] = (f2 - f1) / (v2 - v1)
    if figures["dac_lsb"] <= 0 or figures["k_acq"] <= 0:
        raise BlockError("the DAC or the acquisition bank steps the wrong way")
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
    if len(edges[div_measure.STAGES[3]]) < 3:
        raise BlockError("the divider gave fewer than three edges")
    try:
        return div_measure.trace_delay(edges)
    except div_measure.MeasureError as error:
        raise BlockError(str(error)) from None


def band_table(points):
    """Frequency of all 16 coarse codes from a few measured ones.

    A binary capacitor bank adds capacitance in proportion to its code, so
    1/f^2 is fitted as a straight line in the code. Returns the table and the
    largest misfit of a measured code in Hz.
    """
    codes = np.array(sorted(points), dtype=float)
    if len(codes) < 3:
        raise BlockError("at least three coarse codes are needed for the band table")
    freqs = np.array([points[int(code)] for code in codes])
    if np.any(freqs <= 0):
        raise BlockError("a coarse code has no frequency")
    slope, offset = np.polyfit(codes, freqs ** -2, 1)
    if slope <= 0:
        raise BlockError("the frequency does not fall with the coarse code")
    table = (offset + slope * np.arange(16)) ** -0.5
    misfit = float(np.max(np.abs(table[codes.astype(int)] - freqs)))
    return table, misfit


def read_dco(folder):
    return read_wrdata(pathlib.Path(folder) / "dco_waves.txt", SIGNALS)


def sweep_frequencies(time, wave):
    return {code: frequency(time, wave["tank"], a * 1e-9, b * 1e-9)
            for code, (a, b) in sweep_windows().items()}


def base_frequency(time, wave):
    a, b = dco_windows()["base"]
    return frequency(time, wave["tank"], a * 1e-9, b * 1e-9)


def supply_sensitivity(low, high, step):
    """Change per volt between two supply values step apart."""
    if not step > 0:
        raise BlockError("the supply step must be positive")
    return (high - low) / step
