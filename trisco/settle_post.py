"""Milestones of the behavioural settling run."""
import pathlib
import sys

import numpy as np

from trisco.waves import WaveError, read_wrdata

SIGNALS = ["freq", "state", "acq", "dac", "v(lock)"]
STATES = {"acquisition": 1, "gear_a": 2, "gear_b": 3, "gear_c": 4, "tracking": 5}
FNOM = 3.2e9


def milestones(time, state, vdd):
    """First time each state is entered, from the state code written as volts."""
    code = np.rint(state / vdd).astype(int)
    found = {}
    for name, value in STATES.items():
        hits = np.nonzero(code == value)[0]
        if hits.size == 0:
            raise WaveError(f"the run never reached {name}")
        found[name] = time[hits[0]]
    order = [found[name] for name in STATES]
    if any(b < a for a, b in zip(order, order[1:])):
        raise WaveError("the states came out of order")
    return found


def main(run):
    run = pathlib.Path(run)
    print(f"settle: reading {run / 'settle_waves.txt'}", flush=True)
    try:
        time, wave = read_wrdata(run / "settle_waves.txt", SIGNALS)
        vdd = float((run / "vdd.txt").read_text().split()[-1])
        found = milestones(time, wave["state"], vdd)
    except (WaveError, OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"t_{name}_us = {value * 1e6:.4g}")
    # Mean frequency error over the last 200 ns, weighted by time
    tail = time > time[-1] - 200e-9
    error = np.trapezoid(wave["freq"][tail] - FNOM, time[tail]) / (time[tail][-1] - time[tail][0])
    print(f"final_freq_error_khz = {error / 1e3:.4g}")
    lock = np.nonzero(wave["v(lock)"] > vdd / 2)[0]
    if lock.size:
        print(f"t_lock_us = {time[lock[0]] * 1e6:.4g}")

    # Table for the plot, one row a reference cycle
    picks = np.searchsorted(time, np.arange(time[0], time[-1], 10e-9))
    with open(run / "settle_words.txt", "w") as table:
        table.write("time_us freq_mhz acq dac state\n")
        for i in picks:
            table.write(f"{time[i] * 1e6:.5f} {(wave['freq'][i] - FNOM) / 1e6:.4f} "
                        f"{wave['acq'][i] / vdd:.0f} {wave['dac'][i] / vdd:.0f} "
                        f"{wave['state'][i] / vdd:.0f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
