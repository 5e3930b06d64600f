import concurrent.futures
import os


class Executor:
    """Runs a function over jobs and returns the results in order; an exception is returned, not raised."""

    def map(self, function, jobs):
        raise NotImplementedError


class Pool(Executor):
    """A process pool of one machine, one worker a core by default."""

    def __init__(self, workers=None):
        self.workers = workers or os.cpu_count() or 1

    def map(self, function, jobs):
        jobs = list(jobs)
        with concurrent.futures.ProcessPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(function, job) for job in jobs]
            return [f.exception() or f.result() for f in futures]


class Serial(Executor):
    def map(self, function, jobs):
        out = []
        for job in jobs:
            try:
                out.append(function(job))
            except Exception as error:
                out.append(error)
        return out
