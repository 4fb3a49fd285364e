"""Wall and CPU report of a bench."""
import subprocess
import sys

from trisco import spice


def busy_child():
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    return 3


def test_child_cpu_counted(capsys):
    assert spice.timed(busy_child) == 3
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    cpu = float(out["bench_cpu_min"]) * 60
    wall = float(out["bench_wall_min"]) * 60
    assert 0.5 < cpu < 1.5
    assert wall >= 0.5


def test_failure_status_kept(capsys):
    assert spice.timed(lambda: 1) == 1
    assert "bench_cpu_min" in capsys.readouterr().out
