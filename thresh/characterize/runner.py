# ngspice runs in a pool of workers

import os
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from thresh.spice import KIT, SpiceSetupError, error_lines, failure_detail, write_spiceinit

NGSPICE = "ngspice"
TIMESTEP_TOO_SMALL = "timestep too small"


class RunError(RuntimeError):
    pass


@dataclass
class Usage:
    runs: int = 0
    cpu_seconds: float = 0.0
    simulated_ns: float = 0.0

    def add(self, other):
        self.runs += other.runs
        self.cpu_seconds += other.cpu_seconds
        self.simulated_ns += other.simulated_ns

    def count(self, cpu_seconds, simulated_ns):
        self.runs += 1
        self.cpu_seconds += cpu_seconds
        self.simulated_ns += simulated_ns


def workers():
    """One worker for each core this process may use."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_ngspice(folder, deck_text, pdk_root, ngspice=NGSPICE):
    """Run one deck in its own folder and return the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        write_spiceinit(folder, pdk_root)
    except SpiceSetupError as error:
        raise RunError(str(error)) from None
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)

    # Wait for the process ourselves to read its own CPU time
    with log.open("w") as output:
        try:
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise RunError(f"cannot start {ngspice}: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = log.read_text(errors="replace")
    errors = error_lines(text)
    if process.returncode != 0 or errors or TIMESTEP_TOO_SMALL in text.lower():
        raise RunError(f"ngspice failed in {folder} (exit {process.returncode}):\n{failure_detail(text)}")
    return usage.ru_utime + usage.ru_stime


def run_all(tasks, job, count=None, needs=None, finished=None):
    """Run job(task) for every task on a pool of workers and return the results in task order.

    A task starts once every task that needs(task) names has finished, and among the tasks
    that may start the earlier one in the list goes first. finished(task, result) is called
    in this thread as each task ends, before any task that needs it starts. The first error
    cancels what has not started and is raised.
    """
    count = count or workers()
    order = {id(task): index for index, task in enumerate(tasks)}
    prerequisites = []
    for task in tasks:
        wanted = list(needs(task)) if needs else []
        unknown = [need for need in wanted if id(need) not in order]
        if unknown:
            raise ValueError(f"a task needs {len(unknown)} task(s) that are not in the list")
        prerequisites.append({order[id(need)] for need in wanted})
    results, waiting, running = {}, list(range(len(tasks))), {}
    with ThreadPoolExecutor(max_workers=count) as pool:
        try:
            while waiting or running:
                for index in list(waiting):
                    if len(running) >= count:
                        break
                    if prerequisites[index] <= results.keys():
                        waiting.remove(index)
                        running[pool.submit(job, tasks[index])] = index
                if not running:
                    raise ValueError("tasks need each other in a circle")
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in sorted(done, key=running.get):
                    index = running.pop(future)
                    results[index] = future.result()
                    if finished:
                        finished(tasks[index], results[index])
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return [results[index] for index in range(len(tasks))]


class Progress:
    """Tasks, transients and CPU seconds so far for each cell and corner, printed as each task ends."""

    def __init__(self, report, totals):
        self.report = report
        self.totals = dict(totals)
        self.done = {key: [0, Usage()] for key in self.totals}

    def finish(self, key, usage):
        entry = self.done[key]
        entry[0] += 1
        entry[1].add(usage)
        cell, corner = key
        self.report(f"characterize: progress {cell} at {corner}: {entry[0]} of {self.totals[key]} tasks, "
                    f"{entry[1].runs} runs, {entry[1].cpu_seconds:.1f} CPU s so far")


def elapsed(start):
    return time.monotonic() - start
