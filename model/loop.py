"""Phase-domain model of the data loop: one step a UI, a charge at each qualified falling edge, filter exact."""

import bisect
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from octet import delay

MIN_CURVE_POINTS = 5
LOCK_UI = 1000                  # UI locked before a hold starts, and left out of the ramp's peak phase
GRID_POINTS = 4001              # phase grid of the lock-point search, over the detector's span
SLOPE_STEP = 1e-3               # UI, half-width of the central difference for the detector gain


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _count(name, value):
    if int(value) != value or value < 1:
        raise ValueError(f"{name} must be a whole number of UI, at least 1, got {value!r}")
    return int(value)


# VALUES

@dataclass(frozen=True)
class FilterValues:
    """Pump current icp (A), and the filter on vctrl: r (ohm) in series with c1 (F) to ground, c2 (F) shunt."""
    icp: float
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2"):
            _positive(name, getattr(self, name))


@dataclass(frozen=True)
class RingValues:
    """Ring at the band picked: f = f0 + kvco (v2 - v0) + pushing dvdd + f0 drift(T).

    f0 (Hz) at vctrl v0 (V, VMID); kvco (Hz/V) positive, so UP speeds the ring; pushing (Hz/V) signed, for a
    supply step dvdd; vmin, vmax (V) the control range the logic watches; band_step the fractional step of
    f0 between adjacent bands.
    """
    f0: float
    v0: float
    kvco: float
    pushing: float
    vmin: float
    vmax: float
    band_step: float

    def __post_init__(self):
        for name in ("f0", "kvco", "band_step"):
            _positive(name, getattr(self, name))
        for name in ("v0", "pushing", "vmin", "vmax"):
            _finite(name, getattr(self, name))
        if not self.vmin < self.v0 < self.vmax:
            raise ValueError(f"v0 {self.v0} must lie inside the control range {self.vmin}..{self.vmax}")

    def vctrl_for(self, frequency):
        """vctrl at which the ring runs at `frequency` (no supply step, lock temperature)."""
        return self.v0 + (frequency - self.f0) / self.kvco


# the lane's pump and filter: analog/cpump.spice and analog/lpf.spice
LOOP_VALUES = FilterValues(icp=25e-6, r=24e3, c1=1e-12, c2=0.1e-12)


def charges_from_widths(filter, widths, ui):
    """Charge (C) of a curve given in UI of full pumping: icp times width times UI."""
    return filter.icp * np.asarray(widths, dtype=float) * _positive("ui", ui)


