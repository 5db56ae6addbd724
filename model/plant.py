"""The lane as its logic sees it: ring, pump and filter, reference PFD, data detector, recovered bits and the
signal detect, stepped one ring sample (one UI at lock) at a time."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from model import eye, loop
from octet import delay
from octet.prbs import prbs

UI = 500e-12
REF_PERIOD = 4e-9
SAMPLES_PER_BYTE = 8
STROBE_SAMPLE = 3                # the signal detect is strobed by Co3
PATTERNS = ("prbs7", "prbs31", "alternating", "zeros")


# RING

@dataclass(frozen=True)
class RingPlant:
    """Ring frequency f = (band(b) + kvco(b) (v - vmid)) (1 + drift(T)) + pushing dvdd, v clipped to vrange.

    bands: callable band -> Hz at vmid (a table, or a measurement at the corner); kvco: callable band -> Hz/V;
    drift: callable temperature (C) -> fractional change from the lock temperature. A ring that reads 0 Hz
    is dead: no clk_byte edge.
    """
    bands: object
    kvco: object
    vmid: float
    vrange: tuple
    pushing: float = 0.0
    drift: object = None

    def frequency(self, band, vctrl, dvdd=0.0, temperature=None):
        base = float(self.bands(band))
        if base <= 0:
            return 0.0
        control = min(max(vctrl, self.vrange[0]), self.vrange[1]) - self.vmid
        if control:
            base += self.kvco(band) * control
        scale = 1.0 + (float(self.drift(temperature)) if self.drift is not None and temperature is not None else 0.0)
        return max(base * scale + self.pushing * dvdd, 0.0)


def table(values):
    """A band table (sequence of Hz, one a band) as the callable RingPlant takes."""
    values = tuple(float(value) for value in values)
    if len(values) != 32:
        raise ValueError(f"a band table needs 32 entries, got {len(values)}")

    def band_frequency(band):
        if not 0 <= int(band) < len(values):
            raise ValueError(f"band {band} outside 0..{len(values) - 1}")
        return values[int(band)]

    return band_frequency


def interpolated_kvco(points):
    """Kvco (Hz/V) between measured bands {band: Hz/V}, linear, held beyond the outer ones."""
    bands = np.array(sorted(points), dtype=float)
    values = np.array([points[band] for band in sorted(points)], dtype=float)
    if bands.size == 0 or not np.all(values > 0):
        raise ValueError("Kvco points must be positive")

    def kvco(band):
        return float(np.interp(band, bands, values))

    return kvco


# DATA

@dataclass
class Transmitter:
    """The bits sent: pattern segments [(start s, pattern)], at UI / (1 + ppm 1e-6), bit 0's eye centre at
    t_first. signal(t) says whether the transmitter drives the line (dropouts), and the signal detect sees
    the line only after t_settled (the input common mode)."""
    segments: list
    ppm: float = 0.0
    t_first: float = 0.1e-9
    dropouts: list = field(default_factory=list)    # [(start, stop)] s
    t_settled: float = 0.0
    stop: float = 100e-6

    def __post_init__(self):
        self.ui = UI / (1 + self.ppm * 1e-6)
        count = int(self.stop / self.ui) + 16
        bits = np.zeros(count, dtype=np.uint8)
        # a segment begins with the first bit that starts at or after its time
        starts = [max(0, int(np.ceil((start - self.t_first) / self.ui + 0.5))) if start > 0 else 0
                  for start, _ in self.segments] + [count]
        for (_, name), first, last in zip(self.segments, starts[:-1], starts[1:]):
            bits[first:last] = pattern(name, last - first)
        self.bits = bits
        # qualified falling edges (a run of two or more 1s before them) and their gap class
        ones = (bits[:-2] == 1) & (bits[1:-1] == 1) & (bits[2:] == 0)
        self.qualified = np.zeros(count, dtype=bool)
        self.qualified[2:] = ones
        falls = np.nonzero((bits[:-1] == 1) & (bits[1:] == 0))[0] + 1
        self.gap_class = np.zeros(count, dtype=np.uint8)
        if falls.size > 1:
            gaps = np.minimum(np.diff(falls), delay.CLASSES[-1])
            self.gap_class[falls[1:]] = gaps
        self.qualified &= self.gap_class >= delay.CLASSES[0]

    def driving(self, t):
        return not any(start <= t < stop for start, stop in self.dropouts)

    def detectable(self, t):
        return t >= self.t_settled and self.driving(t)


def pattern(name, count):
    if name == "prbs7":
        return prbs(7, count, seed=0x7F)
    if name == "prbs31":
        return prbs(31, count, seed=0x7FFFFFFF)
    if name == "alternating":
        return np.resize(np.array([1, 0], dtype=np.uint8), count)
    if name == "zeros":
        return np.zeros(count, dtype=np.uint8)
    raise ValueError(f"pattern {name!r} is not one of {PATTERNS}")


# SIGNAL DETECT

@dataclass(frozen=True)
class SignalDetect:
    """The signal detect's two samplers at a strobe, on the CTLE output's level there:

        level = sum_k c_k(centre + phase) (2 b[n - k] - 1),  hit_p = level > threshold_p,  hit_n = level < threshold_n

    n is the bit whose eye centre is nearest the strobe's decision, phase the decision against that centre (s,
    positive late), c_k the pulse response's cursors (model.eye.cursors) and centre the eye centre against the
    pulse's peak. Bits before the first sent add nothing. No noise: the level decides as it stands, so a strobe on
    a crossing between unlike bits misses and one on a crossing between like bits hits, as on transistors.
    """
    pulse: object                # model.eye.Pulse at the CTLE output
    centre: float                # s, eye centre against the pulse's peak
    threshold_p: float           # V, positive
    threshold_n: float           # V, negative
    grid: int = 64               # phases a UI at which the cursors are tabulated; linear between them

    def __post_init__(self):
        if not (self.threshold_p > 0 > self.threshold_n):
            raise ValueError(f"thresholds {self.threshold_p} and {self.threshold_n} V: need one positive and one "
                             "negative")
        if not (isinstance(self.grid, int) and self.grid >= 8):
            raise ValueError(f"grid {self.grid}: need 8 or more phases a UI")
        ui = self.pulse.ui
        phases = np.linspace(-ui / 2, ui / 2, self.grid + 1)
        matrix, main = eye.cursors(self.pulse, self.centre + phases)
        object.__setattr__(self, "_cursors", matrix)
        object.__setattr__(self, "_lags", np.arange(matrix.shape[1]) - main)

    def level(self, bits, index, phase):
        """The CTLE output's differential level (V about its mean) at the decision."""
        ui = self.pulse.ui
        if not -ui / 2 - 1e-15 <= phase <= ui / 2 + 1e-15:
            raise ValueError(f"phase {phase:.4g} s is not within half a UI of the bit's eye centre")
        position = (min(max(phase, -ui / 2), ui / 2) + ui / 2) / ui * self.grid
        low = min(int(position), self.grid - 1)
        weight = position - low
        row = (1 - weight) * self._cursors[low] + weight * self._cursors[low + 1]
        sent = index - self._lags
        inside = (sent >= 0) & (sent < len(bits))
        return float(row[inside] @ (2.0 * np.asarray(bits)[sent[inside]] - 1.0))

    def decide(self, bits, index, phase):
        """(hit_p, hit_n) at one strobe."""
        level = self.level(bits, index, phase)
        return int(level > self.threshold_p), int(level < self.threshold_n)


