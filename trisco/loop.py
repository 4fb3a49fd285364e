"""Closed loop on transistors: find the preset, then run from it until settled."""
import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

from trisco import blocks, lockmeas, loop_post, presets, spice
from trisco.waves import WaveError, crossings, read_wrdata

DECK = "benches/loop.sp"
FNOM = 3.2e9

# DAC codes of the two preset runs
CODES = (6, 10)

# The second preset run stops at 15 ns to save CPU, because the DCO has settled
# by 4 ns. Its frequency and its edges carried on to the closing edge are then
# moved by as much as the first run's own moved between the same window and its
# end. Between those windows the DCO still drifts by 0.1 to 0.4 MHz, and the
# reference buffer's edge by 14 ps (slow).
SHORT_STOP = 15e-9

# Clock-to-decision delay of the sampler in the loop, used only to aim the
# starting phase error. The closed loop on the earlier reference buffer showed
# 32.5, 60.0 and 20.1 ps where the sampler bench gave 25.0, 40.8 and 16.2 ps.
# With the present buffer the sampler bench (python3 -m trisco.bench
# benches/sampler.sp at each corner) gives 7.5, 14.2 and 4.2 ps, and each value
# below moves by that change. The start is placed with the DCO early by 30 ps,
# so that a delay off by up to 10 ps still leaves 20 ps.
DECISION_DELAY = {"typ": 15.0e-12, "slow": 33.4e-12, "fast": 8.1e-12}
START_ERROR = 30e-12

# The logic's reset is released at 2 ns unless asked otherwise, and the loop
# closes at the third reference edge after that, once the release has crossed
# the logic's synchroniser
RELEASE = 2e-9

# Period of the divide-by-4 clock that the Johnson counter counts: moving the
# divider's reset release by one period moves its output by as much
QUARTER = 4 / FNOM


class PresetError(RuntimeError):
    pass


def bench_command(folder, corner, params, cosim, conditions=None, deck=DECK):
    command = [sys.executable, "-m", "trisco.bench", deck, "--dir", str(folder)]
    for node, value in (conditions or {}).items():
        command += ["--ic", f"{node}={value}"]
    if "SIGNOFF_HEADER" not in os.environ:
        command += ["--corner", corner]
    for name, value in params.items():
        command += ["--param", f"{name}={value}"]
    for name, value in cosim.items():
        command += ["--cosim", f"{name}={value}"]
    return command


def run_parallel(jobs):
    """Run bench commands side by side; every one must succeed."""
    procs = []
    for folder, command in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        log = open(folder / "bench.log", "w")
        procs.append((folder, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))
    failed = []
    for folder, proc, log in procs:
        proc.wait()
        log.close()
        if proc.returncode != 0:
            failed.append(folder.name)
    if failed:
        raise PresetError(f"runs failed: {', '.join(failed)} (see bench.log there)")


def close_time(release):
    """Nominal reference edge where the loop closes after a release of the reset."""
    return 2.5e-9 + 10e-9 * np.ceil((release - 2.5e-9) / 10e-9) + 20e-9


def dco_line(edges, stop, folder):
    """Frequency and edge line (period, first edge) of the DCO over the 10 ns before stop."""
    window = edges[(edges > stop - 10e-9) & (edges <= stop)]
    if len(window) < 20:
        raise PresetError(f"{folder.name}: the DCO did not oscillate")
    frequency = (len(window) - 1) / (window[-1] - window[0])
    period, first = np.polyfit(np.arange(len(window)), window, 1)
    return frequency, period, first


def carried_phase(reference, period, first):
    """Reference edge minus the nearest edge of a DCO edge line."""
    return reference - (first + np.round((reference - first) / period) * period)


def wrap(phase):
    """Phase folded into one DCO period about zero."""
    period = 1 / FNOM
    return (phase + period / 2) % period - period / 2


