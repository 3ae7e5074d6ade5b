# ----------------------------------------------------------------------------
# runner.py             parallel batch ngspice runs, one folder each
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from kutsize import spice

RETRIES = 2


@dataclass
class Job:
    key: tuple
    deck: str
    folder: Path
    files: dict = field(default_factory=dict)
    expect: tuple = ()


class RunError(Exception):
    pass


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_one(job, kit):
    # only a run killed by a signal is repeated, a deterministic failure never is
    for attempt in range(RETRIES + 1):
        try:
            figures = spice.run(job.deck, job.folder, kit, files=job.files)
            break
        except spice.SpiceCrash as error:
            if attempt == RETRIES:
                raise RunError(f"{describe(job)}: {error} (after {RETRIES} reruns)") from error
        except spice.SpiceError as error:
            raise RunError(f"{describe(job)}: {error}") from error
    missing = [name for name in job.expect if name not in figures]
    if missing:
        raise RunError(f"{describe(job)}: no value for {', '.join(missing[:4])}"
                       f"{' and more' if len(missing) > 4 else ''}, "
                       f"see {job.folder / 'ngspice.out'}")
    return figures


def describe(job):
    return " ".join(str(part) for part in job.key)


class Progress:
    SHORT = 20

    def __init__(self, total, label, stream=sys.stderr):
        self.total, self.label, self.stream = total, label, stream
        self.done = 0
        self.live = hasattr(stream, "isatty") and stream.isatty()
        self.step = max(1, total // 10)

    def tick(self):
        self.done += 1
        if self.total < self.SHORT:
            return
        if self.live:
            end = "\n" if self.done == self.total else ""
            self.stream.write(f"\r{self.label}: {self.done} of {self.total} runs{end}")
            self.stream.flush()
        elif self.done % self.step == 0 or self.done == self.total:
            self.stream.write(f"{self.label}: {self.done} of {self.total} runs\n")


def run_all(jobs, kit, label="ngspice", count=None):
    """Run every job, one ngspice a worker; the first failure stops the rest."""
    results = {}
    progress = Progress(len(jobs), label)
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        pending = {pool.submit(run_one, job, kit): job for job in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                job = pending.pop(future)
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                results[job.key] = future.result()
                progress.tick()
    return results
