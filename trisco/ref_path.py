"""Reference path: shift of the sampler's decision instant under supply ripple."""
import argparse
import os
import pathlib
import sys

import numpy as np

from trisco import loop, spice

DECK = "benches/ref_path.sp"
PERIOD = 1 / 3.2e9
EDGES = 10
RIPPLE = 10e-3

# Reference edge delays of the coarse scan: one DCO period in tenths
SCAN_START = 0.25e-9

# Bisection from the fine scan's bracket widened either side, so that a ripple
# shift of a few picoseconds stays inside; 9 halvings leave about 0.02 ps
MARGIN = 4e-12
HALVINGS = 9


class RefPathError(RuntimeError):
    pass


def decisions(figures, vdd, edges=EDGES):
    """Early decisions of the measured edges from a run's figures."""
    missing = [k for k in range(edges) if f"decision_{k}" not in figures]
    if missing:
        raise RefPathError(f"no decision for edges {missing}")
    levels = np.array([figures[f"decision_{k}"] for k in range(edges)])
    if not np.all(np.isfinite(levels)):
        raise RefPathError("a decision is not a number")
    undecided = np.abs(levels - vdd / 2) < 0.25 * vdd
    if undecided.any():
        raise RefPathError(f"edges {list(np.flatnonzero(undecided))} left early between levels")
    return levels > vdd / 2


def rising_flip(delays, early):
    """Bracket (low, high) of the delay where early goes from 0 to 1.

    The delays span one DCO period in equal steps, so the scan closes cyclically
    and must show exactly one rise and one fall of the decision.
    """
    delays = np.asarray(delays, dtype=float)
    early = np.asarray(early, dtype=bool)
    step = delays[1] - delays[0]
    if not np.allclose(np.diff(delays), step) or step <= 0:
        raise RefPathError("the scan delays are not evenly spaced and rising")
    rises = [k for k in range(len(early)) if early[k] and not early[k - 1]]
    falls = [k for k in range(len(early)) if not early[k] and early[k - 1]]
    if len(rises) != 1 or len(falls) != 1:
        raise RefPathError(f"the scan shows {len(rises)} rising and {len(falls)} falling "
                           "decision flips, not one of each")
    k = rises[0]
    return delays[k] - step, delays[k]


def fine_flip(delays, early):
    """Bracket of the flip in a fine scan, which must go once from late to early."""
    early = np.asarray(early, dtype=bool)
    if early[0] or not early[-1] or np.any(np.diff(early.astype(int)) < 0):
        raise RefPathError("the fine scan does not flip once from late to early")
    k = int(np.argmax(early))
    return delays[k - 1], delays[k]


def drift(figures, marks=(20e-9, 50e-9, 80e-9)):
    """Buffer delay at each mark less that of the last cycle before the measured edges."""
    delays = {}
    for name, value in figures.items():
        if name.startswith("buffer_delay_cycle_"):
            delays[int(name.rsplit("_", 1)[1])] = value
    if not delays:
        raise RefPathError("the run gave no buffer delays")
    last = max(delays)
    if delays[last] <= 0 or not np.isfinite(delays[last]):
        raise RefPathError(f"the buffer delay of cycle {last} was not measured")
    result = {}
    for mark in marks:
        cycle = int(round(mark / 10e-9))
        if cycle not in delays or cycle >= last:
            raise RefPathError(f"no buffer delay at {mark * 1e9:.0f} ns before cycle {last}")
        if delays[cycle] <= 0:
            raise RefPathError(f"the buffer delay at {mark * 1e9:.0f} ns was not measured")
        result[f"drift_after_{mark * 1e9:.0f}ns_ps"] = delays[cycle] - delays[last]
    return result


def bisect(run, low, high, halvings=HALVINGS):
    """Flip delay of every edge by bisection, all edges in each run.

    run(delays) gives the early decision of each edge, for an array of delays of
    any shape. Early is 0 at the low end and 1 at the high end; an edge whose
    probes all fell on one side has its flip outside the bracket and fails.
    """
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    went_low = np.zeros(low.shape, dtype=bool)
    went_high = np.zeros(low.shape, dtype=bool)
    for step in range(halvings):
        middle = (low + high) / 2
        early = np.asarray(run(middle), dtype=bool)
        if early.shape != middle.shape:
            raise RefPathError(f"{early.size} decisions for {middle.size} edges")
        high = np.where(early, middle, high)
        low = np.where(early, low, middle)
        went_high |= early
        went_low |= ~early
        print(f"ref_path: halving {step + 1} of {halvings}", flush=True)
    outside = ~(went_low & went_high)
    if outside.any():
        raise RefPathError(f"{np.count_nonzero(outside)} edges flip outside the bracket")
    return (low + high) / 2


