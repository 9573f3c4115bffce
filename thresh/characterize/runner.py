# ngspice runs in a pool of workers

import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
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

    def add(self, other):
        self.runs += other.runs
        self.cpu_seconds += other.cpu_seconds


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


def run_all(tasks, job, count=None):
    """Run job(task) for every task on a pool of workers, in order, stopping at the first error."""
    count = count or workers()
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(job, task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def elapsed(start):
    return time.monotonic() - start
