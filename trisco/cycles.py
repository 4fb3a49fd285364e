"""Ten reference cycles on transistors started in gear B, with opposite phase errors."""
import argparse
import os
import pathlib
import sys

import numpy as np

from trisco import lockmeas, loop, loop_post, spice
from trisco.spice import figures
from trisco.waves import WaveError, crossings, read_wrdata

SIGNALS = ["tank", "ref_clk", "early"]

# Phase error of each run, either side of the aimed decision point. Gear B
# moves each run about 1.5 ps a cycle, and the reference buffer's edge drifts
# by up to 30 ps (slow) over the first cycles as its AC coupling settles, the
# same in both runs. With 55 ps neither run crosses the point within the ten
# cycles while the aim is within 10 ps, so the difference moves every cycle.
ERROR = 55e-12

# The run ends just after the tenth closed reference edge (near 113 ns), so the
# last cycle gives a phase but no count
STOP = "115n"


def run_table(folder):
    time, wave = read_wrdata(folder / "loop_waves.txt", SIGNALS)
    vdd = float((folder / "vdd.txt").read_text().split()[-1])
    ref_edges = crossings(time, wave["ref_clk"], vdd / 2, rising=True)
    dco_edges = crossings(time, wave["tank"], 0.0, rising=True)
    edges, phase = lockmeas.edge_phases(ref_edges, dco_edges)
    closed = edges > loop_post.CLOSED_AFTER
    if np.count_nonzero(closed) < 10:
        raise lockmeas.LockError(f"{folder.name}: {np.count_nonzero(closed)} cycles after the loop closed")

    # Count the DCO cycles of the closed cycles that end inside the run
    table_edges, _, count, _ = lockmeas.edge_table(ref_edges, dco_edges, time, wave["early"], vdd)
    count = count[table_edges > loop_post.CLOSED_AFTER]
    if len(count) < 9:
        raise lockmeas.LockError(f"{folder.name}: {len(count)} whole cycles after the loop closed")
    return phase[closed][:10], count[:9]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", default="build/run/cycles")
    args = parser.parse_args(argv)
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()

    try:
        preset = loop.find_preset(base, args.corner)
        jobs = []
        for sign, name in ((+1, "plus"), (-1, "minus")):
            skew = preset["skew"] - loop.START_ERROR + sign * ERROR
            params = {"tstop": STOP, "trst": "0.5n", "skew": f"{skew * 1e12:.2f}p",
                      "tdrst": f"{preset['tdrst'] * 1e12:.1f}p"}
            cosim = {"integ": preset["integ"], "acq": preset["acq"]}
            conditions = {"xpll.vfine": f"{preset['vfine']:.5f}"}
            jobs.append((base / name, loop.bench_command(base / name, args.corner, params, cosim,
                                                         conditions)))
        print("cycles: two runs from opposite phase errors", flush=True)
        loop.run_parallel(jobs)
        phase_plus, count_plus = run_table(base / "plus")
        phase_minus, count_minus = run_table(base / "minus")
        result = lockmeas.correction_figures(phase_plus, phase_minus, count_plus, count_minus)
        power = [figures((base / name / "run.log").read_text())["power_mw"]
                 for name in ("plus", "minus")]
    except (loop.PresetError, lockmeas.LockError, WaveError, OSError, ValueError,
            KeyError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        return 1
    with open(base / "cycles.txt", "w") as table:
        table.write("cycle phase_plus_ps phase_minus_ps count_plus count_minus\n")
        for k in range(len(phase_plus)):
            counts = (f"{count_plus[k]} {count_minus[k]}" if k < len(count_plus)
                      else "- -")
            table.write(f"{k} {phase_plus[k] * 1e12:.3f} {phase_minus[k] * 1e12:.3f} {counts}\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"power_mw = {max(power):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed(main))
