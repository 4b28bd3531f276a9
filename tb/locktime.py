"""Lock time of the logic and the analog model at a corner"""

import shutil
import sys

from tb.simulate import SimulationError, run, scratch


def lock_time_us(corner):
    """Worst time from pgood to lock (us) over the targets 11.75, 12.0 and 12.25 GHz at a corner's tables.

    Raises SimulationError when a simulation fails or a target does not lock."""
    folder = scratch()
    try:
        results = run("tb.test_logic", folder, {"LOGIC_LOCK_TIME": corner})
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if len(results) != 3:
        raise SimulationError(f"the lock-time run at {corner} gave {len(results)} results, not 3")
    for result in results:
        if not result["passed"] or result["lock_time_us"] is None:
            raise SimulationError(f"{result['name']} did not lock: {result['notes']}")
    return max(result["lock_time_us"] for result in results)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["tt"]:
        print(f"{name}: lock time {lock_time_us(name):.3f} us", flush=True)
