#!/usr/bin/env python3
"""Build the loop model and run every figure and case at one corner."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from trisco import model_run  # noqa: E402

# Build first, because a stale binary would run the wrong logic
print("model: building the loop model", flush=True)
build = subprocess.run(["make", "-s", "-C", ROOT, "model"], capture_output=True, text=True)
if build.returncode != 0:
    print(build.stdout + build.stderr)
    print("model: FAIL the model did not build")
    sys.exit(1)

# Print bare figure names, which the benches' `name = number` parser reads
arguments = sys.argv[1:]
if not any(argument.startswith("--prefix") for argument in arguments):
    arguments.append("--prefix=")

try:
    sys.exit(model_run.main(arguments))
except model_run.ModelError as error:
    print("model: FAIL %s" % error)
    sys.exit(1)
