"""Loop model runs and their figures."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from trisco import defaults

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "obj", "Vloop_harness")
KEEP_TRACES = False


def shipped_settings():
    """The settings that the registers reset to and the C driver writes."""
    return dict(defaults.settings())


CORE = shipped_settings()
TRACK = 5
GEAR_A = 2

MODULATION_MHZ = [0.5, 1, 2, 3, 4, 5, 6, 8, 10, 13, 16, 20, 25, 32, 40]
MODULATION_PS = 0.1
BLOCK = 10500
SETTLE = 500
RIPPLE_V = 10e-3
RIPPLE_HZ = 10e6


class ModelError(Exception):
    pass


# Parameters

NAMES = (["corner", "f_ref", "ratio"] + ["f_band_%d" % b for b in range(16)]
         + ["k_acq", "k_gear_b", "k_gear_c", "k_track", "centre_gear_b", "centre_gear_c", "centre_track",
            "k_trim", "k_vfine", "dac_lsb", "dac_mid", "tau_dac", "push_ripple", "push_phase", "tdc_step",
            "div_delay", "sampler_offset", "sampler_delay", "sampler_noise", "ref_path_sens",
            "ref_path_phase", "out_path_sens", "out_path_phase", "bias_start"])


def read_params(path):
    """Read the parameter file; the model's own reader checks it again."""
    params = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError("cannot read %s: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError("%s:%d: expected 'name value'" % (path, number))
        name, value = fields
        if name not in NAMES:
            raise ModelError("%s:%d: unknown name %s" % (path, number, name))
        if name in params:
            raise ModelError("%s:%d: %s given twice" % (path, number, name))
        if name == "corner":
            params[name] = value
            continue
        try:
            params[name] = float(value)
        except ValueError:
            raise ModelError("%s:%d: value %r of %s is not a number" % (path, number, value, name))
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError("%s: missing %s" % (path, ", ".join(missing)))
    params["f_band"] = [params["f_band_%d" % b] for b in range(16)]
    params["f0"] = params["ratio"] * params["f_ref"]
    return params


def write_params(params, path, **changes):
    """Write a copy of the parameters with some values changed."""
    with open(path, "w") as out:
        for name in NAMES:
            value = changes.get(name, params[name])
            out.write("%s %s\n" % (name, value if name == "corner" else repr(float(value))))


# Operating point of a corner

def handover_bound(params):
    """Largest frequency error that 16 zero TDC codes allow, Hz."""
    return params["tdc_step"] * params["f0"] / (16 / params["f_ref"])


def nearest_band(params):
    return min(range(16), key=lambda b: abs(params["f_band"][b] - params["f0"]))


def preset_integ(params, band, acq=32):
    """Integrator preset (DAC code times 16) that cancels the band's error."""
    error = params["f0"] - params["f_band"][band] - params["k_acq"] * (acq - 32)
    code = 8 + error / (params["k_vfine"] * params["dac_lsb"])
    if not 1.5 <= code <= 13.5:
        raise ModelError("band %d at acq %d leaves %.2f MHz, beyond the DAC" % (band, acq, error * 1e-6))
    return int(round(code * 16))


def lock_phase(params, extra=0.0, offset=0.0):
    """DCO phase, in cycles, of the lock point nearest the divider's zero TDC code."""
    return round((params["div_delay"] + extra) * params["f0"]) + offset


# Runs

COLUMNS = ["cycle", "time", "phase", "modulation", "ripple", "frequency", "state", "lock", "code",
           "early", "band", "acq", "dac", "gear", "units", "modulation_frequency", "trim", "timeout",
           "band_fail"]


def run(params_file, folder, name, settings):
    """Run the harness once and return its trace as a dict of arrays."""
    trace = os.path.join(folder, name + ".csv")
    args = [BINARY, "+params=" + params_file, "+trace=" + trace]
    args += ["+%s=%s" % (key, value) for key, value in settings.items()]
    result = subprocess.run(args, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(" ".join(args) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout or "%Fatal" in result.stdout:
        raise ModelError("run %s failed:\n%s%s" % (name, result.stdout[-2000:], result.stderr[-2000:]))
    summary = [line for line in result.stdout.splitlines() if "assertion failures" in line]
    if len(summary) != 1:
        raise ModelError("run %s ended without its summary line" % name)
    data = read_trace(trace)
    if not KEEP_TRACES:
        os.remove(trace)
    data["violations"] = int(summary[0].split(",")[-1].split()[0])
    data["messages"] = [line for line in result.stdout.splitlines() if line.startswith("ASSERTION")]
    data.update(start_events(result.stdout))
    return data


def start_events(text):
    """Times of presetn's release and the bias's start, and the settings the core acted on."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        for key, event in (("release", "model: presetn released at"), ("bias_enabled", "model: bias enabled at"),
                           ("bias_started", "model: bias started at")):
            if line.startswith(event):
                found[key] = float(words[-2])
        if line.startswith("model: core settings "):
            found["core_settings"] = {key: int(value) for key, value in
                                      (word.split("=") for word in words[3:])}
        if line.startswith("driver: power up "):
            found["driver"] = " ".join(words[3:])
    return found


def read_trace(path):
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError("cannot read trace %s: %s" % (path, error))
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise ModelError("trace %s has no usable rows" % path)
    return {name: table[:, i] for i, name in enumerate(COLUMNS)}


# Measurements

def wrap(cycles):
    return cycles - np.floor(cycles + 0.5)


def output_delay(data, f0):
    """DCO edge delay against an ideal reference, s (positive when late)."""
    return data["modulation"] - data["phase"] / f0


def lockin(values, time, frequency):
    """Complex amplitude of one frequency over whole periods of a record."""
    values = np.asarray(values, dtype=float)
    time = np.asarray(time, dtype=float)
    if len(values) < 8 or len(values) != len(time):
        raise ModelError("lock-in needs matching records of at least 8 samples")
    periods = math.floor((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise ModelError("record shorter than one period of %g Hz" % frequency)
    keep = time - time[0] < periods / frequency
    phase = 2 * np.pi * frequency * time[keep]
    centred = values[keep] - values[keep].mean()
    return 2 * np.mean(centred * np.exp(-1j * phase))


def minus_3db(frequencies, gains):
    """First frequency where the gain falls below 1/sqrt(2), interpolated in log frequency."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise ModelError("need a gain for every frequency")
    level = 1 / math.sqrt(2)
    if gains[0] < level:
        raise ModelError("gain %.3f at the lowest frequency is already below -3 dB" % gains[0])
    for i in range(1, len(gains)):
        if gains[i] < level:
            low, high = math.log(frequencies[i - 1]), math.log(frequencies[i])
            fraction = (gains[i - 1] - level) / (gains[i - 1] - gains[i])
            return math.exp(low + fraction * (high - low))
    raise ModelError("gain stays above -3 dB up to %g Hz" % frequencies[-1])


def first_index(mask):
    index = np.flatnonzero(mask)
    return int(index[0]) if len(index) else None


def runs_of(values):
    """Lengths of runs of equal values."""
    values = np.asarray(values)
    if len(values) == 0:
        return np.array([], dtype=int)
    edges = np.flatnonzero(np.diff(values) != 0)
    bounds = np.concatenate(([0], edges + 1, [len(values)]))
    return np.diff(bounds)


def settled_crossing(phase, tail=200):
    """Lock point that the run ends at, and how far its last cycles stay from it."""
    end = np.asarray(phase[-tail:])
    crossing = round(float(np.mean(end)))
    return crossing, float(np.max(np.abs(end - crossing)))


# Acquisition loop

def loop_margins(gain, alpha, beta, f_ref, points=20000):
    """Phase margin (degrees) and closed-loop -3 dB frequency (Hz) of the TDC loop.

    L(z) = gain (alpha / (1 - z^-1) + beta) z^-1 * z^-1 / (1 - z^-1): H2 with
    its cycle of delay, then the DCO, whose new frequency shows in the next
    divider edge.
    """
    omega = np.logspace(-5, math.log10(math.pi), points)
    delay = np.exp(-1j * omega)
    loop = gain * (alpha / (1 - delay) + beta) * delay * delay / (1 - delay)
    magnitude = np.abs(loop)
    crossing = first_index(magnitude < 1)
    if crossing is None or crossing == 0:
        raise ModelError("loop gain %.3g never crosses unity" % gain)
    angle = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180.0 + angle[crossing]
    closed = np.abs(loop / (1 + loop))
    peak = int(np.argmax(closed))
    corner = first_index(closed[peak:] < 1 / math.sqrt(2))
    if corner is None:
        raise ModelError("closed loop stays above -3 dB up to half the reference")
    return margin, omega[peak + corner] * f_ref / (2 * math.pi)


def acquisition_loop(params):
    """Acquisition loop with the corner's TDC step and bank gain, H2 as configured."""
    alpha = 2.0 ** -CORE["acq_alpha_shift"]
    beta = 2.0 ** CORE["acq_beta_shift"]
    gain = params["k_acq"] / params["f_ref"] / (params["f0"] * params["tdc_step"])
    return loop_margins(gain, alpha, beta, params["f_ref"])


# Figures

def base_settings(params):
    """Shipped settings with the band, word and integrator of a fast relock at 32 f_ref.

    A relock from stored codes keeps these three; every coefficient is the
    shipped one. The cases start from the corner's band, so the search is off.
    """
    band = nearest_band(params)
    acq = 32 + int(round((params["f0"] - params["f_band"][band]) / params["k_acq"]))
    settings = dict(CORE)
    settings.update({"band": band, "acq": acq, "integ": preset_integ(params, band, acq), "search_en": 0})
    return settings


SPLIT = (("start", (0, 7)), ("band_search", (6,)), ("acquisition", (1,)), ("gear_a", (2,)), ("gear_b", (3,)),
         ("gear_c", (4,)), ("tracking", (5,)))
PCLK_NS = 10.0


def state_split(time, state, lock, release):
    """Time from presetn's release to lock spent in each core state (s).

    Each trace row holds the state that held over the cycle before it, so the
    span up to a row counts for that row's state; the time before the first
    reference edge counts as start, as do Start and a failed search.
    """
    time = np.asarray(time, dtype=float)
    state = np.asarray(state).astype(int)
    locked = first_index(np.asarray(lock) > 0)
    if len(time) < 2 or len(time) != len(state):
        raise ModelError("trace too short for a state split")
    if locked is None:
        raise ModelError("no lock in the trace")
    if release is None or release > time[0]:
        raise ModelError("presetn's release is missing or after the first reference edge")
    known = {code for _, codes in SPLIT for code in codes}
    if not set(state[:locked + 1]) <= known:
        raise ModelError("unknown core state in the trace")
    split = {name: 0.0 for name, _ in SPLIT}
    split["start"] = time[0] - release
    for index in range(1, locked + 1):
        name = next(name for name, codes in SPLIT if state[index] in codes)
        split[name] += time[index] - time[index - 1]
    return split, time[locked] - release


def lock_time(params, params_file, folder, starts=8):
    """From presetn's release to lock through the IP's top, with the C driver's writes.

    The starts spread the DCO's phase over a divided period and pclk's phase
    over a reference period, each with its own noise seed; the worst counts.
    """
    shipped = shipped_settings()
    worst = None
    for start in range(starts):
        settings = {"through_logic": 1, "seed": 11 + start, "initial_phase": 0.37 + start / starts * 32,
                    "pclk_period": PCLK_NS, "pclk_phase": start / starts * PCLK_NS,
                    "cycles": 3000, "after_lock": 300}
        data = run(params_file, folder, "lock_%d" % start, settings)
        if data["violations"]:
            raise ModelError("start %d: %s" % (start, "; ".join(data["messages"][:3])))
        if "core_settings" not in data:
            raise ModelError("start %d: the loop was never enabled (driver: %s)"
                             % (start, data.get("driver", "no result")))
        differ = ["%s %d, shipped %d" % (key, value, shipped[key]) for key, value in data["core_settings"].items()
                  if key in shipped and shipped[key] != value]
        if differ:
            raise ModelError("start %d: the driver's settings are not the shipped ones: %s"
                             % (start, "; ".join(differ)))
        if first_index(data["lock"] > 0) is None:
            raise ModelError("start %d: no lock in %d cycles" % (start, settings["cycles"]))
        split, total = state_split(data["time"], data["state"], data["lock"], data.get("release"))
        print("lock_time: start %d locked after %.2f us (%s), bias up %.3f us after its enable"
              % (start, total * 1e6, ", ".join("%s %.2f" % (name, split[name] * 1e6) for name, _ in SPLIT),
                 (data["bias_started"] - data["bias_enabled"]) * 1e6))
        if worst is None or total > worst[0]:
            worst = (total, start, split)
    print("lock_time: worst start %d: %s us" % (worst[1], " ".join("%.2f" % (worst[2][name] * 1e6)
                                                                  for name, _ in SPLIT)))
    return worst[0] * 1e6, worst[1], {name: value * 1e6 for name, value in worst[2].items()}


def relock_settings(params, offset=0.1):
    settings = base_settings(params)
    settings.update({"relock": 1, "initial_phase": lock_phase(params, offset=offset)})
    return settings


def jitter_transfer(params, params_file, folder, name="bb", seeds=(5, 6, 7, 8)):
    """Gain from reference phase to DCO phase at each modulation frequency.

    The gains of runs with different noise seeds are averaged, because one
    run's gain scatters by about 10 % with the loop's own dither.
    """
    start = 1500
    gains = np.zeros(len(MODULATION_MHZ))
    for seed in seeds:
        settings = relock_settings(params)
        settings.update({"modulation": MODULATION_PS * 1e-12, "modulation_start": start,
                         "modulation_cycles": BLOCK, "cycles": start + BLOCK * len(MODULATION_MHZ) + 2,
                         "seed": seed})
        for i, frequency in enumerate(MODULATION_MHZ):
            settings["modulation_frequency%d" % i] = frequency * 1e6
        label = "%s_%d" % (name, seed)
        data = run(params_file, folder, label, settings)
        if data["violations"]:
            raise ModelError("%s: %s" % (label, "; ".join(data["messages"][:3])))
        if not np.all(data["lock"][data["cycle"] >= start] > 0):
            raise ModelError("%s: lock not held through the modulation" % label)
        delay = output_delay(data, params["f0"])
        for i, frequency in enumerate(MODULATION_MHZ):
            first = start + i * BLOCK + SETTLE
            window = (data["cycle"] >= first) & (data["cycle"] < start + (i + 1) * BLOCK)
            reference = lockin(data["modulation"][window], data["time"][window], frequency * 1e6)
            response = lockin(delay[window], data["time"][window], frequency * 1e6)
            gains[i] += abs(response / reference) / len(seeds)
    for frequency, gain in zip(MODULATION_MHZ, gains):
        print("%s: %5.1f MHz gain %.3f" % (name, frequency, gain))
    return minus_3db([f * 1e6 for f in MODULATION_MHZ], list(gains)) * 1e-6, list(gains)


def ripple_at(time, phase):
    """The harness's ripple advanced by phase degrees, V."""
    return RIPPLE_V * np.sin(2 * np.pi * RIPPLE_HZ * np.asarray(time) + np.radians(phase))


def supply_jitter(params, params_file, folder):
    """Peak-to-peak output jitter at the ripple frequency, by path and all together."""
    start = 1500
    results = {}
    for name, paths in (("pushing", 1), ("ref_path", 2), ("all", 3)):
        settings = relock_settings(params)
        settings.update({"ripple": RIPPLE_V, "ripple_frequency": RIPPLE_HZ, "ripple_paths": paths,
                         "cycles": start + 4000, "seed": 7})
        data = run(params_file, folder, "sij_" + name, settings)
        if data["violations"]:
            raise ModelError("sij_%s: %s" % (name, "; ".join(data["messages"][:3])))
        window = data["cycle"] >= start
        if not np.all(data["lock"][window] > 0):
            raise ModelError("sij_%s: lock not held under ripple" % name)
        delay = output_delay(data, params["f0"])
        if name == "all":
            delay = delay + params["out_path_sens"] * ripple_at(data["time"], params["out_path_phase"])
        results[name] = 2 * abs(lockin(delay[window], data["time"][window], RIPPLE_HZ)) * 1e12
        print("supply_jitter: %s %.3f ps pp" % (name, results[name]))
    results["out_path"] = 2 * abs(params["out_path_sens"]) * RIPPLE_V * 1e12
    results["sum"] = results["pushing"] + results["ref_path"] + results["out_path"]
    return results


def step_response(params, params_file, folder, step_ps=15.0, settle=200, cycles=20, settings=None):
    """Phase response to a DCO phase step in gear B: stepped run minus unstepped, ps a cycle.

    Both runs share every setting and the noise seed, so the loop's own offset
    and dither cancel in the difference until the decisions part.
    """
    base = relock_settings(params, offset=0.0)
    base.update({"dwell_b": 0, "reversals_b": 255, "cycles": settle + cycles + 2, "seed": 70})
    base.update(settings or {})
    step = step_ps * 1e-12 * params["f0"]
    plain = run(params_file, folder, "step_plain", base)
    stepped = run(params_file, folder, "step_moved", dict(base, phase_step=step, phase_step_cycle=settle))
    keep = (plain["cycle"] > settle) & (plain["cycle"] <= settle + cycles)
    if not np.array_equal(plain["cycle"], stepped["cycle"]) or keep.sum() != cycles:
        raise ModelError("step runs do not line up")
    return (stepped["phase"][keep] - plain["phase"][keep]) / params["f0"] * 1e12


# Cases

def handover_residual(params):
    """Largest frequency error that still hands over to gear A, Hz.

    Sixteen zeros count only after a code of +-1, which kicks the word by beta
    for a cycle and steps the integral by alpha, so the edge crosses the zero
    bin somewhat faster than at the 16-zero bound itself.
    """
    alpha = 2.0 ** -CORE["acq_alpha_shift"]
    beta = 2.0 ** CORE["acq_beta_shift"]
    return handover_bound(params) - (alpha + beta / 16) * params["k_acq"]


def capture_settings(params, params_file, folder, sign, extra, seed):
    """Settings that put the divider edge in the +-1 bin on the last cycle before acquisition.

    The DAC shows only the preset's whole code in Start, and the cycle at
    which the core enters acquisition depends a little on the divider's phase,
    so the placement is corrected from short runs of the same settings, at
    most four.
    """
    f0, period = params["f0"], 1 / params["f_ref"]
    residual = sign * 0.95 * handover_residual(params)
    shift = abs(residual) * period / f0
    target = (params["div_delay"] + extra - sign * (0.5 * params["tdc_step"] + 0.5 * shift)) * f0
    settings = base_settings(params)
    settings.update({"relock": 0, "drift": residual, "div_delay_extra": extra, "seed": seed,
                     "initial_phase": target - 20 * residual * period})
    for attempt in range(4):
        probe = run(params_file, folder, "capture_entry", dict(settings, cycles=60))
        found = first_index(probe["state"] == 1)
        if found is None or found == 0:
            raise ModelError("the core never entered acquisition")
        error = target - probe["phase"][found - 1]
        if abs(error) < 0.1 * shift * f0:
            return settings
        settings["initial_phase"] += error
    raise ModelError("the divider edge could not be placed before acquisition")


def case_capture(params, params_file, folder, phases=8):
    """Handover near the 16-zero bound, both signs, any start phase.

    The divider edge is placed in the +-1 bin on the cycle before acquisition
    and the DCO is offset so that it crosses the zero bin in sixteen cycles.
    The start phase is swept by moving the divider delay by eighths of a DCO
    cycle, which moves the sampler's phase and leaves the TDC's alone.
    """
    step_a = CORE["step_a"] * params["k_acq"]
    worst = 0.0
    largest = 0.0
    failures = []
    if step_a <= handover_bound(params):
        failures.append("the shipped gear A step of %d LSB (%.1f MHz) is not above the %.1f MHz handover bound"
                        % (CORE["step_a"], step_a * 1e-6, handover_bound(params) * 1e-6))
    for sign in (1, -1):
        for k in range(phases):
            settings = capture_settings(params, params_file, folder, sign, k / phases / params["f0"], 20 + k)
            settings["cycles"] = 2500
            name = "capture_%s%d" % ("p" if sign > 0 else "m", k)
            data = run(params_file, folder, name, settings)
            handover = first_index(data["state"] == GEAR_A)
            if handover is None or handover < 9:
                failures.append("%s: never reached gear A" % name)
                continue
            phase = data["phase"]
            handed = (phase[handover] - phase[handover - 8]) / (data["time"][handover] - data["time"][handover - 8])
            largest = max(largest, abs(handed))
            crossing, spread = settled_crossing(phase)
            slip = abs(crossing - phase[handover])
            worst = max(worst, slip)
            print("capture: %s handed over at cycle %d with %.2f MHz, slip %.2f cycles"
                  % (name, data["cycle"][handover], handed * 1e-6, slip))
            if slip > 0.5 or spread > 0.25 or data["lock"][-1] == 0 or data["violations"]:
                failures.append("%s: slip %.2f cycles, end spread %.2f, lock %d%s"
                                % (name, slip, spread, data["lock"][-1],
                                   "".join("; " + m for m in data["messages"][:1])))
    return worst, largest, failures


def inherited_errors(params):
    """Largest phase error, in DCO cycles, that each bang-bang gear inherits.

    A fast relock enters gear B anywhere within half a DCO cycle. Gear C and
    tracking are entered only after reversals with short runs, so they inherit
    two proportional steps of the gear before.
    """
    period = 1 / params["f_ref"]
    return {"b": 0.45,
            "c": 2 * 0.5 * params["k_gear_b"] * period,
            "track": 2 * 0.5 * params["k_gear_c"] * period}


def case_gear_entry(params, params_file, folder):
    """Each bang-bang gear entered at the largest phase error it inherits."""
    results = {}
    failures = []
    errors = inherited_errors(params)
    for gear, skips in (("b", {}), ("c", {"reversals_b": 0}), ("track", {"reversals_b": 0, "reversals_c": 0})):
        for sign in (1, -1):
            settings = relock_settings(params, offset=sign * errors[gear])
            settings.update(skips)
            settings.update({"cycles": 4000, "seed": 30})
            name = "entry_%s_%s" % (gear, "p" if sign > 0 else "m")
            data = run(params_file, folder, name, settings)
            target = lock_phase(params)
            delay = (data["phase"] - target) / params["f0"]
            crossed = first_index(np.sign(delay) != sign)
            overshoot = 0.0 if crossed is None else float(np.max(-sign * delay[crossed:]))
            crossing, spread = settled_crossing(data["phase"])
            results[name] = overshoot * 1e12
            print("gear_entry: %s from %.1f ps, overshoot %.2f ps, ends at crossing %+d"
                  % (name, sign * errors[gear] / params["f0"] * 1e12, overshoot * 1e12, crossing - target))
            if crossing != target or crossed is None or data["lock"][-1] == 0 or data["violations"]:
                failures.append("%s: ends %+d cycles from its lock point, lock %d%s"
                                % (name, crossing - target, data["lock"][-1],
                                   "".join("; " + m for m in data["messages"][:1])))
    return results, failures


def case_timeout(params, params_file, folder):
    """A residual that gear B cannot hold must not reach gear C.

    The loop must either time out back to gear A or remove the residual
    through H2 first, so that gear C starts within its own step.
    """
    settings = relock_settings(params)
    settings.update({"drift": 8 * params["k_gear_b"], "cycles": 4000, "seed": 40})
    data = run(params_file, folder, "timeout_b", settings)
    timed_out = first_index(data["timeout"] > 0)
    entered_c = first_index(data["state"] == 4)
    locked = first_index(data["lock"] > 0)
    failures = []
    residual = float("nan")
    if entered_c is None or entered_c < 32:
        failures.append("gear C never entered")
    else:
        span = data["time"][entered_c] - data["time"][entered_c - 32]
        residual = (data["phase"][entered_c] - data["phase"][entered_c - 32]) / span
        if abs(residual) > params["k_gear_c"]:
            failures.append("gear C entered with %.0f kHz left, over its %.0f kHz step"
                            % (residual * 1e-3, params["k_gear_c"] * 1e-3))
    if locked is None or data["violations"]:
        failures.append("no lock" if locked is None else "; ".join(data["messages"][:2]))
    print("timeout: time-out at cycle %s, gear C at %s with %.0f kHz left, lock at %s"
          % (timed_out, entered_c, residual * 1e-3, locked))
    return residual * 1e-3, timed_out is not None, failures


def case_recentre(params, params_file, folder, cycles=50000):
    """Drift over four acquisition LSB with re-centring enabled and the ratio 10 % off either way.

    The shipped settings leave re-centring off, because the trim bank is not
    in the schematics, so this case enables it and sets its own ratio.
    """
    ratio = params["k_acq"] / (params["k_vfine"] * params["dac_lsb"])
    worst = 0.0
    failures = []
    for error in (1.1, 0.9):
        for sign in (1, -1):
            name = "recentre_%s%d" % ("p" if sign > 0 else "m", round(error * 100))
            settings = relock_settings(params)
            settings.update({"recentre_en": 1, "ratio": min(63, int(round(ratio * 16 * error))), "ramp_start": 1500,
                             "ramp_cycles": cycles, "ramp_rate": sign * 4 * params["k_acq"] * params["f_ref"] / cycles,
                             "cycles": cycles + 2000, "seed": 50})
            data = run(params_file, folder, name, settings)
            after = data["cycle"] >= 1500
            phase_error = wrap(data["phase"][after] - lock_phase(params))
            peak = float(np.max(np.abs(phase_error))) / params["f0"] * 1e12
            words = int(np.ptp(data["acq"][after]))
            lost = bool(np.any(data["lock"][after] == 0))
            worst = max(worst, peak)
            print("recentre: %s peak phase error %.1f ps, word moved %d, lock %s"
                  % (name, peak, words, "lost" if lost else "held"))
            if lost or data["violations"] or words < 1:
                failures.append("%s: lock %s, word moved %d, %d assertion failures%s"
                                % (name, "lost" if lost else "held", words, data["violations"],
                                   "".join("; " + m for m in data["messages"][:1])))
    return worst, failures


def case_threshold(params, params_file, folder):
    """Divider edge on the +1/2 step TDC threshold in lock, with ripple."""
    f0 = params["f0"]
    crossing = round((params["div_delay"] - 0.5 * params["tdc_step"]) * f0)
    extra = 0.5 * params["tdc_step"] + crossing / f0 - params["div_delay"]
    settings = base_settings(params)
    settings.update({"relock": 1, "div_delay_extra": extra, "initial_phase": crossing + 0.1,
                     "ripple": RIPPLE_V, "ripple_frequency": RIPPLE_HZ, "cycles": 4000, "seed": 60})
    data = run(params_file, folder, "threshold", settings)
    locked = first_index(data["lock"] > 0)
    codes = sorted(set(int(c) for c in data["code"][-2000:]))
    failures = []
    if locked is None or np.any(data["lock"][locked:] == 0) or data["violations"]:
        failures.append("lock %s" % ("never rose" if locked is None else "fell after rising"))
    if locked is not None and len(set(data["acq"][locked:])) != 1:
        failures.append("acquisition word moved in lock")
    print("threshold: codes %s in the last 2000 cycles, lock at %s" % (codes, locked))
    return codes, failures


RELOCK_OFFSETS = (13e6, 2e6)
STATES = {"gear_a": 2, "gear_b": 3, "gear_c": 4, "track": 5}


def locked_excursion(phase, lock, tail=200):
    """Largest distance, in DCO cycles, from the phase the run settles at while lock is high."""
    phase = np.asarray(phase, dtype=float)
    on = np.asarray(lock) > 0
    if len(phase) < tail or len(phase) != len(on):
        raise ModelError("run too short to judge its lock")
    if not np.any(on):
        return None
    settled = float(np.mean(phase[-tail:]))
    return float(np.max(np.abs(phase[on] - settled)))


def case_relock(params, params_file, folder, bound=0.5, changes=None):
    """Relock from stored codes off frequency; lock must mean the phase is held.

    Each offset is applied from the start, which is a relock from codes stored
    at another frequency, and again only once the loop enters tracking, which
    is where such a relock ends if the gears pass the offset on. While lock is
    high the phase must stay within half a DCO cycle of where the run settles,
    because a sampler that slips a whole cycle reads the same decisions again.
    """
    worst = 0.0
    slowest = 0.0
    failures = []
    for offset in RELOCK_OFFSETS:
        for sign in (1, -1):
            for start, state in (("codes", 0), ("track", STATES["track"])):
                settings = relock_settings(params)
                settings.update({"drift": sign * offset, "drift_state": state, "cycles": 6000,
                                 "seed": 80 + int(offset / 1e6)})
                settings.update(changes or {})
                name = "relock_%s%d_%s" % ("p" if sign > 0 else "m", round(offset / 1e6), start)
                data = run(params_file, folder, name, settings)
                excursion = locked_excursion(data["phase"], data["lock"])
                rises = int(np.sum(np.diff(data["lock"]) > 0)) + int(data["lock"][0] > 0)
                locked = first_index(data["lock"] > 0)
                ended = data["lock"][-1] > 0
                if excursion is not None:
                    worst = max(worst, excursion)
                if locked is not None:
                    slowest = max(slowest, data["time"][locked])
                print("relock: %s lock rose %d times, first at cycle %s, largest phase error in lock %s"
                      % (name, rises, locked,
                         "-" if excursion is None else "%.1f ps" % (excursion / params["f0"] * 1e12)))
                if excursion is None or not ended:
                    failures.append("%s: %s" % (name, "no lock" if excursion is None else "lock lost at the end"))
                elif excursion > bound or data["violations"]:
                    failures.append("%s: lock high %.2f DCO cycles from the settled phase%s"
                                    % (name, excursion, "".join("; " + m for m in data["messages"][:1])))
    return worst / params["f0"] * 1e12, slowest * 1e6, failures


def placement(params, delay):
    """Lock crossing and added divider delay that put the divided edge delay after the reference.

    At the lock point the sampler sees the DCO's crossing through its own
    offset, so the divided edge lies div_delay - crossing / f0 + sampler_offset
    after the reference edge.
    """
    f0 = params["f0"]
    crossing = round((params["div_delay"] - delay + params["sampler_offset"]) * f0)
    extra = crossing / f0 + delay - params["sampler_offset"] - params["div_delay"]
    if not 0 <= params["div_delay"] + extra < 4 / f0:
        raise ModelError("a divider delay of %.0f ps is outside the model's range"
                         % ((params["div_delay"] + extra) * 1e12))
    return crossing, extra


def edge_delay(data, params, extra):
    """Divided edge after the reference edge on every cycle (s)."""
    return params["div_delay"] + extra - data["phase"] / params["f0"]


def gear_a_settings(params, delay):
    """A start through acquisition that hands over to gear A near a placed divided edge.

    The codes cancel the band's error and the edge starts in the +1 bin, so
    that H2 moves it into the zero bin and hands over next to the crossing.
    """
    crossing, extra = placement(params, delay)
    settings = base_settings(params)
    settings.update({"relock": 0, "search_en": 0, "div_delay_extra": extra,
                     "initial_phase": crossing - (0.75 * params["tdc_step"]) * params["f0"]})
    return settings, crossing, extra


def case_edge(params, params_file, folder, changes=None):
    """Divided edge held on a TDC threshold or on a Johnson step, in gear A and in tracking.

    Gear A is entered through gear B's time-out, so that it starts on the
    placed crossing; gear B then keeps its reversal count raised until the
    loop has spent 50 cycles in it again. The 10 mV ripple at 10 MHz moves
    the edge across its mark while the loop holds it. Each run must leave
    gear A, lock and hold lock, and the edge must be seen on both sides of
    its mark in the state that the run is about.
    """
    marks = {"threshold": 0.5 * params["tdc_step"], "johnson": 0.0}
    dwell = CORE["dwell_b"]
    slowest = 0.0
    failures = []
    runs = [(gear, mark) for gear in ("gear_a", "track") for mark in marks]
    for index, (gear, mark) in enumerate(runs):
        name = "edge_%s_%s" % (gear, mark)
        delay = marks[mark]
        crossing, extra = placement(params, delay)
        settings = base_settings(params)
        settings.update({"relock": 1, "div_delay_extra": extra, "initial_phase": crossing + 0.1,
                         "ripple": RIPPLE_V, "ripple_frequency": RIPPLE_HZ, "cycles": 4000,
                         "seed": 90 + index})
        if gear == "gear_a":
            settings.update({"hold_state": STATES["gear_b"], "hold_cycles": dwell + 50})
        settings.update(changes or {})
        data = run(params_file, folder, name, settings)
        inside = data["state"] == STATES[gear]
        edge = edge_delay(data, params, extra)[inside] - delay
        locked = first_index(data["lock"] > 0)
        if locked is not None:
            slowest = max(slowest, data["time"][locked])
        print("edge: %s edge %s ps about its mark over %d cycles in %s, lock at %s"
              % (name, "%.1f to %+.1f" % (np.min(edge) * 1e12, np.max(edge) * 1e12) if len(edge) else "-",
                 int(inside.sum()), gear, locked))
        if not len(edge) or np.min(edge) > 0 or np.max(edge) < 0:
            failures.append("%s: the edge never crossed its mark in %s" % (name, gear))
        if locked is None or np.any(data["lock"][locked:] == 0) or data["violations"]:
            failures.append("%s: lock %s%s" % (name, "never rose" if locked is None else "fell after rising",
                                               "".join("; " + m for m in data["messages"][:1])))
    return slowest * 1e6, failures


DIVIDED_EDGES = (-0.2e-9, -0.1e-9, 0.1e-9, 0.2e-9)


def case_divided_edge(params, params_file, folder, edges=DIVIDED_EDGES, cycles=1500):
    """Relock from stored codes with the divided edge just before or after the reference.

    At the lock point the divided edge lies 0.1 or 0.2 ns from the reference
    edge, so the TDC code holds at zero, and the Johnson state read at the
    reference edge is the one on either side of the state change that makes
    the divided edge. Each run must reach tracking, raise lock and hold it with
    the phase bounded.
    """
    slowest = 0.0
    failures = []
    for index, delay in enumerate(edges):
        crossing, extra = placement(params, delay)
        settings = relock_settings(params)
        settings.update({"div_delay_extra": extra, "initial_phase": crossing + 0.1, "cycles": cycles,
                         "seed": 110 + index})
        name = "divided_edge_%s%d" % ("p" if delay > 0 else "m", round(abs(delay) * 1e12))
        data = run(params_file, folder, name, settings)
        tracking = first_index(data["state"] == STATES["track"])
        locked = first_index(data["lock"] > 0)
        codes = sorted(set(int(c) for c in data["code"][data["state"] >= STATES["gear_b"]]))
        excursion = locked_excursion(data["phase"], data["lock"])
        if locked is not None:
            slowest = max(slowest, data["time"][locked])
        print("divided_edge: %s edge %+.0f ps from the reference, codes %s, tracking at %s, lock at %s, "
              "largest phase error in lock %s"
              % (name, delay * 1e12, codes, tracking, locked,
                 "-" if excursion is None else "%.1f ps" % (excursion / params["f0"] * 1e12)))
        if tracking is None or locked is None or data["lock"][-1] == 0:
            failures.append("%s: %s" % (name, "never reached tracking" if tracking is None else
                                        "no lock" if locked is None else "lock lost at the end"))
        elif excursion > 0.25 or data["violations"]:
            failures.append("%s: lock high %.2f DCO cycles from the settled phase%s"
                            % (name, excursion, "".join("; " + m for m in data["messages"][:1])))
        if codes != [0]:
            failures.append("%s: codes %s where the edge should hold the code at zero (half the TDC step is %.0f ps)"
                            % (name, codes, 0.5 * params["tdc_step"] * 1e12))
    return slowest * 1e6, failures


# Gear A's balance rule: |sum| <= LIMIT over a window, plus a decision of window phase
BALANCE_RTL = os.path.join(ROOT, "rtl", "gear_balance.sv")


def balance_rule(path=BALANCE_RTL):
    """Gear A's balance window and limit, from the RTL's parameter defaults."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError("cannot read %s: %s" % (path, error))
    found = {}
    for name in ("WINDOW", "LIMIT"):
        match = re.findall(r"parameter\s+int\s+%s\s*=\s*(\d+)" % name, text)
        if len(match) != 1:
            raise ModelError("%s: no single default for %s" % (path, name))
        found[name] = int(match[0])
    return found["WINDOW"], found["LIMIT"]


def balance_window():
    return balance_rule()[0]


def admitted_residual(params):
    """Largest residual that gear A's balance rule hands to gear B, Hz."""
    return (balance_rule()[1] + 1) * CORE["step_a"] * params["k_acq"] / balance_window()


def case_gear_b_residual(params, params_file, folder, cycles=1200):
    """Gear B handed the largest residual that gear A's balance rule admits, both signs.

    A relock from stored codes enters gear B at once, and the offset is
    there from the start. Gear B must hold the phase within half a DCO cycle
    and advance to gear C without a time-out.
    """
    residual = admitted_residual(params)
    failures = []
    held = 0.0
    for sign in (1, -1):
        name = "gear_b_residual_%s" % ("p" if sign > 0 else "m")
        settings = relock_settings(params)
        settings.update({"drift": sign * residual, "cycles": cycles, "seed": 120})
        data = run(params_file, folder, name, settings)
        entered_c = first_index(data["state"] == STATES["gear_c"])
        timed_out = first_index(data["timeout"] > 0)
        inside = data["state"] == STATES["gear_b"]
        if entered_c is not None:
            inside[entered_c:] = False
        drift = float(np.max(np.abs(data["phase"][inside] - data["phase"][inside][0]))) if inside.any() else 0.0
        held = max(held, drift)
        print("gear_b_residual: %s %+.2f MHz (gear A's step %.2f MHz, window %d), gear C at %s, time-out at %s, "
              "phase moved %.2f DCO cycles in gear B"
              % (name, sign * residual * 1e-6, CORE["step_a"] * params["k_acq"] * 1e-6, balance_window(),
                 entered_c, timed_out, drift))
        if entered_c is None or (timed_out is not None and timed_out < entered_c):
            failures.append("%s: %s" % (name, "gear B timed out" if timed_out is not None else "gear C never entered"))
        elif drift > 0.5 or data["violations"]:
            failures.append("%s: phase moved %.2f DCO cycles in gear B%s"
                            % (name, drift, "".join("; " + m for m in data["messages"][:1])))
    return residual, held, failures


def harmonic_cycles(phase, lock):
    """Cycles with lock high while the DCO runs a whole cycle a reference period off 32 f_ref."""
    step = np.diff(np.asarray(phase, dtype=float), prepend=phase[0])
    return int(np.sum((np.asarray(lock) > 0) & (np.abs(step) > 0.5)))


def case_harmonic(params, params_file, folder, cycles=3000):
    """Starts one neighbouring harmonic away, with the band and word of 32 f_ref.

    The DCO starts a reference frequency above or below 32 f_ref, where the
    sampler sees the same phase every cycle. From stored codes the loop enters
    gear B at once, and from acquisition it must pull the word. Lock must
    never be high while the DCO runs at the neighbouring harmonic.
    """
    failures = []
    worst = 0
    for sign in (1, -1):
        for start, changes in (("codes", {"relock": 1}), ("acquisition", {"relock": 0, "search_en": 0})):
            name = "harmonic_%s_%s" % ("p" if sign > 0 else "m", start)
            settings = relock_settings(params)
            settings.update(changes)
            settings.update({"drift": sign * params["f_ref"], "cycles": cycles, "seed": 130})
            data = run(params_file, folder, name, settings)
            wrong = harmonic_cycles(data["phase"], data["lock"])
            worst = max(worst, wrong)
            tail = slice(-200, None)
            offset = slope(data["time"][tail], data["phase"][tail])
            locked = first_index(data["lock"] > 0)
            print("harmonic: %s from %+.0f MHz, lock high at the neighbouring harmonic for %d cycles, first lock at %s, "
                  "ends %+.2f MHz from 32 f_ref" % (name, sign * params["f_ref"] * 1e-6, wrong, locked, offset * 1e-6))
            if wrong:
                failures.append("%s: lock high for %d cycles at the neighbouring harmonic" % (name, wrong))
    return worst, failures


def slope(time, phase):
    """Least-squares slope of the phase over a window, Hz."""
    time = np.asarray(time, dtype=float)
    return float(np.polyfit(time - time[0], np.asarray(phase, dtype=float), 1)[0])


def proportional_phase(data, params):
    """Phase that the gear B, gear C and tracking varactors add, stepping -/+ k/2, in DCO cycles.

    Each trace row holds the decision and gear that acted over the cycle before it.
    """
    gear = np.asarray(data["gear"]).astype(int)
    step = (params["k_gear_b"] * (gear & 1) + params["k_gear_c"] * ((gear >> 1) & 1)
            + params["k_track"] * np.asarray(data["units"]))
    half = np.where(np.asarray(data["early"]) > 0, -0.5, 0.5)
    span = np.diff(np.asarray(data["time"]), prepend=data["time"][0])
    return np.cumsum(half * step * span)


def entry_step(data, params, entry, before=200, after=32):
    """Mean frequency change at a gear entry, Hz.

    Before the entry the whole phase counts, so that the gear before's
    proportional part is in its mean; after it the new gear's steps of -/+ k/2
    are taken out, leaving what that gear must pull in.
    """
    if entry is None or entry < before or entry + after >= len(data["phase"]):
        raise ModelError("the gear entry leaves no window either side")
    time = np.asarray(data["time"])
    phase = np.asarray(data["phase"])
    held = slice(entry - before, entry + 1)
    moved = slice(entry, entry + after + 1)
    static = phase - proportional_phase(data, params)
    return slope(time[moved], static[moved]) - slope(time[held], phase[held])


def entry_excursion(data, entry, before=64, span=200):
    """Largest phase distance after a gear entry from the mean of the gear before (DCO cycles)."""
    phase = np.asarray(data["phase"])
    held = float(np.mean(phase[entry - before:entry]))
    return float(np.max(np.abs(phase[entry:entry + span] - held))), held


def proportional_steps(params):
    """Early-to-late step of each bang-bang gear, Hz."""
    return {"gear_b": params["k_gear_b"], "gear_c": params["k_gear_c"],
            "track": CORE["units"] * params["k_track"]}


def case_gear_step(params, params_file, folder, hold=300, excursion_steps=4, changes=None):
    """Each gear entered from the settled state of the gear before.

    The gear before is held for its first 300 or 333 cycles and then allowed
    its reversals. The mean frequency must not move by more than half the new
    gear's step, which is all the new gear's proportional path can take out,
    and the phase must stay within a few steps of the gear before.
    """
    steps = proportional_steps(params)
    steps["gear_a"] = 2 * base_settings(params)["step_a"] * params["k_acq"]
    period = 1 / params["f_ref"]
    results = {}
    failures = []
    transitions = (("gear_a", "gear_b"), ("gear_b", "gear_c"), ("gear_c", "track"))
    for before, after in transitions:
        for seed, cycles in ((100, hold), (101, hold + 33)):
            name = "step_%s_%s_%d" % (before, after, seed)
            if before == "gear_a":
                settings, _, _ = gear_a_settings(params, 0.0)
            else:
                settings = relock_settings(params)
            settings.update({"hold_state": STATES[before], "hold_cycles": cycles,
                             "dwell_%s" % before[-1]: 0, "cycles": 3000, "seed": seed})
            settings.update(changes or {})
            data = run(params_file, folder, name, settings)
            state = data["state"]
            entry = first_index((state == STATES[after]) & (np.roll(state, 1) == STATES[before]))
            try:
                step = entry_step(data, params, entry)
            except ModelError as error:
                failures.append("%s: %s" % (name, error))
                continue
            excursion, held = entry_excursion(data, entry)
            crossing, _ = settled_crossing(data["phase"])
            limit = excursion_steps * 0.5 * steps[before] * period
            worst_step, worst_phase = results.get(after, (0.0, 0.0))
            if abs(step) > abs(worst_step):
                worst_step = step
            results[after] = (worst_step, max(worst_phase, excursion / params["f0"]))
            print("gear_step: %s entered at cycle %d, mean frequency %+.1f kHz, phase %.2f ps at most from "
                  "the gear before's, ends at crossing %+d"
                  % (name, data["cycle"][entry], step * 1e-3, excursion / params["f0"] * 1e12,
                     crossing - round(held)))
            if abs(step) > 0.5 * steps[after]:
                failures.append("%s: mean frequency stepped %+.1f kHz, over half of %s's %.1f kHz"
                                % (name, step * 1e-3, after, steps[after] * 1e-3))
            if excursion > limit or crossing != round(held):
                failures.append("%s: phase %.2f ps from the gear before's, limit %.2f ps, ends %+d cycles away"
                                % (name, excursion / params["f0"] * 1e12, limit / params["f0"] * 1e12,
                                   crossing - round(held)))
            if data["lock"][-1] == 0 or data["violations"]:
                failures.append("%s: lock %d at the end%s" % (name, data["lock"][-1],
                                                              "".join("; " + m for m in data["messages"][:1])))
    return results, failures


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--only", default="", help="comma-separated figures or cases to run")
    parser.add_argument("--binary", default=None, help="model binary (make model)")
    parser.add_argument("--keep", action="store_true", help="keep every run's trace")
    parser.add_argument("--prefix", default="model.", help="prefix of the figure names")
    args = parser.parse_args(argv)
    global BINARY, KEEP_TRACES
    BINARY = args.binary or BINARY
    KEEP_TRACES = args.keep

    os.makedirs(args.dir, exist_ok=True)
    if not os.access(BINARY, os.X_OK):
        raise ModelError("no model binary at %s (make model)" % BINARY)
    params = read_params(args.params)
    params_file = os.path.abspath(args.params)
    only = set(filter(None, args.only.split(",")))
    wanted = lambda name: not only or name in only
    unmeasured = []
    failed_runs = []

    def report(name, value):
        print("%s%s = %s" % (args.prefix, name, value), flush=True)

    def failures_of(case, failures):
        for failure in failures:
            failed_runs.append(failure)
            print("%scase_%s FAIL %s" % (args.prefix, case, failure), flush=True)
        report("case_%s_failures" % case, len(failures))

    print("model: corner %s, sampler noise %.3g ps (an estimate; bb_bw depends on it)"
          % (params["corner"], params["sampler_noise"] * 1e12), flush=True)
    print("model: handover bound %.2f MHz, gear A step %d LSB (%.2f MHz)"
          % (handover_bound(params) * 1e-6, CORE["step_a"], CORE["step_a"] * params["k_acq"] * 1e-6), flush=True)
    print("model: shipped settings %s" % " ".join("%s=%s" % item for item in CORE.items()), flush=True)

    steps = [
        ("lock_time", lambda: lock_time(params, params_file, args.dir),
         lambda r: [report("lock_time_us", "%.3f" % r[0]),
                    report("lock_time_split_us", " ".join("%.2f" % r[2][name] for name, _ in SPLIT))]),
        ("acquisition", lambda: acquisition_loop(params),
         lambda r: [report("acq_phase_margin_deg", "%.1f" % r[0]), report("acq_bw_mhz", "%.3f" % (r[1] * 1e-6))]),
        ("bb_bw", lambda: jitter_transfer(params, params_file, args.dir),
         lambda r: report("bb_bw_mhz", "%.3f" % r[0])),
        ("sij", lambda: supply_jitter(params, params_file, args.dir),
         lambda r: [report("sij_%s_pp_ps" % k, "%.3f" % r[k]) for k in ("pushing", "ref_path", "out_path", "all")]
         + [report("sij_pp_ps", "%.3f" % r["sum"])]),
        ("step", lambda: step_response(params, params_file, args.dir),
         lambda r: report("step_response_ps", " ".join("%.2f" % v for v in r))),
        ("capture", lambda: case_capture(params, params_file, args.dir),
         lambda r: [report("case_capture_slip_cycles", "%.3f" % r[0]),
                    report("case_capture_residual_mhz", "%.2f" % (r[1] * 1e-6)), failures_of("capture", r[2])]),
        ("gear_entry", lambda: case_gear_entry(params, params_file, args.dir),
         lambda r: [report("case_gear_entry_overshoot_ps", "%.2f" % max(r[0].values())),
                    failures_of("gear_entry", r[1])]),
        ("timeout", lambda: case_timeout(params, params_file, args.dir),
         lambda r: [report("case_timeout_seen", "%d" % r[1]),
                    report("case_timeout_gear_c_residual_khz", "%.1f" % r[0]), failures_of("timeout", r[2])]),
        ("recentre", lambda: case_recentre(params, params_file, args.dir),
         lambda r: [report("case_recentre_error_ps", "%.2f" % r[0]), failures_of("recentre", r[1])]),
        ("threshold", lambda: case_threshold(params, params_file, args.dir),
         lambda r: [report("case_threshold_codes", " ".join(str(c) for c in r[0])),
                    failures_of("threshold", r[1])]),
        ("relock", lambda: case_relock(params, params_file, args.dir),
         lambda r: [report("case_relock_phase_ps", "%.2f" % r[0]), report("case_relock_lock_us", "%.2f" % r[1]),
                    failures_of("relock", r[2])]),
        ("edge", lambda: case_edge(params, params_file, args.dir),
         lambda r: [report("case_edge_lock_us", "%.2f" % r[0]), failures_of("edge", r[1])]),
        ("divided_edge", lambda: case_divided_edge(params, params_file, args.dir),
         lambda r: [report("case_divided_edge_lock_us", "%.2f" % r[0]), failures_of("divided_edge", r[1])]),
        ("gear_b_residual", lambda: case_gear_b_residual(params, params_file, args.dir),
         lambda r: [report("case_gear_b_residual_mhz", "%.3f" % (r[0] * 1e-6)),
                    report("case_gear_b_residual_phase_cycles", "%.2f" % r[1]), failures_of("gear_b_residual", r[2])]),
        ("harmonic", lambda: case_harmonic(params, params_file, args.dir),
         lambda r: [report("case_harmonic_lock_cycles", "%d" % r[0]), failures_of("harmonic", r[1])]),
        ("gear_step", lambda: case_gear_step(params, params_file, args.dir),
         lambda r: [[report("case_gear_step_%s_khz" % gear, "%.1f" % (step * 1e-3)),
                     report("case_gear_step_%s_ps" % gear, "%.2f" % (phase * 1e12))]
                    for gear, (step, phase) in r[0].items()] + [failures_of("gear_step", r[1])]),
    ]
    for name, measure, show in steps:
        if not wanted(name):
            continue
        try:
            show(measure())
        except ModelError as error:
            unmeasured.append(name)
            print("%s%s FAIL not measured: %s" % (args.prefix, name, error), flush=True)

    print("model: %d case runs failed, %d figures not measured%s"
          % (len(failed_runs), len(unmeasured), (" (%s)" % ", ".join(unmeasured)) if unmeasured else ""))
    return 1 if unmeasured else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print("model: FAIL %s" % error)
        sys.exit(1)
