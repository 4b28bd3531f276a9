# Phase noise plot by source

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Sources under this level everywhere are left off the plot
FLOOR_DBC = -170

ROOT = Path(__file__).resolve().parents[1]


def run_name():
    """The commit that the run folder's bench ran on, as git reports the working tree now."""
    git = ["git", "-C", str(ROOT)]
    try:
        commit = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run([*git, "status", "--porcelain", "--untracked-files=no", "benches", "model", "blocks"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    edits = " with uncommitted changes" if changed.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{edits}"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png [TITLE]")
    found = sorted(Path(sys.argv[1]).rglob("phase_noise.csv"))
    if len(found) != 1:
        sys.exit(f"plot_noise: expected one phase_noise.csv under {sys.argv[1]}, found {len(found)}")
    with open(found[0], newline="") as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], np.array(rows[1:], dtype=float)
    if header[0] != "frequency_hz" or body.ndim != 2 or body.shape[0] < 10 or body.shape[1] != len(header):
        sys.exit(f"plot_noise: {found[0]} is not a table of offsets and sources")
    table = {name: body[:, index] for index, name in enumerate(header)}
    names = header[1:]
    print(f"plotting {len(names)} sources at {body.shape[0]} offsets from {found[0]}")

    # Draw each source as L(f) at the output, then their sum
    frequency = table["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    total = np.zeros_like(frequency)
    for name in names:
        values = table[name]
        if name != "free-running VCO":
            total += values
        level = 10 * np.log10(np.maximum(values, 1e-30) / 2)
        if level.max() < FLOOR_DBC:
            print(f"  {name}: under {FLOOR_DBC} dBc/Hz, not drawn")
            continue
        style = {"linestyle": "--", "color": "grey"} if name == "free-running VCO" else {}
        axes.semilogx(frequency, level, linewidth=0.9, label=name, **style)
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.6, label="total in the loop")
    axes.set_xlabel("offset from 12 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=FLOOR_DBC)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    title = sys.argv[3] if len(sys.argv) > 3 else "txclk phase noise by source, jitter bench, schematic"
    axes.set_title(f"{title}\nrun of {run_name()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], metadata={"Software": "benches/plot_noise.py", "Source": str(found[0])})
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
