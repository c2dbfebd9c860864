import concurrent.futures as futures
import resource
import time
from pathlib import Path

import numpy as np

import loop_deck as deck

DECKS = Path(__file__).resolve().parent.parent / "blocks"
WORKERS = 2


class BenchError(RuntimeError):
    pass


# report

def print_figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.6g}", flush=True)


def print_bench_time(began):
    """Core minutes of the bench and its children, and wall minutes since began (time.monotonic())."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("bench_minutes", (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60)
    print_figure("bench_wall_minutes", (time.monotonic() - began) / 60)


# decks

def header_at(header, folder, temperature):
    """Copy of the corner's header with its temperature replaced."""
    lines = Path(header).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError(f"the header {header} has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    path = Path(folder) / f"header_{temperature:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def top_deck(folder, name, title, header, netlist, body, parameters=(), control=(), sparse=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *parameters,
             f".include {DECKS / body}", f".option method=trap{' klu' if sparse else ''}", "", ".control", "set wr_singlescale",
             "set wr_vecnames", *control, ".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


class Scheduler:
    """Runs tasks on at most WORKERS lanes once the tasks they need have finished.

    A task holds the lanes it is given while it runs, so one that starts two
    simulations side by side counts as two. A ready task that does not fit
    lets the next ready task start first. A task given a ready function also
    waits until that function, called with the results so far, is true.
    """

    def __init__(self, workers=WORKERS):
        self.tasks = {}
        self.results = {}
        self.workers = workers

    def add(self, name, function, needs=(), lanes=1, ready=None):
        self.tasks[name] = (function, tuple(needs), max(1, min(lanes, self.workers)), ready)

    def _ready(self, name):
        _, needs, _, ready = self.tasks[name]
        return all(n in self.results for n in needs) and (ready is None or ready(self.results))

    def run(self):
        pending = dict(self.tasks)
        running = {}
        with futures.ThreadPoolExecutor(self.workers) as pool:
            while pending or running:
                busy = sum(self.tasks[name][2] for name in running.values())
                for name in [name for name in pending if self._ready(name)]:
                    function, _, lanes, _ = pending[name]
                    if busy + lanes > self.workers:
                        continue
                    del pending[name]
                    running[pool.submit(function, self.results)] = name
                    busy += lanes
                if not running:
                    raise BenchError(f"tasks {sorted(pending)} wait on a task that never ran")
                done, _ = futures.wait(running, return_when=futures.FIRST_COMPLETED)
                for future in done:
                    name = running.pop(future)
                    self.results[name] = future.result()
        return self.results