def ripple_figures(flip_plus, flip_minus, ripple=RIPPLE):
    """Decision-instant shift under the ripple, from flips at both ripple signs.

    A later flip means the reference edge had to come later for the same decision,
    so the decision instant moved earlier. Edge k sits at a ripple phase of
    k/N of a period. The shift's peak-to-peak is taken both as the span over the
    phases and from the ripple-frequency component fitted to them, and the larger
    is divided by the ripple's peak-to-peak.
    """
    flip_plus = np.asarray(flip_plus, dtype=float)
    flip_minus = np.asarray(flip_minus, dtype=float)
    if flip_plus.shape != flip_minus.shape or flip_plus.size < 4:
        raise RefPathError("the two ripple passes need the same edges, at least four")
    shift = -(flip_plus - flip_minus) / 2
    n = shift.size
    phase = 2 * np.pi * np.arange(n) / n
    component = 2 / n * np.sum(shift * np.exp(-1j * phase))
    span = shift.max() - shift.min()
    fitted = 2 * abs(component)
    worst = max(span, fitted)
    return {
        "shift_span_ps": span * 1e12,
        "shift_fit_pp_ps": fitted * 1e12,
        "shift_phase_deg": float(np.degrees(np.angle(component))),
        "ref_path_ps_per_mv": worst * 1e12 / (2 * ripple * 1e3),
    }


def deck_runner(base, corner, name, extra):
    """A function that runs the deck once for a set of edge delays."""
    count = [0]

    def run(delays):
        folder = base / f"{name}{count[0]:02d}"
        count[0] += 1
        params = {f"d{k}": f"{d * 1e12:.4f}p" for k, d in enumerate(delays)}
        params["dnom"] = f"{np.mean(delays) * 1e12:.4f}p"
        params.update(extra)
        command = loop.bench_command(folder, corner, params, {}, deck=DECK)
        return folder, command

    return run


def figures_of(folder):
    text = (folder / "bench.log").read_text()
    vdd = float((folder / "vdd.txt").read_text().split()[-1])
    return spice.figures(text), vdd


def run_pair(runs, delays_pair, side_by_side=True):
    """Run the ripple passes, side by side or one after the other; their early decisions."""
    jobs = [run(delays) for run, delays in zip(runs, delays_pair)]
    for batch in ([jobs] if side_by_side else [[job] for job in jobs]):
        loop.run_parallel(batch)
    return [decisions(*figures_of(folder)) for folder, _ in jobs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", default="build/run/ref_path")
    parser.add_argument("--tsettle", default="300n")
    parser.add_argument("--tstep", default="10p")
    parser.add_argument("--serial", action="store_true", help="one simulation at a time")
    parser.add_argument("--margin", type=float, default=MARGIN,
                        help="seconds either side of the ripple-free bracket")
    parser.add_argument("--halvings", type=int, default=HALVINGS)
    args = parser.parse_args(argv)
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()
    common = {"tsettle": args.tsettle, "tstep": args.tstep}

    try:
        # Bracket the rising flip without ripple, over a DCO period, then over the
        # coarse step
        scan = SCAN_START + np.arange(EDGES) * PERIOD / EDGES
        for name in ("coarse", "fine"):
            print(f"ref_path: {name} scan at {args.corner}", flush=True)
            folder, command = deck_runner(base, args.corner, name, {**common, "ripple": 0})(scan)
            loop.run_parallel([(folder, command)])
            found, vdd = figures_of(folder)
            early = decisions(found, vdd)
            if name == "coarse":
                for mark, value in drift(found).items():
                    print(f"{mark} = {value:.4g}")
                low, high = rising_flip(scan, early)
                scan = np.linspace(low - args.margin, high + args.margin, EDGES)
            else:
                low, high = fine_flip(scan, early)
        print(f"ref_path: flip between {low * 1e12:.2f} and {high * 1e12:.2f} ps", flush=True)
        for name in ("ref_clk_rise_ps", "ref_buf_power_uw"):
            if name not in found:
                raise RefPathError(f"the scan run gave no {name}")
            print(f"{name} = {found[name]:.6g}")

        # Bisect every edge at both ripple signs, the two passes side by side
        runs = [deck_runner(base, args.corner, name, {**common, "rsign": sign})
                for name, sign in (("plus", 1), ("minus", -1))]
        flips = bisect(lambda middle: np.array(run_pair(runs, middle, not args.serial)),
                       np.full((2, EDGES), low - args.margin), np.full((2, EDGES), high + args.margin),
                       args.halvings)
        figures = ripple_figures(*flips)
    except (RefPathError, loop.PresetError, OSError, ValueError) as error:
        print(f"ref_path: {error}", file=sys.stderr)
        return 1
    for k in range(EDGES):
        print(f"ref_path: edge {k}, flip {flips[0][k] * 1e12:.3f} ps with the ripple, "
              f"{flips[1][k] * 1e12:.3f} ps against it", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
