"""Flow report tests"""

import os
import re
import stat
from pathlib import Path

import pytest

from flow import run
from flow.reports import ReportError, route_violations, worst_slacks

FLOW_CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slack_report():
    return (FLOW_CASES / "slack.rpt").read_text()


def split_paths(text):
    header, *paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    return header, paths


def set_slack(text, old, new):
    verdict = "MET" if new >= 0 else "VIOLATED"
    changed = re.sub(rf"^\s*{re.escape(f'{old:.4f}')}\s+slack \(MET\)$", f"{new:19.4f}   slack ({verdict})", text,
                     flags=re.M)
    assert changed != text
    return changed


def test_known_answer():
    setup, hold, table = worst_slacks(slack_report())
    assert setup == pytest.approx(0.1157)
    assert hold == pytest.approx(0.0834)
    assert table[("clk_ctrl", "max", "slow")] == pytest.approx(1.2040)
    assert table[("refclk", "min", "fast")] == pytest.approx(0.1221)
    assert len(table) == 16


def test_order_does_not_matter():
    header, paths = split_paths(slack_report())
    forward = worst_slacks(header + "".join(paths))
    backward = worst_slacks(header + "".join(reversed(paths)))
    assert forward[:2] == backward[:2]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_paths_in_one_group(reverse):
    # A second, worse clk_ctrl hold path at fast, ahead of or after the first
    header, paths = split_paths(slack_report())
    index = next(i for i, path in enumerate(paths) if "Path Group: clk_ctrl\nPath Type: min\nCorner: fast" in path)
    worse = set_slack(paths[index], 0.0834, 0.0217)
    pair = [worse, paths[index]] if reverse else [paths[index], worse]
    text = header + "".join(paths[:index] + pair + paths[index + 1:])
    setup, hold, table = worst_slacks(text)
    assert hold == pytest.approx(0.0217)
    assert table[("clk_ctrl", "min", "fast")] == pytest.approx(0.0217)


def test_negative_slack_is_read():
    text = set_slack(slack_report(), 1.2040, -0.5881)
    setup, hold, _ = worst_slacks(text)
    assert setup == pytest.approx(-0.5881)
    assert hold == pytest.approx(0.0834)


def test_asynchronous_group_counts():
    text = set_slack(slack_report(), 0.1939, 0.0412)
    assert worst_slacks(text)[1] == pytest.approx(0.0412)


def test_missing_clock_fails():
    header, paths = split_paths(slack_report())
    kept = [path for path in paths if "Path Group: fb\nPath Type: min\nCorner: fast" not in path]
    assert len(kept) == len(paths) - 1
    with pytest.raises(ReportError, match="fb min at fast"):
        worst_slacks(header + "".join(kept))


def test_missing_corner_fails():
    header, paths = split_paths(slack_report())
    kept = [path for path in paths if "Corner: slow" in path]
    with pytest.raises(ReportError, match="at fast"):
        worst_slacks(header + "".join(kept))


def test_empty_report_fails():
    with pytest.raises(ReportError):
        worst_slacks("Worst path of each group, setup (max) and hold (min), after the final stage\nNo paths found.\n")


@pytest.mark.parametrize("old, new, message", [
    ("0.1157   slack (MET)", "0.1a57   slack (MET)", "unreadable slack"),
    ("0.1157   slack (MET)", "-0.1157   slack (MET)", "marked MET"),
    ("0.1157   slack (MET)", "0.1157   slack", "0 slack lines"),
    ("Corner: fast\n", "", "'Corner' lines"),
    ("Path Type: max\nCorner: slow", "Path Type: maximum\nCorner: slow", "unknown path type"),
])
def test_garbled_report_fails(old, new, message):
    text = slack_report()
    assert old in text
    with pytest.raises(ReportError, match=message):
        worst_slacks(text.replace(old, new, 1))


def test_unexpected_corner_fails():
    with pytest.raises(ReportError, match="unexpected corners: typical"):
        worst_slacks(slack_report().replace("Corner: fast", "Corner: typical", 1))


def test_clean_route():
    drc = (FLOW_CASES / "route_clean_drc.rpt").read_text()
    log = (FLOW_CASES / "route_clean.log").read_text()
    assert route_violations(drc, log) == (0, 0)


def test_route_with_violations():
    drc = (FLOW_CASES / "route_short_drc.rpt").read_text()
    log = (FLOW_CASES / "route_short.log").read_text()
    assert route_violations(drc, log) == (2, 1)


def test_route_report_and_log_disagree():
    drc = (FLOW_CASES / "route_short_drc.rpt").read_text()
    log = (FLOW_CASES / "route_clean.log").read_text()
    with pytest.raises(ReportError, match="lists 2 violations and its log ends on 0"):
        route_violations(drc, log)


def test_route_log_without_count_fails():
    log = (FLOW_CASES / "route_clean.log").read_text()
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("", re.sub(r".*Number of violations.*\n", "", log))


def test_route_log_without_antenna_check_fails():
    log = (FLOW_CASES / "route_clean.log").read_text()
    with pytest.raises(ReportError, match="no antenna check"):
        route_violations("", re.sub(r".*ANT-0002.*\n", "", log))


def fake_flow(tmp_path, monkeypatch, recipe):
    """A FLOW_HOME whose Makefile runs the given recipe, and stand-ins for the tools."""
    home = tmp_path / "flow_home"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("openroad", "yosys"):
        (tools / name).write_text("#!/bin/sh\nexit 0\n")
        (tools / name).chmod(stat.S_IRWXU)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "@echo Running floorplan.tcl; exit 2")
    assert run.main() == 1
    output = capsys.readouterr().out
    assert "exit code" in output
    assert "setup_slack_ns" not in output


def test_flow_without_reports_fails(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "@echo Running final_report.tcl")
    assert run.main() == 1
    output = capsys.readouterr().out
    assert "missing" in output
    assert "route_violations" not in output


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run.main() == 1
    assert "holds no flow" in capsys.readouterr().out
