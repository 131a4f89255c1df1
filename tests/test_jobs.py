import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ciwirefit.run import jobs
from ciwirefit.run.jobs import Job


def square(value):
    return value * value


def touch(folder, name, fail=False):
    Path(folder, name).write_text("ran\n")
    if fail:
        raise ValueError(f"job {name} broke on purpose")
    return name


@pytest.mark.parametrize("count", [1, 2])
def test_results_by_name(count):
    work = [Job(f"square_{value}", square, (value,)) for value in range(5)]
    results = jobs.run(work, label="squares", count=count)
    assert results == {f"square_{value}": value * value for value in range(5)}


@pytest.mark.parametrize("count", [1, 2])
def test_failure_named_others_run(tmp_path, count):
    names = ("first", "broken", "last")
    work = [Job(name, touch, (tmp_path, name), {"fail": name == "broken"}) for name in names]
    with pytest.raises(jobs.JobError) as caught:
        jobs.run(work, label="touches", count=count)

    message = str(caught.value)
    assert "1 of 3 touches failed" in message
    assert "broken:" in message and "on purpose" in message
    assert "first:" not in message and "last:" not in message
    for name in names:
        assert (tmp_path / name).is_file(), name


@pytest.mark.parametrize("count", [1, 2])
def test_first_failure_alone_is_named(tmp_path, count):
    work = [Job(name, touch, (tmp_path, name), {"fail": name != "last"}) for name in ("broken", "also", "last")]
    with pytest.raises(jobs.JobError) as caught:
        jobs.run(work, label="touches", count=count, first=True)
    message = str(caught.value)
    assert message.startswith("touches stopped at the first failure, ")
    assert message.count("ValueError: job") == 1
    if count == 1:
        assert message.startswith("touches stopped at the first failure, broken:\n")
        assert not (tmp_path / "also").exists() and not (tmp_path / "last").exists()


@pytest.mark.parametrize("count", [1, 2])
def test_first_without_a_failure_runs_every_job(count):
    work = [Job(f"square_{value}", square, (value,)) for value in range(4)]
    assert jobs.run(work, label="squares", count=count, first=True) == {f"square_{value}": value * value
                                                                         for value in range(4)}


def sleeper(folder, name):
    subprocess.run(["sh", "-c", f"echo $$ > {folder}/{name}.part && mv {folder}/{name}.part {folder}/{name}.pid "
                                "&& exec sleep 120"], check=True)
    return name


def fails_once_sleeping(folder):
    deadline = time.monotonic() + 60
    while not Path(folder, "first.pid").is_file():
        assert time.monotonic() < deadline
        time.sleep(0.05)
    raise ValueError("failed while another job sleeps")


def test_first_failure_stops_the_running_jobs_and_their_children(tmp_path):
    work = [Job("first", sleeper, (tmp_path, "first")), Job("failing", fails_once_sleeping, (tmp_path,)),
            Job("third", sleeper, (tmp_path, "third"))]
    started = time.monotonic()
    with pytest.raises(jobs.JobError, match="stopped at the first failure, failing:"):
        jobs.run(work, label="sleepers", count=2, first=True)
    assert time.monotonic() - started < 60
    for path in tmp_path.glob("*.pid"):
        pid = int(path.read_text())
        deadline = time.monotonic() + 10
        while Path(f"/proc/{pid}").exists() and time.monotonic() < deadline:
            time.sleep(0.05)
        assert not Path(f"/proc/{pid}").exists(), f"{path.stem}'s sleep outlived its worker"


def missing_file(folder):
    return Path(folder, "absent.txt").read_text()


@pytest.mark.parametrize("count", [1, 2])
def test_an_os_error_in_a_job_is_one_line(tmp_path, count):
    with pytest.raises(jobs.JobError) as caught:
        jobs.run([Job("reader", missing_file, (tmp_path,))], label="reads", count=count)
    assert str(caught.value) == (f"1 of 1 reads failed:\nreader: [Errno 2] No such file or directory: "
                                 f"'{tmp_path / 'absent.txt'}'")


def test_no_jobs():
    assert jobs.run([], count=2) == {}


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("CIWIREFIT_JOBS", "2")
    assert jobs.workers() == 2


@pytest.mark.parametrize("value", ["0", "x", "-1"])
def test_workers_bad_environment(monkeypatch, value):
    monkeypatch.setenv("CIWIREFIT_JOBS", value)
    with pytest.raises(jobs.JobError, match="CIWIREFIT_JOBS"):
        jobs.run([Job("square_3", square, (3,))])


def test_default_follows_the_usable_cores(monkeypatch):
    monkeypatch.delenv("CIWIREFIT_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3})
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert jobs.workers() == 2


def test_default_under_taskset():
    # Pin to a core this run may use, because a cpuset without core 0 refuses 'taskset -c 0'.
    core = max(os.sched_getaffinity(0))
    environment = {key: value for key, value in os.environ.items() if key != "CIWIREFIT_JOBS"}
    result = subprocess.run(["taskset", "-c", str(core), sys.executable, "-c",
                             "from ciwirefit.run import jobs; print(jobs.workers())"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "1"


@pytest.mark.parametrize("count", [0, -3, True, 1.5, "2"])
def test_bad_worker_count(count):
    with pytest.raises(jobs.JobError, match="worker count must be a positive integer"):
        jobs.run([Job("square_3", square, (3,))], count=count)
    with pytest.raises(jobs.JobError, match="worker count"):
        jobs.run([], count=count)


@pytest.mark.parametrize("value", ["-3", "0", "x", "1.5"])
def test_bad_jobs_option(tmp_path, value):
    environment = dict(os.environ, CIWIREFIT_BUILD=str(tmp_path / "build"))
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "run", f"--jobs={value}"], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines()[-1] == \
        f"ciwirefit run: error: argument --jobs: must be a positive count, not '{value}'"
    assert not (tmp_path / "build").exists()