def preset_run(folder, close, reference=None):
    """Frequency, start phase and DAC references of a run with the logic in reset.

    Frequency and vfine are taken over the run's last 10 ns, and vfine is averaged
    because it carries a ripple of up to 11 mV (fast). With reference given, the
    run has ended before the loop closes, and the phase at that reference edge
    comes from the DCO edge line of those 10 ns.
    """
    time, wave = read_wrdata(folder / "loop_waves.txt", ["tank", "ref_clk"])
    wtime, words = read_wrdata(folder / "loop_words.txt", ["v(xpll.vfine)", "v(div)", "v(ref_clk)"])
    vdd = float((folder / "vdd.txt").read_text().split()[-1])
    edges = crossings(time, wave["tank"], 0.0)
    frequency, period, first = dco_line(edges, time[-1], folder)
    try:
        vfine = blocks.window_mean(wtime, words["v(xpll.vfine)"], time[-1] - 10e-9, time[-1])
    except blocks.BlockError as error:
        raise PresetError(f"{folder.name}: {error}") from error
    result = {"frequency": frequency, "vfine": vfine}
    if reference is not None:
        return {**result, "phase": carried_phase(reference, period, first)}

    ref = crossings(time, wave["ref_clk"], vdd / 2)
    ref = ref[ref > close - 2e-9]
    if len(ref) < 1:
        raise PresetError(f"{folder.name}: no reference edge where the loop closes")
    reference = ref[0]
    phase = reference - edges[np.argmin(np.abs(edges - reference))]

    # Measure the short run's window as well
    early_frequency, period, first = dco_line(edges, SHORT_STOP, folder)
    early_phase = carried_phase(reference, period, first)

    # Divider edge against the reference edge, over the last edges
    div = crossings(wtime, words["v(div)"], vdd / 2)
    div = div[div > 10e-9]
    if len(div) < 1:
        raise PresetError(f"{folder.name}: the divider gave no edge")
    ref_words = crossings(wtime, words["v(ref_clk)"], vdd / 2)
    offsets = [(d - ref_words[np.argmin(np.abs(ref_words - d))]) for d in div]
    return {**result, "phase": phase, "reference": reference, "divider": float(np.mean(offsets)),
            "early_frequency": early_frequency, "early_phase": early_phase}


def follow_long_run(short, long):
    """Short run's frequency and phase moved as the long run's moved after the short run's end."""
    return {**short,
            "frequency": short["frequency"] + long["frequency"] - long["early_frequency"],
            "phase": wrap(short["phase"] + wrap(long["phase"] - long["early_phase"]))}


def deck_word(corner):
    """Acquisition word the deck gives for this corner."""
    from trisco.bench import cosim_settings
    return cosim_settings(DECK, corner)["acq"]


def find_preset(base, corner, tries=2, release=RELEASE):
    """Word, integrator, DAC voltage and reference skew for 3.2 GHz and the aimed start.

    Two runs with the logic in reset, at DAC codes 6 and 10, give the frequency
    against vfine. The first runs to the closing edge, the second to SHORT_STOP. Where 3.2 GHz lies outside the DAC's range, the acquisition
    word moves by the dco bench's gain and the runs are made again, once.
    """
    word = deck_word(corner)
    stops = (close_time(release) + 2.5e-9, SHORT_STOP)
    for attempt in range(tries):
        jobs = []
        for code, stop in zip(CODES, stops):
            params = {"trst": "1u", "tstop": f"{stop * 1e9:g}n", "tdrst": "0.5n"}
            folder = base / f"preset{attempt}_{code}"
            jobs.append((folder, bench_command(folder, corner, params,
                                               {"integ": 16 * code, "acq": word})))
        print(f"loop: preset runs at word {word}, DAC codes {CODES}", flush=True)
        run_parallel(jobs)

        # Read the long run, then move the short run's figures by its drift
        low = preset_run(base / f"preset{attempt}_{CODES[0]}", close_time(release))
        high = follow_long_run(preset_run(base / f"preset{attempt}_{CODES[1]}", close_time(release),
                                          reference=low["reference"]), low)
        print(f"loop: {low['frequency'] / 1e9:.6f} and {high['frequency'] / 1e9:.6f} GHz "
              f"at vfine {low['vfine']:.4f} and {high['vfine']:.4f} V", flush=True)
        slope = (high["frequency"] - low["frequency"]) / (high["vfine"] - low["vfine"])
        if slope <= 0:
            raise PresetError("the DCO frequency does not rise with vfine")
        vfine = low["vfine"] + (FNOM - low["frequency"]) / slope
        lsb = (high["vfine"] - low["vfine"]) / (CODES[1] - CODES[0])
        integ = int(round(16 * (CODES[0] + (vfine - low["vfine"]) / lsb)))
        if 40 <= integ <= 200:
            break
        middle = 0.5 * (low["frequency"] + high["frequency"])
        gain = presets.word_gains(pathlib.Path(spice.ROOT / DECK).read_text())[corner]
        word += int(round((FNOM - middle) / gain))
    else:
        raise PresetError(f"3.2 GHz needs DAC word {integ / 16:.2f}, outside the DSM's range")
    share = (vfine - low["vfine"]) / (high["vfine"] - low["vfine"])
    phase = interpolate_phase(low["phase"], high["phase"], share)
    preset = {"acq": word, "integ": integ, "vfine": vfine, "divider_unskewed": low["divider"],
              "runs": (low, high)}
    return {**preset, **placement(preset, phase, corner)}


