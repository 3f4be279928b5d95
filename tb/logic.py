import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import sim
from .cases import CASES

ROOT = Path(__file__).resolve().parent.parent
RESET_TEST = "reset_outputs"
WORKERS = 2


def run_case(build_dir, folder, case):
    started = time.time()
    try:
        tests, failures = sim.run(build_dir, folder / case, "tb.cases", case)
        outcome = "fail" if failures else "pass"
    except Exception as problem:            # a simulation that could not run
        outcome = f"error: {problem}"
    return case, outcome, time.time() - started


def tally(results):
    """Failed and unrunnable simulations among (case, outcome, seconds), the reset test counted like any case."""
    failures = sum(1 for case, outcome, seconds in results if outcome != "pass")
    errors = sum(1 for case, outcome, seconds in results if outcome.startswith("error"))
    return failures, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    build_dir = sim.build(folder)

    with ProcessPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_case, build_dir, folder, case) for case in [RESET_TEST] + CASES]
        results = [job.result() for job in jobs]

    # RESULTS
    for case, outcome, seconds in results:
        print(f"{case:24s} {outcome} ({seconds:.1f} s)")
    failures, errors = tally(results)

    unknown_file = folder / RESET_TEST / "unknown_outputs"
    if unknown_file.exists():
        unknown = int(unknown_file.read_text())
    else:
        print(f"no reset test result {unknown_file}")
        unknown = None
        errors += 1

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(use.ru_utime + use.ru_stime for use in usage)
    print(f"# cpu time {cpu:.0f} s")

    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
