"""Icarus runs of the logic through cocotb"""

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "txclk_logic"


class SimulationError(Exception):
    pass


def build(folder):
    """Compile the logic with Icarus into folder."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on the path")
    if not SOURCES:
        raise SimulationError("no SystemVerilog sources in rtl/")
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1fs"),
                     build_args=["-g2012"], always=True, log_file=Path(folder) / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the logic does not compile: {error}") from None
    return runner


def run(module, folder, environment):
    """Run one cocotb module on the compiled logic; return its results file's contents."""
    # The runner hands its own module path to the simulator
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = build(folder)
    results = Path(folder) / f"{module.split('.')[-1]}.json"
    results.unlink(missing_ok=True)

    # Hand the loop filter's equations to the simulator, where the loop model's imports are slow
    from tb.analog import filter_equations

    equations = Path(folder) / "filter.json"
    a, b = filter_equations()
    equations.write_text(json.dumps({"a": a, "b": b}))
    extra = {"LOGIC_RESULTS": str(results), "LOGIC_FILTER": str(equations),
             "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "INFO"), **environment}
    xml = Path(folder) / f"{module.split('.')[-1]}.xml"

    # Set the run's variables in this process too, because the runner lets the caller's environment override them
    saved = {name: os.environ.get(name) for name in extra}
    os.environ.update(extra)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder, extra_env=extra,
                    results_xml=str(xml), timescale=("1ps", "1fs"), log_file=Path(folder) / f"{module}.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"{module} did not run: {error}") from None
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    text = xml.read_text() if xml.is_file() else ""
    if "<testcase" not in text or "<failure" in text or "<error" in text:
        log = Path(folder) / f"{module}.log"
        tail = log.read_text(errors="replace")[-3000:] if log.is_file() else ""
        raise SimulationError(f"{module} failed or crashed in the simulator\n{tail}")
    if not results.is_file():
        raise SimulationError(f"{module} wrote no results")
    return json.loads(results.read_text())


def scratch():
    return tempfile.mkdtemp(prefix="txclk_logic_")
