"""Phase step on transistors against the gear-B model from the same state."""
import math
import pathlib

import numpy as np

from trisco import bench, blocks, lockmeas, loop, loop_post
from trisco.waves import read_wrdata

CYCLES = 10
STEP = 15e-12
F_REF = 100e6
F_DCO = 3.2e9

# Phase moved in one reference cycle by one hertz of DCO offset, in seconds
SCALE = 1 / (F_REF * F_DCO)
TSTOP = "125n"
SIGNALS = ["tank", "ref_clk", "early"]

# Clock-to-decision delay of the sampler bench (python3 -m trisco.bench
# benches/sampler.sp at each corner), used only to aim the two runs' start.
# The decision point that the comparison uses comes from the runs' own decisions.
SAMPLER_DELAY = {"typ": 7.5e-12, "slow": 14.2e-12, "fast": 4.2e-12}

# Start of the unstepped run against the aimed decision point
# The two runs straddle the point, so that they decide apart from the first
# cycle whichever way the run's own drift carries them. A late decision leaves
# gear B's varactor as it was in the preset runs, so a run on the late side
# moves only by that drift, about +13 ps over the first cycles at slow.
UNSTEPPED_OFFSET = -STEP / 2

# Bang-bang integrator and modulator of the logic: the integrator has 14
# fractional bits below the DAC code, the modulator takes 10 of them, and the
# preset code has 4. The modulator's input is clamped to codes 1 to 14.
FRACTION_BITS = 14
MODULATOR_BITS = 10
PRESET_BITS = 4
CLAMP_CODES = (1, 14)

# DCO block runs at the preset's codes: gear B late and early, each with a DAC
# step after the frequency window (up 4 codes when late, down 4 when early)
STEP_AT = 5.1e-9
STEP_STOP = "10n"
STEP_CODES = 8
GAINS = ("k_gear_b", "dac_lsb_hz", "pole", "integ", "alpha_shift")


class AgreeError(ValueError):
    pass


def modulator(value, state):
    """One clock of the logic's MASH 1-1 modulator: the DAC code and the next state."""
    mask = (1 << MODULATOR_BITS) - 1
    limited = min(max(value, CLAMP_CODES[0] << FRACTION_BITS), (CLAMP_CODES[1] << FRACTION_BITS) - 1)
    whole = limited >> FRACTION_BITS
    part = (limited >> (FRACTION_BITS - MODULATOR_BITS)) & mask
    first, second, carry = state
    sum1 = first + part
    sum2 = second + (sum1 & mask)
    code = whole + (sum1 >> MODULATOR_BITS) + (sum2 >> MODULATOR_BITS) - carry
    return code, (sum1 & mask, sum2 & mask, sum2 >> MODULATOR_BITS)


def settled_share(pole):
    """Mean over one cycle of an exponential step that settles pole of the way in that cycle."""
    if pole >= 1:
        return 0.0
    if pole <= 0:
        return 1.0
    return pole / -math.log(1 - pole)


class IntegralPath:
    """The logic's gear-B integrator and modulator, clocked once a reference edge.

    The logic sees each decision at the next reference edge, holds the integral
    until the first reversal and then steps it by 2^-alpha_shift of a DAC code.
    The modulator takes the integral of the edge before, and the DAC holds the
    preset code in the first cycle.
    """

    def __init__(self, gains):
        shift = int(gains["alpha_shift"])
        self.alpha = 1 << (FRACTION_BITS - shift) if shift <= FRACTION_BITS else 0
        preset = int(gains["integ"])
        self.integral = preset << (FRACTION_BITS - PRESET_BITS)
        self.code = preset >> PRESET_BITS
        self.state = (0, 0, 0)
        self.armed = False
        self.last = None

    def clock(self, early):
        """Next edge, given the decision of the cycle that it ends."""
        self.code, self.state = modulator(self.integral, self.state)
        if self.last is not None:
            reversal = early != self.last
            if self.armed or reversal:
                self.integral += -self.alpha if early else self.alpha
            self.armed = self.armed or reversal
        self.last = early
        return self.code


def dac_codes(decisions, gains):
    """DAC code in each cycle of a run with these decisions."""
    path = IntegralPath(gains)
    return [path.code] + [path.clock(bool(early)) for early in decisions[:-1]]


