"""Replica-delay measurement: falling edges of a bit pattern, their gap classes, and edge pairing along the D2 path."""

import numpy as np

from octet.wave import crossings

UI = 500e-12
CLASSES = (3, 4, 5, 6, 7)       # UI since the previous falling edge; 7 holds 7 UI and more
CENTRE = 750e-12                # 1.5 UI, the three stages at lock


def falling_edges(bits):
    """Falling edges of a pattern as (index, ones before, gap) with gap in UI from the previous falling edge.

    Edge k is the boundary between bit k - 1 = 1 and bit k = 0. The first edge has gap None.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1, at least two long")
    edges = []
    previous = None
    for k in range(1, bits.size):
        if bits[k - 1] == 1 and bits[k] == 0:
            ones = 0
            while k - 1 - ones >= 0 and bits[k - 1 - ones] == 1:
                ones += 1
            edges.append((k, ones, None if previous is None else k - previous))
            previous = k
    return edges


def gap_class(gap):
    if gap is None or gap < 1 or int(gap) != gap:
        raise ValueError(f"gap {gap!r} is not a whole number of UI")
    return min(int(gap), CLASSES[-1])


def qualified_edges(bits):
    """Edges the phase detector uses (a run of two or more 1s before them) whose gap is known: (index, class)."""
    return [(k, gap_class(gap)) for k, ones, gap in falling_edges(bits) if ones >= 2 and gap is not None]


def match_input(bits, t0, crossings, ui=UI):
    """Pair every falling edge of the pattern with one falling crossing of the received signal, in order.

    crossings: falling crossings of the CTLE output over a run that holds the whole pattern. The counts must
    agree and every crossing must sit within half a UI of the median latency. Returns {index: time}.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    edges = [k for k, _, _ in falling_edges(bits)]
    if len(crossings) != len(edges):
        raise ValueError(f"{len(crossings)} falling crossings for {len(edges)} falling edges of the pattern")
    sent = t0 + np.array(edges) * ui
    latency = crossings - sent
    if np.any(np.abs(latency - np.median(latency)) > ui / 2):
        raise ValueError("received crossings do not follow the pattern's edges")
    return dict(zip(edges, crossings))


def follow(start, edges, window):
    """First time in `edges` after `start` and no later than start + window, or NaN."""
    edges = np.asarray(edges, dtype=float)
    later = edges[(edges > start) & (edges <= start + window)]
    return float(later.min()) if later.size else float("nan")


def trace(reference, chain):
    """Follow one edge along the path: chain is [(name, falling crossings, window)], each after the last.

    Returns {name: time}, NaN from the first stage that has no edge in its window onwards.
    """
    times = {}
    last = reference
    for name, edges, window in chain:
        last = follow(last, edges, window) if np.isfinite(last) else float("nan")
        times[name] = last
    return times


def class_means(delays, classes):
    """Mean delay of each class in CLASSES; every class needs at least one finite delay."""
    delays = np.asarray(delays, dtype=float)
    classes = np.asarray(classes)
    if delays.shape != classes.shape:
        raise ValueError("one class a delay")
    means = {}
    for name in CLASSES:
        chosen = delays[(classes == name) & np.isfinite(delays)]
        if chosen.size == 0:
            raise ValueError(f"no measured edge in gap class {name}")
        means[name] = float(chosen.mean())
    return means


def farthest(means, centre=CENTRE):
    """The class mean farthest from centre (the first such class on a tie)."""
    if not means:
        raise ValueError("no class means")
    values = list(means.values())
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite class mean")
    return max(values, key=lambda value: abs(value - centre))


def spread(delays):
    """Largest minus smallest of the delays; NaN entries are missing edges and are not allowed here."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("spread needs at least one delay and no missing edge")
    return float(delays.max() - delays.min())


def edge_table(time, signals, bits, t0, reference, chain, ui=UI):
    """Every qualified edge of the pattern traced from the received signal along the chain.

    signals: {name: samples}; reference names the received signal (falling through 0); chain is
    [(name, level, window)], each element's falling crossings of level taken after the last element's.
    Returns [(class, {reference: time, name: time, ...})].
    """
    received = match_input(bits, t0, crossings(time, signals[reference], 0.0, "fall"), ui)
    falls = [(name, crossings(time, signals[name], level, "fall"), window) for name, level, window in chain]
    table = []
    for index, gap in qualified_edges(bits):
        times = trace(received[index], falls)
        times[reference] = received[index]
        table.append((gap, times))
    return table
