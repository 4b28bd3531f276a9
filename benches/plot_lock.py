# Lock transient plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]")
    found = sorted(Path(sys.argv[1]).rglob("lock_cycles.csv"))
    if len(found) != 1:
        sys.exit(f"plot_lock: expected one lock_cycles.csv under {sys.argv[1]}, found {len(found)}")
    table = np.genfromtxt(found[0], delimiter=",", names=True)
    if table.size < 10:
        sys.exit(f"plot_lock: {found[0]} holds {table.size} rows")
    print(f"plotting {table.size} reference cycles from {found[0]}")

    # Draw phase error and vctrl against time
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    time_us = table["time_s"] * 1e6
    upper.plot(time_us, table["phase_error_s"] * 1e12, ".-", markersize=2, linewidth=0.8, label="transistors")
    if "model_error_s" in table.dtype.names:
        upper.plot(time_us, table["model_error_s"] * 1e12, linewidth=0.8, label="model")
        upper.legend(loc="lower right", fontsize=8)

        # Mark the reference step, where the model starts
        modelled = np.flatnonzero(np.isfinite(table["model_error_s"]))
        if modelled.size and modelled[0] > 0:
            for axis in (upper, lower):
                axis.axvline(time_us[modelled[0]], color="grey", linestyle="--", linewidth=0.8)
    upper.axhline(25, color="grey", linestyle=":", linewidth=0.8)
    upper.axhline(-25, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("fb - ref (ps)")
    lower.plot(time_us, table["vtune_v"], linewidth=0.9)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    upper.set_title(sys.argv[3] if len(sys.argv) > 3 else "txclk lock transient, whole transistor loop, schematic")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