def gear_b_model(start, point, drift, gains, cycles, forced=None):
    """Phase a reference cycle of the loop in gear B, from its start phase.

    Phase is the reference edge minus the DCO edge (positive when the DCO is
    early), in seconds. Each cycle the latch decides early when the phase is
    above the decision point, and the gear-B varactor moves the DCO by
    k_gear_b/2 below or above its centre for the whole cycle. The DAC code of
    IntegralPath reaches the DCO through the DAC's pole, dac_lsb_hz a code
    from the preset. drift is the run's own phase move in each cycle (a number
    or one a cycle); forced gives the decisions instead of the point, to
    replay a run. Returns the phases and the decisions.
    """
    drift = np.broadcast_to(np.asarray(drift, dtype=float), (max(cycles - 1, 1),))
    path = IntegralPath(gains)
    centre = gains["integ"] / (1 << PRESET_BITS)
    level = centre
    share = settled_share(gains["pole"])

    phase = np.empty(cycles)
    decisions = np.empty(cycles, dtype=bool)
    phase[0] = start
    for k in range(cycles):
        early = bool(forced[k]) if forced is not None else phase[k] > point
        decisions[k] = early
        if k + 1 == cycles:
            break

        # DCO over this cycle
        code = path.code
        mean = code + (level - code) * share
        level = code + (level - code) * (1 - gains["pole"])
        offset = (-0.5 if early else 0.5) * gains["k_gear_b"] + (mean - centre) * gains["dac_lsb_hz"]
        phase[k + 1] = phase[k] + drift[k] + offset * SCALE
        path.clock(early)
    return phase, decisions


def fit_drift(phase, decisions, gains):
    """Run's own phase drift in each cycle: its steps less the model's steps for its decisions.

    The drift is what the loop does not cause (the reference buffer settling,
    the DAC voltage settling from its preset, the run's own frequency offset),
    and is common to both runs of a step.
    """
    replay, _ = gear_b_model(phase[0], 0.0, 0.0, gains, len(phase), forced=decisions)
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
    k_gear_b (Hz), the DAC code's step in Hz, the DAC pole's share a cycle,
    the preset integrator code and the gear's integral shift.
    """
    for name in ("unstepped", "stepped", "early_unstepped", "early_stepped"):
        if name not in table or len(table[name]) < CYCLES:
            raise AgreeError(f"the trajectory has no {name} over {CYCLES} cycles")
    unstepped = np.asarray(table["unstepped"][:CYCLES], dtype=float)
    stepped = np.asarray(table["stepped"][:CYCLES], dtype=float)
    early_u = np.asarray(table["early_unstepped"][:CYCLES], dtype=bool)
    early_s = np.asarray(table["early_stepped"][:CYCLES], dtype=bool)
    apart = int(np.count_nonzero(early_u != early_s))
    if apart == 0:
        raise AgreeError("the two runs never decided apart, so the step shows no loop gain")
    point = lockmeas.decision_point(np.concatenate([unstepped, stepped]),
                                    np.concatenate([early_u, early_s]))
    drift = fit_drift(unstepped, early_u, gains)
    runs = [gear_b_model(start, point, drift, gains, CYCLES)[0]
            for start in (stepped[0], unstepped[0])]
    error = step_error(stepped, unstepped, *runs)
    return error, {"point": point, "drift": drift, "apart": apart,
                   "model_stepped": runs[0], "model_unstepped": runs[1]}


def read_table(path):
    """A recorded trajectory: header comments with gains, then cycle rows."""
    gains, rows = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 3 and words[1] in GAINS:
                gains[words[1]] = float(words[2])
            continue
        if words[0] == "cycle":
            continue
        if len(words) != 5:
            raise AgreeError(f"{path}: unreadable row: {line}")
        rows.append([float(w) for w in words])
    missing = set(GAINS) - set(gains)
    if missing or len(rows) < CYCLES:
        raise AgreeError(f"{path}: missing {', '.join(sorted(missing)) or 'cycles'}")
    data = np.array(rows)
    table = {"unstepped": data[:, 1] * 1e-12, "stepped": data[:, 2] * 1e-12,
             "early_unstepped": data[:, 3] > 0.5, "early_stepped": data[:, 4] > 0.5}
    return table, gains


def write_table(path, table, gains, source):
    lines = [f"# {source}"]
    lines += [f"# {name} {gains[name]:.6g}" for name in GAINS]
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


def gear_runs(band, acq):
    """DCO deck settings of the two gear-B runs at the loop's band and word."""
    common = {"band": band, "acq": acq, "gear": 1, "mode": 2, "d1": f"{STEP_AT * 1e9:g}n",
              "tstop": STEP_STOP}
    return {"late": {**common, "early": 0, "dh": "1u"},
            "early": {**common, "early": 1, "dh": "0n"}}


