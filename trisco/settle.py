"""Behavioural settling run of the loop from preset codes, with its lock figures."""
import argparse
import os
import pathlib
import sys

import numpy as np

from trisco import blocks, fit, lockmeas, loop, loop_post, model, spice
from trisco.waves import WaveError, crossings, read_wrdata

DECK = "benches/settle.sp"
FNOM = 3.2e9
CODES = (6, 10)
SIGNALS = ["freq", "state", "v(early)", "v(ref_clk)", "v(xpll.cycles)", "v(xpll.vfine)"]
GEAR_B = 3

# The reference buffer's inverter rail (vddf) settles over about 0.4 us after
# the reference starts, and moves the edge by 5 to 9 ps. The aim and closed
# runs start it and the other slow nodes at their running values, found from
# the first dither run and a short run of the buffer that starts where that
# run ended, with the rail beyond its resting value.
REF_DECK = "benches/settle_ref.sp"
REF_NODES = ["vddf", "vddc", "vb1", "g1p", "g1n", "sbi"]
RAIL = "vddf"
RAIL_TAU = 400e-9
RAIL_OVERSHOOT = 1.5
RAIL_MIN_STEP = 5e-3
REF_WAVES = "ref_waves.txt"
REF_STOP = "80n"

# Run that measures the DAC under dither. vfine starts at its static value and
# is averaged once 100 ns (about two of the DAC filter's time constants) have
# passed.
DITHER = 160e-9
DITHER_MEAN = 60e-9

# The logic's reset is released at 2 ns, and the loop closes two reference
# edges later, once the release has crossed the logic's synchroniser. From
# its running values the reference buffer's edge still moves about 4 ps over
# the first 70 ns at typical, which the loop follows.
RELEASE = 2e-9
SYNC_EDGES = 2

# Starting phase error aimed for at that edge, beyond the decision point on
# the side where the DCO is late. The decision point is the sampler's
# clock-to-decision delay on the behavioural tank. The values below are where
# this bench found it with the reference buffer started at its running values
# (signoff sim signoff/trisco.toml loop at each corner); the buffer's drift had
# put it at 5.1, 23.1 and 0.5 ps before. The aim allows 10 ps of error, and the
# bench measures the true start from the run's own decisions.
DECISION_PS = {"typ": 1.3, "slow": 9.0, "fast": -2.5}
START_ERROR_PS = 30.0

# Closed run length. With the reference buffer and vfine started at their
# running values the runs at typical and slow reached the decision point 16
# cycles after the loop closed, and the figures need 16 more.
TSTOP = "420n"


def fit_runs(base, corner):
    """Fit the behavioural DCO and divider to short transistor runs at this corner."""
    print("settle: DCO runs at the coarse bank's ends and a divider run", flush=True)
    jobs = model.dco_jobs(base, corner, 0, fit.BAND_RUNS)
    jobs.append(model.command("benches/settle_div.sp", base / "divider", corner))
    model.run_jobs(jobs)
    ends = model.read_dco_runs(base, fit.BAND_RUNS)
    freq = {name: blocks.frequency(time, wave["tank"], *blocks.static_window())
            for name, (time, wave) in ends.items()}
    band = fit.nearest_band(freq["band_0"], freq["band_15"])
    print(f"settle: band {band} is nearest {FNOM / 1e9:g} GHz", flush=True)

    model.run_jobs(model.dco_jobs(base, corner, band, fit.GAIN_RUNS))
    gains, vfine, amplitude = fit.read_gain_runs(model.read_dco_runs(base, fit.GAIN_RUNS))
    delay = fit.divider_delay(base / "divider" / "div_waves.txt")
    params = fit.from_runs({**freq, **gains}, vfine, amplitude, delay, band)
    for name, value in params.items():
        print(f"settle: {name} {value:.6g}", flush=True)
    return params