def typed_signal_detect(amplitude, tau, threshold, ui=UI):
    """A signal detect on a single-pole front end: a +1 symbol one UI long settles towards amplitude (V) with time
    constant tau (s); thresholds +-threshold. The eye centre lies half a UI after a long run's transition crosses
    zero, tau ln 2 after the bit's launch."""
    time = np.arange(-2 * ui, 40 * ui, ui / 32)
    pulse = eye.Pulse(time, amplitude * eye.single_pole_pulse(time, ui, tau), ui)
    # the crossing of a long-run transition falls tau ln 2 after the launch; the centre half a UI after that
    centre = tau * math.log(2) + ui / 2 - pulse.peak_time
    return SignalDetect(pulse, centre, threshold, -threshold)


# PLANT

@dataclass
class Controls:
    band: int = 16
    sel: int = 0
    preset: int = 1
    cp_en: int = 0
    pfd_rst: int = 0


class Plant:
    """State and one step a ring sample. Time 0 is power-on; the ring starts at t_ring (bias).

    phase: the sampling instant against the nearest bit's eye centre, s (positive late). Bits are lost where
    |phase| passes eye_half or where a sample skips or repeats a bit (a slip).
    """

    def __init__(self, ring, detector, transmitter, signal_detect, filter=None, vdd=1.2, t_ring=0.2e-6,
                 eye_half=0.4 * UI, ref_on=None, dvdd=None, temperature=None, seed=1, stuck=None, response=None,
                 ring_on=None):
        self.ring, self.detector, self.tx = ring, detector, transmitter
        self.signal_detect = signal_detect      # SignalDetect: hits by the strobe's phase; None for runs without
                                                # the logic, whose strobes then never hit
        self.filter = filter or loop.LOOP_VALUES
        self.vdd, self.t_ring, self.eye_half = vdd, t_ring, eye_half
        self.ref_on = ref_on or (lambda t: True)
        self.ring_on = ring_on or (lambda t: True)  # False: the ring stopped (no clk_byte edge)
        self.dvdd = dvdd or (lambda t: 0.0)
        self.temperature = temperature
        self.stuck = stuck                      # a frequency (Hz) the ring keeps whatever band and vctrl
        self.rng = np.random.default_rng(seed)
        self.charge = detector._scalar()
        self.edge_charge = detector._scalar_edge()
        self.controls = Controls()
        self.time = t_ring
        self.count = 0                          # ring samples so far
        self.v1 = self.v2 = ring.vmid
        # the ring sees vctrl through its control response (loop.ControlResponse): v2 delayed, then two poles
        self.response = response
        self.seen_v2 = []                       # (time, v2) within the response's delay
        self.v_ring, self.dv_ring = self.v2, 0.0
        self.up = self.dn = False
        self.next_ref = math.ceil(t_ring / REF_PERIOD) * REF_PERIOD
        self.last_bit = None
        self.byte = 0
        self.byte_done = None                   # (bits, hit_p, hit_n, lost) of the last whole byte
        self.hits = (0, 0)
        self.lost = 0
        self.phase = 0.0
        self.frequency = 0.0

    # ring frequency now
    def ring_frequency(self):
        if not self.ring_on(self.time):
            return 0.0
        if self.stuck is not None:
            return self.stuck
        temperature = self.temperature(self.time) if self.temperature else None
        control = self.v2 if self.response is None else self.v_ring
        return self.ring.frequency(self.controls.band, control, self.dvdd(self.time), temperature)

    def _ring_control(self, dt):
        """Advance the ring's view of vctrl by dt: v2 as it was the response's delay ago, through two poles (exact
        for that input held over the step)."""
        response = self.response
        if not self.seen_v2:
            self.seen_v2.append((self.time, self.v_ring))
        self.seen_v2.append((self.time + dt, self.v2))
        cutoff = self.time + dt - response.delay
        while len(self.seen_v2) > 1 and self.seen_v2[1][0] <= cutoff:
            self.seen_v2.pop(0)
        target = self.seen_v2[0][1]
        w, zeta = response.natural, response.damping
        matrix = np.array([[0.0, 1.0], [-w * w, -2 * zeta * w]]) * dt
        step = expm(matrix)
        offset = np.array([self.v_ring - target, self.dv_ring])
        self.v_ring, self.dv_ring = (step @ offset + np.array([target, 0.0])).tolist()

    def step(self):
        """One ring sample. Returns False (and does nothing) when the ring is dead."""
        frequency = self.ring_frequency()
        self.frequency = frequency
        if frequency <= 0:
            return False
        dt = 1.0 / (SAMPLES_PER_BYTE * frequency)
        start, end = self.time, self.time + dt
        controls = self.controls

        # REFERENCE PFD: UP on the reference edge, DN on the ring's C0, both reset each other
        charge = 0.0
        c0_edge = (self.count + 1) % SAMPLES_PER_BYTE == 0
        events = []
        while self.next_ref <= end:
            if self.ref_on(self.next_ref):
                events.append((self.next_ref, "ref"))
            self.next_ref += REF_PERIOD
        if c0_edge:
            events.append((end, "ring"))
        events.sort()
        reference = controls.sel == 0 and not controls.preset
        if controls.pfd_rst or not reference:
            self.up = self.dn = False
        else:
            now = start
            for when, name in events:
                charge += (self.up - self.dn) * (when - now)
                now = when
                if name == "ref":
                    self.up, self.dn = (False, False) if self.dn else (True, False)
                else:
                    self.up, self.dn = (False, False) if self.up else (False, True)
            charge += (self.up - self.dn) * (end - now)
        current = self.filter.icp * charge / dt if controls.cp_en else 0.0

        # SAMPLE AT THE STEP'S END
        index = int(round((end - self.tx.t_first) / self.tx.ui))
        self.phase = end - (self.tx.t_first + index * self.tx.ui)
        signal = self.tx.driving(end)
        sent = int(self.tx.bits[index]) if 0 <= index < self.tx.bits.size else 0
        if signal and abs(self.phase) <= self.eye_half and 0 <= index < self.tx.bits.size:
            bit = sent
            lost = self.last_bit is not None and index - self.last_bit != 1
        else:
            bit = int(self.rng.integers(2))
            lost = True
        self.last_bit = index

        # DATA DETECTOR: a qualified edge of the input against the recovered bits
        impulse = 0.0
        data = controls.sel == 1 and not controls.preset and controls.cp_en and not controls.pfd_rst
        if data:
            if signal and 0 <= index < self.tx.bits.size and self.tx.qualified[index]:
                impulse = self.edge_charge(self.detector.term(int(self.tx.gap_class[index])), self.phase)
            elif not signal and self.rng.random() < 0.125:
                # noise through the limiter: an edge at a random offset
                impulse = self.charge(float(self.rng.uniform(-UI / 2, UI / 2)))

        # FILTER: R in series with C1, C2 across; exact for a current held over the step
        if controls.preset:
            self.v1 = self.v2 = self.ring.vmid
        else:
            self._filter(current, dt, impulse)
        if self.response is not None:
            self._ring_control(dt)

        # BYTE
        self.byte |= bit << (self.count % SAMPLES_PER_BYTE)
        self.lost += lost
        if self.count % SAMPLES_PER_BYTE == STROBE_SAMPLE:
            # the signal detect decides at the data samplers' instant (Co3 through its clkbuf and local clock)
            if self.signal_detect is not None and self.tx.detectable(end) and 0 <= index < self.tx.bits.size:
                self.hits = self.signal_detect.decide(self.tx.bits, index, self.phase)
            else:
                self.hits = (0, 0)
        if (self.count + 1) % SAMPLES_PER_BYTE == 0:
            self.byte_done = (self.byte, *self.hits, self.lost)
            self.byte, self.lost = 0, 0
        self.time = end
        self.count += 1
        return True

    def _filter(self, current, dt, impulse):
        f = self.filter
        total = f.c1 + f.c2
        tau = f.r * f.c1 * f.c2 / total
        mean = (f.c1 * self.v1 + f.c2 * self.v2) / total + current * dt / total + impulse / total
        spread = self.v2 - self.v1 + impulse / f.c2
        decay = math.exp(-dt / tau)
        spread = spread * decay + current * tau / f.c2 * (1 - decay)
        self.v1 = mean - f.c2 / total * spread
        self.v2 = mean + f.c1 / total * spread
        # the pump's switches run out of headroom at the rails
        if not 0.0 <= self.v2 <= self.vdd:
            self.v2 = min(max(self.v2, 0.0), self.vdd)
