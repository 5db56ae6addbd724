"""Waveform access and edge timing shared by the benches."""

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written for the vectors `names` (in that order).

    wrdata writes a time column before every vector; the first time column is kept.
    Returns a dict with 'time' and one array per name.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: non-finite values")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which `value` crosses `level`, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of one length")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("non-finite samples")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(time, value, level=0.0):
    """Mean frequency from the first to the last rising crossing."""
    edges = crossings(time, value, level, "rise")
    if len(edges) < 2:
        raise ValueError("fewer than two rising crossings")
    return (len(edges) - 1) / (edges[-1] - edges[0])
