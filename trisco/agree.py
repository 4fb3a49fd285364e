"""Phase step on transistors against the gear-B model from the same state."""
import math
import pathlib

import numpy as np

from trisco import bench, blocks, lockmeas, loop, loop_post
from trisco.waves import read_wrdata

CYCLES = 10
STEP = 15e-12

# Start of the unstepped run against the aimed decision point
# The run must begin on the late side, because the gear's enable moves both
# runs towards early in the first cycles, but close enough to cross within ten
# cycles. With the former reference buffer the runs moved about 16 ps early in
# three cycles and 30 ps served. The present buffer drifts far less, and from
# 30 ps neither run crossed the point in ten cycles at typical and slow.
UNSTEPPED_OFFSET = -12e-12
F_REF = 100e6
F_DCO = 3.2e9

# Phase moved in one reference cycle by one hertz of DCO offset, in seconds
SCALE = 1 / (F_REF * F_DCO)
TSTOP = "125n"
SIGNALS = ["tank", "ref_clk", "early"]

# Integral step of gear B in DAC codes a decision: the bang-bang filter's
# integrator has 14 fractional bits below the DAC code
FRACTION_BITS = 14


class AgreeError(ValueError):
    pass


def integral_step(shift):
    return 2.0 ** -shift if shift <= FRACTION_BITS else 0.0


def gear_b_model(start, point, drift, gain, integral_gain, pole, cycles, forced=None):
    """Phase a reference cycle of the loop in gear B, from its start phase.

    Phase is the reference edge minus the DCO edge (positive when the DCO is
    early), in seconds. Each cycle the latch decides early when the phase is
    above the decision point, and the gear-B varactor moves the DCO by gain/2
    below or above its centre for the whole cycle, so the phase moves by
    -+gain/2 * T_ref / f_dco plus the run's own drift of that cycle (a number
    or one a cycle). The integral, held until the first reversal, steps by
    integral_gain (Hz) a decision through the DAC's pole (the fraction of a
    step that settles in one cycle). forced gives the decisions instead of the
    point, to replay a run. Returns the phases and the decisions.
    """
    drift = np.broadcast_to(np.asarray(drift, dtype=float), (max(cycles - 1, 1),))
    phase = np.empty(cycles)
    decisions = np.empty(cycles, dtype=bool)
    phase[0] = start
    integral = 0.0
    filtered = 0.0
    armed = False
    for k in range(cycles):
        early = bool(forced[k]) if forced is not None else phase[k] > point
        decisions[k] = early
        if k > 0 and early != decisions[k - 1]:
            armed = True
        if k + 1 == cycles:
            break
        if armed:
            integral += -integral_gain if early else integral_gain
        offset = (-0.5 if early else 0.5) * gain + filtered
        phase[k + 1] = phase[k] + drift[k] + offset * SCALE
        filtered += pole * (integral - filtered)
    return phase, decisions


def fit_drift(phase, decisions, gains):
    """Run's own phase drift in each cycle: its steps less the model's steps for its decisions.

    The drift is what the loop does not cause (the reference buffer settling,
    the gear's enable, the run's own frequency offset), and is common to both
    runs of a step.
    """
    replay, _ = gear_b_model(phase[0], 0.0, 0.0, gains["k_gear_b"], gains["integral_hz"],
                             gains["pole"], len(phase), forced=decisions)
    return np.diff(phase) - np.diff(replay)


def step_error(stepped, unstepped, model_stepped, model_unstepped):
    """Largest gap between the two differences, as a percentage of the step."""
    measured = np.asarray(stepped) - np.asarray(unstepped)
    modelled = np.asarray(model_stepped) - np.asarray(model_unstepped)
    if len(measured) != len(modelled) or len(measured) < CYCLES:
        raise AgreeError(f"{len(measured)} and {len(modelled)} cycles, fewer than {CYCLES}")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise AgreeError("a trajectory is not finite")
    if abs(measured[0]) < 0.5 * STEP:
        raise AgreeError(f"the runs start {measured[0] * 1e12:.2f} ps apart, not a step")
    return float(np.max(np.abs(modelled - measured)) / abs(measured[0]) * 100)


def compare(table, gains):
    """Agreement of the model with a recorded pair of transistor runs.

    table has the phases and decisions of both runs, cycle by cycle; gains has
    k_gear_b (Hz), the integral's Hz a decision and the DAC pole's share a cycle.
    """
    for name in ("unstepped", "stepped", "early_unstepped", "early_stepped"):
        if name not in table or len(table[name]) < CYCLES:
            raise AgreeError(f"the trajectory has no {name} over {CYCLES} cycles")
    unstepped = np.asarray(table["unstepped"][:CYCLES], dtype=float)
    stepped = np.asarray(table["stepped"][:CYCLES], dtype=float)
    early_u = np.asarray(table["early_unstepped"][:CYCLES], dtype=bool)
    early_s = np.asarray(table["early_stepped"][:CYCLES], dtype=bool)
    point = lockmeas.decision_point(np.concatenate([unstepped, stepped]),
                                    np.concatenate([early_u, early_s]))
    drift = fit_drift(unstepped, early_u, gains)
    runs = [gear_b_model(start, point, drift, gains["k_gear_b"], gains["integral_hz"],
                         gains["pole"], CYCLES)[0] for start in (stepped[0], unstepped[0])]
    error = step_error(stepped, unstepped, *runs)
    return error, {"point": point, "drift": drift, "model_stepped": runs[0],
                   "model_unstepped": runs[1]}


