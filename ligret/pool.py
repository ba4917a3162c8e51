import os
import queue
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Progress goes to stderr only once a run has taken this long.
QUIET_S = 3.0
PROGRESS_EVERY_S = 10.0


def cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def chunks(jobs: list, workers: int) -> list[list]:
    """Jobs dealt to at most WORKERS workers in turn, none left empty."""
    count = max(1, min(workers, len(jobs)))
    return [jobs[start::count] for start in range(count)]


class Progress:
    def __init__(self, label: str, total: int, stream=None):
        self.label, self.total = label, total
        self.stream = stream or sys.stderr
        self.finished = 0
        self.start = time.monotonic()
        self.last = self.start
        self.lock = threading.Lock()

    def tick(self) -> None:
        with self.lock:
            self.finished += 1
            now = time.monotonic()
            if now - self.start >= QUIET_S and (now - self.last >= PROGRESS_EVERY_S or self.finished == self.total):
                self.last = now
                print(f"{self.label}: {self.finished} of {self.total} runs done ({now - self.start:.0f} s)",
                      file=self.stream, flush=True)


def run(engine, jobs: list, folder: Path, workers: int, progress: Progress) -> list:
    """Run JOBS on ENGINE with one folder a worker under FOLDER, outcomes in job order."""
    engine.prepare(folder)
    dealt = chunks(jobs, workers)
    with ThreadPoolExecutor(max_workers=len(dealt)) as executor:
        futures = [
            executor.submit(engine.run_chunk, chunk, folder / f"worker-{number}", progress.tick)
            for number, chunk in enumerate(dealt, start=1)
        ]
        outcomes = [outcome for future in futures for outcome in future.result()]
    return sorted(outcomes, key=lambda outcome: outcome.job.index)


def run_tasks(tasks: list, root: Path, workers: int) -> list:
    """Run each TASK(folder) on at most WORKERS threads, each thread in its own folder ROOT/worker-K."""
    count = max(1, min(workers, len(tasks)))
    free = queue.Queue()
    for number in range(1, count + 1):
        free.put(number)

    def run(task):
        number = free.get()
        try:
            return task(root / f"worker-{number}")
        finally:
            free.put(number)

    with ThreadPoolExecutor(max_workers=count) as executor:
        return list(executor.map(run, tasks))
