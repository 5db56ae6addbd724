"""The ring: band table, control gain, supply pushing, temperature drift and its tracked random jitter."""

from dataclasses import dataclass

import numpy as np

CROSSINGS_PER_PERIOD = 16        # eight differential stages, each crossing twice a period
PUSH_STEP = 0.060


@dataclass(frozen=True)
class Ring:
    frequency: float             # at the lock band and vctrl, Hz
    vctrl: float                 # lock vctrl, V
    kvco: float                  # Hz/V
    pushing_up: float            # Hz/V for a supply rise
    pushing_down: float          # Hz/V for a supply fall
    band: int
    band_step: float             # fractional frequency step between adjacent bands
    drift: tuple                 # ((temperature, frequency ratio to the corner's), ...)

    @property
    def pushing(self):
        """The larger of the two supply slopes, Hz/V."""
        return max(abs(self.pushing_up), abs(self.pushing_down))


def from_run(run):
    """Ring figures from the ring block runs (octet.blocks.RingRun)."""
    if not (np.isfinite(run.frequency) and run.frequency > 0 and np.isfinite(run.kvco) and run.kvco > 0):
        raise ValueError("ring run: frequency and Kvco must be positive")
    if set(run.push) != {"up", "down"}:
        raise ValueError("ring run: pushing needs the up and down runs")
    band_step = band_step_at(run.at_vmid, run.band)
    corner = [temp for temp, value in run.drift.items() if value == run.frequency]
    if len(run.drift) < 2 or not corner:
        raise ValueError("ring run: the drift needs the corner's frequency and another temperature")
    drift = tuple(sorted((temp, value / run.frequency) for temp, value in run.drift.items()))
    return Ring(run.frequency, run.vctrl, run.kvco,
                (run.push["up"] - run.frequency) / PUSH_STEP,
                (run.frequency - run.push["down"]) / PUSH_STEP,
                run.band, band_step, drift)


def band_step_at(at_vmid, band):
    """Fractional frequency step between bands near `band`, from the two measured bands nearest it
    ({band: Hz at VMID})."""
    bands = sorted(at_vmid)
    if len(bands) < 2:
        raise ValueError("ring run: two bands at VMID are needed for the band step")
    nearest = sorted(bands, key=lambda other: abs(other - band))[:2]
    low, high = min(nearest), max(nearest)
    step = (at_vmid[high] / at_vmid[low]) ** (1.0 / (high - low)) - 1.0
    if not step > 0:
        raise ValueError("ring run: frequency does not rise with the band")
    return step


def crossing_jitter(noise_rms, slope):
    """Timing noise of one stage crossing: output noise voltage over the differential slope, s rms."""
    if not (noise_rms > 0 and slope > 0):
        raise ValueError("noise and slope must be positive")
    return noise_rms / slope


def tracked_jitter(crossing_rms, frequency, loop_bandwidth):
    """Random jitter of the sampling clock left by a loop of this bandwidth (rad/s), s rms.

    The free-running ring accumulates kappa^2 = 16 crossing variances per period T; a loop tracking
    that random walk with bandwidth w leaves a variance kappa^2 / (2 w).
    """
    if not (crossing_rms > 0 and frequency > 0 and loop_bandwidth > 0):
        raise ValueError("jitter, frequency and bandwidth must be positive")
    kappa_squared = CROSSINGS_PER_PERIOD * crossing_rms ** 2 * frequency
    return float(np.sqrt(kappa_squared / (2 * loop_bandwidth)))
