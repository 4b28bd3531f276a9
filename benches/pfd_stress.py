"""PFD bench: lv device stress at each phase offset"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import MeasureError
from measure.netlist import flatten, lv_stress, read_netlist
from measure.waves import read_raw

OFFSETS = ["-800p", "-600p", "-400p", "-200p", "-150p", "-120p", "-100p", "-60p", "0",
           "60p", "100p", "120p", "150p", "200p", "400p", "600p", "800p"]
SETTLE = 3e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Flatten the pfd as the bench instantiates it, kit cells included
    text = read_netlist(folder / "cells.spice") + "\nxpfd vdd 0 ref fb up upb dn dnb lockwin pfd\n"
    devices = flatten(text, top_instances_prefix="xpfd")
    print(f"pfd stress: {sum(1 for device in devices if device[1].startswith('sg13_lv'))} lv devices")

    # Take each offset's stress after the start-up
    worst = None
    for offset in OFFSETS:
        waves = read_raw(folder / f"pfd_{offset}.raw")
        keep = waves["time"] >= SETTLE
        if np.count_nonzero(keep) < 100:
            raise MeasureError(f"offset {offset}: too few points after {SETTLE} s")
        stress, path, pair = lv_stress(devices, {name: values[keep] for name, values in waves.items()})
        print(f"offset {offset}: stress_v = {stress:.4f} at {path} {pair[0]}-{pair[1]}")
        if worst is None or stress > worst[0]:
            worst = (stress, path, pair, offset)

    stress, path, pair, offset = worst
    print(f"worst device {path} {pair[0]}-{pair[1]} at offset {offset}")
    print(f"lv_stress_v = {stress:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pfd stress: {error}", file=sys.stderr)
        sys.exit(1)