def dac_pole(late, early, step):
    """DAC pole's share a cycle from the gap between the two gear-B runs' vfine.

    Both runs start alike, so their gap removes vfine's own drift as the
    tank's swing builds up; after STEP_AT the gap opens by step.
    """
    time, wave = late
    other = np.interp(time, early[0], early[1]["vfine"])
    gap = wave["vfine"] - other
    inside = time > STEP_AT - 2.5e-9
    tau = blocks.fit_dac(time[inside], gap[inside], STEP_AT + 10e-12, 1.0, step)
    return 1 - math.exp(-1 / (F_REF * tau))


def gains_from(late, early, low, high, preset, code_gap):
    """Gear-B model from the gear runs (time, wave) and the two preset runs.

    low and high hold each preset run's frequency and mean vfine, code_gap
    DAC codes apart. The DAC's step is taken between them, because they run
    at the loop's own word and DAC voltage.
    """
    window = blocks.static_window()
    f_late = blocks.frequency(late[0], late[1]["tank"], *window)
    f_early = blocks.frequency(early[0], early[1]["tank"], *window)
    volts = (high["vfine"] - low["vfine"]) / code_gap
    if volts <= 0 or high["frequency"] <= low["frequency"]:
        raise AgreeError("the preset runs do not rise with the DAC code")
    return {
        "k_gear_b": f_late - f_early,
        "dac_lsb_hz": (high["frequency"] - low["frequency"]) / code_gap,
        "pole": dac_pole(late, early, STEP_CODES * volts),
        "integ": preset["integ"],
        "alpha_shift": bench.COSIM_DEFAULTS["alpha_b"],
    }


def agree_main(base, corner):
    from trisco import model

    # Preset, then the DCO block runs at its codes
    preset = loop.find_preset(base, corner)
    runs = dict(zip(loop.CODES, preset["runs"]))
    band = bench.cosim_settings(loop.DECK, corner)["band"]
    settings = gear_runs(band, preset["acq"])
    model.run_jobs([model.command("benches/model_dco.sp", base / f"dco_gear_b_{name}", corner,
                                  params) for name, params in settings.items()])
    late, early = (blocks.read_dco(base / f"dco_gear_b_{name}") for name in settings)
    gains = gains_from(late, early, runs[loop.CODES[0]], runs[loop.CODES[1]], preset,
                       loop.CODES[1] - loop.CODES[0])
    print(f"agree: gear B {gains['k_gear_b'] / 1e6:.4f} MHz, DAC {gains['dac_lsb_hz'] / 1e6:.4f} "
          f"MHz a code, DAC pole {gains['pole']:.4f} a cycle, preset code "
          f"{gains['integ'] / 16:.4f}", flush=True)

    # Both runs straddle the point; the preset aimed at loop.START_ERROR past it
    aimed = -loop.DECISION_DELAY[corner] + loop.START_ERROR
    jobs = []
    for name, shift in (("unstepped", 0.0), ("stepped", STEP)):
        skew = preset["skew"] - aimed - SAMPLER_DELAY[corner] + UNSTEPPED_OFFSET + shift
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
    for k in range(CYCLES):
        print(f"agree: cycle {k} unstepped {unstepped[k] * 1e12:7.2f} ps {'EL'[not early_u[k]]}, "
              f"stepped {stepped[k] * 1e12:7.2f} ps {'EL'[not early_s[k]]}", flush=True)

    error, detail = compare(table, gains)
    for k in range(CYCLES):
        print(f"agree: cycle {k} transistors {(stepped[k] - unstepped[k]) * 1e12:7.2f} ps, model "
              f"{(detail['model_stepped'][k] - detail['model_unstepped'][k]) * 1e12:7.2f} ps",
              flush=True)
    return {"step_error_pct": error, "decision_point_ps": detail["point"] * 1e12,
            "apart_cycles": detail["apart"], "k_gear_b_mhz": gains["k_gear_b"] / 1e6}
