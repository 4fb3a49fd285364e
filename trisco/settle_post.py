"""Milestones of the behavioural settling run."""
import pathlib
import sys

import numpy as np

from trisco.waves import WaveError, crossings, read_wrdata

SIGNALS = ["freq", "state", "acq", "dac", "v(lock)", "v(early)", "v(ref_clk)"]
STATES = {"acquisition": 1, "gear_a": 2, "gear_b": 3, "gear_c": 4, "tracking": 5}
NAMES = {0: "start", 6: "search", 7: "fail", **{value: name for name, value in STATES.items()}}
FNOM = 3.2e9
TAIL = 200e-9
CYCLE = 10e-9
READ = 5e-9


def codes(state, vdd):
    """State codes from the state written as volts."""
    return np.rint(state / vdd).astype(int)


def milestones(time, state, vdd):
    """First time each state is entered, from the state code written as volts."""
    code = codes(state, vdd)
    found = {}
    for name, value in STATES.items():
        hits = np.nonzero(code == value)[0]
        if hits.size == 0:
            raise WaveError(f"the run never reached {name}")
        found[name] = time[hits[0]]
    order = [found[name] for name in STATES]
    if any(b < a for a, b in zip(order, order[1:])):
        raise WaveError("the states came out of order")
    return found


def entries(time, state, vdd):
    """Every change of state as (time, name), the first sample's state included."""
    code = codes(state, vdd)
    if np.any((code < 0) | (code > 7)):
        raise WaveError("state code outside 0 to 7")
    changes = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1))
    return [(time[i], NAMES[code[i]]) for i in changes]


def lock_rise(time, lock, vdd):
    """First time lock rises through half the supply, or None."""
    high = lock > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if rises.size == 0:
        return None
    i = rises[0]
    return time[i] + (vdd / 2 - lock[i]) / (lock[i + 1] - lock[i]) * (time[i + 1] - time[i])


def final_error(time, freq, span=TAIL):
    """Mean frequency error over the last span, weighted by time, Hz."""
    tail = time >= time[-1] - span
    if tail.sum() < 2 or time[-1] - time[0] < span:
        raise WaveError(f"the run is shorter than the {span * 1e9:.0f} ns it is averaged over")
    return np.trapezoid(freq[tail] - FNOM, time[tail]) / (time[tail][-1] - time[tail][0])


def visits(time, state, early, ref_clk, vdd):
    """Each stay in a state as (name, first edge, last edge, cycles, longest run of equal decisions).

    The decision is read half a reference cycle after each rising edge,
    long after the latch has settled, and the state just after the edge.
    """
    edges = crossings(time, ref_clk, vdd / 2)
    edges = edges[edges + READ < time[-1]]
    if len(edges) < 2:
        raise WaveError("fewer than two reference edges")
    decided = np.interp(edges + READ, time, early) > vdd / 2
    code = codes(np.interp(edges + 1e-9, time, state), vdd)
    bounds = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1, [len(code)]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        flips = np.nonzero(np.diff(decided[first:last]))[0]
        runs = np.diff(np.concatenate(([0], flips + 1, [last - first])))
        found.append((NAMES[code[first]], edges[first], edges[last - 1], last - first, int(runs.max())))
    return found


def cycle_means(time, value, starts, cycle=None):
    """Mean of value over each cycle from the given start times, weighted by time."""
    cycle = CYCLE if cycle is None else cycle
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    ends = starts + cycle
    if np.any(ends > time[-1] * (1 + 1e-12)) or np.any(starts < time[0]):
        raise WaveError("a cycle lies partly outside the run")
    return (np.interp(ends, time, area) - np.interp(starts, time, area)) / cycle


def main(run):
    run = pathlib.Path(run)
    print(f"settle: reading {run / 'settle_waves.txt'}", flush=True)
    try:
        time, wave = read_wrdata(run / "settle_waves.txt", SIGNALS)
        vdd = float((run / "vdd.txt").read_text().split()[-1])
        changes = entries(time, wave["state"], vdd)
        error = final_error(time, wave["freq"])
        locked = lock_rise(time, wave["v(lock)"], vdd)
        stays = visits(time, wave["state"], wave["v(early)"], wave["v(ref_clk)"], vdd)
    except (WaveError, OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # Print and keep the milestones
    lines = [f"entry {name} at {at * 1e6:.4f} us" for at, name in changes]
    lines += [f"stay {name} {first * 1e6:.3f} to {last * 1e6:.3f} us, {cycles} cycles, longest run {run}"
              for name, first, last, cycles, run in stays]
    lines.append(f"final_freq_error_khz = {error / 1e3:.4g}")
    lines.append(f"t_lock_us = {locked * 1e6:.4g}" if locked is not None else "lock never rose")
    try:
        found = milestones(time, wave["state"], vdd)
        lines += [f"t_{name}_us = {value * 1e6:.4g}" for name, value in found.items()]
    except WaveError as missed:
        found = None
        lines.append(f"settle: {missed}")
    for line in lines:
        print(line)
    (run / "settle_milestones.txt").write_text("\n".join(lines) + "\n")

    # Table for the plot, one row a reference cycle, frequency as the cycle's mean
    grid = np.arange(time[0], time[-1] - CYCLE, CYCLE)
    picks = np.searchsorted(time, grid)
    means = cycle_means(time, wave["freq"], grid)
    with open(run / "settle_words.txt", "w") as table:
        table.write("time_us freq_mhz acq dac state lock\n")
        for i, mean in zip(picks, means):
            table.write(f"{time[i] * 1e6:.5f} {(mean - FNOM) / 1e6:.4f} "
                        f"{wave['acq'][i] / vdd:.0f} {wave['dac'][i] / vdd:.0f} "
                        f"{wave['state'][i] / vdd:.0f} {int(wave['v(lock)'][i] > vdd / 2)}\n")

    # Fail a run that misses tracking or lock
    if found is None or locked is None:
        print("settle: the run did not reach tracking and lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
