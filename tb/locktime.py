"""Lock time of the logic and the analog model at a corner"""

import shutil
import sys
from pathlib import Path

from tb.analog import TABLES_FOLDER
from tb.simulate import SimulationError, run, scratch


def lock_time_us(corner, tables=None):
    """Worst time from pgood to lock (us) over the targets 11.75, 12.0 and 12.25 GHz at a corner's tables.

    tables is the folder of CORNER.csv, tb/tables when None. Raises SimulationError when a simulation fails or a
    target does not lock."""
    environment = {"LOGIC_LOCK_TIME": corner}
    if tables is not None:
        if not (Path(tables) / f"{corner}.csv").is_file():
            raise SimulationError(f"{Path(tables) / f'{corner}.csv'} is missing")
        environment[TABLES_FOLDER] = str(Path(tables).resolve())
    folder = scratch()
    try:
        results = run("tb.test_logic", folder, environment)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if len(results) != 3:
        raise SimulationError(f"the lock-time run at {corner} gave {len(results)} results, not 3")
    for result in results:
        time = "none" if result["lock_time_us"] is None else f"{result['lock_time_us']:.3f} us"
        print(f"{result['name']}: {'pass' if result['passed'] else 'FAIL'}, lock time {time}, {result['notes']}",
              flush=True)
    for result in results:
        if not result["passed"] or result["lock_time_us"] is None:
            raise SimulationError(f"{result['name']} did not lock: {result['notes']}")
    return max(result["lock_time_us"] for result in results)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["tt"]:
        print(f"{name}: lock time {lock_time_us(name):.3f} us", flush=True)
