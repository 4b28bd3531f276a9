"""Flow report reading"""

import re

CORNERS = ("slow", "fast")
CLOCKS = ("refclk", "clk_ctrl", "fb")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"^\s*\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


class ReportError(Exception):
    pass


def field(block, name):
    found = re.findall(rf"^{name}: (\S+)\s*$", block, re.M)
    if len(found) != 1:
        raise ReportError(f"a path has {len(found)} '{name}' lines: {block.strip()[:120]!r}")
    return found[0]


def timing_paths(text):
    """Every path of an OpenSTA path report, as dictionaries of group, side, corner and slack in ns."""
    paths = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        group = field(block, "Path Group")
        side = field(block, "Path Type")
        corner = field(block, "Corner")
        if side not in ("max", "min"):
            raise ReportError(f"unknown path type {side!r}")

        # Read the slack and hold it to its verdict
        slack = SLACK_LINE.findall(block)
        if len(slack) != 1:
            raise ReportError(f"a {group} {side} path at {corner} has {len(slack)} slack lines")
        value, verdict = slack[0]
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack {value!r} of a {group} {side} path at {corner}") from None
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"slack {value} of a {group} {side} path at {corner} is marked {verdict}")
        paths.append({"group": group, "side": side, "corner": corner, "slack": value})
    return paths


def worst_slacks(text, corners=CORNERS, clocks=CLOCKS):
    """Worst setup and hold slack over every path group, and each clock's worst at each corner."""
    paths = timing_paths(text)
    if not paths:
        raise ReportError("the report holds no path")
    unknown = sorted({path["corner"] for path in paths} - set(corners))
    if unknown:
        raise ReportError(f"paths at unexpected corners: {', '.join(unknown)}")

    # Keep the worst of each group, side and corner
    table = {}
    for path in paths:
        key = (path["group"], path["side"], path["corner"])
        table[key] = min(table.get(key, path["slack"]), path["slack"])

    # Every clock must appear on both sides at every corner
    missing = [f"{clock} {side} at {corner}" for clock in clocks for side in ("max", "min") for corner in corners
               if (clock, side, corner) not in table]
    if missing:
        raise ReportError(f"no path for {', '.join(missing)}")

    setup = min(value for (group, side, corner), value in table.items() if side == "max")
    hold = min(value for (group, side, corner), value in table.items() if side == "min")
    return setup, hold, table


def route_violations(drc_text, log_text):
    """Violations left by the detailed router, from its DRC report and log, and the antenna check after it."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the router's log gives no violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != logged:
        raise ReportError(f"the router's report lists {listed} violations and its log ends on {logged}")

    antennas = ANTENNA_COUNT.findall(log_text)
    if not antennas:
        raise ReportError("the router's log gives no antenna check")
    return logged, int(antennas[-1])
