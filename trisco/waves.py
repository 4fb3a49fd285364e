"""Waveform files written by ngspice's wrdata."""
import pathlib

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no waveform file")
    with open(path) as handle:
        head = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable data ({error})") from None
    if not head or data.size == 0:
        raise WaveError(f"{path}: empty")
    if data.shape[1] != len(head):
        raise WaveError(f"{path}: {data.shape[1]} columns for {len(head)} names")
    columns = {name.lower(): data[:, i] for i, name in enumerate(head)}
    missing = [n for n in names if n.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: missing {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {n: columns[n.lower()] for n in names}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
