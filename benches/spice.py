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


# OPERATING POINT
# Newton can settle on a root that no die reaches (a poly resistor's voltage coefficient turns
# its resistance negative far outside the rails), so a run whose starting state has a node more
# than this far outside the rails has failed.
RAIL_MARGIN = 0.3
OP_BEGIN = "operating point begins"
OP_END = "operating point ends"
# The oscillator stand-in's tuning and phase nodes carry MHz and cycles, not volts
NOT_VOLTAGES = re.compile(r"(^|\.)(offset_mhz|vco_cycles)$")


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


def operating_point():
    """Control lines that print every node of the operating point just solved, for the rails'
    check. They follow an op, or stand in front of an AC run, which prints none of its own."""
    return [f"echo {OP_BEGIN}", "print all", f"echo {OP_END}"]


def operating_points(output):
    """Node voltages of every initial transient solution and every printed operating point in a
    log, a dict each. Branch currents are left out."""
    tables = []
    lines = output.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        if line == "Initial Transient Solution":
            # a rule, a blank, the heading and its rule, then one node a line up to a blank
            index += 1
            while index < len(lines) and not lines[index].strip().startswith("Node"):
                index += 1
            index += 2
            nodes = {}
            while index < len(lines) and lines[index].strip():
                fields = lines[index].split()
                nodes[fields[0]] = _voltage(fields[-1], lines[index]) if len(fields) == 2 else \
                    _garbled(lines[index])
                index += 1
            tables.append(nodes)
        elif line == OP_BEGIN:
            index += 1
            nodes = {}
            while index < len(lines) and lines[index].strip() != OP_END:
                text = lines[index].strip()
                if text and not text.startswith("No. of Data Rows"):
                    name, equals, value = text.partition(" = ")
                    if not equals:
                        _garbled(lines[index])
                    nodes[name.strip()] = _voltage(value.strip(), lines[index])
                index += 1
            if index == len(lines):
                raise BenchError("a printed operating point has no end")
            tables.append(nodes)
        index += 1
    return [{name: value for name, value in table.items() if "#branch" not in name.lower()}
            for table in tables]


def _voltage(text, line):
    try:
        return float(text)
    except ValueError:
        _garbled(line)


def _garbled(line):
    raise BenchError(f"an operating point line cannot be read: {line.strip()!r}")


def check_rails(output, vdd, starts_from_state=False, pinned=()):
    """Fail on a node more than RAIL_MARGIN outside 0 to vdd in any operating point of a log.

    A run with no operating point fails too, unless it starts from a state that the bench set
    (a transient with uic). Nodes pinned by .ic to a state of an earlier transient hold that
    run's waveform, which an oscillating tank takes past the rails, so only the nodes that
    Newton solved are checked.
    """
    tables = operating_points(output)
    if not tables and not starts_from_state:
        raise BenchError("the log holds no operating point to check against the rails")
    for nodes in tables:
        check_voltages(nodes, vdd, pinned)


def check_voltages(nodes, vdd, pinned=()):
    """Fail on a node more than RAIL_MARGIN outside 0 to vdd. A node's value is one voltage or
    the voltages of a sweep."""
    pinned = {name.lower() for name in pinned}
    for name, value in nodes.items():
        if NOT_VOLTAGES.search(name) or name.lower() in pinned:
            continue
        values = list(value) if hasattr(value, "__len__") else [value]
        low, high = min(values), max(values)
        if low < -RAIL_MARGIN or high > vdd + RAIL_MARGIN:
            where = f"{low:.4g} V" if low == high else f"{low:.4g} to {high:.4g} V"
            raise BenchError(f"the operating point puts {name} at {where}, outside the "
                             f"rails of 0 to {vdd:g} V")


def pinned_nodes(deck):
    """Nodes that a deck's .ic lines set."""
    return re.findall(r"\bv\(([^)\s]+)\)\s*=", "\n".join(
        line for line in deck.splitlines() if line.strip().lower().startswith(".ic")), re.I)


def supply():
    """The corner's supply, which a bench's runs are checked against."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_VDD gives no supply to check the operating points against") from error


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
    # ngspice's notes on stderr are unbuffered and land inside buffered printed lines, so they
    # go to a file of their own, which finish appends to the log
    errors = open(Path(workdir) / f"{name}.stderr", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir, stdout=log,
                               stderr=errors)
    process.errors = errors
    return process, log


def finish(name, process, log, vdd=None):
    """Wait for a run and return its log, or fail on any sign of a failed simulation, or on an
    operating point outside the rails of vdd (the corner's supply unless given)."""
    code = process.wait()
    log.close()
    process.errors.close()
    errors = Path(process.errors.name)
    output = Path(log.name).read_text(errors="replace")
    notes = errors.read_text(errors="replace")
    if notes:
        output += "\n" + notes
        Path(log.name).write_text(output)
    errors.unlink()
    failed = re.search(FATAL, output, re.I | re.M)
    if code != 0 or failed:
        reason = failed.group(0) if failed else f"exit {code}"
        raise BenchError(f"ngspice failed in {name} ({reason}); see {log.name}")
    deck = Path(log.name).with_suffix(".spice")
    try:
        text = deck.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck of {name}: {error}") from error
    from_state = re.search(r"^\s*tran\b.*\buic\b", text, re.I | re.M) is not None
    try:
        check_rails(output, supply() if vdd is None else vdd, from_state, pinned_nodes(text))
    except BenchError as error:
        raise BenchError(f"{name}: {error}; see {log.name}") from error
    return output


def run(workdir, name, text, vdd=None):
    return finish(name, *start(workdir, name, text), vdd=vdd)


def run_all(workdir, decks, jobs, vdd=None):
    """Run named decks, (name, text) each, at most jobs at once, in order. Fails on the first
    failed simulation."""
    pending, running = list(decks), []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            running.append((name, *start(workdir, name, text)))
        finish(*running.pop(0), vdd=vdd)