def read_table(path):
    """A recorded trajectory: header comments with gains, then cycle rows."""
    gains, rows = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 3 and words[1] in ("k_gear_b", "integral_hz", "pole"):
                gains[words[1]] = float(words[2])
            continue
        if words[0] == "cycle":
            continue
        if len(words) != 5:
            raise AgreeError(f"{path}: unreadable row: {line}")
        rows.append([float(w) for w in words])
    missing = {"k_gear_b", "integral_hz", "pole"} - set(gains)
    if missing or len(rows) < CYCLES:
        raise AgreeError(f"{path}: missing {', '.join(sorted(missing)) or 'cycles'}")
    data = np.array(rows)
    table = {"unstepped": data[:, 1] * 1e-12, "stepped": data[:, 2] * 1e-12,
             "early_unstepped": data[:, 3] > 0.5, "early_stepped": data[:, 4] > 0.5}
    return table, gains


def write_table(path, table, gains, source):
    lines = [f"# {source}"]
    lines += [f"# {name} {gains[name]:.6g}" for name in ("k_gear_b", "integral_hz", "pole")]
    lines.append("cycle unstepped_ps stepped_ps early_unstepped early_stepped")
    for k in range(len(table["unstepped"])):
        lines.append(f"{k} {table['unstepped'][k] * 1e12:.3f} {table['stepped'][k] * 1e12:.3f} "
                     f"{int(table['early_unstepped'][k])} {int(table['early_stepped'][k])}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_cycles(folder):
    """Phases and decisions of the first cycles after the loop closes."""
    time, wave = read_wrdata(folder / "loop_waves.txt", SIGNALS)
    vdd = float((folder / "vdd.txt").read_text().split()[-1])
    edges, phase, count, decision = lockmeas.cycle_table(
        time, wave["tank"], wave["ref_clk"], wave["early"], vdd)
    closed = edges > loop_post.CLOSED_AFTER
    if np.count_nonzero(closed) < CYCLES:
        raise AgreeError(f"{folder.name}: {np.count_nonzero(closed)} cycles after the loop closed")
    if np.any(count[closed][:CYCLES] != lockmeas.RATIO):
        raise AgreeError(f"{folder.name}: a cycle did not count {lockmeas.RATIO}")
    return phase[closed][:CYCLES], decision[closed][:CYCLES]


def gains_from(values):
    """Gear-B gains of the model from the DCO block run's figures."""
    shift = bench.COSIM_DEFAULTS["alpha_b"]
    return {
        "k_gear_b": values["k_gear_b"],
        "integral_hz": integral_step(shift) * values["dac_lsb"] * values["k_vfine"],
        "pole": 1 - math.exp(-1 / (F_REF * values["tau_dac"])),
    }


def agree_main(base, corner):
    from trisco import model

    # DCO block runs that the gear-B model needs, then the two transistor runs
    band = bench.cosim_settings(loop.DECK, corner)["band"]
    names = ["base", "gear_b_late", "gear_b_early", "dac_high", "dac_step"]
    model.run_jobs(model.dco_jobs(base, corner, band, names))
    gains = gains_from(blocks.gear_b_figures(model.read_dco_runs(base, names)))
    print(f"agree: gear B {gains['k_gear_b'] / 1e6:.4f} MHz, integral {gains['integral_hz'] / 1e3:.2f} "
          f"kHz a decision, DAC pole {gains['pole']:.4f} a cycle", flush=True)

    preset = loop.find_preset(base, corner)
    jobs = []
    for name, shift in (("unstepped", 0.0), ("stepped", STEP)):
        skew = preset["skew"] - loop.START_ERROR + UNSTEPPED_OFFSET + shift
        params = {"tstop": TSTOP, "trst": "0.5n", "skew": f"{skew * 1e12:.2f}p",
                  "tdrst": f"{preset['tdrst'] * 1e12:.1f}p"}
        cosim = {"integ": preset["integ"], "acq": preset["acq"]}
        conditions = {"xpll.vfine": f"{preset['vfine']:.5f}"}
        jobs.append((base / name, loop.bench_command(base / name, corner, params, cosim,
                                                     conditions)))
    print("agree: unstepped and stepped runs", flush=True)
    loop.run_parallel(jobs)
    unstepped, early_u = run_cycles(base / "unstepped")
    stepped, early_s = run_cycles(base / "stepped")
    table = {"unstepped": unstepped, "stepped": stepped, "early_unstepped": early_u,
             "early_stepped": early_s}
    write_table(base / "trajectory.txt", table, gains,
                f"agree bench at {corner}: transistor runs, gear B, {STEP * 1e12:g} ps step")

    error, detail = compare(table, gains)
    for k in range(CYCLES):
        print(f"agree: cycle {k} transistors {(stepped[k] - unstepped[k]) * 1e12:7.2f} ps, model "
              f"{(detail['model_stepped'][k] - detail['model_unstepped'][k]) * 1e12:7.2f} ps",
              flush=True)
    return {"step_error_pct": error, "decision_point_ps": detail["point"] * 1e12,
            "k_gear_b_mhz": gains["k_gear_b"] / 1e6}
