"""Shared ngspice plumbing of the benches: the signoff environment and batch runs."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice reports a range error in the kit's poly resistor during gmin stepping and then
# recovers, so a bare "Error" is no failure. These are.
FATAL = (r"simulation\(s\) aborted|timestep too small|error on line|could not find|"
         r"unknown subckt|no such vector|^\s*fatal")


class BenchError(Exception):
    pass


def simulations_at_once(cores=None):
    """Simulations that a bench starts at once: two, or one on a machine of two cores or fewer.

    signoff runs one bench a core, so on two cores a second simulation a bench would only share
    a core and its cache with the other bench's, which cost about half as much CPU again.
    """
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    return 1 if cores <= 2 else 2


class Corner:
    """What signoff gives a command bench for one corner."""

    def __init__(self, header, netlist, workdir, name, vdd, temp):
        self.header = header
        self.netlist = netlist
        self.workdir = workdir
        self.name = name
        self.vdd = vdd
        self.temp = temp


def signoff_corner():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_TEMP")
    for key in keys:
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise BenchError(f"{key} names no file: {os.environ[key]}")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir,
                  os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]))


def batch(raw, analyses, saved=None):
    """Options and control block of a batch run on one thread that writes a binary raw file.

    saved names the vectors kept, or None for every one.
    """
    vectors = "all" if saved is None else " ".join(saved)
    return [".options method=trap klu", ".control", "set num_threads=1", "set filetype=binary",
            f"save {vectors}", *analyses, f"write {raw} {vectors}", ".endc", ".end"]


def fine_steps(spans, step):
    """A source with a breakpoint every step through each span, which keeps the time step
    under it there while the run's own limit stays coarse elsewhere."""
    points = []
    for begin, end in spans:
        count = math.ceil((end - begin) / step)
        points += [(begin + k * step, (k % 2) * 1e-3) for k in range(count + 1)]
    return ["Vsteps steps 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")",
            "Rsteps steps 0 1k"]


def start(workdir, name, text):
    """Write a deck and start ngspice on it in the background."""
    path = Path(workdir) / f"{name}.spice"
    path.write_text(text)
    log = open(Path(workdir) / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish(name, process, log):
    """Wait for a run and return its log, or fail on any sign of a failed simulation."""
    code = process.wait()
    log.close()
    output = Path(log.name).read_text(errors="replace")
    failed = re.search(FATAL, output, re.I | re.M)
    if code != 0 or failed:
        reason = failed.group(0) if failed else f"exit {code}"
        raise BenchError(f"ngspice failed in {name} ({reason}); see {log.name}")
    return output


def run(workdir, name, text):
    return finish(name, *start(workdir, name, text))


def run_all(workdir, decks, jobs):
    """Run named decks, (name, text) each, at most jobs at once, in order. Fails on the first
    failed simulation."""
    pending, running = list(decks), []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            running.append((name, *start(workdir, name, text)))
        finish(*running.pop(0))
