"""Merge the parallel fingers of an extracted netlist into one instance each, with m = fingers.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

Magic writes every gate finger as its own MOS instance. Fingers of one device (same model, gate,
bulk, width and length, and the same two source/drain nets in either order) are written back as one
instance with m = N, whose ad, as, pd and ps are the per-finger means of the junctions on each net,
so the total junction area and perimeter on every net are those extracted. The kit's models scale
current, charge and mismatch by m (delvto and factuo by 1/sqrt(m l w)), so N fingers and one m = N
instance simulate alike; the simulation then evaluates one device where the layout has N. Capacitors,
other devices and the parasitic capacitances pass through unchanged.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter: '0.133p' -> 1.33e-13."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].upper() == "X" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed word {word!r} in: {line.strip()}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise ValueError(f"no {key} in: {line.strip()}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise ValueError(f"an extracted finger with m other than 1: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The merged netlist's text."""
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise ValueError("no .subckt ... .ends in the extracted netlist")
    out, groups, order = [], {}, []
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            if line.lower().startswith(".ends"):
                out.pop()
                out.extend(write_groups(groups, order))
                out.append(line)
                groups, order = {}, []
            continue
        name, d, g, s, b, model, params = mos
        key = (model, g, b, frozenset((d, s)), value(params["w"]), value(params["l"]))
        if key not in groups:
            groups[key] = dict(name=name, d=d, s=s, g=g, b=b, model=model, params=params, n=0,
                               area={d: 0.0, s: 0.0}, perim={d: 0.0, s: 0.0})
            order.append(key)
        group = groups[key]
        group["n"] += 1
        group["area"][d] += value(params["ad"])
        group["area"][s] += value(params["as"])
        group["perim"][d] += value(params["pd"])
        group["perim"][s] += value(params["ps"])
    return "\n".join(out) + "\n"


def write_groups(groups, order):
    lines = []
    for key in order:
        g = groups[key]
        n, d, s = g["n"], g["d"], g["s"]
        if d == s:
            # a finger with source and drain on one net: its two junctions are both on that net
            ad = as_ = g["area"][d] / (2 * n)
            pd = ps = g["perim"][d] / (2 * n)
        else:
            ad, as_ = g["area"][d] / n, g["area"][s] / n
            pd, ps = g["perim"][d] / n, g["perim"][s] / n
        rest = " ".join(f"{k}={v}" for k, v in g["params"].items()
                        if k not in JUNCTIONS + ("w", "l", "m"))
        lines.append(f"{g['name']} {d} {g['g']} {s} {g['b']} {g['model']} w={g['params']['w']} "
                     f"l={g['params']['l']} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} m={n}"
                     + (f" {rest}" if rest else ""))
    return lines


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[0]), Path(argv[1])
    merged = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by layout/merge_fingers.py\n" + merged)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
