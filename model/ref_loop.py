"""The reference loop on the model: the plant (model/plant.py) in REF mode from a given start, its reference and
C0 edges recorded."""

from dataclasses import dataclass

import numpy as np

from model import lane as lane_model
from model import plant

TARGET = 250e6
VRANGE = lane_model.VCTRL_RANGE


class _NoDataDetector:
    """The plant takes a data detector; with sel low it never asks it for a charge."""

    def _scalar(self):
        def charge(offset):
            raise RuntimeError("the data detector was asked for a charge in REF mode")

        return charge

    def _scalar_edge(self):
        def edge(term, phi):
            raise RuntimeError("the data detector was asked for a charge in REF mode")

        return edge


@dataclass(frozen=True)
class RefTrace:
    reference: np.ndarray          # s, reference edges at the PFD
    clock: np.ndarray              # s, C0 edges
    vctrl: np.ndarray              # V, at each C0 edge
    vctrl_end: float               # V


def ring_at(kvco, v_lock, vmid, frequency=TARGET):
    """The plant's ring at one band: frequency at v_lock, f(v) = frequency + kvco (v - v_lock), clipped to VRANGE."""
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"kvco must be positive, got {kvco!r}")
    at_vmid = frequency + kvco * (vmid - v_lock)
    return plant.RingPlant(plant.table([at_vmid] * 32), lambda band: kvco, vmid, VRANGE)


def simulate(kvco, v_lock, v_start, first_reference, first_clock, stop, vmid=0.6, filter=lane_model.FILTER,
             vdd=1.2, response=None):
    """REF mode (sel 0, preset 0, pump on, no clear) from v1 = v2 = v_start, with the first reference edge at
    first_reference and the first C0 edge at first_clock (s), run until stop (s).

    The plant's first C0 edge comes one ring period after its start, which must be after its time 0: plant
    time = time + shift, shift whole reference periods. response: the ring's control response
    (loop.ControlResponse), or None for a ring that follows vctrl at once.
    """
    if not (0 <= first_reference < stop and 0 <= first_clock < stop):
        raise ValueError("the first edges must lie within the run")
    ring = ring_at(kvco, v_lock, vmid)
    f_start = ring.frequency(0, v_start)
    if f_start <= 0:
        raise ValueError(f"the ring is dead at vctrl {v_start:.4f} V")
    shift = 0.0
    t_ring = first_clock - 1 / f_start
    while t_ring <= 0:
        shift += plant.REF_PERIOD
        t_ring += plant.REF_PERIOD
    quiet = plant.Transmitter([(0.0, "zeros")], stop=stop + shift)
    loop = plant.Plant(ring, _NoDataDetector(), quiet, None, filter=filter, vdd=vdd, t_ring=t_ring, response=response)
    loop.controls = plant.Controls(band=0, sel=0, preset=0, cp_en=1, pfd_rst=0)
    loop.v1 = loop.v2 = loop.v_ring = v_start
    loop.next_ref = first_reference + shift
    clock, vctrl = [], []
    while loop.time < stop + shift:
        edge = (loop.count + 1) % plant.SAMPLES_PER_BYTE == 0
        if not loop.step():
            raise RuntimeError(f"the ring died at {loop.time - shift:.3e} s")
        if edge:
            clock.append(loop.time - shift)
            vctrl.append(loop.v2)
    reference = np.arange(first_reference, stop, plant.REF_PERIOD)
    return RefTrace(reference, np.array(clock), np.array(vctrl), float(loop.v2))
