"""Output-path delay per volt of supply"""
import pathlib
import sys

SUPPLIES = {"low": -20.0, "nom": 0.0, "high": 20.0}
SETTLE = 0.5


def read_pair(path):
    """Time, input and output columns from a four-column wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    time, vin, vout = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected four columns, got {line!r}")
        try:
            t1, a, t2, b = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line!r}") from None
        if t1 != t2:
            raise ValueError(f"{path}:{number}: time columns differ")
        time.append(t1)
        vin.append(a)
        vout.append(b)
    if len(time) < 3:
        raise ValueError(f"{path}: too few points")
    return time, vin, vout


def rising_crossings(time, values):
    """Times where values cross zero going up, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if low < 0 <= high:
            fraction = -low / (high - low)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def mean_delay(time, vin, vout, settle=SETTLE):
    """Mean delay from each input rising crossing to the next output one, past the settle share."""
    start = time[0] + settle * (time[-1] - time[0])
    inputs = [t for t in rising_crossings(time, vin) if t >= start]
    outputs = rising_crossings(time, vout)
    delays = []
    for t_in in inputs:
        following = [t for t in outputs if t > t_in]
        if following:
            delays.append(following[0] - t_in)
    if len(delays) < 4:
        raise ValueError(f"only {len(delays)} delays after settling")
    period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if max(delays) - min(delays) > 0.05 * period:
        raise ValueError("delay spread over 5 % of a period, output not periodic")
    return sum(delays) / len(delays)


def sensitivity(delays_ps):
    """Worst one-sided and central slope in ps/mV from delays at each supply step."""
    for label in SUPPLIES:
        if label not in delays_ps:
            raise ValueError(f"no delay at supply step {label}")
    low = (delays_ps["nom"] - delays_ps["low"]) / (SUPPLIES["nom"] - SUPPLIES["low"])
    high = (delays_ps["high"] - delays_ps["nom"]) / (SUPPLIES["high"] - SUPPLIES["nom"])
    central = (delays_ps["high"] - delays_ps["low"]) / (SUPPLIES["high"] - SUPPLIES["low"])
    return max(abs(low), abs(high)), central


def main(run):
    run = pathlib.Path(run)
    delays = {}
    for label in SUPPLIES:
        print(f"delaymeas: supply step {label}", flush=True)
        delays[label] = mean_delay(*read_pair(run / f"out_path_{label}.txt")) * 1e12
        print(f"delay_{label}_ps = {delays[label]:.6g}")
    worst, central = sensitivity(delays)
    print(f"out_path_ps_per_mv = {worst:.6g}")
    print(f"out_path_ps_per_mv_signed = {central:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
