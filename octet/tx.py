import pathlib

import numpy as np

UI = 500e-12
COMMON_MODE = 0.80          # V, the receiver's centre-tap voltage (DC-coupled channel)
SWING = 0.40                # V, EMF per side about the common mode
RAMP = 100e-12              # 0-100 % edge, linear, so 60 ps 20-80 %


def _checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if bits.dtype == bool:
        return bits.astype(np.uint8)
    if not np.issubdtype(bits.dtype, np.number) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def emf_waveforms(bits, t0, ui=UI, ramp=RAMP, swing=SWING, common_mode=COMMON_MODE):
    """PWL corners (time, v_p, v_n) of the two EMFs.

    Bit k is centred between boundaries t0 + k ui and t0 + (k + 1) ui (50 % crossings);
    each edge is linear from boundary - ramp/2 to boundary + ramp/2. The sources hold the
    first bit before t0 and the last bit after the pattern.
    """
    bits = _checked_bits(bits)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError("ui must be positive")
    if not (np.isfinite(ramp) and 0 < ramp < ui):
        raise ValueError("ramp must be positive and shorter than ui")
    if not (np.isfinite(t0) and t0 >= 0):
        raise ValueError("t0 must be zero or positive")
    level = common_mode + swing * (2.0 * bits - 1)          # P side; N is its mirror
    time = [0.0]
    value = [level[0]]
    for index in np.nonzero(bits[1:] != bits[:-1])[0] + 1:
        boundary = t0 + index * ui
        time += [boundary - ramp / 2, boundary + ramp / 2]
        value += [level[index - 1], level[index]]
    time.append(t0 + len(bits) * ui)
    value.append(level[-1])
    time = np.array(time)
    v_p = np.array(value)
    return time, v_p, 2 * common_mode - v_p


def _pwl_text(name, node, ground, time, value):
    pairs = [f"{t * 1e12:.4f}p {v:.6g}" for t, v in zip(time, value)]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return f"{name} {node} {ground} PWL(\n+ " + "\n+ ".join(rows) + ")"


def source_lines(bits, t0, ui=UI, names=("Vtxp", "Vtxn"), nodes=("emfp", "emfn"), ground="vss", **levels):
    """ngspice lines of the P and N EMF sources (the 50 ohm resistors are in the bench deck).

    ngspice has no PWL file input, so long patterns go inline on '+' continuation lines.
    """
    time, v_p, v_n = emf_waveforms(bits, t0, ui, **levels)
    return (_pwl_text(names[0], nodes[0], ground, time, v_p),
            _pwl_text(names[1], nodes[1], ground, time, v_n))


def write_sources(path, bits, t0, ui=UI, **options):
    """Write both source lines to a file for `.include` in a bench deck."""
    path = pathlib.Path(path)
    path.write_text("\n".join(source_lines(bits, t0, ui, **options)) + "\n")
    return path
