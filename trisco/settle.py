"""Behavioural settling run of the loop from preset codes, with its lock figures."""
import argparse
import os
import pathlib
import sys

import numpy as np

from trisco import fit, lockmeas, loop, loop_post, spice
from trisco.waves import WaveError, crossings, read_wrdata

DECK = "benches/settle.sp"
FNOM = 3.2e9
CODES = (6, 10)
SIGNALS = ["freq", "v(early)", "v(ref_clk)", "v(xpll.cycles)", "v(xpll.vfine)"]

# Runs that measure the DAC under dither, each over four of its filter's time
# constants from the last
DITHER = 250e-9
DITHER_RUNS = 3

# The logic's reset is released once the reference buffer's AC coupling has
# settled (its edge moves about 27 ps over the first 100 ns), as the reference
# runs while the loop is disabled. The loop closes two reference edges later,
# once the release has crossed the logic's synchroniser.
RELEASE = 80e-9
SYNC_EDGES = 2

# Starting phase error aimed for at that edge, beyond the decision point on
# the side where the DCO is late. The decision point is the sampler's
# clock-to-decision delay on the behavioural tank, as the runs at each corner
# showed it (22.6 ps typical, 49.7 ps slow, 12.5 ps fast). The bench measures
# the true start from the run's own decisions.
DECISION_PS = {"typ": 22.6, "slow": 49.7, "fast": 12.5}
START_ERROR_PS = 30.0


def fit_runs(base, corner):
    """Fit the behavioural DCO and divider to the dco and div benches at this corner."""
    jobs = []
    for name, extra in (("dco", []), ("div", ["--post", "div_measure"])):
        folder = base / f"fit_{name}"
        command = [sys.executable, "-m", "trisco.bench", f"benches/{name}.sp", "--dir", str(folder)]
        if "SIGNOFF_HEADER" not in os.environ:
            command += ["--corner", corner]
        jobs.append((folder, command + extra))
    print("settle: dco and div benches for the fit", flush=True)
    loop.run_parallel(jobs)
    return fit.fit(base / "fit_dco" / "bench.log", base / "fit_div" / "bench.log")


def run(folder, corner, params, tstop, cosim, deviation, vfine=None, offset=0.0, release=RELEASE):
    """One run of the settling deck with the fitted parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    fit.write(folder / "settle_fit.sp", params,
              "trisco/settle.py from this corner's dco and div benches")
    conditions = {"xpll.xdco.deviation": f"{deviation:.6f}"}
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
    Up to three runs with the modulator dithering correct the word for the DAC's
    mean under dither.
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
    # gear B's proportional step, so the word is corrected by runs at the word.
    tried = {}
    for attempt in range(DITHER_RUNS):
        if integ in tried or not 40 <= integ <= 200:
            break
        frozen = {"relock": 1, "band": band, "acq": word, "integ": integ, "dwell_b": 1,
                  "dwell_c": 1, "units": 0, "alpha_t": 15}
        folder = base / f"dither{attempt}"
        loop.run_parallel([run(folder, corner, params, f"{DITHER * 1e9:g}n", frozen, 0.0,
                               vfine, release=2e-9)])
        time, wave, _ = read_run(folder)
        late = time > DITHER - 100e-9
        mean = np.trapezoid(wave["v(xpll.vfine)"][late], time[late]) / (time[late][-1] - time[late][0])
        tried[integ] = mean - vfine
        print(f"settle: DAC word {integ / 16:.4f} dithers {tried[integ] * 1e3:.1f} mV from "
              f"the vfine for 3.2 GHz", flush=True)
        integ += int(round(-16 * tried[integ] / lsb))
    integ = min(tried, key=lambda code: abs(tried[code]), default=integ)
    if not 40 <= integ <= 200:
        raise loop.PresetError(f"3.2 GHz needs DAC word {integ / 16:.2f}, outside the DSM's range")

    # In reset the DAC holds the word's integer part
    vfine = low + (integ // 16 - CODES[0]) * lsb
    return {"band": band, "acq": word, "integ": integ, "vfine": vfine}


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", default="build/run/settle")
    parser.add_argument("--tstop", default="650n")
    parser.add_argument("--fit", nargs=2, metavar=("DCO_LOG", "DIV_LOG"),
                        help="fit to these bench logs instead of running the benches")
    args = parser.parse_args(argv)
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()

    try:
        params = fit.fit(*args.fit) if args.fit else fit_runs(base, args.corner)
        codes = preset(base, args.corner, params)
        cosim = {"relock": 1, "band": codes["band"], "acq": codes["acq"], "integ": codes["integ"],
                 "dwell_b": 255}
        print(f"settle: band {codes['band']}, word {codes['acq']}, DAC word "
              f"{codes['integ'] / 16:.4f}, vfine {codes['vfine']:.4f} V", flush=True)

        # Place the phase at the closing edge with the DCO's starting deviation
        folder, command = run(base / "aim", args.corner, params, f"{RELEASE * 1e9 + 25:g}n", cosim,
                              0.0, codes["vfine"])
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
                              codes["vfine"], offset)
        loop.run_parallel([(folder, command)])
        time, wave, vdd = read_run(folder)
        ref = crossings(time, wave["v(ref_clk)"], vdd / 2)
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
