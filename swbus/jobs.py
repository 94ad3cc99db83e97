import os
from concurrent.futures import ThreadPoolExecutor

from .spice import RunFailed, execute


def workers(requested=None):
    if requested:
        return max(1, int(requested))
    return max(1, int(os.environ.get("SWBUS_JOBS", 0)) or len(os.sched_getaffinity(0)))


def run_all(runs, jobs=None, partial=False):
    """Run each deck in its own folder, one ngspice process a worker; every failure is reported.

    With `partial` a run keeps the values of its good points and names its failed ones.
    """
    if not runs:
        return []
    with ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        futures = [pool.submit(execute, run, partial) for run in runs]
    results, failures = [], []
    for run, future in zip(runs, futures):
        try:
            results.append(future.result())
        except RunFailed as error:
            failures.append(str(error))
            results.append(None)
    if failures:
        raise RunFailed("; ".join(failures))
    return results
