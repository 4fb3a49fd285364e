"""Gear and tracking steps against the frequency held before each gear"""
import pathlib
import sys

import numpy as np

from trisco.blocks import fine_crossings
from trisco.spice import figures
from trisco.waves import WaveError, read_wrdata

GEARS = ("gear_b", "gear_c", "track")

# Mean offset allowed in a gear, as a share of its step
LIMIT = 0.10

# Smallest step taken as a switching gear, a tenth of one tracking unit
MIN_STEP = 1e3

# Edges are tanh steps centred 10 ps after their nominal time
EDGE_DELAY = 10e-12

SCHEDULE = ("schedule_start_ns", "decision_period_ns", "decisions_per_gear", "tracking_units")


class GearError(ValueError):
    pass


def read_tank(path):
    try:
        time, columns = read_wrdata(path, ["tank"])
    except WaveError as error:
        raise GearError(str(error)) from None
    return time, columns["tank"]


def phase_before(edges, bounds):
    """Phase in cycles at each bound, carried on from the last two crossings before it.

    Carrying the last whole cycle forward keeps a frequency change that starts
    at the bound out of the cycle before it, which interpolation across the
    bound would split between two periods.
    """
    index = np.searchsorted(edges, bounds, side="right") - 1
    if index[0] < 1 or bounds[-1] > edges[-1]:
        raise GearError(f"the tank crossings span {edges[0] * 1e9:.2f} to {edges[-1] * 1e9:.2f} ns, "
                        f"not {bounds[0] * 1e9:.2f} to {bounds[-1] * 1e9:.2f} ns")
    return index + (bounds - edges[index]) / (edges[index] - edges[index - 1])


def period_frequencies(time, tank, bounds):
    """Mean frequency between each pair of neighbouring bounds.

    Rising and falling crossings each give a phase, because an offset on the
    tank moves one against the other, and the two means are averaged.
    """
    bounds = np.asarray(bounds)
    means = []
    for rising in (True, False):
        edges = fine_crossings(time, tank, rising)
        if len(edges) < 4:
            raise GearError(f"{len(edges)} tank crossings, the tank does not oscillate")
        means.append(np.diff(phase_before(edges, bounds)) / np.diff(bounds))
    return (means[0] + means[1]) / 2


def gear_figures(held, geared, schedule):
    """Step, mean offset and its share of the step for each gear, in Hz.

    held and geared are (time, tank) of the run with every gear off and of the
    run with the gears in turn. Each gear lasts decisions_per_gear decisions
    that alternate early and late, starting early.
    """
    start = schedule["schedule_start_ns"] * 1e-9 + EDGE_DELAY
    period = schedule["decision_period_ns"] * 1e-9
    count = int(schedule["decisions_per_gear"])
    if count < 2 or count % 2:
        raise GearError(f"{count} decisions a gear, an even number of at least two is needed")
    if period <= 0:
        raise GearError(f"decision period {period * 1e9:g} ns")

    # Compare every decision period with the held run
    bounds = start + period * np.arange(len(GEARS) * count + 1)
    difference = period_frequencies(*geared, bounds) - period_frequencies(*held, bounds)

    # Split each gear into its early and late decisions
    result = {}
    for index, name in enumerate(GEARS):
        inside = difference[index * count:(index + 1) * count]
        early, late = inside[0::2], inside[1::2]
        step = float(np.mean(late) - np.mean(early))
        offset = float(np.mean(inside))
        if abs(step) < MIN_STEP:
            raise GearError(f"{name}: the step is {step:.3g} Hz, the gear does not switch")
        if step < 0:
            raise GearError(f"{name}: an early decision raises the frequency by "
                            f"{-step / 1e3:.3g} kHz over a late one, the step has the wrong sign")
        result[name] = {"step": step, "offset": offset, "share": offset / step}
    return result


def worst(result):
    """Name of the gear whose mean sits farthest from the frequency before it."""
    if not result:
        raise GearError("no gears to pick the worst from")
    return max(result, key=lambda name: abs(result[name]["share"]))


def read_schedule(log):
    log = pathlib.Path(log)
    if not log.is_file():
        raise GearError(f"{log} is missing")
    values = figures(log.read_text())
    missing = [name for name in SCHEDULE if name not in values]
    if missing:
        raise GearError(f"{log}: no figure {', '.join(missing)}")
    return {name: values[name] for name in SCHEDULE}


def main(run):
    run = pathlib.Path(run)
    try:
        schedule = read_schedule(run / "run.log")
        print(f"gearmeas: {int(schedule['decisions_per_gear'])} decisions a gear, "
              f"{int(schedule['tracking_units'])} tracking units, in {run}", flush=True)
        result = gear_figures(read_tank(run / "gear_steps_held.txt"),
                              read_tank(run / "gear_steps_geared.txt"), schedule)
        worst_gear = worst(result)
    except GearError as error:
        print(f"gearmeas: {error}", file=sys.stderr)
        return 1

    # Print each gear, then the worst against the limit
    scales = {"gear_b": (1e6, "mhz"), "gear_c": (1e3, "khz"), "track": (1e3, "khz")}
    for name, value in result.items():
        scale, unit = scales[name]
        print(f"{name}_step_{unit} = {value['step'] / scale:.6g}")
        print(f"{name}_offset_{unit} = {value['offset'] / scale:.6g}")
        print(f"{name}_offset_pct = {100 * value['share']:.4g}")
    print(f"worst_offset_pct = {100 * result[worst_gear]['share']:.4g}")
    if abs(result[worst_gear]["share"]) > LIMIT:
        print(f"gearmeas: {worst_gear} sits {100 * result[worst_gear]['share']:+.1f} % of its step from the "
              f"frequency before it, over the {100 * LIMIT:g} % allowed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