def line_ends(run, period=10e-9, window=50e-9):
    """Value and slope of every node at a run's end, from one sample a reference cycle.

    The samples fall at the run's start phase, 2.5 ns before a rising reference
    edge, and a straight line is fitted through those of the last window.
    """
    time, wave = run
    stop = time[-1]
    points = np.arange(np.ceil((stop - window) / period - 1e-6),
                       np.floor(stop / period + 1e-6) + 1) * period
    if len(points) < 3 or points[0] < time[0]:
        raise WaveError("the reference buffer run is too short")
    ends = {}
    for node, trace in wave.items():
        slope, offset = np.polyfit(points - points[-1], np.interp(points, time, trace), 1)
        ends[node] = (offset, slope)
    return ends


def rail_start(natural):
    """Starting values for the second run, its rail set beyond where the first heads.

    The rail is placed half as far again as a 0.4 us time constant predicts,
    and at least 5 mV away, so that the two runs settle from either side.
    """
    ends = line_ends(natural)
    value, slope = ends[RAIL]
    step = max(RAIL_OVERSHOOT * RAIL_TAU * abs(slope), RAIL_MIN_STEP)
    start = {node: ends[node][0] for node in REF_NODES}
    start[RAIL] = value + (step if slope >= 0 else -step)
    return start


def running_state(natural, started):
    """Reference buffer nodes at their running values, from two runs' (time, wave).

    The rail settles over about 0.4 us, far longer than the runs. Its slope at
    each run's end is linear in its value there, so the rail comes to rest
    where the line through the two ends crosses zero. Every node is
    interpolated with the same weight.
    """
    ends = [line_ends(natural), line_ends(started)]
    (rail_a, slope_a), (rail_b, slope_b) = ends[0][RAIL], ends[1][RAIL]
    if (rail_b - rail_a) * (slope_a - slope_b) <= 0:
        raise WaveError("the reference buffer's rail does not settle towards one value")
    weight = slope_a / (slope_a - slope_b)
    if not -2 <= weight <= 3:
        raise WaveError(f"the reference buffer's rail comes to rest far outside its two runs "
                        f"(weight {weight:.2f})")
    return {node: ends[0][node][0] + weight * (ends[1][node][0] - ends[0][node][0])
            for node in REF_NODES}


def sample_nodes(folder, prefix):
    """Slow nodes of the reference buffer as written by a run."""
    names = [f"v({prefix}{node})" for node in REF_NODES]
    time, wave = read_wrdata(folder / REF_WAVES, names)
    return time, {node: wave[name] for node, name in zip(REF_NODES, names)}


def ref_state(base, corner):
    """Running values of the buffer's slow nodes, from the first dither run and one of its own."""
    natural = sample_nodes(base / "dither0", "xpll.xref.")
    start = rail_start(natural)
    folder = base / "ref_buffer"
    conditions = {f"xref.{node}": f"{value:.5f}" for node, value in start.items()}
    print(f"settle: reference buffer run with {RAIL} started at {start[RAIL]:.4f} V", flush=True)
    loop.run_parallel([(folder, loop.bench_command(folder, corner, {"tstop": REF_STOP}, {},
                                                   conditions, deck=REF_DECK))])
    state = running_state(natural, sample_nodes(folder, "xref."))
    print("settle: reference buffer starts at " + ", ".join(
        f"{node} {value:.4f} V" for node, value in state.items()), flush=True)
    return {f"xpll.xref.{node}": f"{value:.5f}" for node, value in state.items()}


