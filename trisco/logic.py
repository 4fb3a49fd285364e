"""Logic bench: reset, crossing and core tests in Icarus, testbench and C driver around the loop model in Verilator."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from trisco import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = {corner: f"tests/cases/model_params_{corner}.txt" for corner in ("typ", "slow", "fast")}
RESET_TB = "tests/logic/trisco_reset_tb.sv"
CROSSINGS_TB = "tests/logic/crossings_tb.sv"
CORE_TB = "tests/logic/trisco_core_tb.sv"
LOGIC_TB = "tests/logic/trisco_logic_tb.sv"
DRIVER_C = ["tests/logic/driver_test.c", "model/sv/apb_master.c", "sw/trisco_driver.c"]
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-vector"]
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2", "--timescale-override", "1ns/1fs", "-O2", "-Wno-fatal",
                   "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]

LINE = re.compile(r"^(\w+) (-?\d+)$")
CHECKS = re.compile(r"^(\d+) passed, (\d+) failed$")


class LogicError(Exception):
    pass


def summary(text, names):
    """Integer figures from lines 'name N'; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the log")
    return found


def checks(text):
    """Passed and failed counts of the core testbench, from its one summary line."""
    found = [CHECKS.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"{'no' if not found else 'more than one'} 'N passed, M failed' line in the core log")
    return int(found[0].group(1)), int(found[0].group(2))


def failed_checks(text):
    """Names of the checks that the core testbench failed."""
    return [line[5:].strip() for line in text.splitlines() if line.startswith("FAIL ")]


def failed_cases(text):
    """Names of the cases that the testbench listed as failed."""
    return [line.split()[1] for line in text.splitlines() if re.match(r"^case \w+ failed", line)]


def rtl():
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))


def models():
    """Loop model files, the parameter package first and the model's own harness left out."""
    folder = ROOT / "model" / "sv"
    files = sorted(path.name for path in folder.glob("*.sv"))
    for name in ("model_params.sv", "loop_harness.sv"):
        if name not in files:
            raise LogicError(f"model/sv/{name} is missing")
    files = ["model_params.sv"] + [name for name in files if name not in ("model_params.sv", "loop_harness.sv")]
    return [f"model/sv/{name}" for name in files]


def run(command, log, cwd=ROOT):
    """Run one step; its output goes to log and any failure is an error."""
    print(f"logic: {' '.join(command[:3])} ...", flush=True)
    tool = shutil.which(command[0])
    if tool is None:
        raise LogicError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-3000:], file=sys.stderr)
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def icarus(folder, testbench, name):
    """Compile and run one testbench; a compiler warning is an error, as it hides a port mismatch."""
    binary = folder / f"{name}.vvp"
    log = run(["iverilog", *IVERILOG_FLAGS, "-I", str(ROOT), "-o", str(binary), testbench, *rtl()],
              folder / f"{name}.build.log")
    warnings = [line for line in log.splitlines() if "warning:" in line]
    if warnings:
        raise LogicError(f"iverilog warned: {warnings[0]}")
    return run(["vvp", "-n", str(binary)], folder / f"{name}.log")


def verilator(folder):
    """Build the testbench around the loop model, with the C driver linked in."""
    build = folder / "model"
    shutil.rmtree(build, ignore_errors=True)
    command = ["verilator", *VERILATOR_FLAGS, f"-I{ROOT}", "--top-module", "trisco_logic_tb", "-Mdir", str(build),
               "-o", "trisco_logic_tb", "-CFLAGS", f"-I{ROOT / 'sw'}", "-CFLAGS", f"-I{ROOT / 'model' / 'sv'}",
               *models(), *rtl(), LOGIC_TB,
               *(str(ROOT / path) for path in DRIVER_C)]
    run(command, folder / "model.build.log")
    return build / "trisco_logic_tb"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/logic/bench", help="run folder outside sign-off")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        print("logic: reset test", flush=True)
        reset = icarus(folder, RESET_TB, "reset")
        if "reset_detector ok" not in reset.splitlines():
            raise LogicError("the reset test could not see unknown outputs")
        figures = {"reset_unknown": summary(reset, ["reset_unknown"])["reset_unknown"]}

        print("logic: crossing tests", flush=True)
        crossings = icarus(folder, CROSSINGS_TB, "crossings")

        print("logic: core testbench", flush=True)
        core = icarus(folder, CORE_TB, "core")
        core_passed, core_failed = checks(core)
        if core_passed + core_failed == 0:
            raise LogicError("the core testbench made no check")

        print("logic: testbench around the loop model", flush=True)
        binary = verilator(folder)
        figures["cases"] = 1
        figures["failures"] = core_failed
        figures["driver_failures"] = 0
        for name in failed_checks(core):
            print(f"logic: core check failed: {name}")
        logs = [("crossings", crossings)]
        for corner, path in PARAMS.items():
            print(f"logic: testbench with the {corner} model parameters", flush=True)
            params = f"+params={ROOT / path}"
            logs.append((corner, run([str(binary), params], folder / f"bench-{corner}.log")))
            print(f"logic: C driver through Verilator DPI, {corner} model parameters", flush=True)
            driver = run([str(binary), params, "+driver"], folder / f"driver-{corner}.log")
            figures["driver_failures"] += summary(driver, ["driver_failures"])["driver_failures"]

        for name, text in logs:
            counts = summary(text, ["logic_cases", "logic_failures"])
            figures["cases"] += counts["logic_cases"]
            figures["failures"] += counts["logic_failures"]
            for case in failed_cases(text):
                print(f"logic: case {case} failed ({name})")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "cases", "reset_unknown", "driver_failures"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed(main))