def interpolate_phase(low, high, share):
    """Phase a share of the way from low to high, across the wrap of one DCO period."""
    period = 1 / FNOM
    apart = (high - low + period / 2) % period - period / 2
    return low + share * apart


def placement(preset, phase, corner):
    """Reference skew for the aimed start, and the divider reset release for TDC code 0."""
    target = -DECISION_DELAY[corner] + START_ERROR
    period = 1 / FNOM
    skew = (target - phase + period / 2) % period - period / 2
    divider = preset["divider_unskewed"] - skew
    shift = round(((-divider) % 10e-9) / QUARTER) * QUARTER % 10e-9
    return {"skew": skew, "tdrst": 0.5e-9 + shift, "divider": divider}


def aim(base, corner, preset, release):
    """Placement from a run with the closed run's codes and vfine, the logic kept in reset.

    The preset runs' phases drift apart at 7 MHz, so their interpolation at a
    late release can be off by a whole DCO period; this run measures the phase
    at the closing edge itself.
    """
    folder = base / "aim"
    params = {"trst": "1u", "tstop": f"{(close_time(release) + 2.5e-9) * 1e9:g}n",
              "tdrst": f"{preset['tdrst'] * 1e12:.1f}p"}
    run_parallel([(folder, bench_command(folder, corner, params,
                                         {"integ": preset["integ"], "acq": preset["acq"]},
                                         {"xpll.vfine": f"{preset['vfine']:.5f}"}))])
    phase = preset_run(folder, close_time(release))["phase"]
    print(f"loop: phase {phase * 1e12:.1f} ps at the closing edge with the closed run's codes",
          flush=True)
    return {**preset, **placement(preset, phase, corner)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--dir", default="build/run/loop")
    parser.add_argument("--tstop", help="run length (default: 380 ns after the loop closes)")
    parser.add_argument("--release", type=float, default=RELEASE,
                        help="time in seconds at which the logic leaves reset")
    args = parser.parse_args(argv)
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()

    try:
        preset = aim(base, args.corner, find_preset(base, args.corner, release=args.release),
                     args.release)
        print(f"loop: preset word {preset['acq']}, DAC word {preset['integ'] / 16:.4f}, "
              f"vfine {preset['vfine']:.4f} V, divider {preset['divider'] * 1e9:.3f} ns "
              f"from the reference, divider reset at {preset['tdrst'] * 1e9:.2f} ns, "
              f"skew {preset['skew'] * 1e12:.1f} ps", flush=True)
        tstop = args.tstop or f"{(close_time(args.release) + 380e-9) * 1e9:g}n"
        params = {"tstop": tstop, "skew": f"{preset['skew'] * 1e12:.2f}p",
                  "tdrst": f"{preset['tdrst'] * 1e12:.1f}p", "trst": f"{args.release * 1e9:g}n"}
        folder = base / "closed"
        run_parallel([(folder, bench_command(folder, args.corner, params,
                                             {"integ": preset["integ"], "acq": preset["acq"]},
                                             {"xpll.vfine": f"{preset['vfine']:.5f}"}))])
        print((folder / "bench.log").read_text(), end="")
    except (PresetError, WaveError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return loop_post.main(folder, close_time(args.release) - 2.5e-9)


if __name__ == "__main__":
    sys.exit(spice.timed(main))
