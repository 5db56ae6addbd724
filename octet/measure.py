"""Lane measurements: received bytes, bit comparison, CTLE-output eye, sampling offset and supply energy."""

from dataclasses import dataclass

import numpy as np

from octet.wave import crossings

UNRESOLVED = -1
RESOLVE_BAND = 0.2
MIN_CROSSINGS = 8


def _signal(value, name):
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: need a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _time(time):
    time = _signal(time, "time")
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time: need at least two points, never decreasing")
    return time


def _like(time, value, name):
    value = _signal(value, name)
    if value.shape != time.shape:
        raise ValueError(f"{name}: {value.size} points against {time.size} time points")
    return value


def _bits(value, name, allowed=(0, 1)):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a bit array ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: need a non-empty 1-D bit array")
    if not np.all(np.isin(array, allowed)):
        raise ValueError(f"{name}: values other than {allowed}")
    return array.astype(np.int8)


def _window(time, t_start, t_stop):
    t_start, t_stop = float(t_start), float(t_stop)
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window [{t_start}, {t_stop}] is empty or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window [{t_start}, {t_stop}] leaves the waveform [{time[0]}, {time[-1]}]")
    return t_start, t_stop


def _best(errors):
    """Key with the fewest errors; a tie for the fewest is ambiguous."""
    if not errors:
        raise ValueError("no candidate alignment fits the data")
    fewest = min(errors.values())
    winners = [key for key, count in errors.items() if count == fewest]
    if len(winners) > 1:
        raise ValueError(f"ambiguous alignment: {winners[:4]} all give {fewest} errors")
    return winners[0], fewest


