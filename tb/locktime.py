"""Lock time of the logic and the analog model at a corner"""

import shutil
import sys
from pathlib import Path

from tb.analog import PGOOD_RESPONSE, TABLES_FOLDER, read_pgood_response
from tb.simulate import SimulationError, run, scratch

TARGETS = 3


def lock_results(corner, tables=None, pgood_response=None):
    """Calibration at 11.75, 12.0 and 12.25 GHz on a corner's tables, one result a target.

    tables is the folder of CORNER.csv, tb/tables when None. pgood_response names a JSON file of the intervals of low
    pgood after each rising and falling vco_en edge, {"rise": [[start_s, stop_s], ...], "fall": [...]}; with None
    pgood stays high. Each result holds name, passed, lock_time_us (None when the target did not lock), restarts and
    notes. Raises SimulationError when a simulation fails or an input is missing or malformed."""
    # Empty names keep a tables folder or response file of the caller's environment out of the run
    environment = {"LOGIC_LOCK_TIME": corner, TABLES_FOLDER: "", PGOOD_RESPONSE: ""}
    if tables is not None:
        if not (Path(tables) / f"{corner}.csv").is_file():
            raise SimulationError(f"{Path(tables) / f'{corner}.csv'} is missing")
        environment[TABLES_FOLDER] = str(Path(tables).resolve())
    if pgood_response is not None:
        try:
            rise, fall = read_pgood_response(pgood_response)
        except (OSError, ValueError) as error:
            raise SimulationError(f"the pgood response cannot be read: {error}") from None
        print(f"pgood response: low after a vco_en rise {rise or 'never'}, after a fall {fall or 'never'} (s)",
              flush=True)
        environment[PGOOD_RESPONSE] = str(Path(pgood_response).resolve())
    folder = scratch()
    try:
        results = run("tb.test_logic", folder, environment)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if len(results) != TARGETS:
        raise SimulationError(f"the lock-time run at {corner} gave {len(results)} results, not {TARGETS}")
    lock = []
    for result in results:
        time = "none" if result["lock_time_us"] is None else f"{result['lock_time_us']:.3f} us"
        print(f"{result['name']}: {'pass' if result['passed'] else 'FAIL'}, lock time {time}, "
              f"restarts {result['restarts']}, {result['notes']}", flush=True)
        lock.append({key: result[key] for key in ("name", "passed", "lock_time_us", "restarts", "notes")})
    return lock


def lock_time_us(corner, tables=None):
    """Worst time from pgood to lock (us) over the targets 11.75, 12.0 and 12.25 GHz at a corner's tables, pgood high.

    tables is the folder of CORNER.csv, tb/tables when None. Raises SimulationError when a simulation fails or a
    target does not lock."""
    results = lock_results(corner, tables)
    for result in results:
        if not result["passed"] or result["lock_time_us"] is None:
            raise SimulationError(f"{result['name']} did not lock: {result['notes']}")
    return max(result["lock_time_us"] for result in results)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["tt"]:
        print(f"{name}: lock time {lock_time_us(name):.3f} us", flush=True)
