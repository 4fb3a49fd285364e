"""Deck assembly and ngspice runs."""
import os
import pathlib
import re
import resource
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "typ": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings of the ranges, run once outside CI by make crossings
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "slow_bcs": dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "fast_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    return sum(getattr(resource.getrusage(who), field)
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def timed(main):
    """Run a bench's main and print its wall time and the CPU time of it and its runs."""
    start, cpu = time.monotonic(), cpu_seconds()
    status = main()
    print(f"bench_wall_min = {(time.monotonic() - start) / 60:.3g}")
    print(f"bench_cpu_min = {(cpu_seconds() - cpu) / 60:.3g}")
    return status


def corner_header(corner, seed=1, vdd=None, temp=None):
    """Model libraries and conditions of one corner, as a deck fragment."""
    c = CORNERS.get(corner) or CROSSINGS.get(corner)
    if c is None:
        raise SimulationError(f"unknown corner {corner!r}")
    vdd = c["vdd"] if vdd is None else vdd
    temp = c["temp"] if temp is None else temp
    return "\n".join([
        f"* {corner}: {c['process']}, {vdd} V, {temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {STDCELLS}",
    ])


def levels():
    """SPICE levels above the leaf cells."""
    return sorted((ROOT / "spice").glob("*.sp"))


# Drawn cells, simulated from their extraction (make extracted)
DRAWN = ("dco_core", "dco_bank_coarse")


def local_netlists(root=None):
    """Netlists for runs outside signoff: the schematics, and the drawn cells' extraction."""
    root = pathlib.Path(root or ROOT)
    netlists = []
    for schematic in sorted((root / "build/xschem").glob("*.spice")):
        if schematic.stem in DRAWN:
            schematic = root / "build/extracted" / f"{schematic.stem}.merged.spice"
            if not schematic.is_file():
                raise SimulationError(f"no extracted netlist at {schematic}: run make extracted")
        netlists.append(schematic)
    if not netlists:
        raise SimulationError(f"no netlists under {root / 'build/xschem'}: run make netlists")
    return netlists


def defined_cells(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def schematic_rest(netlist, folder=None):
    """Schematic netlists of the cells that a sign-off netlist leaves out.

    A configuration that lists only the drawn cells hands over their extracted
    netlists; the blocks around them are simulated from their schematics.
    """
    folder = pathlib.Path(folder or ROOT / "build/xschem")
    given = defined_cells(netlist)
    rest = [n for n in sorted(folder.glob("*.spice")) if n.stem.lower() not in given]
    if not rest and not given:
        raise SimulationError(f"{netlist} defines no cell and {folder} has no netlist")
    return rest


def assemble(deck, header, netlists, params=None, extra=()):
    """Title, header, cells, levels, then the deck's body with $ROOT resolved."""
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    body = [lines[0], header]
    body += [f".include {n}" for n in netlists]
    body += [f".include {level}" for level in levels()]
    rest = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    while rest and not rest[-1].strip():
        rest.pop()
    if rest and rest[-1].strip().lower() == ".end":
        rest.pop()
    body += rest

    # Overrides last, because ngspice keeps the last value of a parameter
    for name, value in (params or {}).items():
        body.append(f".param {name}={value}")
    body += list(extra)
    return "\n".join(body) + "\n.end\n"


def write_init(run):
    """Kit start-up file beside the deck, one thread."""
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (run / ".spiceinit").write_text(
        init + "\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")


# Log lines of a run that must not pass. ngspice goes on without the logic
# when d_cosim cannot load its library, and says so only in a message.
FAILURES = ("simulation(s) aborted", "Simulation interrupted", "doAnalyses: TRAN:  Timestep too small",
            "Cannot open shared library", "failed to load simulation binary")


def failures(text):
    """Lines of an ngspice log that void the run."""
    return [line for line in text.splitlines()
            if line.startswith("Error") or any(mark in line for mark in FAILURES)]


def run_ngspice(text, run, log_name="run.log"):
    """Run one assembled deck in its folder; return the log text."""
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    write_init(run)
    (run / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), ROOT=str(ROOT),
               SPICE_USERINIT_DIR=str(run))
    with open(run / log_name, "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (run / log_name).read_text(errors="replace")
    failed = failures(text)
    if proc.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {proc.returncode}"
        raise SimulationError(f"ngspice failed in {run}: {detail}")
    return text


def figures(text):
    """The `name = number` lines of a log, last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
