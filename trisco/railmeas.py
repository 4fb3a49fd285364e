"""Quiet-rail figures from the rail bench"""
import pathlib
import sys

import numpy as np

from trisco.spice import figures

PERIOD = 10e-9
FIRST_EDGE = 101e-9
GRID = 5e-12

# Recovery band, a tenth of the 1 mV that the rail may move
TOLERANCE = 1e-4

# Four DCO cycles, so the tank's 3.2 and 6.4 GHz feedthrough averages out
SMOOTH = 1.25e-9


class RailError(ValueError):
    pass


def read_waves(path, names=("v(vdrv)", "v(vctl)")):
    """Time and the named columns of a wrdata file written with vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RailError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise RailError(f"{path}: no header line starting with time")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise RailError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RailError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RailError(f"{path}:{number}: not numbers: {' '.join(fields)}") from None
    if len(rows) < 2:
        raise RailError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RailError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


def difference(time_a, values_a, time_b, values_b, step=GRID):
    """Run a minus run b on a common uniform grid."""
    start = max(time_a[0], time_b[0])
    stop = min(time_a[-1], time_b[-1])
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time_a, values_a) - np.interp(grid, time_b, values_b)


def cycle_means(time, values, count, first=FIRST_EDGE, period=PERIOD):
    """Mean of each reference cycle from the first pattern edge on."""
    if first + count * period > time[-1] + 1e-15:
        raise RailError(f"{count} cycles from {first * 1e9:g} ns run past the data "
                        f"at {time[-1] * 1e9:g} ns")
    means = []
    for cycle in range(count):
        start = first + cycle * period
        inside = (time >= start) & (time < start + period)
        if inside.sum() < 2:
            raise RailError(f"cycle {cycle} holds fewer than two samples")
        means.append(float(np.mean(values[inside])))
    return means


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RailError("no values to pick the worst from")
    return max(values, key=abs)


def smoothed(time, values, window=SMOOTH):
    """Trailing mean over one window, on a uniform grid."""
    step = time[1] - time[0]
    width = max(1, int(round(window / step)))
    kernel = np.ones(width) / width
    return np.convolve(values, kernel)[:len(values)]


def recovery(time, values, last_edge, tolerance=TOLERANCE, window=SMOOTH):
    """Time from the last pattern edge until the smoothed difference stays in band.

    Raises RailError when the run ends before the difference has settled.
    """
    if last_edge >= time[-1]:
        raise RailError("the last edge is past the end of the data")
    smooth = smoothed(time, values, window)
    after = time > last_edge
    outside = after & (np.abs(smooth) > tolerance)
    if not outside.any():
        return 0.0
    last_out = np.nonzero(outside)[0][-1]
    if last_out >= len(time) - 1 - int(round(window / (time[1] - time[0]))):
        raise RailError(f"not back within {tolerance * 1e3:g} mV by the end of the run")
    return float(time[last_out + 1] - last_edge)


def rail_figures(pattern, held, cycles):
    """Levels, movement and recovery of vdrv and vctl, from the two runs.

    The last cycle starts at the last edge, which returns the codes to their
    held values, so the level at the end of the pattern is the cycle before.
    """
    if cycles < 2:
        raise RailError(f"{cycles} pattern cycles, at least two are needed")
    time_p, waves_p = pattern
    time_h, waves_h = held
    last_edge = FIRST_EDGE + (cycles - 1) * PERIOD
    result = {}
    for name, label in (("v(vdrv)", "vdrv"), ("v(vctl)", "vctl")):
        grid, delta = difference(time_p, waves_p[name], time_h, waves_h[name])
        means = cycle_means(grid, delta, cycles)
        inside = (time_h >= FIRST_EDGE) & (time_h < FIRST_EDGE + cycles * PERIOD)
        result[f"{label}_v"] = float(np.mean(waves_h[name][inside]))
        result[f"{label}_move_mv"] = worst(means) * 1e3
        result[f"{label}_end_mv"] = means[-2] * 1e3
        if label == "vdrv":
            result["vdrv_recovery_ns"] = recovery(grid, delta, last_edge) * 1e9
    return result


def main(run):
    run = pathlib.Path(run)
    log = run / "run.log"
    if not log.is_file():
        print(f"railmeas: {log} is missing", file=sys.stderr)
        return 1
    cycles = figures(log.read_text()).get("pattern_cycles")
    if cycles is None:
        print("railmeas: the log gives no pattern_cycles", file=sys.stderr)
        return 1
    print(f"railmeas: {int(cycles)} pattern cycles in {run}", flush=True)
    try:
        result = rail_figures(read_waves(run / "rail_pattern.txt"),
                              read_waves(run / "rail_held.txt"), int(cycles))
    except RailError as error:
        print(f"railmeas: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
