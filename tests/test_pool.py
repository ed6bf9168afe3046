import argparse
import operator
import os
import socket
import subprocess
import sys
from pathlib import Path

import dask
import pytest
from distributed import LocalCluster

from alder import cli, pool

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INVx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
CORNER = "tt_0p70v_25c"
# The kit gate needs the whole R flavour at tt_0p70v_25c, which these runs do
# not measure, so lib runs with the gate passed by hand and is otherwise the
# command line of python -m alder.
LIB_GATE_PASSED = """
import sys
from alder import cli, compare
passed = compare.Verdict(True, 0.27, 92, "median magnitude 27.00% within 40%")
compare.gate_misses = lambda *arguments: ({}, {"R": passed})
sys.exit(cli.main(sys.argv[1:]))
"""


# SCHEDULER AGAINST LOCAL POOL
# The same two cells through both pools, each with a cache folder of its own
# so that both really simulate

def characterise(top, scheduler):
    environment = dict(os.environ, ALDER_CACHE=str(top / "cache"), ALDER_JOBS="2")
    environment.pop("ALDER_RUN", None)
    environment.pop("ALDER_SCHEDULER", None)
    if scheduler:
        environment["ALDER_SCHEDULER"] = scheduler
    folders = [f"--{name}={top / name}" for name in ("netlists", "runs", "results", "lib", "reports")]
    selection = ["--cells", *CELLS, "--corners", CORNER]
    output = ""
    for command in ("netlists", "leakage", "capacitance", "arcs", "pin-power", "lib"):
        start = [sys.executable, "-c", LIB_GATE_PASSED] if command == "lib" else [sys.executable, "-m", "alder"]
        completed = subprocess.run([*start, *folders, command, *selection], cwd=ROOT, env=environment,
                                   capture_output=True, text=True, timeout=1200)
        assert completed.returncode == 0, completed.stdout[-3000:] + completed.stderr[-3000:]
        output += completed.stdout
    return output


def arc_sessions():
    """Arcs of the chosen cells that the CI sample's list names."""
    from alder import cells
    from alder.measure import arcs
    timed, _ = arcs.settings(ROOT / "signoff" / "alder.toml")
    return sum(len(cells.kind_of(name).arcs) for name in CELLS if name in timed)


def libraries(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in sorted(folder.rglob("*.lib"))}


def test_scheduler_and_local_pool_write_the_same_liberty(tmp_path):
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address="127.0.0.1:0") as cluster:
        address = cluster.scheduler_address
        remote = characterise(tmp_path / "scheduler", address)
        prefixes = " ".join(cluster.scheduler.task_prefixes)
    local = characterise(tmp_path / "local", None)
    for output in (remote, local):
        assert "leakage: 2 jobs" in output and "capacitance: 3 pin sessions" in output
        assert f"arcs: {arc_sessions()} arc sessions" in output
    assert remote.count(f"pool: scheduler {address}, 2 workers, 2 threads") == 4
    assert "pool: 2 local workers" not in remote
    assert local.count("pool: 2 local workers") == 4
    # joblib names each dask task after the job function it carries
    assert "_leakage_job" in prefixes and "_capacitance_job" in prefixes and "_arc_job" in prefixes
    assert "_pin_power_job" in prefixes
    written = libraries(tmp_path / "scheduler" / "lib")
    assert sorted(written) == [f"{CORNER}/{name}.lib" for name in sorted(CELLS)]
    assert written == libraries(tmp_path / "local" / "lib")


# FAULTS

def free_port():
    with socket.socket() as listener:
        listener.bind(("127.0.0.1", 0))
        return listener.getsockname()[1]


def leakage_on(scheduler, tmp_path, monkeypatch, timeout="2s"):
    monkeypatch.setenv("ALDER_SCHEDULER", scheduler)
    monkeypatch.setenv("ALDER_CACHE", str(tmp_path / "cache"))
    folders = [f"--{name}={tmp_path / name}" for name in ("netlists", "runs", "results", "lib", "reports")]
    # dask's own connect timeout, shortened from 30 s
    with dask.config.set({"distributed.comm.timeouts.connect": timeout}):
        return cli.main([*folders, "leakage", "--cells", CELLS[0], "--corners", CORNER])


