"""A flat list of independent jobs on a process pool, one core each."""

import os
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field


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


def _call(job):
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        return job.function(*job.args, **job.kwargs)
    except Exception as error:
        # the project's own errors name what is wrong, and a traceback is kept for the rest
        if type(error).__module__.startswith("ciwirefit."):
            raise JobError(f"{job.name}: {error}") from None
        raise JobError(f"{job.name}:\n{traceback.format_exc()}") from None


def run(jobs, label="jobs", count=None):
    """Run every job; raise once all have ended if any failed, naming each one."""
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
    else:
        with ProcessPoolExecutor(max_workers=min(count, len(jobs))) as pool:
            futures = {pool.submit(_call, job): job for job in jobs}
            for future in as_completed(futures):
                job = futures[future]
                try:
                    results[job.name] = future.result()
                except Exception as error:
                    failures.append(str(error))
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} {label} failed:\n" + "\n".join(failures))
    print(f"{label}: {len(jobs)} done", file=sys.stderr)
    return results
