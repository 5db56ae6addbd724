"""Ring frequency at every band with vctrl at VDD/2, and Kvco at three bands, on one corner's header and netlist.

Run once a corner, outside CI, on the files a sign-off run of the `model` bench leaves in its run folder:

    python3 benches/band_table.py CORNER RUN_FOLDER WORK_FOLDER

It prints one Python line, the corner's entry of model/band_table.py's TABLES, for that generated file.
"""

import sys
from pathlib import Path

from octet import ring
from octet.ring import VCTRL_STEP as KVCO_STEP
from octet.blocks import header_temperature

KVCO_BANDS = (0, 16, 31)
SLOW_STOP = 30e-9


def main():
    if len(sys.argv) != 4:
        raise ValueError("usage: band_table.py CORNER RUN_FOLDER WORK_FOLDER")
    corner, folder, work = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    header, netlist = folder / "header.spice", folder / "cells.spice"
    vdd = header_supply(header)
    last = {}
    measure = ring.ring_measure(header, netlist, work, vdd, last=last)
    slow = ring.ring_measure(header, netlist, work / "slow", vdd, tstop=SLOW_STOP, last=last)
    vmid = vdd / 2

    def frequency(band, vctrl):
        try:
            return measure(band, vctrl)
        except ValueError as error:
            if "no whole ring period" not in str(error):
                raise
        # a band this slow fits no period into the search run: a long run, and 0 if it still holds none
        try:
            return slow(band, vctrl)
        except ValueError as error:
            if "no whole ring period" not in str(error):
                raise
        return 0.0

    bands = [frequency(band, vmid) for band in range(2**ring.BAND_BITS)]
    kvco = {band: (frequency(band, vmid + KVCO_STEP) - frequency(band, vmid)) / KVCO_STEP for band in KVCO_BANDS}
    print(f"    {corner!r}: dict(vdd={vdd:.3f}, temp={header_temperature(header):g}, "
          f"vmid_mhz=({', '.join(f'{f / 1e6:.2f}' for f in bands)}), "
          f"kvco_mhz_per_v={{{', '.join(f'{b}: {k / 1e6:.1f}' for b, k in kvco.items())}}}),")


def header_supply(header):
    """VDD of the corner: the header's `.param vdd=` line."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd" and words[2] == "=":
            return float(words[3])
    raise ValueError(f"{header}: no .param vdd line")


if __name__ == "__main__":
    main()