def test_unreachable_scheduler_fails_and_names_it(tmp_path, monkeypatch, capsys):
    address = f"tcp://127.0.0.1:{free_port()}"
    assert leakage_on(address, tmp_path, monkeypatch) == 1
    captured = capsys.readouterr()
    assert f"alder: error: ALDER_SCHEDULER={address}: no scheduler reached there" in captured.err
    assert "pool:" not in captured.out
    # no job ran in the local pool instead
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("address", ["tcp://127.0.0.1:port", "scheduler at host"])
def test_garbled_scheduler_address_fails_and_names_it(address, tmp_path, monkeypatch, capsys):
    assert leakage_on(address, tmp_path, monkeypatch) == 1
    assert f"alder: error: ALDER_SCHEDULER={address}: no scheduler reached there" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_cluster_that_cannot_import_alder_fails_and_names_it(tmp_path, monkeypatch, capsys):
    """A scheduler and a worker started outside the project, where joblib alone would wait for ever."""
    port = free_port()
    address = f"tcp://127.0.0.1:{port}"
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    command = Path(sys.executable).parent / "dask"
    started = []
    try:
        # the HTTP servers too stay on the loopback address
        quiet = ["--no-dashboard", "--dashboard-address", "127.0.0.1:0"]
        for arguments in (["scheduler", "--host", "127.0.0.1", "--port", str(port)],
                          ["worker", address, "--nthreads", "1", "--host", "127.0.0.1"]):
            started.append(subprocess.Popen([command, *arguments, *quiet], cwd=tmp_path, env=environment,
                                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL))
        assert leakage_on(address, tmp_path / "alder", monkeypatch, timeout="20s") == 1
    finally:
        for process in reversed(started):
            process.terminate()
            process.wait(timeout=30)
    captured = capsys.readouterr()
    assert f"alder: error: ALDER_SCHEDULER={address}: a first job did not come back" in captured.err
    assert "the scheduler and its workers must import alder" in captured.err
    assert not (tmp_path / "alder" / "runs").exists()


def test_cluster_of_one_thread_gets_the_jobs(monkeypatch, capsys):
    # joblib would run a pool of one in this process
    with LocalCluster(n_workers=1, threads_per_worker=1, processes=True, dashboard_address="127.0.0.1:0") as cluster:
        monkeypatch.setenv("ALDER_SCHEDULER", cluster.scheduler_address)
        ran = set(pool.run(os.getpid, [()] * 3))
    assert len(ran) == 1 and os.getpid() not in ran
    assert f"pool: scheduler {cluster.scheduler_address}, 1 workers, 1 threads" in capsys.readouterr().out


# LOCAL POOL

def test_alder_jobs_sets_the_local_workers(monkeypatch, capsys):
    monkeypatch.delenv("ALDER_SCHEDULER", raising=False)
    monkeypatch.delenv("ALDER_JOBS", raising=False)
    assert pool.workers() == cli.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("ALDER_JOBS", "3")
    assert pool.workers() == 3
    for value in ("0", "two"):
        monkeypatch.setenv("ALDER_JOBS", value)
        with pytest.raises(SystemExit, match=f"ALDER_JOBS must be a positive count, not '{value}'"):
            pool.workers()
    monkeypatch.setenv("ALDER_JOBS", "2")
    # an empty ALDER_SCHEDULER is no scheduler
    monkeypatch.setenv("ALDER_SCHEDULER", "")
    assert list(pool.run(operator.pow, [(2, 3), (3, 2), (5, 1)], ordered=True)) == [8, 9, 5]
    assert capsys.readouterr().out == "pool: 2 local workers\n"


def test_folders_are_made_absolute_for_a_scheduler_alone(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("ALDER_SCHEDULER", raising=False)
    arguments = cli.build_parser().parse_args(["lib"])
    arguments.cache = "build/cache"
    pool.share_folders(arguments)
    assert arguments.runs == "build/runs" and arguments.cache == "build/cache"
    monkeypatch.setenv("ALDER_SCHEDULER", "tcp://127.0.0.1:8786")
    pool.share_folders(arguments)
    for name in ("netlists", "runs", "results", "lib", "reports", "cache"):
        assert getattr(arguments, name) == str(tmp_path / "build" / name)
    assert arguments.templates is None
    # a command line without the cache folder
    bare = pool.share_folders(argparse.Namespace(runs="runs", templates="templates"))
    assert bare.runs == str(tmp_path / "runs") and bare.templates == str(tmp_path / "templates")