def _period(bits):
    """Shortest repeat of `bits` seen at least twice in full, or None."""
    for period in range(1, bits.size // 2 + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period
    return None


def byte_bits(time, rx, clk_byte, vdd):
    """Bits in time order from rx0..rx(n-1) strobed at each rising crossing of clk_byte through VDD/2.

    rx is a sequence of waveforms, rx0 (earliest bit) first. A level within 20 % of VDD of the threshold
    at the strobe is returned as UNRESOLVED (-1), never as a bit.
    """
    time = _time(time)
    clk_byte = _like(time, clk_byte, "clk_byte")
    if isinstance(rx, np.ndarray) and rx.ndim == 1:
        raise ValueError("rx: need one waveform per bit")
    rows = [_like(time, row, f"rx{index}") for index, row in enumerate(rx)]
    if not rows:
        raise ValueError("rx: no waveforms")
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd {vdd} must be positive")
    threshold = vdd / 2
    strobes = crossings(time, clk_byte, threshold, "rise")
    if strobes.size == 0:
        raise ValueError("clk_byte never rises through VDD/2")
    levels = np.array([np.interp(strobes, time, row) for row in rows])
    bits = (levels > threshold).astype(np.int8)
    # unresolved level: counted against the bit, never read as one
    bits[np.abs(levels - threshold) < RESOLVE_BAND * vdd] = UNRESOLVED
    return bits.T.reshape(-1)


def _byte_lines(time, rx, clk_byte):
    time = _time(time)
    rows = [_like(time, row, f"rx{index}") for index, row in enumerate(rx)]
    if not rows:
        raise ValueError("rx: no waveforms")
    return time, _like(time, clk_byte, "clk_byte"), rows


def byte_margins(time, rx, clk_byte, vdd, t_start=None):
    """Where rx0..rx(n-1) change against clk_byte's rising edges (VDD/2 crossings from t_start on): the least time
    from a change to the next edge (setup) and from an edge to the next change (hold), s. A change with no edge
    on one side counts only on the other."""
    time, clk_byte, rows = _byte_lines(time, rx, clk_byte)
    threshold = float(vdd) / 2
    start = time[0] if t_start is None else float(t_start)
    edges = crossings(time, clk_byte, threshold, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise ValueError("clk_byte rises fewer than twice")
    changes = np.concatenate([np.concatenate([crossings(time, row, threshold, "rise"),
                                              crossings(time, row, threshold, "fall")]) for row in rows])
    changes = changes[(changes > edges[0]) & (changes < edges[-1])]
    if changes.size == 0:
        raise ValueError("no rx line changes between clk_byte's edges")
    following = np.searchsorted(edges, changes)
    setup = edges[following] - changes
    hold = changes - edges[following - 1]
    return float(np.min(setup)), float(np.min(hold))


def byte_events(time, rx, clk_byte, vdd, settle=1e-12):
    """clk_byte's and rx0..rx(n-1)'s changes in time order, for a digital replay: (t, "clk", level) at each
    VDD/2 crossing of clk_byte, and (t, "rx", byte) at each crossing of an rx line, byte read `settle` after it
    (rx0 the byte's bit 0); the first entry gives the byte at time[0]."""
    time, clk_byte, rows = _byte_lines(time, rx, clk_byte)
    threshold = float(vdd) / 2

    def byte_at(t):
        return int(sum((1 << index) for index, row in enumerate(rows) if np.interp(t, time, row) > threshold))

    events = [(float(time[0]), "rx", byte_at(time[0]))]
    events += [(float(t), "clk", 1) for t in crossings(time, clk_byte, threshold, "rise")]
    events += [(float(t), "clk", 0) for t in crossings(time, clk_byte, threshold, "fall")]
    for row in rows:
        for t in np.concatenate([crossings(time, row, threshold, "rise"), crossings(time, row, threshold, "fall")]):
            events.append((float(t), "rx", byte_at(min(t + settle, time[-1]))))
    return sorted(events, key=lambda event: event[0])


def compare_bits(received, sent, settle_bits, min_bits, max_lag=63, arrival=False):
    """Align received bits with sent bits and count errors: (bits_compared, bit_errors, lag).

    received[j] is compared with sent[j - lag] for every j from settle_bits on; lags -max_lag..max_lag
    are tried and the one with the fewest errors is kept, a tie raises. Polarity is never searched.
    An unresolved bit (-1) is always an error. When sent repeats (PRBS-7: 127) it is read cyclically
    and the lag is returned modulo that period, as its smallest non-negative value.

    arrival=True: received[j] for j < lag came out before the first sent bit could arrive, so those bits
    are not data and are left out of the count (the lag found is then taken as the real latency in bits,
    which must be under one period of a repeating `sent`).
    """
    received = _bits(received, "received", (UNRESOLVED, 0, 1))
    sent = _bits(sent, "sent")
    settle_bits, min_bits, max_lag = int(settle_bits), int(min_bits), int(max_lag)
    if settle_bits < 0 or min_bits < 1 or max_lag < 0:
        raise ValueError("settle_bits, max_lag must be >= 0 and min_bits >= 1")
    window = received[settle_bits:]
    if window.size < min_bits:
        raise ValueError(f"{window.size} bits after settling, {min_bits} needed")
    index = np.arange(settle_bits, received.size)
    period = _period(sent)
    errors = {}
    for lag in range(-max_lag, max_lag + 1):
        if period is not None:
            key = lag % period
            if key in errors:
                continue
            reference = sent[(index - lag) % period]
        else:
            key = lag
            if index[0] - lag < 0 or index[-1] - lag >= sent.size:
                continue
            reference = sent[index - lag]
        errors[key] = int(np.count_nonzero(window != reference))
    lag, count = _best(errors)
    if not arrival or lag <= settle_bits:
        return window.size, count, lag
    start = lag
    if received.size - start < min_bits:
        raise ValueError(f"{received.size - start} bits after the data's arrival, {min_bits} needed")
    index = np.arange(start, received.size)
    reference = sent[(index - lag) % period] if period is not None else sent[index - lag]
    return index.size, int(np.count_nonzero(received[start:] != reference)), lag


@dataclass(frozen=True)
class Eye:
    width_ui: float
    height_mv: float
    centre: float  # eye centre phase in [0, UI) on the grid t = 0, UI, 2 UI ...
    t_bit0: float  # start of the UI of sent bit 0 at this node
    crossings: int
    samples: int
    one_min_mv: float
    zero_max_mv: float


def eye_opening(time, v, ui, bits, t_start, t_stop, t_bit0=None, t_sent=0.0, max_lag=63):
    """Eye of a differential waveform v over [t_start, t_stop].

    Width: the largest gap between zero-crossing times folded onto one UI, in UI, i.e. 1 minus the
    peak-to-peak crossing spread; crossings only, no bits needed. Centre: the middle of that gap.
    Height: at the centre phase, min of v over sent ones minus max over sent zeros, in mV (negative
    when closed). Bit k of `bits` occupies [t_bit0 + k UI, t_bit0 + (k+1) UI); if t_bit0 is None it is
    fitted: crossing phase plus the whole number of UI in [t_sent, t_sent + (max_lag+1) UI) whose
    centre-sample signs agree best with the bits (a tie raises).
    """
    time = _time(time)
    v = _like(time, v, "v")
    ui = float(ui)
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui {ui} must be positive")
    bits = _bits(bits, "bits")
    t_start, t_stop = _window(time, t_start, t_stop)

    edges = crossings(time, v, 0.0, "both")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < MIN_CROSSINGS:
        raise ValueError(f"{edges.size} zero crossings in the window, {MIN_CROSSINGS} needed")
    phase = np.sort(np.mod(edges, ui))
    gaps = np.diff(np.append(phase, phase[0] + ui))
    widest = int(np.argmax(gaps))
    width = gaps[widest]
    centre = float(np.mod(phase[widest] + width / 2, ui))

    first = np.ceil((t_start - centre) / ui)
    last = np.floor((t_stop - centre) / ui)
    t_centre = centre + ui * np.arange(first, last + 1)
    if t_centre.size < 2:
        raise ValueError("window shorter than two UI")
    level = np.interp(t_centre, time, v)

    def labels(t_zero):
        k = np.round((t_centre - t_zero - ui / 2) / ui).astype(int)
        if k[0] < 0 or k[-1] >= bits.size:
            return None
        return bits[k]

    if t_bit0 is None:
        boundary = centre - ui / 2
        n0 = int(np.ceil((t_sent - boundary) / ui))
        errors = {}
        for n in range(n0, n0 + max_lag + 1):
            sent = labels(boundary + n * ui)
            if sent is not None:
                errors[n] = int(np.count_nonzero((level > 0) != (sent == 1)))
        n, _ = _best(errors)
        t_bit0 = boundary + n * ui
    sent = labels(float(t_bit0))
    if sent is None:
        raise ValueError("the window holds centre samples outside the sent bits")
    if not (np.any(sent == 1) and np.any(sent == 0)):
        raise ValueError("the window holds ones only or zeros only")
    one_min = float(np.min(level[sent == 1]))
    zero_max = float(np.max(level[sent == 0]))
    return Eye(
        width_ui=float(width / ui),
        height_mv=1e3 * (one_min - zero_max),
        centre=centre,
        t_bit0=float(t_bit0),
        crossings=int(edges.size),
        samples=int(t_centre.size),
        one_min_mv=1e3 * one_min,
        zero_max_mv=1e3 * zero_max,
    )


def plot_eye(time, v, ui, eye, t_start, t_stop, path, title):
    """Write a 640x400 PNG of v folded two UI wide about the eye centre."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.collections import LineCollection

    time = _time(time)
    v = _like(time, v, "v")
    t_start, t_stop = _window(time, t_start, t_stop)
    first = np.ceil((t_start - eye.centre) / ui)
    last = np.floor((t_stop - eye.centre) / ui)
    traces = []
    for middle in eye.centre + ui * np.arange(first, last + 1):
        low, high = max(middle - ui, t_start), min(middle + ui, t_stop)
        inside = time[np.searchsorted(time, low, "right") : np.searchsorted(time, high, "left")]
        grid = np.union1d(np.linspace(low, high, 101), inside)
        if grid.size > 1:
            traces.append(np.column_stack(((grid - middle) / ui, 1e3 * np.interp(grid, time, v))))
    if not traces:
        raise ValueError("nothing to plot in the window")

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.add_collection(LineCollection(traces, linewidths=0.5, colors="tab:blue", alpha=0.3))
    span = max(np.max(np.abs(trace[:, 1])) for trace in traces)
    axes.set_xlim(-1, 1)
    axes.set_ylim(-1.1 * span, 1.1 * span)
    half = eye.width_ui / 2
    axes.plot([-half, half], [0, 0], color="tab:red", linewidth=1.5)
    axes.plot([0, 0], [eye.zero_max_mv, eye.one_min_mv], color="tab:red", linewidth=1.5)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{title}: {eye.width_ui:.2f} UI, {eye.height_mv:.0f} mVppd", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def sampling_offset(edges, centre, ui, t_start=None, t_stop=None):
    """Signed offset of sampling edges from the nearest eye centre, wrapped into [-UI/2, UI/2): (mean_ps, spread_ps).

    edges: rising times of the sampler clocks (one array, or one per sampler); positive = samples late.
    Spread is max minus min over all edges in [t_start, t_stop].
    """
    if isinstance(edges, np.ndarray):
        edges = [edges]
    parts = [np.ravel(np.asarray(part, dtype=float)) for part in edges]
    if not parts:
        raise ValueError("edges: empty")
    edges = _signal(np.concatenate(parts), "edges")
    ui, centre = float(ui), float(centre)
    if not np.isfinite(ui) or ui <= 0 or not np.isfinite(centre):
        raise ValueError("ui must be positive and centre finite")
    if t_start is not None:
        edges = edges[edges >= t_start]
    if t_stop is not None:
        edges = edges[edges <= t_stop]
    if edges.size == 0:
        raise ValueError("no sampling edge in the window")
    offset = np.mod(edges - centre + ui / 2, ui) - ui / 2
    return 1e12 * float(np.mean(offset)), 1e12 * float(np.max(offset) - np.min(offset))


def supply_energy(time, vdd, currents, t_start, t_stop, sign, bit_rate=2e9):
    """Average power per supply group over [t_start, t_stop]: (mw_by_group, total_mw, pj_per_bit).

    vdd: supply voltage, a number or a waveform. currents: group name -> current waveform.
    sign: +1 when the currents are drawn from the supply, -1 when they are ngspice's i(vsource)
    (flowing + to - through the source, so negative while the source delivers power).
    """
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign!r}")
    time = _time(time)
    t_start, t_stop = _window(time, t_start, t_stop)
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) if np.ndim(vdd) == 0 else vdd
    supply = _like(time, supply, "vdd")
    if not currents:
        raise ValueError("currents: no supply group")
    bit_rate = float(bit_rate)
    if not np.isfinite(bit_rate) or bit_rate <= 0:
        raise ValueError("bit_rate must be positive")

    grid = np.concatenate(([t_start], time[(time > t_start) & (time < t_stop)], [t_stop]))
    power = {}
    for name, current in currents.items():
        current = _like(time, current, f"current {name}")
        drawn = sign * np.interp(grid, time, current) * np.interp(grid, time, supply)
        energy = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
        power[name] = 1e3 * float(energy) / (t_stop - t_start)
    total = sum(power.values())
    if total <= 0:
        raise ValueError(f"total power {total:.4g} mW is not positive: check sign")
    negative = [name for name, mw in power.items() if mw < -1e-3 * total]
    if negative:
        raise ValueError(f"groups {negative} deliver power: check sign")
    return power, total, 1e-3 * total / bit_rate * 1e12


def start_delay(edges, aperture, snapshot_time, eye_centre, t_sent, ui, base):
    """Transmitter start for a run whose ring starts from the state at `snapshot_time`.

    edges: sampler clock rising times of the run the snapshot comes from; eye_centre: that run's eye centre
    phase (on the grid t = 0, UI, ...) for data sent from t_sent. Returns the start, at least `base` and
    less than base + ui for base a whole number of UI, that puts the eye centres on the sampling instants
    (edge + aperture) of the new run.
    """
    edges = _signal(np.ravel(np.asarray(edges, dtype=float)), "edges")
    ui = float(ui)
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui {ui} must be positive")
    angle = 2 * np.pi * np.mod(edges + aperture - snapshot_time, ui) / ui
    phase = np.mean(np.exp(1j * angle))
    if abs(phase) < 0.5:
        raise ValueError("sampling instants spread over the UI")
    sample_phase = np.angle(phase) / (2 * np.pi) * ui
    return base + float(np.mod(sample_phase - (eye_centre - t_sent) - base, ui))