def run(folder, corner, params, tstop, cosim, deviation, vfine=None, offset=0.0, release=RELEASE,
        ref=None):
    """One run of the settling deck with the fitted parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    fit.write(folder / "settle_fit.sp", params,
              "trisco/settle.py from this corner's short DCO and divider runs")
    conditions = {"xpll.xdco.deviation": f"{deviation:.6f}", **(ref or {})}
    if vfine is not None:
        conditions["xpll.vfine"] = f"{vfine:.5f}"
    values = {"tstop": tstop, "trst": f"{release * 1e9:g}n", "div_offset": f"{offset:.6f}"}
    return folder, loop.bench_command(folder, corner, values, cosim, conditions, deck=DECK)


def read_run(folder):
    time, wave = read_wrdata(folder / "settle_waves.txt", SIGNALS)
    vdd = float((folder / "vdd.txt").read_text().split()[-1])
    return time, wave, vdd


def preset(base, corner, params):
    """Word, DAC integrator and vfine for 3.2 GHz on the fitted DCO.

    Two short runs with the logic in reset give vfine at DAC codes 6 and 10 from
    the transistor DAC and bias; the fitted DCO is linear in the word and vfine.
    A run with the modulator dithering corrects the word for the DAC's mean
    under dither.
    """
    band, word = int(params["band_at"]), int(params["acq_at"])
    jobs = [run(base / f"preset_{code}", corner, params, "1n",
                {"relock": 1, "band": band, "acq": word, "integ": 16 * code}, 0.0)
            for code in CODES]
    print(f"settle: preset runs at DAC codes {CODES}", flush=True)
    loop.run_parallel(jobs)
    low, high = (read_run(base / f"preset_{code}")[1]["v(xpll.vfine)"][0] for code in CODES)
    lsb = (high - low) / (CODES[1] - CODES[0])
    if lsb <= 0:
        raise loop.PresetError("vfine does not rise with the DAC code")

    # Move the word so that 3.2 GHz needs the DAC near mid-scale
    middle = low + (8 - CODES[0]) * lsb
    error = FNOM - params["fnom"] - params["kvfine"] * (middle - params["vfine_at"])
    word += int(round(error / params["kacq"]))
    vfine = params["vfine_at"] + (FNOM - params["fnom"]
                                  - params["kacq"] * (word - params["acq_at"])) / params["kvfine"]
    integ = int(round(16 * (CODES[0] + (vfine - low) / lsb)))

    # Release the loop with every filter frozen and no proportional step, so
    # that only the modulator acts. Its dither moves the DAC's mean by up to a
    # quarter LSB, which depends on the codes it crosses and is as large as
    # gear B's proportional step, so one run at the word corrects it. Near the
    # carry from 7 to 8 the correction overshoots (at slow, -7.0 mV at word
    # 7.56 became +2.3 mV at 7.75), which still leaves a small part of gear B's
    # step.
    if not 40 <= integ <= 200:
        raise loop.PresetError(f"3.2 GHz needs DAC word {integ / 16:.2f}, outside the DSM's range")
    frozen = {"relock": 1, "band": band, "acq": word, "integ": integ, "reversals_b": 0,
              "reversals_c": 0, "units": 0, "alpha_t": 15}
    folder = base / "dither0"
    loop.run_parallel([run(folder, corner, params, f"{DITHER * 1e9:g}n", frozen, 0.0, vfine,
                           release=2e-9)])
    time, wave, _ = read_run(folder)
    error = dither_offset(time, wave["v(xpll.vfine)"], vfine)
    integ += int(round(-16 * error / lsb))
    print(f"settle: DAC word {frozen['integ'] / 16:.4f} dithers {error * 1e3:.1f} mV from the "
          f"vfine for 3.2 GHz, so the word becomes {integ / 16:.4f}", flush=True)
    if not 40 <= integ <= 200:
        raise loop.PresetError(f"3.2 GHz needs DAC word {integ / 16:.2f}, outside the DSM's range")

    # Start vfine at the dithered mean, not at the integer part that the DAC
    # holds in reset, because at slow the 0.75 LSB between them held the
    # phase still for the first five cycles while the DAC's filter followed.
    return {"band": band, "acq": word, "integ": integ, "vfine": vfine}


def dither_offset(time, vfine, target):
    """Mean of vfine over the dither run's last DITHER_MEAN, less the target."""
    late = time > time[-1] - DITHER_MEAN
    if np.count_nonzero(late) < 2 or time[-1] < DITHER_MEAN + 90e-9:
        raise WaveError("the dither run is too short for its mean")
    return float(np.trapezoid(vfine[late], time[late]) / (time[late][-1] - time[late][0]) - target)


