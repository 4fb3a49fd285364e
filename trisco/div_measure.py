"""Divide-by-32 sweep figures"""
import pathlib
import re
import sys

import numpy as np

from trisco import waves

RATIO = 32
PERIODS = 3
MIN_CYCLES = 120
DELAY_MHZ = 3200
INPUT = "v(inp,inn)"
STAGES = ["v(xdut.clk1)", "v(xdut.clk2)", "v(xdut.clk4)", "v(div)"]
NAMES = [INPUT] + STAGES + ["v(vdd)", "i(vdd)"]


class MeasureError(ValueError):
    pass


def rising_edges(time, value, low, high):
    """Mid-level rising crossings of full transitions from below low to above high.

    A step that only wanders between low and high is ignored, so a stage that
    has stopped toggling gives no edges.
    """
    middle = 0.5 * (low + high)
    edges = []
    armed = False
    for index in range(1, len(value)):
        if value[index] < low:
            armed = True
        elif armed and value[index] > high:
            armed = False
            back = index
            while back > 0 and value[back - 1] >= middle:
                back -= 1
            if back == 0:
                continue
            t0, t1 = time[back - 1], time[back]
            v0, v1 = value[back - 1], value[back]
            edges.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def read_point(path, mhz):
    """Edges of every stage and the supply trace of one sweep point."""
    time, columns = waves.read_wrdata(path, NAMES)
    vdd = float(np.median(columns["v(vdd)"]))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"{path}: supply {vdd:.3g} V is not a corner supply")

    # input zero crossings with hysteresis at 20 % of the peak
    peak = float(np.max(np.abs(columns[INPUT])))
    if peak < 0.05:
        raise MeasureError(f"{path}: input peak {peak:.3g} V, no input signal")
    edges = {INPUT: rising_edges(time, columns[INPUT], -0.2 * peak, 0.2 * peak)}
    for name in STAGES:
        edges[name] = rising_edges(time, columns[name], 0.3 * vdd, 0.7 * vdd)

    # the waveform must be this point's and long enough
    cycles = len(edges[INPUT])
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{path}: {cycles} input cycles, the bench must run {MIN_CYCLES}")
    measured = (cycles - 1) / (edges[INPUT][-1] - edges[INPUT][0]) / 1e6
    if abs(measured / mhz - 1) > 0.01:
        raise MeasureError(f"{path}: input runs at {measured:.0f} MHz, not {mhz} MHz")
    return time, columns, edges


def cycle_counts(edges):
    """Input cycles between consecutive rising edges of div."""
    inputs, outputs = edges[INPUT], edges["v(div)"]
    return [int(np.count_nonzero((inputs >= start) & (inputs < stop)))
            for start, stop in zip(outputs[:-1], outputs[1:])]


def divides(counts):
    return len(counts) >= PERIODS and all(count == RATIO for count in counts)


def fmax_mhz(results):
    """Highest frequency up to which every point of the sweep divides by 32."""
    best = None
    for mhz in sorted(results):
        if not results[mhz]:
            break
        best = mhz
    if best is None:
        raise MeasureError("no frequency of the sweep divides by 32")
    return best


def trace_delay(edges):
    """Mean time from the input crossing that starts each div edge to that edge.

    Each edge is followed back to the latest rising edge of the stage before
    it, which holds while every stage is faster than its own input period.
    """
    delays = []
    for stop in edges["v(div)"][1:]:
        start = stop
        for name in reversed([INPUT] + STAGES[:-1]):
            before = edges[name][edges[name] <= start]
            if len(before) == 0:
                break
            start = before[-1]
        else:
            delays.append(stop - start)
    if not delays:
        raise MeasureError("no div edge traces back to an input crossing")
    return float(np.mean(delays))


def supply_current(time, columns, edges):
    """Mean supply current over whole output periods, positive into the chain."""
    outputs = edges["v(div)"]
    window = (time >= outputs[0]) & (time <= outputs[-1])
    drawn = -columns["i(vdd)"][window]
    return float(np.trapezoid(drawn, time[window]) / (outputs[-1] - outputs[0]))


def sweep_files(run):
    found = {}
    for path in pathlib.Path(run).glob("sweep_*"):
        match = re.fullmatch(r"sweep_(\d+)", path.name)
        if not match:
            raise MeasureError(f"{path}: not a sweep file name")
        found[int(match.group(1))] = path
    if not found:
        raise MeasureError(f"{run}: no sweep files")
    if DELAY_MHZ not in found:
        raise MeasureError(f"{run}: no sweep point at {DELAY_MHZ} MHz")
    return found


def measure(run):
    results = {}
    figures = {}
    for mhz, path in sorted(sweep_files(run).items()):
        time, columns, edges = read_point(path, mhz)
        counts = cycle_counts(edges)
        results[mhz] = divides(counts)
        verdict = "divides by 32" if results[mhz] else "fails"
        print(f"div_measure: {mhz / 1000:.2f} GHz, cycles per output {counts}, {verdict}", flush=True)
        if mhz == DELAY_MHZ:
            if not results[mhz]:
                raise MeasureError(f"no delay or current: the chain fails at {mhz} MHz")
            figures["delay_ps"] = trace_delay(edges) * 1e12
            figures["idd_ma"] = supply_current(time, columns, edges) * 1e3
    figures["fmax_ghz"] = fmax_mhz(results) / 1000
    return figures


def main(run):
    try:
        figures = measure(run)
    except (MeasureError, waves.WaveError) as error:
        print(f"div_measure: {error}", file=sys.stderr)
        return 1
    for name in ("fmax_ghz", "delay_ps", "idd_ma"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
