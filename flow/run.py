#!/usr/bin/env python3
"""Calibration logic through the stock flow"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.reports import CLOCKS, CORNERS, ReportError, route_violations, worst_slacks

PLATFORM = "ihp-sg13g2"
DESIGN = "txclk_logic"
STAGES = ("1_synth", "2_floorplan", "3_place", "4_cts", "5_route", "6_final")


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow for {PLATFORM}")

    # Start from an empty work folder, the only place the flow writes to
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run every stage up to the final report, one thread
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"TXCLK_ROOT={ROOT}", f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=1",
               f"OPENROAD_EXE={tool('openroad')}", f"YOSYS_EXE={tool('yosys')}", "finish"]
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("the flow stopped with exit code {}:\n{}".format(process.returncode, "\n".join(tail)))


def present(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return present(path).read_text()


def main():
    work = work_folder()
    try:
        run_flow(work)
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for stage in STAGES:
            present(results / f"{stage}.odb")

        # Slack from the final stage's own timing, both corners
        setup, hold, table = worst_slacks(read(reports / "6_slack.rpt"))
        for corner in CORNERS:
            for clock in CLOCKS:
                print(f"flow: {corner:<5} {clock:<9} setup {table[(clock, 'max', corner)]:8.4f} ns, "
                      f"hold {table[(clock, 'min', corner)]:8.4f} ns", flush=True)
        for (group, side, corner), value in sorted(table.items()):
            if group not in CLOCKS:
                print(f"flow: {corner:<5} {group} {side} {value:8.4f} ns", flush=True)

        # Violations from the detailed router
        drc, antennas = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        print(f"flow: detailed routing left {drc} violations, antenna check {antennas}", flush=True)
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: FAILED: {error}", flush=True)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
