"""Running ngspice batch decks in a work folder."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_MARKERS = ("error", "singular matrix", "timestep too small", "no such vector", "aborted")


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi_folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI_MODELS:
        path = osdi_folder / name
        if not path.exists():
            raise FileNotFoundError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name="deck"):
    """Run one deck with ngspice -b in `workdir`; return its log text. Any error raises RuntimeError."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if any(marker in line.lower() for marker in ERROR_MARKERS)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {detail}")
    return text


def environment(with_corner=False):
    """A command bench's inputs from signoff: the corner's header, the cells' netlist, the run's folder and VDD,
    and the corner's name when asked. A missing variable or file raises."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"] + (["SIGNOFF_CORNER"] if with_corner else [])
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(path)
    inputs = (header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    return inputs + ((os.environ["SIGNOFF_CORNER"],) if with_corner else ())


def include_lines(*paths):
    return "\n".join(f".include {Path(path).resolve()}" for path in paths) + "\n"


def printed_voltages(printed):
    """Node voltages from ngspice's `print all` of an operating point, {node: volts}; device-internal nodes (#)
    and branch currents are left out. No node raises."""
    values = {}
    for line in printed.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise ValueError("no node voltages in the operating point's printout")
    return values
