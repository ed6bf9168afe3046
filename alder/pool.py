import os

from joblib import Parallel, delayed, parallel_config

# folders of args that the jobs read or write
FOLDERS = ("netlists", "runs", "results", "templates", "lib", "reports", "cache")


class PoolError(Exception):
    pass


# LOCAL POOL

def workers():
    value = os.environ.get("ALDER_JOBS")
    if value is None:
        # the cores this process may use, which taskset or a container can narrow
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise SystemExit(f"alder: ALDER_JOBS must be a positive count, not {value!r}")
    return int(value)


# CLUSTER

def scheduler():
    """The dask.distributed scheduler that ALDER_SCHEDULER names, or None for the local pool."""
    return os.environ.get("ALDER_SCHEDULER", "").strip() or None


def share_folders(args):
    """The folders of args made absolute when the jobs go to a cluster, whose workers may start elsewhere."""
    if scheduler() is None:
        return args
    for name in FOLDERS:
        value = getattr(args, name, None)
        if value is not None:
            setattr(args, name, os.path.abspath(value))
    return args


def connect(address):
    # distributed is loaded only for a cluster
    import dask
    from distributed import Client

    try:
        client = Client(address, set_as_default=False)
    except (OSError, ValueError, TypeError) as error:
        raise PoolError(f"ALDER_SCHEDULER={address}: no scheduler reached there ({error})") from None
    timeout = dask.config.get("distributed.comm.timeouts.connect")
    try:
        client.wait_for_workers(1, timeout=timeout)
    except OSError:
        client.close()
        raise PoolError(f"ALDER_SCHEDULER={address}: the scheduler has had no worker for {timeout}") from None
    # A scheduler that cannot unpickle a job logs it and leaves joblib
    # waiting for ever, so one small job goes first
    try:
        client.submit(probe, pure=False).result(timeout=timeout)
    except Exception as error:
        client.close()
        reason = str(error).split("\n")[0] or type(error).__name__
        raise PoolError(f"ALDER_SCHEDULER={address}: a first job did not come back within {timeout} ({reason});"
                        f" the scheduler and its workers must import alder") from None
    return client


def probe():
    return os.getpid()


def _backend(client):
    from joblib._dask import DaskDistributedBackend

    class Cluster(DaskDistributedBackend):
        def effective_n_jobs(self, n_jobs):
            # joblib runs a pool of one job at a time in the calling process,
            # which for a cluster of one thread would be a silent local run
            return max(2, super().effective_n_jobs(n_jobs))

    return Cluster(client=client)


def _closing(results, client):
    try:
        yield from results
    finally:
        client.close()


# JOBS

def run(function, jobs, ordered=False):
    """function(*job) for every job, a generator of results in job order or as the jobs end."""
    jobs = list(jobs)
    order = "generator" if ordered else "generator_unordered"
    calls = [delayed(function)(*job) for job in jobs]
    address = scheduler()
    if address is None:
        count = workers()
        print(f"pool: {count} local workers", flush=True)
        return Parallel(n_jobs=count, return_as=order)(calls)
    client = connect(address)
    threads = client.nthreads()
    print(f"pool: scheduler {address}, {len(threads)} workers, {sum(threads.values())} threads", flush=True)
    # Parallel takes its backend when made and starts dispatching in the call,
    # so the configuration need not outlive the generator
    with parallel_config(backend=_backend(client)):
        results = Parallel(return_as=order)(calls)
    return _closing(results, client)
