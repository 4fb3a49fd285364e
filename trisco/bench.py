"""Run a bench deck under signoff or by hand, then its post script."""
import argparse
import importlib
import os
import pathlib
import re
import sys

from trisco import defaults, spice


# Logic settings in the order the cosimulation wrapper reads them
COSIM_ORDER = ("relock", "band", "acq", "integ", "ratio", "acq_alpha_shift", "acq_beta_shift", "step_a",
               "alpha_a", "alpha_b", "alpha_c", "alpha_t", "units", "enable", "search_en", "recentre_en",
               "reversals_a", "reversals_b", "reversals_c", "lock_hold", "lock_run", "loss_run",
               "dwell_a", "dwell_b", "dwell_c")

# The shipped settings, with band search off: every loop deck starts in a
# preset band, and the behavioural divider has no Johnson state to search with
_SHIPPED = {**defaults.settings(), "relock": 0, "enable": 1, "search_en": 0}
COSIM_DEFAULTS = {name: _SHIPPED[name] for name in COSIM_ORDER}


def cosim_file(settings):
    """The wrapper's $readmemh file: a marker, then every setting in order."""
    unknown = set(settings) - set(COSIM_DEFAULTS)
    if unknown:
        raise ValueError(f"unknown logic settings: {', '.join(sorted(unknown))}")
    values = {**COSIM_DEFAULTS, **settings}
    if any(not 0 <= v < 1 << 16 for v in values.values()):
        raise ValueError("a logic setting is outside 0 to 65535")
    return "c0f1\n" + "".join(f"{values[name]:x}\n" for name in COSIM_DEFAULTS)


def cosim_settings(deck, corner):
    """Logic settings from the deck's `*cosim NAME VALUE` lines, corner lines last.

    A line `*cosim.slow NAME VALUE` holds at the slow corner only. None when the
    deck has no cosimulated logic.
    """
    text = pathlib.Path(deck).read_text()
    if "d_cosim" not in text:
        return None
    common, special = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("*cosim"):
            continue
        if len(words) != 3 or not words[2].lstrip("-").isdigit():
            raise ValueError(f"{deck}: unreadable cosim line: {line}")
        tag = words[0]
        if tag == "*cosim":
            common[words[1]] = int(words[2])
        elif tag == f"*cosim.{corner}":
            special[words[1]] = int(words[2])
    return {**common, **special}


def code_conditions(deck, settings, vdd):
    """Initial conditions that put the logic's configured codes on the analog nodes.

    A deck line `*ic SETTING SHIFT NODE...` names the nodes of a code, most
    significant bit first; the code is the setting shifted right by SHIFT. The
    d_cosim outputs reach the analog side only after time zero, so without these
    the operating point sees every code at zero.
    """
    lines = []
    for line in pathlib.Path(deck).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "*ic":
            continue
        if len(words) < 4 or words[1] not in settings or not words[2].isdigit():
            raise ValueError(f"{deck}: unreadable initial-condition line: {line}")
        value = settings[words[1]] >> int(words[2])
        nodes = words[3:]
        if value >= 1 << len(nodes):
            raise ValueError(f"{deck}: {words[1]} = {value} does not fit {len(nodes)} bits")
        for position, node in enumerate(reversed(nodes)):
            level = vdd if value >> position & 1 else 0.0
            lines.append(f".ic v({node})={level:g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="module in trisco/ whose main(run_dir) prints more figures")
    parser.add_argument("--corner", default="typ", help="corner for runs outside signoff")
    parser.add_argument("--dir", help="run folder for runs outside signoff")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeatable")
    parser.add_argument("--ic", action="append", default=[],
                        help="NODE=VALUE initial condition, repeatable")
    parser.add_argument("--cosim", action="append", default=[],
                        help="NAME=VALUE logic setting over the deck's, repeatable")
    args = parser.parse_args(argv)

    deck = pathlib.Path(args.deck).resolve()
    params = dict(p.split("=", 1) for p in args.param)

    # Header and cells from signoff, else from the corner table
    if "SIGNOFF_HEADER" in os.environ:
        run = pathlib.Path(args.dir or os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        header = "\n".join(line for line in header.splitlines()
                           if not any(str(level) in line for level in spice.levels()))
        header += f"\n.include {spice.STDCELLS}"
        netlists = [os.environ["SIGNOFF_NETLIST"]]
        netlists += spice.schematic_rest(netlists[0])
    else:
        run = pathlib.Path(args.dir or spice.ROOT / "build/run" / f"{deck.stem}-{args.corner}")
        header = spice.corner_header(args.corner, args.seed, args.vdd, args.temp)
        try:
            netlists = spice.local_netlists()
        except spice.SimulationError as error:
            print(f"bench: {error}", file=sys.stderr)
            return 1
    run = run.resolve()
    print(f"bench: {deck.name} in {run}", flush=True)

    supply = re.search(r"^\.param vdd\s*=\s*([0-9.eE+-]+)", header, re.M)
    if not supply:
        print("bench: the header sets no supply", file=sys.stderr)
        return 1
    run.mkdir(parents=True, exist_ok=True)
    (run / "vdd.txt").write_text(supply.group(1) + "\n")

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    settings = cosim_settings(deck, corner)
    extra = []
    if settings is not None:
        settings.update({k: int(v) for k, v in (c.split("=", 1) for c in args.cosim)})
        (run / "trisco_cosim.cfg").write_text(cosim_file(settings))
        extra = code_conditions(deck, {**COSIM_DEFAULTS, **settings}, float(supply.group(1)))

    extra += [f".ic v({node})={value}" for node, value in (c.split("=", 1) for c in args.ic)]
    text = spice.assemble(deck, header, netlists, params, extra)
    try:
        log = spice.run_ngspice(text, run)
    except spice.SimulationError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.10g}")

    # Post-processing of what the deck wrote
    if args.post:
        module = importlib.import_module(f"trisco.{args.post}")
        return module.main(run) or 0
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed(main))
