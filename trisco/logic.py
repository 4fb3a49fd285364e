"""Logic bench: reset test and self-checking testbench in Icarus, C driver through Verilator DPI."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ["tests/logic/analog_standin.sv", "tests/logic/core_standin.sv"]
RESET_TB = "tests/logic/trisco_reset_tb.sv"
LOGIC_TB = "tests/logic/trisco_logic_tb.sv"
DRIVER_TB = "tests/logic/trisco_driver_tb.sv"
DRIVER_C = ["tests/logic/driver_test.c", "sw/trisco_driver.c"]
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-vector"]
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style"]

LINE = re.compile(r"^(\w+) (-?\d+)$")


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


def failed_cases(text):
    """Names of the cases that the testbench listed as failed."""
    return [line.split()[1] for line in text.splitlines() if re.match(r"^case \w+ failed", line)]


def sources():
    """RTL of the logic, the core excluded while the stand-in takes its place."""
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if "tests/logic/core_standin.sv" in MODEL:
        rtl = [path for path in rtl if path != "rtl/trisco_core.sv"]
    return rtl + MODEL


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
    binary = folder / f"{name}.vvp"
    run(["iverilog", *IVERILOG_FLAGS, "-o", str(binary), testbench, *sources()], folder / f"{name}.build.log")
    return run(["vvp", "-n", str(binary)], folder / f"{name}.log")


def verilator(folder):
    build = folder / "driver"
    shutil.rmtree(build, ignore_errors=True)
    command = ["verilator", *VERILATOR_FLAGS, "--top-module", "trisco_driver_tb", "-Mdir", str(build),
               "-o", "trisco_driver_tb", "-CFLAGS", f"-I{ROOT / 'sw'}", DRIVER_TB, *sources(),
               *(str(ROOT / path) for path in DRIVER_C)]
    run(command, folder / "driver.build.log")
    return run([str(build / "trisco_driver_tb")], folder / "driver.log")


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

        print("logic: testbench", flush=True)
        bench = icarus(folder, LOGIC_TB, "bench")
        counts = summary(bench, ["logic_cases", "logic_failures"])
        figures["cases"] = counts["logic_cases"]
        figures["failures"] = counts["logic_failures"]
        for case in failed_cases(bench):
            print(f"logic: case {case} failed")

        print("logic: C driver through Verilator DPI", flush=True)
        driver = verilator(folder)
        figures["driver_failures"] = summary(driver, ["driver_failures"])["driver_failures"]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "cases", "reset_unknown", "driver_failures"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