def drift_from_points(temps, ratios):
    """Fractional frequency change from the lock temperature, a polynomial through 2 or 3 measured points.

    ratios: ring frequency at each temperature (C) over its value at the lock temperature. Two points give
    a line, three a quadratic. Returns drift(T) = ratio(T) - 1, for scalars or arrays.
    """
    temps = np.asarray(temps, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if temps.ndim != 1 or temps.shape != ratios.shape or temps.size not in (2, 3):
        raise ValueError("drift needs 2 or 3 points, one ratio a temperature")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise ValueError("drift points must be finite with positive ratios")
    if np.unique(temps).size != temps.size:
        raise ValueError("drift points need distinct temperatures")
    coefficients = np.polyfit(temps, ratios, temps.size - 1)

    def drift(temperature):
        return np.polyval(coefficients, temperature) - 1.0

    return drift


# DETECTOR

@dataclass(frozen=True, eq=False)
class Detector:
    """Charge pumped by one qualified falling edge, against x = class_terms[gap class] - phi.

    offsets (s, ascending, within +-span) and charges (C, positive = UP = ring speeds up = phi falls) sample
    the measured curve. Between samples it is linear; beyond the outer samples it holds the end values up to
    |x| = span and is 0 past that. span defaults to ui/2, a curve that a per-UI clear ends there; a curve
    measured past the orphan limit (the PFD block run's, to 0.7 UI) takes span = ui, since |x| stays within
    |term| + ui/2. A working curve falls through zero: UP at negative offset, DN at positive offset.
    class_terms: {gap class 3..7: s}, the D2 path delay of the class and the static terms; the lock point is
    where the mean charge is zero.

    arm: (before, after), s, or None. The one-shot passes an edge to D2 only inside its arm window, which moves
    with the sampling clocks: with the clocks on time the edge comes `before` after the window opens and `after`
    before it closes (the delay run's least margins), so at sampling phase phi (wrapped to +-ui/2) it reaches D2
    while -after < phi < before. Outside, D1's edge is alone and the pump takes `orphan`, a lone D1 edge's net
    charge (C). edge_charge() applies the window; charge() is the curve alone.
    """
    offsets: np.ndarray
    charges: np.ndarray
    class_terms: dict
    ui: float
    span: float = None
    arm: tuple = None
    orphan: float = 0.0

    def __post_init__(self):
        ui = _positive("ui", self.ui)
        offsets = np.array(self.offsets, dtype=float)
        charges = np.array(self.charges, dtype=float)
        if offsets.ndim != 1 or offsets.shape != charges.shape:
            raise ValueError("offsets and charges must be 1-D, one charge an offset")
        if offsets.size < MIN_CURVE_POINTS:
            raise ValueError(f"{offsets.size} curve points, {MIN_CURVE_POINTS} needed")
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
            raise ValueError("non-finite curve point")
        if np.any(np.diff(offsets) <= 0):
            raise ValueError("offsets must ascend")
        if not offsets[0] < 0 < offsets[-1]:
            raise ValueError("the curve needs offsets of both signs")
        span = ui / 2 if self.span is None else _positive("span", self.span)
        if not ui / 2 <= span <= ui:
            raise ValueError("span must lie between half a UI and a UI")
        if np.any(np.abs(offsets) > span):
            raise ValueError("offsets must lie within the span")
        early, late = charges[offsets < 0], charges[offsets > 0]
        if not (np.any(early > 0) and np.any(late < 0)):
            swapped = np.any(early < 0) and np.any(late > 0)
            raise ValueError("the charge must be UP (positive) at negative offset and DN (negative) at positive"
                             " offset: " + ("the curve's sign is swapped" if swapped else "no falling zero"))
        if not isinstance(self.class_terms, dict) or not self.class_terms:
            raise ValueError("class_terms must be a non-empty dict {gap class: s}")
        terms = {}
        for name, value in self.class_terms.items():
            if name not in delay.CLASSES:
                raise ValueError(f"gap class {name!r} is not one of {delay.CLASSES}")
            terms[int(name)] = _finite(f"class term {name}", value)
        offsets.flags.writeable = False
        charges.flags.writeable = False
        object.__setattr__(self, "offsets", offsets)
        object.__setattr__(self, "charges", charges)
        object.__setattr__(self, "class_terms", terms)
        object.__setattr__(self, "ui", ui)
        object.__setattr__(self, "span", span)
        if self.arm is not None:
            if len(self.arm) != 2:
                raise ValueError("arm must be (before, after)")
            before, after = (_positive(name, value) for name, value in zip(("arm before", "arm after"), self.arm))
            if before + after > ui:
                raise ValueError("the arm window is longer than a UI")
            object.__setattr__(self, "arm", (before, after))
        object.__setattr__(self, "orphan", _finite("orphan", self.orphan))

    def charge(self, x):
        """Q(x), C; x in s, scalar or array."""
        x = np.asarray(x, dtype=float)
        q = np.interp(x, self.offsets, self.charges)
        return np.where(np.abs(x) <= self.span, q, 0.0)

    def edge_charge(self, term, phi):
        """Charge of a qualified edge whose class term is `term` at sampling phase phi (s, scalars or arrays)."""
        term, phi = np.asarray(term, dtype=float), np.asarray(phi, dtype=float)
        q = self.charge(term - phi)
        if self.arm is None:
            return q
        wrapped = np.mod(phi + self.ui / 2, self.ui) - self.ui / 2
        armed = (wrapped > -self.arm[1]) & (wrapped < self.arm[0])
        return np.where(armed, q, self.orphan)

    def term(self, gap_class):
        if gap_class not in self.class_terms:
            raise ValueError(f"no class term for gap class {gap_class}, present in the pattern")
        return self.class_terms[gap_class]

    def _scalar(self):
        """Q(x) for one float, the same curve as charge() without NumPy's per-call cost."""
        offsets, charges, half = self.offsets.tolist(), self.charges.tolist(), self.span
        first, last = offsets[0], offsets[-1]

        def charge(x):
            if x > half or x < -half:
                return 0.0
            if x <= first:
                return charges[0]
            if x >= last:
                return charges[-1]
            k = bisect.bisect_right(offsets, x)
            share = (x - offsets[k - 1]) / (offsets[k] - offsets[k - 1])
            return charges[k - 1] + share * (charges[k] - charges[k - 1])

        return charge

    def _scalar_edge(self):
        """edge_charge() for two floats, without NumPy's per-call cost."""
        charge, ui, orphan = self._scalar(), self.ui, self.orphan
        if self.arm is None:
            return lambda term, phi: charge(term - phi)
        before, after = self.arm

        def edge(term, phi):
            wrapped = (phi + ui / 2) % ui - ui / 2
            return charge(term - phi) if -after < wrapped < before else orphan

        return edge


# PATTERN

def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    return bits.astype(np.uint8)


def period_edges(bits):
    """Qualified edges of a pattern repeated since before the run, one period: [(index, class)].

    Edges at the period's start see the end of the previous period, so every falling edge has a gap.
    """
    bits = _bits(bits)
    size = bits.size
    return [(index - size, name) for index, name in delay.qualified_edges(np.tile(bits, 2)) if index >= size]


def run_edges(bits, n_ui):
    """Qualified edges over a run of n_ui UI: [(index, class)].

    bits of length n_ui is the data itself (its first falling edge has no gap); a shorter array is a period
    repeated since before the run.
    """
    bits = _bits(bits)
    if bits.size == n_ui:
        return delay.qualified_edges(bits) if n_ui >= 2 else []
    if bits.size > n_ui:
        raise ValueError(f"{bits.size} bits for a run of {n_ui} UI")
    edges = period_edges(bits)
    return [(index + start, name) for start in range(0, n_ui, bits.size) for index, name in edges
            if index + start < n_ui]


# STEP

@dataclass(frozen=True)
class ControlResponse:
    """The ring's frequency against vctrl as the stepped ring run measured it (octet.control): a delay (s) and
    two poles, w^2 / (s^2 + 2 zeta w s + w^2), natural (rad/s) and damping."""
    delay: float
    natural: float
    damping: float

    def __post_init__(self):
        if _finite("delay", self.delay) < 0:
            raise ValueError(f"delay must not be negative, got {self.delay!r}")
        _positive("natural", self.natural)
        _positive("damping", self.damping)


STATES = 5                       # v1, v2, phi, and the ring's two control states y (V) and dy/dt



def _system(filter, ring, ui_data, response):
    """dx/dt = M x + N [leak, a] for x = [v1, v2, phi, y, dy/dt], with the ring's frequency f0 + kvco (y - v0).

    dv1/dt = (v2 - v1) / (r c1)
    dv2/dt = (v1 - v2) / (r c2) + leak / c2
    d2y/dt2 = w^2 (v2 - y) - 2 zeta w dy/dt          (y = v2 where no response is given)
    dphi/dt = a - 8 ui_data kvco y,   a = 1 - 8 ui_data (f0 - kvco v0 + pushing dvdd + f0 drift)
    The response's delay is not here: the charge carries it (simulate).
    """
    h = ui_data
    system = np.zeros((STATES + 2, STATES + 2))
    system[0, 0], system[0, 1] = -1 / (filter.r * filter.c1), 1 / (filter.r * filter.c1)
    system[1, 0], system[1, 1], system[1, 5] = 1 / (filter.r * filter.c2), -1 / (filter.r * filter.c2), 1 / filter.c2
    system[2, 6] = 1.0
    if response is None:
        system[2, 1] = -8 * h * ring.kvco
    else:
        w, zeta = response.natural, response.damping
        system[2, 3] = -8 * h * ring.kvco
        system[3, 4] = 1.0
        system[4, 1], system[4, 3], system[4, 4] = w * w, -w * w, -2 * zeta * w
    return system


def step_matrices(filter, ring, ui_data, response=None, span=None):
    """Exact propagation over `span` (s, one step of ui_data by default) of the state [v1, v2, phi, y, dy/dt] with
    the inputs [leak, a] held. Returns (transition 5x5, input 5x2), from expm of the system augmented with the
    held inputs."""
    h = ui_data
    span = h if span is None else span
    system = _system(filter, ring, h, response)
    # V, V, UI, V, V per UI; V per UI of leak, 1
    scale = np.diag([1.0, 1.0, h, 1.0, 1.0 / h, filter.c2 / h, 1.0])
    exact = scale @ expm(np.linalg.solve(scale, system) @ scale * span) @ np.linalg.inv(scale)
    return exact[:STATES, :STATES], exact[:STATES, STATES:]


# SIMULATION

@dataclass(frozen=True, eq=False)
class Trace:
    """Per-UI record: state at time[n] = n ui_data, just before the charge of an edge at UI n.

    charge[n] is the charge pumped at time[n] (0 with no edge or the pump held); edges the UI indices of
    the qualified edges; researches the UI indices at which the band moved.
    """
    time: np.ndarray
    phi: np.ndarray
    v2: np.ndarray
    v1: np.ndarray
    charge: np.ndarray
    edges: np.ndarray
    researches: np.ndarray
    ui_data: float


def _samples(function, times, name):
    values = np.broadcast_to(np.asarray(function(times), dtype=float), times.shape)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite over the run")
    return values


def _run(detector, filter, ring, edges, n_ui, phi0, v2_0, v1_0, ui_data, frequency, leak, pump, research,
         delay=0.0, response=None):
    h = ui_data
    transition, inputs = step_matrices(filter, ring, h, response)
    rows = transition.tolist()
    held = (inputs[:, 0] * leak).tolist()
    held[2] = 0.0                # phi's share of the leak rides in drive
    drive = (inputs[2, 1] * (1 - 8 * h * (frequency - ring.kvco * ring.v0)) + inputs[2, 0] * leak).tolist()
    band_drive = inputs[2, 1] * (-8 * h * ring.band_step * ring.f0)

    # a charge lands `lag` steps after its edge, `share` of the way into that step, and is carried from there
    total = delay + (response.delay if response is not None else 0.0)
    lag = int(total // h)
    share = total / h - lag
    rest, _ = step_matrices(filter, ring, h, response, span=(1 - share) * h)
    kick = (rest[:, 1] / filter.c2).tolist()
    pending = [0.0] * (lag + 1)

    terms = [None] * n_ui
    for index, name in edges:
        terms[index] = detector.term(name)
    edge = detector._scalar_edge()
    v0, vmin, vmax = ring.v0, ring.vmin, ring.vmax

    phis, v2s, v1s, charges = [0.0] * n_ui, [0.0] * n_ui, [0.0] * n_ui, [0.0] * n_ui
    researches = []
    x = [v1_0, v2_0, phi0, v2_0, 0.0]
    shift = 0.0
    for n in range(n_ui):
        v1, v2, phi = x[0], x[1], x[2]
        phis[n], v2s[n], v1s[n] = phi, v2, v1
        term = terms[n]
        if term is not None and (pump is None or pump(n)):
            q = edge(term, phi)
            charges[n] = q
            pending[(n + lag) % (lag + 1)] += q
        slot = n % (lag + 1)
        q, pending[slot] = pending[slot], 0.0
        x = [r[0] * x[0] + r[1] * x[1] + r[2] * x[2] + r[3] * x[3] + r[4] * x[4] + b + q * k
             for r, b, k in zip(rows, held, kick)]
        x[2] += drive[n] + shift
        if research and (x[1] <= vmin or x[1] >= vmax):
            direction = 1 if x[1] >= vmax else -1
            shift += direction * band_drive
            x = [v0, v0, x[2], v0, 0.0]
            researches.append(n + 1)

    return Trace(np.arange(n_ui) * h, np.array(phis), np.array(v2s), np.array(v1s), np.array(charges),
                 np.array([index for index, _ in edges], dtype=int), np.array(researches, dtype=int), h)


def simulate(detector, filter, ring, bits, n_ui, phi0, v2_0, v1_0=None, ppm=0.0, dvdd=None, temperature=None,
             pump=None, leak=0.0, drift=None, delay=0.0, response=None):
    """Run the loop n_ui UI, one step a UI. Returns a Trace.

    phi (s) = sampling instant minus the eye centre of the bit, positive = late; time 0 at the first step.
    Data: UI_data = ui / (1 + ppm 1e-6), positive ppm = faster data. bits of length n_ui is the data, a
    shorter array a period repeated. dvdd(t) (V) and temperature(t) (C) are called once with the array of
    step midpoints (s) and held over each step; drift(T) is the ring's fractional change (drift_from_points).
    pump(n) is the logic's enable at UI n, asked at each qualified edge; None = always on. leak (A) flows
    into vctrl. The charge of edge n lands as an impulse `delay` (s, the D2 path's) after time[n], and the ring
    answers vctrl through `response` (ControlResponse; None: at once). The response's delay is carried by the
    charge too, since the loop is linear from the charge to the phase, so v2 is vctrl as the ring sees it.

    The phase is psi(t) = t - UI_data theta(t), with the ring's sample count theta advancing at 8 f(t): it
    equals the sampling phase at each sampling instant, and dpsi/dt = 1 - 8 f(t) UI_data holds exactly, linear
    in f and so in v2. It is read at the step's start instead of the sampling instant, an error of phi times
    the fractional frequency error. The per-sample form (1 / (8 f) - UI_data) / UI_data agrees to first order.
    """
    ui = detector.ui
    n_ui = _count("n_ui", n_ui)
    ppm = _finite("ppm", ppm)
    ui_data = ui / (1 + ppm * 1e-6)
    phi0, v2_0, leak = _finite("phi0", phi0), _finite("v2_0", v2_0), _finite("leak", leak)
    v1_0 = v2_0 if v1_0 is None else _finite("v1_0", v1_0)
    if (temperature is None) != (drift is None):
        raise ValueError("temperature and drift go together")
    midpoints = (np.arange(n_ui) + 0.5) * ui_data
    frequency = np.full(n_ui, ring.f0)
    if dvdd is not None:
        frequency += ring.pushing * _samples(dvdd, midpoints, "dvdd")
    if temperature is not None:
        frequency += ring.f0 * _samples(drift, _samples(temperature, midpoints, "temperature"), "drift")
    if _finite("delay", delay) < 0:
        raise ValueError(f"delay must not be negative, got {delay!r}")
    return _run(detector, filter, ring, run_edges(bits, n_ui), n_ui, phi0, v2_0, v1_0, ui_data, frequency, leak,
                pump, research=False, delay=delay, response=response)


# LOCK POINT

@dataclass(frozen=True)
class LockPoint:
    phase: float                # s, phi where the mean charge is zero
    gain: float                 # C per s of phi, mean over the period's qualified edges, positive = working
    density: float              # qualified edges per UI


def _balance(detector, bits, target):
    """phi where the mean charge per qualified edge of the period equals target (C), and the gain there."""
    bits = _bits(bits)
    edges = period_edges(bits)
    if not edges:
        raise ValueError("the pattern has no qualified edge: no lock point")
    terms = np.array([detector.term(name) for _, name in edges])
    ui = detector.ui

    def mean(phi):
        phi = np.atleast_1d(np.asarray(phi, dtype=float))
        return detector.edge_charge(terms[None, :], phi[:, None]).mean(axis=1) - target

    low, high = terms.min() - ui / 2, terms.max() + ui / 2
    arm = [] if detector.arm is None else [detector.arm[0], -detector.arm[1]]
    corners = np.concatenate([(terms[:, None] - detector.offsets[None, :]).ravel(), terms - detector.span,
                              terms + detector.span, arm])
    grid = np.unique(np.concatenate([np.linspace(low, high, GRID_POINTS), corners]))
    values = mean(grid)
    signs = np.sign(values)
    nonzero = np.nonzero(signs)[0]
    roots = []
    for i, j in zip(nonzero[:-1], nonzero[1:]):
        if not signs[i] < 0 < signs[j]:
            continue
        if j == i + 1:
            root = brentq(lambda phi: mean(phi)[0], grid[i], grid[j], xtol=1e-18)
        else:
            root = 0.5 * (grid[i + 1] + grid[j - 1])
        if abs(mean(root)[0]) <= 1e-6 * np.max(np.abs(detector.charges)):
            roots.append(root)
    if not roots:
        raise ValueError("the mean charge never turns from DN to UP: no lock point")
    root = min(roots, key=lambda phi: abs(phi - terms.mean()))
    step = SLOPE_STEP * ui
    gain = float((mean(root + step)[0] - mean(root - step)[0]) / (2 * step))
    return LockPoint(float(root), gain, len(edges) / bits.size)


def lock_point(detector, bits, leak=0.0, ppm=0.0):
    """phi (s) at which the mean charge over one period of the pattern is zero, with the gain there.

    With a leak (A into vctrl) the pump's mean charge cancels it instead: leak x period x UI_data.
    """
    bits = _bits(bits)
    ui_data = detector.ui / (1 + _finite("ppm", ppm) * 1e-6)
    edges = max(len(period_edges(bits)), 1)
    return _balance(detector, bits, -_finite("leak", leak) * bits.size * ui_data / edges)


# LOOP FIGURES

@dataclass(frozen=True)
class LoopFigures:
    natural_frequency: float    # Hz
    damping: float


def loop_figures(filter, ring, gain, density):
    """Natural frequency and damping of the linearised loop, C2's pole left out.

    gain G (C per s of phase) and density rho (qualified edges per UI) give a mean pump current of
    rho G e / UI for a phase error e; the ring turns vctrl into phase at -8 UI kvco (s per s per V). The
    charge-pump PLL's wn^2 = Icp Kvco / (2 pi N C), zeta = wn R C / 2 becomes
        wn^2 = 8 kvco rho G / (c1 + c2),   zeta = wn r c1 / 2,
    with C2's pole at (c1 + c2) / (r c1 c2) left out.
    """
    gain, density = _positive("gain", gain), _positive("density", density)
    natural = np.sqrt(8 * ring.kvco * density * gain / (filter.c1 + filter.c2))
    return LoopFigures(float(natural / (2 * np.pi)), float(natural * filter.r * filter.c1 / 2))


@dataclass(frozen=True)
class Margin:
    crossover: float            # rad/s, where the open loop's gain falls through one
    phase_margin: float         # degrees


MARGIN_POINTS = 4000


def phase_margin(filter, ring, gain, density, ui, delay=0.0, response=None):
    """Phase margin of the loop as it is sampled: one charge a qualified edge, the edges taken as periodic at
    `density` a UI, each charge landing delay (+ the response's delay) after its edge's sample.

    Cut at the charge q_k = G phi_k: the state x = [v1, v2, phi, y, dy/dt] takes q/c2 on v2 when the charge lands,
    `share` of the way into the edge interval Ts after `lag` whole intervals, and moves by A over each Ts. Then
    phi_k = P(z) q_k with P(z) = z^-(lag+1) e_phi' (I - A z^-1)^-1 A_rest e_v2 / c2, and the open loop is
    L = -G P(z), evaluated on z = exp(j w Ts) up to half the edge rate.
    """
    gain, density, ui = _positive("gain", gain), _positive("density", density), _positive("ui", ui)
    if _finite("delay", delay) < 0:
        raise ValueError(f"delay must not be negative, got {delay!r}")
    interval = ui / density
    total = delay + (response.delay if response is not None else 0.0)
    lag = int(total // interval)
    share = total / interval - lag
    transition, _ = step_matrices(filter, ring, ui, response, span=interval)
    rest, _ = step_matrices(filter, ring, ui, response, span=(1 - share) * interval)
    kick = rest[:, 1] / filter.c2
    natural = 2 * np.pi * loop_figures(filter, ring, gain, density).natural_frequency
    omegas = np.geomspace(natural / 100, np.pi / interval, MARGIN_POINTS)
    identity = np.eye(STATES)
    values = []
    for omega in omegas:
        z = np.exp(1j * omega * interval)
        state = np.linalg.solve(identity - transition / z, kick)
        values.append(-gain * state[2] * z ** -(lag + 1))
    values = np.array(values)
    magnitude = np.abs(values)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the open loop's gain does not fall through one below half the edge rate")
    k = below[0]
    phase = np.unwrap(np.angle(values))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))      # a double integrator starts near -180
    share_k = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = float(np.exp(np.log(omegas[k - 1]) + share_k * (np.log(omegas[k]) - np.log(omegas[k - 1]))))
    at = phase[k - 1] + share_k * (phase[k] - phase[k - 1])
    return Margin(crossover, float(180 + np.degrees(at)))


# STUDIES

@dataclass(frozen=True)
class Excursion:
    step_v: float               # V, the supply step
    peak: float                 # s, largest |phi - lock| after the step
    time: float                 # s after the step at which it peaks
    latest: float = 0.0         # s, largest phi at a qualified edge after the step (against the eye centre)
    earliest: float = 0.0       # s, least phi there


@dataclass(frozen=True)
class SupplyStep:
    up: Excursion
    down: Excursion

    @property
    def worst(self):
        """The larger excursion of the two; up on a tie."""
        return self.down if self.down.peak > self.up.peak else self.up


def supply_step(detector, filter, ring, bits, step_v, settle_ui, run_ui, delay=0.0, response=None):
    """Phase excursion for a supply step of +step_v and of -step_v, both returned.

    Starts at the lock point with v1 = v2 at the ring's frequency for the data (ppm 0); dvdd steps at
    settle_ui UI and the run goes on run_ui UI.
    """
    step_v = _positive("step_v", step_v)
    settle_ui, run_ui = _count("settle_ui", settle_ui), _count("run_ui", run_ui)
    lock = lock_point(detector, bits)
    ui = detector.ui
    start = settle_ui * ui
    v2 = ring.vctrl_for(1 / (8 * ui))
    found = []
    for step in (step_v, -step_v):
        trace = simulate(detector, filter, ring, bits, settle_ui + run_ui, lock.phase, v2,
                         dvdd=lambda t, step=step: np.where(t >= start, step, 0.0), delay=delay, response=response)
        error = np.abs(trace.phi[settle_ui:] - lock.phase)
        k = int(np.argmax(error))
        at_edges = trace.phi[trace.edges[trace.edges >= settle_ui]]
        found.append(Excursion(step, float(error[k]), float(trace.time[settle_ui + k] - start),
                               float(at_edges.max()), float(at_edges.min())))
    return SupplyStep(*found)


@dataclass(frozen=True)
class FrequencyOffset:
    error: float                # s, mean phi - lock over the last quarter
    ripple: float               # s, peak to peak of phi over the last quarter
    locked: bool                # |phi - lock| stayed below UI/2: no cycle slip


def frequency_offset(detector, filter, ring, bits, ppm, run_ui, delay=0.0, response=None):
    """Tracking of data off by ppm, starting at the lock point with v1 = v2 = v0 (ring at f0)."""
    run_ui = _count("run_ui", run_ui)
    if run_ui < 4:
        raise ValueError("run_ui must be at least 4")
    lock = lock_point(detector, bits)
    trace = simulate(detector, filter, ring, bits, run_ui, lock.phase, ring.v0, ppm=ppm, delay=delay,
                     response=response)
    error = trace.phi - lock.phase
    last = error[-(run_ui // 4):]
    return FrequencyOffset(float(last.mean()), float(np.ptp(last)), bool(np.all(np.abs(error) < detector.ui / 2)))


def hold_time(detector, filter, ring, lock_bits, hold_bits, ppm, leak, limit, max_ui, delay=0.0, response=None):
    """Time (s) from the switch to hold_bits, pump held off, until |phi - lock| first exceeds limit; None if not
    within max_ui.

    The lock runs LOCK_UI UI (whole periods) on lock_bits at ppm from the settled state: v1 = v2 at the ring's
    frequency for the data and phi where the pump's mean charge cancels the leak, which is the lock here.
    """
    ppm, leak, limit = _finite("ppm", ppm), _finite("leak", leak), _positive("limit", limit)
    max_ui = _count("max_ui", max_ui)
    lock_bits, hold_bits = _bits(lock_bits), _bits(hold_bits)
    ui_data = detector.ui / (1 + ppm * 1e-6)
    lock = lock_point(detector, lock_bits, leak, ppm)
    periods = -(-LOCK_UI // lock_bits.size)
    switch = periods * lock_bits.size
    data = np.concatenate([np.tile(lock_bits, periods), np.resize(hold_bits, max_ui)])
    trace = simulate(detector, filter, ring, data, data.size, lock.phase, ring.vctrl_for(1 / (8 * ui_data)),
                     ppm=ppm, leak=leak, pump=lambda n: n < switch, delay=delay, response=response)
    beyond = np.nonzero(np.abs(trace.phi[switch:] - lock.phase) > limit)[0]
    return float(beyond[0] * ui_data) if beyond.size else None


@dataclass(frozen=True)
class TemperatureRamp:
    v2_min: float               # V
    v2_max: float               # V
    researches: int
    peak: float                 # s, largest |phi - lock| after the first LOCK_UI UI


def temperature_ramp(detector, filter, ring, bits, t_start, t_end, ramp_s, v_start, drift, delay=0.0,
                     response=None):
    """Track a temperature ramp t_start -> t_end -> t_start (C), ramp_s (s) each way, in real time.

    ramp_s of a few hundred microseconds stands for a ramp of minutes: a compressed time scale, on which
    the tracking error is larger by the compression. The data runs at the ring's frequency at v_start and
    t_start (the band search left the ring off by the step v_start - v0); phi starts at the lock point.
    When v2 reaches vmin or vmax the logic re-searches: the band moves one step towards the data (f0 by
    band_step f0), v1 = v2 = v0, phi kept.
    """
    t_start, t_end, ramp_s, v_start = (_finite("t_start", t_start), _finite("t_end", t_end),
                                       _positive("ramp_s", ramp_s), _finite("v_start", v_start))
    if not ring.vmin < v_start < ring.vmax:
        raise ValueError(f"v_start {v_start} outside the control range")
    lock = lock_point(detector, bits)
    ui_data = 1 / (8 * (ring.f0 + ring.kvco * (v_start - ring.v0) + ring.f0 * float(drift(t_start))))
    n_ui = int(round(2 * ramp_s / ui_data))
    if n_ui <= LOCK_UI:
        raise ValueError(f"ramp of {n_ui} UI, more than {LOCK_UI} needed")
    midpoints = (np.arange(n_ui) + 0.5) * ui_data
    temperature = t_start + (t_end - t_start) * (1 - np.abs(midpoints / ramp_s - 1))
    frequency = ring.f0 * (1 + _samples(drift, temperature, "drift"))
    trace = _run(detector, filter, ring, run_edges(bits, n_ui), n_ui, lock.phase, v_start, v_start, ui_data,
                 frequency, 0.0, None, research=True, delay=delay, response=response)
    return TemperatureRamp(float(trace.v2.min()), float(trace.v2.max()), int(trace.researches.size),
                           float(np.max(np.abs(trace.phi[LOCK_UI:] - lock.phase))))
