# Regulator rejection plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.plot_noise import run_name

CORNERS = ("tt", "ss_hot", "ff_cold")
CURVES = (("running", "-", "{corner}, running load"),
          ("running_trough", "--", "{corner}, running load, ripple trough"),
          ("full_trough", ":", "{corner}, 20 mA, ripple trough"))
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def curve(folder, corner, name):
    """Frequency and rejection (dB) of one AC run of the regulator bench."""
    path = folder / corner / "spec" / "regulator" / corner / f"rejection_{name}.txt"
    if not path.exists():
        sys.exit(f"plot_regulator: {path} is missing; run make regulator first")
    table = np.atleast_2d(np.loadtxt(path))
    if table.shape[1] < 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        sys.exit(f"plot_regulator: {path} does not hold a rail gain")
    return table[:, 0], -20 * np.log10(table[:, 1])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_regulator.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Draw every corner at its own vin, and the trough runs at ss_hot, where the pass device has least headroom
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=110)
    for corner in CORNERS:
        for name, style, text in CURVES:
            if name != "running" and corner != "ss_hot":
                continue
            freq, rejection = curve(folder, corner, name)
            axes.semilogx(freq, rejection, style, color=COLOURS[corner], label=text.format(corner=corner))
            print(f"{corner} {name}: least {rejection.min():.1f} dB at {freq[np.argmin(rejection)] / 1e6:.2f} MHz")

    axes.axvline(10e6, color="grey", linewidth=0.8)
    axes.set_xlabel("ripple frequency on vin (Hz)")
    axes.set_ylabel("supply rejection, vin to vdd18 (dB)")
    axes.set_xlim(10e3, 1e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"txclk regulator supply rejection, regulator bench (schematic), {run_name()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