def close_edge(ref):
    """Reference edge where the loop closes."""
    index = np.searchsorted(ref, RELEASE) + SYNC_EDGES
    if index >= len(ref):
        raise WaveError("the run ends before the loop closes")
    return ref[index]


def close_phase(time, wave, vdd):
    """Phase and DCO cycle count at the reference edge where the loop closes."""
    ref = crossings(time, wave["v(ref_clk)"], vdd / 2)
    edges = lockmeas.count_edges(time, wave["v(xpll.cycles)"])
    edge = close_edge(ref)
    count = np.interp(edge, time, wave["v(xpll.cycles)"])
    return edge - edges[np.argmin(np.abs(edges - edge))], count


def held_gear_b(state, vdd):
    """The fit has no gear C or tracking step, so the run must stay in gear B or below."""
    top = int(np.max(np.rint(state / vdd)))
    if top > GEAR_B:
        raise WaveError(f"the logic reached state {top}, beyond gear B, which the fit does "
                        "not cover")


def edge_drift(ref):
    """Peak-to-peak of the reference edges against a 10 ns grid, after the release."""
    late = ref[ref > RELEASE]
    if len(late) < 2:
        raise WaveError("no reference edges after the release")
    offset = (late - late[0]) % 10e-9
    offset = (offset + 5e-9) % 10e-9 - 5e-9
    return float(np.ptp(offset))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", default="build/run/settle")
    parser.add_argument("--tstop", default=TSTOP)
    parser.add_argument("--fit", nargs=2, metavar=("DCO_LOG", "DIV_LOG"),
                        help="fit to these dco and div bench logs instead of short runs")
    args = parser.parse_args(argv)
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()

    try:
        params = fit.fit(*args.fit) if args.fit else fit_runs(base, args.corner)
        codes = preset(base, args.corner, params)
        ref = ref_state(base, args.corner)
        cosim = {"relock": 1, "band": codes["band"], "acq": codes["acq"], "integ": codes["integ"],
                 "dwell_b": 255, "reversals_b": 255}
        print(f"settle: band {codes['band']}, word {codes['acq']}, DAC word "
              f"{codes['integ'] / 16:.4f}, vfine {codes['vfine']:.4f} V", flush=True)

        # Place the phase at the closing edge with the DCO's starting deviation
        folder, command = run(base / "aim", args.corner, params, f"{RELEASE * 1e9 + 25:g}n", cosim,
                              0.0, codes["vfine"], ref=ref)
        loop.run_parallel([(folder, command)])
        phase, count = close_phase(*read_run(folder))
        target = (-DECISION_PS[args.corner] - START_ERROR_PS) * 1e-12
        deviation = (target - phase) * FNOM
        deviation -= np.round(deviation)

        # Put the divider's rising edge on the reference's there (TDC code 0)
        offset = (count + deviation - FNOM * params["div_delay"]) % 32
        print(f"settle: phase {phase * 1e12:.1f} ps at the closing edge, starting deviation "
              f"{deviation:.4f} cycle, divider offset {offset:.3f} cycle", flush=True)

        folder, command = run(base / "closed", args.corner, params, args.tstop, cosim, deviation,
                              codes["vfine"], offset, ref=ref)
        loop.run_parallel([(folder, command)])
        time, wave, vdd = read_run(folder)
        held_gear_b(wave["state"], vdd)
        ref = crossings(time, wave["v(ref_clk)"], vdd / 2)
        print(f"settle: reference edges move {edge_drift(ref) * 1e12:.2f} ps after the release",
              flush=True)
        dco = lockmeas.count_edges(time, wave["v(xpll.cycles)"])
        edges, phase, count, decision = lockmeas.edge_table(ref, dco, time, wave["v(early)"], vdd)
        closed = edges > close_edge(ref) - 1e-9
        figures = loop_post.closed_figures(folder, edges, phase, count, decision, closed)
    except (loop.PresetError, lockmeas.LockError, WaveError, OSError, ValueError,
            KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {np.count_nonzero(closed)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed(main))
