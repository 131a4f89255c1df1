"""A flat list of independent jobs on a process pool, one core each."""

import contextlib
import multiprocessing
import os
import signal
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path


class JobError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    function: object
    args: tuple = ()
    kwargs: dict = field(default_factory=dict)


def workers():
    value = os.environ.get("CIWIREFIT_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise JobError(f"CIWIREFIT_JOBS must be a positive count, not {value!r}")
        return int(value)
    return usable_cores()


def usable_cores():
    """Cores this process may run on, which taskset and cpusets narrow, not the machine's count."""
    return len(os.sched_getaffinity(0))


# stopping a worker

def _descendants(pid):
    parents = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            parents[int(stat.parent.name)] = int(stat.read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
    found, queue = [], [pid]
    while queue:
        parent = queue.pop()
        children = [child for child, its_parent in parents.items() if its_parent == parent]
        found += children
        queue += children
    return found


def _stop(signum, frame):
    # Kill the job's ngspice or Magic first, which would run on to its own time limit once its worker is gone
    for child in _descendants(os.getpid()):
        with contextlib.suppress(OSError):
            os.kill(child, signal.SIGKILL)
    os._exit(1)


def _start_worker():
    signal.signal(signal.SIGTERM, _stop)


def _call(job):
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        return job.function(*job.args, **job.kwargs)
    except OSError as error:
        raise JobError(f"{job.name}: {error}") from None
    except Exception as error:
        # the project's own errors name what is wrong, and a traceback is kept for the rest
        if type(error).__module__.startswith("ciwirefit."):
            raise JobError(f"{job.name}: {error}") from None
        raise JobError(f"{job.name}:\n{traceback.format_exc()}") from None


def run(jobs, label="jobs", count=None, first=False):
    """Run every job; raise once all have ended if any failed, naming each one. With first, the first failure
    ends the run: the jobs not yet started are dropped, the running ones are stopped, and that failure alone
    is named."""
    jobs = list(jobs)
    if count is None:
        count = workers()
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise JobError(f"the worker count must be a positive integer, not {count!r}")
    if not jobs:
        return {}
    results = {}
    failures = []
    if count == 1:
        for job in jobs:
            try:
                results[job.name] = _call(job)
            except JobError as error:
                failures.append(str(error))
                if first:
                    break
    else:
        before = set(multiprocessing.active_children())
        pool = ProcessPoolExecutor(max_workers=min(count, len(jobs)), initializer=_start_worker)
        try:
            futures = {pool.submit(_call, job): job for job in jobs}
            for future in as_completed(futures):
                job = futures[future]
                try:
                    results[job.name] = future.result()
                except Exception as error:
                    failures.append(str(error))
                    if first:
                        break
        finally:
            if first and failures:
                pool.shutdown(wait=False, cancel_futures=True)
                for process in set(multiprocessing.active_children()) - before:
                    process.terminate()
            pool.shutdown(wait=True)
    if failures and first:
        raise JobError(f"{label} stopped at the first failure, {failures[0]}")
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} {label} failed:\n" + "\n".join(failures))
    print(f"{label}: {len(jobs)} done", file=sys.stderr)
    return results
