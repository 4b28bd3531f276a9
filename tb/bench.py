#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the analog model and the reset test"""

import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.cases import cases
from tb.simulate import SimulationError, run, scratch

MISSES = Path(__file__).resolve().parent / "misses.txt"


def listed_misses():
    misses = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.strip().partition(" ")
            misses[name] = reason.strip()
    return misses


def main():
    folder = scratch()
    try:
        names = [case.name for case in cases()]
        misses = listed_misses()
        unknown = sorted(set(misses) - set(names))
        if unknown:
            raise SimulationError(f"misses.txt lists cases that do not exist: {', '.join(unknown)}")

        # Cases around the analog model
        print(f"logic bench: {len(names)} cases", flush=True)
        results = run("tb.test_logic", folder, {"LOGIC_CASES": "all", "LOGIC_LOCK_TIME": ""})
        found = [result["name"] for result in results]
        if found != names:
            raise SimulationError(f"the bench ran {len(found)} of {len(names)} cases")
        failed = 0
        for result in results:
            time_text = "none" if result["lock_time_us"] is None else f"{result['lock_time_us']:.3f} us"
            if result["passed"]:
                verdict = "pass" if result["name"] not in misses else "pass (listed miss, now passes)"
            elif result["name"] in misses:
                verdict = "listed miss"
            else:
                verdict = "FAIL"
                failed += 1
            print(f"{result['name']:<22} {result['corner']:<8} {verdict:<12} lock time {time_text:<10} "
                  f"{result['about']}; {result['notes']}", flush=True)
        for name, reason in misses.items():
            print(f"listed miss {name}: {reason}", flush=True)

        # Reset test
        reset = run("tb.test_reset", folder, {})
        for line in reset["misses"]:
            print(f"reset: {line}", flush=True)
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    print(f"failed_tests = {failed}", flush=True)
    print(f"unknown_outputs = {reset['unknown_outputs']}", flush=True)
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"logic bench: {used:.1f} s of CPU", flush=True)


if __name__ == "__main__":
    main()
