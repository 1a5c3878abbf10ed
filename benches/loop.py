#!/usr/bin/env python3
"""Closed-loop bench of demsspll (bench loop): lock from a phase step at one corner."""

import argparse
import os
import time as clock
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "sspll.spice"
STANDINS = ROOT / "benches" / "behavioural" / "standins.spice"

REFERENCE_HZ = 100e6
DIVIDE = 32
VCO_HZ = REFERENCE_HZ * DIVIDE
VCO_PERIOD = 1 / VCO_HZ
REFERENCE_PERIOD = 1 / REFERENCE_HZ
MAX_STEP = VCO_PERIOD / 50
BANDS = 8

# BAND SEARCH
SEARCH_CYCLES = 512
SEARCH_TARGET = 512

# START-UP, SEARCH AND TRIM RUNS
# The start-up, the search and the chosen band's settling run on the tuning runs' deck. The trims
# run on the clock deck, which adds the reference path, the rest of the divider chain and the
# pump as the sampler's load, under the analog top's own instance names, so that the whole deck
# can continue from a trim's last state. The whole deck costs about twice the clock deck a step.
STARTUP_BAND = 4                 # the search's first code
# The amplitude loop takes a band change far more slowly than the 30 ns it is meant to. From
# band 4 to band 0 at ss the swing falls from 1.04 to 0.80 V over 200 ns and the frequency rises
# by about 5 MHz, most of it in the first 150 ns. A trim inside that time reads a frequency that
# the whole deck has left by the time it continues, so the chosen band first settles at the first
# trim's vtune on the tuning runs' deck, which costs about a third of the clock deck a nanosecond.
BAND_SETTLE = 200e-9
TRIM_EDGE = 10e-9                # first reference edge, once the clock path runs
TRIM_CYCLES = 4
TRIM_ATTEMPTS = 4
TRIM_SNAPSHOT = 6e-9             # after the last reference edge, with the sampler open
TRIM_TAIL = 3e-9                 # run on past the snapshot, which the whole deck continues
RIPPLE_RUN = 1e-9                # probe of vtune's ripple before the first trim
# The ten-cycle run's correction is judged beyond the trim's free drift, which a residual of
# 0.5 MHz keeps under 1.6 ps a cycle.
FREQUENCY_TOLERANCE = 0.5e6
MIN_TRIM_SPAN = 0.02             # V between trim points that give a slope of their own
WINDOW_MARGIN = 0.35             # control window is this far inside both rails
SEARCH_SLOPE_STEP = 0.2          # V below the preset, the search run's second window
SEARCH_SETTLE = 50e-9            # vtune moves from the start-up run's level to the preset
CLOCK_SOURCES = {"vdd", "en", "b0", "b1", "b2", "reference", "ref_in", "pump_en", "gear",
                 "preset"}
TOP_PORTS = {"clk_out", "ref_clk", "div32", "vtune"}
# Nodes whose loads differ between the tuning runs' deck and the clock deck, left to the
# operating point or, for vtune, set by each trim
RELOADED = {"ib_pump", "ib_cp", "sp", "sn", "vtune"}

# LOCK AND THE REFERENCE STEP
# Both loop runs start in lock with both pumps enabled from the operating point, and the
# reference edge steps after LEAD_CYCLES, so that the pumps' inner nodes take their state in
# lock before the compared window. Each run starts where a reference cycle of lock is low in
# ref and in div32 with the pump's window open, and its first reference edge pairs with the
# next div32 edge. pfd_dz's output latches start low, because its operating point can leave
# either set, which a div32 edge before the first reference edge would also do.
LEAD_CYCLES = 3
REFERENCE_RISE = 100e-12
REFERENCE_HIGH = 4.9e-9
PFD_START = {"xpll.xpfd.up_raw": 0.0, "xpll.xpfd.dn_raw": 0.0}

# SETTLING RUN
STANDIN_CELLS = ("vco_core", "vco_bank", "coil", "div_tspc", "div8")
SETTLING_CYCLES = 75             # from the step: within 1 ps after about 45 cycles at ss, then 30 for the drift
SETTLING_EDGE = 3e-9             # div32 last rose about 7 ns before the run starts
STEP = 55e-12                    # the reference edge's step, so the first sample falls this far late
SMALLEST_STEP = 45e-12
SETTLED_CYCLES = 30
DRIFT_LIMIT = 1e-12
# Breakpoints through each sampling window. ngspice restarts at a tenth of the gap after each
# one, so a gap of two steps gives four steps of 1.25 to 5 ps.
BREAK_STEP = 2 * MAX_STEP
COARSE_STEP = 100e-12            # elsewhere, where no node moves at the oscillator's rate
# The sampler tracks the tank for the 250 ps of its sample pulse, so the stand-in's swing and
# the fine steps start only shortly before that.
TRACK_LEAD = 350e-12             # fine steps from this far before the sampling instant
WINDOW_TAIL = 100e-12            # until this far after it
WINDOW_RAMP = 200e-12            # the stand-in's swing fades in and out over this

JOBS = spice.simulations_at_once()

# TRANSISTOR RUN
TRANSISTOR_CYCLES = 10
TRANSISTOR_OFFSET = 30e-12       # the reference edge's step
FULL_CYCLES = 160
DIVIDER_LIMIT = 300e-12          # well inside the track dead zone
TRACK_ERROR_LIMIT = 150e-12      # largest starting error of a model record, far inside it
# The whole deck continues the trim from a tank peak whose next div32 edge comes this soon, so
# that the run starts in the low half of a reference cycle of lock, and after the trim's own
# sample has left the tank.
DIVIDER_GAP = (1e-9, 4.5e-9)
SAMPLE_SETTLE = 1e-9
EDGE_LEAD = 0.3e-9               # least time from the trim's state to the first reference edge
# The ten cycles continue a hold run, which runs the trimmed clock deck on for HOLD_CYCLES
# reference cycles, because the swing takes about 80 ns of the sampler's load steps to settle
# after the first reference edge, and a trim reads only the first 40 ns. The frequency follows
# the swing by about 57 MHz/V, so a swing still moving by SWING_TREND_LIMIT a reference period
# over the hold's last SWING_PERIODS moves the phase by about 2 ps over the lead-in and the
# ten cycles.
HOLD_CYCLES = 7
SWING_PERIODS = 3
SWING_TREND_LIMIT = 2e-4

SAVED = ["v(xpll.p)", "v(xpll.n)", "v(xpll.samp)", "v(ref_clk)", "v(div32)", "v(vtune)",
         "v(xpll.sp)", "v(xpll.sn)", "v(xpll.up)", "v(xpll.dn)", "i(vsupply)"]
# The ten-cycle run also keeps c1 and the pump's input sources, from which the held common mode,
# the low-side tail's headroom and the pump's charge in each window can be read
PROBED = ["v(xpll.c1)", "v(xpll.xpump.s1)", "v(xpll.xpump.s2)"]
TRIM_SAVED = [name for name in SAVED if name not in ("v(xpll.up)", "v(xpll.dn)")]
SETTLING_SAVED = ["v(xpll.samp)", "v(ref_clk)", "v(div32)", "v(vtune)", "v(xpll.c1)",
                  "v(vco_cycles)", "v(xpll.sp)", "v(xpll.sn)", "v(xpll.up)", "v(xpll.dn)"]
# Nodes of the trim's state that the whole deck leaves to its operating point with both pumps
# enabled, or takes from lock: the pumps and the reference path, which the trim ran with the
# pumps off, and the sampler's hold nodes, which hold the trim's last sample
TRIM_FREED = ("xpll.xpump.", "xpll.xcp.", "xpll.xref.", "xpll.xsampler.")
TRIM_FREED_NODES = {"ref_clk", "xpll.samp", "xpll.samp_b", "xpll.gate", "xpll.ib_pump",
                    "xpll.ib_cp", "xpll.sp", "xpll.sn"}


# BAND SEARCH

def search_count(frequency):
    """Divider edges that the search counts over its window at this oscillator frequency."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"no count for a frequency of {frequency}")
    return int(np.floor(frequency / DIVIDE * SEARCH_CYCLES * REFERENCE_PERIOD))


def search_band(counts):
    """The band that the logic's search chooses, reading counts as it goes.

    counts is a sequence of eight counts or a function of the code, so that a bench measures
    only the codes that the search reads. Three decisions from code 4 keep a trial code whose
    count is too high, since a higher code is a lower frequency. The result and the next code
    bracket the target, and the one whose count is nearer wins, the lower code on a tie. Code 0
    is never a trial code and is read only when the decisions end on the bracket of codes 0
    and 1.
    """
    if callable(counts):
        count = counts
    else:
        if len(counts) != BANDS:
            raise BenchError(f"the search needs {BANDS} counts, got {len(counts)}")
        count = counts.__getitem__
    code = 0
    for bit in (2, 1, 0):
        trial = code | 1 << bit
        if count(trial) > SEARCH_TARGET:
            code = trial
    if code == BANDS - 1:
        return code
    above = abs(count(code) - SEARCH_TARGET)
    below = abs(count(code + 1) - SEARCH_TARGET)
    return code if above <= below else code + 1


def vtune_for(table, band, frequency, vdd):
    """vtune at which the band runs at the frequency, from the table, inside the window."""
    curve = np.asarray(table.freq[band], dtype=float)
    vtune = np.asarray(table.vtune, dtype=float)
    for index in range(vtune.size - 1):
        low, high = sorted((curve[index], curve[index + 1]))
        if low <= frequency <= high and curve[index] != curve[index + 1]:
            share = (frequency - curve[index]) / (curve[index + 1] - curve[index])
            found = float(vtune[index] + share * (vtune[index + 1] - vtune[index]))
            if not WINDOW_MARGIN <= found <= vdd - WINDOW_MARGIN:
                raise BenchError(f"band {band} reaches {frequency / 1e9:.4f} GHz only at "
                                 f"{found:.3f} V, outside the control window")
            return found
    raise BenchError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")


class TrimTable:
    """Tuning of the preset band through the trim points, for the stand-in and the model.

    Between the points the curve is piecewise linear and beyond them it runs on with the slope
    of the nearest pair. The phase-step runs never leave the preset band, so every row holds
    the same curve.
    """

    def __init__(self, points, vdd):
        points = sorted((float(v), float(f)) for v, f in points)
        vtune = np.array([point[0] for point in points])
        freq = np.array([point[1] for point in points])
        if vtune.size < 2 or np.any(np.diff(vtune) <= 0) or not np.all(np.isfinite(freq)):
            raise BenchError(f"the trim needs two points at different vtune, got {points}")
        ends = np.array([0.0, vdd])
        slopes = (freq[[1, -1]] - freq[[0, -2]]) / (vtune[[1, -1]] - vtune[[0, -2]])
        outside = freq[[0, -1]] + slopes * (ends - vtune[[0, -1]])
        keep = (vtune > 0.0) & (vtune < vdd)
        self.points = points
        self.vtune = np.concatenate([[0.0], vtune[keep], [vdd]])
        row = np.concatenate([[outside[0]], freq[keep], [outside[1]]])
        self.freq = np.tile(row, (BANDS, 1))
        self.steady = [True] * BANDS

    def frequency(self, vtune):
        return float(np.interp(vtune, self.vtune, self.freq[0]))

    def kvco(self, vtune):
        index = int(np.clip(np.searchsorted(self.vtune, vtune), 1, self.vtune.size - 1))
        return float((self.freq[0][index] - self.freq[0][index - 1])
                     / (self.vtune[index] - self.vtune[index - 1]))


# NETLIST

def drop_subcircuits(text, names):
    kept, skipping = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if fields and fields[0].lower() == ".ends" and skipping:
            skipping = False
    return "\n".join(kept) + "\n"


def subcircuit_lines(text):
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            lines[fields[1].lower()] = line
    return lines


def settling_cells(workdir, netlist):
    """The corner's netlist with the oscillator and dividers replaced by their stand-ins.

    Each stand-in takes the port list of the block it replaces, so that a port added to a
    block reaches the stand-in too. A port that the stand-in does not use stays open inside it.
    """
    text = Path(netlist).read_text()
    blocks = subcircuit_lines(text)
    standins = STANDINS.read_text()
    own = subcircuit_lines(standins)
    for name in STANDIN_CELLS:
        if name not in blocks:
            raise BenchError(f"the netlist has no {name}")
        if name not in own:
            raise BenchError(f"there is no stand-in for {name}")
        missing = set(own[name].split()[2:]) - set(blocks[name].split()[2:])
        if missing:
            raise BenchError(f"{name} no longer has the ports {sorted(missing)} that its stand-in uses")
        standins = standins.replace(own[name], blocks[name])
    path = Path(workdir) / "settling_cells.spice"
    path.write_text(drop_subcircuits(text, set(STANDIN_CELLS)) + standins)
    return path


def top_nodes(prefix):
    """Nodes of the analog top whose names start with the prefix, as saved vectors."""
    nodes = {field.lower() for line in TOP.read_text().splitlines() if line[:1].lower() == "x"
             for field in line.split()[1:-1] if field.lower().startswith(prefix)}
    return [f"v(xpll.{node})" for node in sorted(nodes)]


# DECKS

def reference_edges(first, count, step_cycle, step):
    """Rising edges of the reference source, every edge from step_cycle on moved by step."""
    if not first > 0 or count < 1 or not 0 <= step_cycle <= count:
        raise BenchError(f"no reference of {count} edges from {first * 1e9:.3f} ns stepping at "
                         f"edge {step_cycle}")
    if not abs(step) < REFERENCE_PERIOD - (2 * REFERENCE_RISE + REFERENCE_HIGH):
        raise BenchError(f"a reference step of {step * 1e12:.0f} ps would overlap the pulses")
    edges = first + REFERENCE_PERIOD * np.arange(count)
    edges[step_cycle:] += step
    return edges


def pulse_points(edges, rise, high, level):
    """Points of a train of pulses that start at the edges, each rising and falling over rise."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + rise, level), (edge + rise + high, level),
                   (edge + 2 * rise + high, 0.0)]
    times = np.array([point[0] for point in points])
    if np.any(np.diff(times[1:]) <= 0) or not times[1] > 0:
        raise BenchError("the pulses overlap or start before time zero")
    return "PWL(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def deck(corner, netlist, band, stop, reference=None, armed=False, initial=None,
         extra=(), saved=SAVED, max_step=MAX_STEP, raw="run.raw", save_all=False, enable=None,
         uic=False):
    """The whole deck. reference holds the reference source's rising edges, or None for no
    reference, and armed enables both pumps from the operating point."""
    bits = [band >> bit & 1 for bit in range(3)]
    vdd = corner.vdd
    if enable is None:
        enable_source = f"Ven en 0 {vdd}"
    else:
        enable_source = f"Ven en 0 PWL(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})"
    if reference is None:
        reference = "Vreference reference 0 0"
    else:
        reference = ("Vreference reference 0 "
                     + pulse_points(reference, REFERENCE_RISE, REFERENCE_HIGH, vdd))
    level = vdd if armed else 0
    enables = [f"Vpump pump_en 0 {level}", f"Vhelper fll_en 0 {level}"]
    initial = initial or {}
    conditions = [f".ic v({node})={value:.6g}" for node, value in initial.items() if ":" not in node]
    lines = [
        "demsspll closed loop",
        f".include {corner.header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vsupply vdd 0 {vdd}",
        reference,
        "Rsource reference ref_in 50",
        "",
        "* LOGIC, IN TRACK AT THE NORMAL GEAR",
        *[f"Vband{bit} band{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bits)],
        "Vpreset preset 0 0",
        "Vacquire acquire 0 0",
        "Vgear gear 0 0",
        "Vclear fll_clear 0 0",
        "Vrealign realign 0 0",
        enable_source,
        *enables,
        "",
        "* LOADS",
        "Cadc clk_out 0 200f",
        "Cref ref_clk 0 30f",
        "Cdiv div32 0 20f",
        "",
        "Xpll vdd 0 ref_in clk_out ref_clk div32 fll_act band0 band1 band2 preset acquire gear",
        "+ fll_clear en pump_en fll_en vtune realign sspll",
        "",
        *extra,
        "",
        "* STARTING STATE",
        *conditions,
        # KLU, because the sparse solver failed the operating point of the whole deck at ff. KLU
        # too failed it once at ff, and ngspice's default transient operating point (100 ns
        # steps over 10 us) then ran for over 30 minutes. 50 ns of 0.1 ns steps settle it.
        *spice.batch(raw, [
            "" if uic else "optran 1 1 1 1e-10 5e-8 0",
            f"tran {min(max_step, 1e-10):.6e} {stop:.6e} 0 {max_step:.6e}{' uic' if uic else ''}",
        ], None if save_all else saved),
    ]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, text, stop, saved):
    workdir = Path(workdir)
    raw = workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    spice.run(workdir, name, text.replace("run.raw", str(raw)))
    if not raw.exists():
        raise BenchError(f"{name} wrote no raw file")
    vectors = loopmeas.read_raw(raw, ["time"] + list(saved))
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {vectors['time'][-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    return vectors


# MEASUREMENT

def tank_crossings(vectors):
    return loopmeas.crossings(vectors["time"], vectors["v(xpll.p)"] - vectors["v(xpll.n)"], 0.0)


def sampling_instants(vectors, vdd, after=0.0):
    instants = loopmeas.crossings(vectors["time"], vectors["v(xpll.samp)"], vdd / 2, rising=False)
    return instants[instants > after]


def phase_at_samples(vectors, vdd, after=0.0):
    zero = tank_crossings(vectors)
    instants = sampling_instants(vectors, vdd, after)
    instants = instants[instants < zero[-1]]
    return instants, loopmeas.sampling_phase(zero, instants, VCO_PERIOD)


def standin_phase(instants, cycles, start, frequency=VCO_HZ):
    """Sampling phase of the behavioural oscillator from its integrated phase, unwrapped.

    The stand-in's tank rises through zero wherever frequency * t + cycles + start is whole.
    """
    instants = np.asarray(instants, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if instants.shape != cycles.shape or instants.size == 0:
        raise BenchError("the stand-in phase needs one cycle count for every instant")
    whole = frequency * instants + cycles + start
    wrapped = (whole - np.round(whole)) / frequency
    return np.unwrap(wrapped * 2 * np.pi * frequency) / (2 * np.pi * frequency)


def oscillator_frequency(instants, phase, zero_crossings):
    """Average oscillator frequency over the samples of an open-loop run.

    The drift of the sampling-instant phase is exact but blind to whole multiples of the
    reference, so a count of zero crossings over the same span decides the harmonic first.
    """
    if instants.size < 3:
        raise BenchError(f"only {instants.size} samples in the trim run")
    inside = zero_crossings[(zero_crossings >= instants[0]) & (zero_crossings <= instants[-1])]
    if inside.size < 3:
        raise BenchError("the oscillator does not run in the trim run")
    counted = (inside.size - 1) / (inside[-1] - inside[0])
    if abs(counted - VCO_HZ) > REFERENCE_HZ / 4:
        return counted
    drift = np.polyfit(instants, phase, 1)[0]
    return VCO_HZ * (1 + drift)


def edge_offset(reference, divider):
    """Median time from each reference edge to its nearest divider edge."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size == 0 or divider.size == 0:
        raise BenchError("the reference or the divider output has no edge")
    nearest = divider[np.argmin(np.abs(divider[None, :] - reference[:, None]), axis=1)]
    return float(np.median(nearest - reference))


def cycles_between(zero_crossings, instants):
    """Oscillator cycles counted between consecutive sampling instants."""
    positions = np.searchsorted(np.asarray(zero_crossings, dtype=float), instants)
    return np.diff(positions)


# RUNS

def steady_state(workdir, name, deck):
    """The state at the last tank peak of a run on the tuning runs' deck, which must end steady.

    deck takes the raw file's path and returns the deck's text.
    """
    import tune
    raw = Path(workdir) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    spice.run(workdir, name, deck(raw))
    state, (steady, wander, ripple) = tune.snapshot(raw)
    if not steady:
        raise BenchError(f"the run {name} is not steady over its tail: frequency within "
                         f"{wander / 1e6:.3f} MHz, swing within {100 * ripple:.2f}%")
    print(f"{name}: {state['p'] - state['n']:.3f} V peak", flush=True)
    return state


def startup_run(corner, workdir, band, name="startup"):
    """Oscillator with its loads from enable, on the tuning runs' deck, its state at the last
    tank peak and the tank's DC level over the tail. The deck is that of bench model's start-up
    run, vtune included, run here again, because no bench takes another's runs."""
    import tune
    vtune = tune.startup_vtune(corner.vdd)
    state = steady_state(workdir, name, lambda raw: tune.startup_deck(corner, raw, band, vtune))
    return state, tune.tank_level(Path(workdir) / f"{name}.raw")


def settle_deck(corner, raw, band, vtune, state):
    import tune
    netlist = tune.coil_netlist(corner.netlist, state, Path(raw).with_suffix(".cells.spice"))
    lines = [
        "loop band settling",
        f".include {corner.header}",
        f".include {netlist}",
        *tune.tank_netlist(corner.vdd, band, vtune),
        "",
        "* START-UP STATE MOVED TO THE BAND",
        *tune.initial_voltages(tune.band_state(state, band)),
        *spice.batch(raw, [f"tran {tune.COARSE_STEP:.4e} {BAND_SETTLE:.4e} "
                           f"{BAND_SETTLE - tune.TAIL:.4e} {tune.COARSE_STEP:.4e} uic"]),
    ]
    return "\n".join(lines) + "\n"


def settle_run(corner, workdir, band, vtune, tuning):
    """The start-up state taken to the chosen band at a vtune and settled there, on the tuning
    runs' deck, and the frequency at its end as the trims' steps read it.

    The run takes 25 steps a VCO cycle, which the trapezoidal rule slows by about 12 MHz more
    than the trims' 50, so the frequency is moved to the trims' step before it aims them.
    """
    import tune
    state = steady_state(workdir, "settle",
                         lambda raw: settle_deck(corner, raw, band, vtune, tuning))
    vectors = loopmeas.read_raw(Path(workdir) / "settle.raw", ["time", "v(p)", "v(n)"])
    time = vectors["time"]
    start = time[-1] - tune.TAIL
    zero = loopmeas.crossings(time, vectors["v(p)"] - vectors["v(n)"], 0.0)
    zero = zero[zero >= start]
    if zero.size < 2:
        raise BenchError("the settling run has no tank cycle in its tail")
    frequency = (zero.size - 1) / (zero[-1] - zero[0])
    return state, at_trim_step(time, start, time[-1], [frequency], frequency)[0]


def clock_netlist(vdd, band, reference_delay):
    """Oscillator, clock path, reference path and sampler with the pump as its load, the loop
    filter holding vtune and the helper pump disabled, open loop."""
    import tune
    bits = [band >> bit & 1 for bit in range(3)]
    return [
        "* SUPPLY, BAND AND REFERENCE",
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        *[f"Vb{bit} b{bit} 0 {vdd if level else 0}" for bit, level in enumerate(bits)],
        f"Vreference reference 0 PULSE(0 {vdd} {reference_delay:.6e} 100p 100p 4.9n 10n)",
        "Rsource reference ref_in 50",
        "Vpump_en pump_en 0 0",
        "Vgear gear 0 0",
        "Vpreset preset 0 0",
        "",
        "* BLOCKS OF THE ANALOG TOP",
        *tune.OSCILLATOR,
        "Xdiv4 vdd 0 div2 div4 0 div_tspc",
        "Xdiv32 vdd 0 div4 div32 0 div8",
        "Xref vdd 0 ref_in ref_clk samp samp_b gate ref_buf",
        "Xsampler p n samp samp_b sp sn 0 sampler",
        "Xpump vdd 0 sp sn gate pump_en gear vtune ib_pump gm_pump",
        # The varactor gates put about 34 mV of the oscillator's waveform on vtune through the
        # filter's small capacitor, which moves the frequency, so vtune is held by the filter
        # itself and not by a source.
        "Xfilter vdd 0 vtune c1 preset gear loop_filter",
        # The helper pump stays disabled, as in the whole deck until two references have passed,
        # so that ib_cp, vtune and c1 see the same loads in both decks at the hand-over.
        "Xcp vdd 0 0 0 0 gear vtune c1 ib_cp fll_cp",
        "",
        "* LOADS",
        "Cadc clk_out 0 200f",
        "Cref ref_clk 0 30f",
        "Cdiv div32 0 20f",
    ]


def clock_deck(corner, band, vtune, reference_delay, stop, state, raw, netlist=None):
    import tune
    lines = [
        "demsspll clock path",
        f".include {corner.header}",
        f".include {netlist or corner.netlist}",
        *clock_netlist(corner.vdd, band, reference_delay),
        "",
        "* STARTING STATE",
        *tune.initial_voltages(state),
        *spice.batch(raw, [f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e} uic"]),
    ]
    return "\n".join(lines) + "\n"


def completion_deck(text, pinned, raw):
    """A deck's operating point with some nodes held, as the start of a run from that state.

    The deck's own control block is replaced by one short transient without uic, whose first
    point is the operating point with the held nodes in place.
    """
    body = text[:text.index(".options")]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".ic "))
    import tune
    # a bounded transient operating point, as for the whole deck's runs
    lines = [body, *tune.initial_voltages(pinned),
             *spice.batch(raw, ["optran 1 1 1 1e-10 5e-8 0", "tran 1e-13 1e-13"])]
    return "\n".join(lines) + "\n"


def tank_node(node):
    """Nodes of the tank and the coil, which carry the swing at the snapshot."""
    inner = node.removeprefix("xpll.")
    return inner in ("p", "n") or inner.startswith("xcoil.")


def complete_state(workdir, name, text, pinned):
    """Every node of a deck, the pinned ones as given and the rest at the operating point.

    The coil shorts the tank at DC, so the tank nodes are left free in the operating point,
    which would otherwise drive the snapshot's swing through the coil's resistance.
    """
    raw = Path(workdir) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    held = {node: value for node, value in pinned.items() if not tank_node(node)}
    spice.run(workdir, name, completion_deck(text, held, raw))
    if not raw.exists():
        raise BenchError(f"{name} wrote no raw file")
    import tune
    state = tune.state_at(raw, 0)
    missing = set(pinned) - set(state)
    if missing:
        raise BenchError(f"{name}: the deck has no nodes {sorted(missing)[:5]}")
    state.update(pinned)
    return state


def clock_state(settled):
    """The tuning deck's snapshot in the chosen band, without the nodes the clock deck drives
    itself or loads otherwise."""
    return {node: value for node, value in settled.items()
            if node not in CLOCK_SOURCES and node not in RELOADED}


def top_state(state):
    """A clock deck state under the analog top's names."""
    return {(node if node in TOP_PORTS or ":" in node else f"xpll.{node}"): value
            for node, value in state.items() if node not in CLOCK_SOURCES}


def clock_vectors(raw, names):
    """Vectors of a clock run under the whole deck's names, so both share their measurements."""
    local = {name: name.replace("xpll.", "") for name in names}
    vectors = loopmeas.read_raw(raw, ["time"] + list(local.values()))
    return {"time": vectors["time"], **{name: vectors[inner] for name, inner in local.items()}}


def at_trim_step(time, start, stop, frequencies, tone=VCO_HZ):
    """Frequencies read between start and stop of a run at 25 steps a VCO cycle, as the trims'
    50 steps would read them."""
    lag = loopmeas.trapezoid_lag(time, start, stop, tone)
    return np.array([loopmeas.moved_to_step(frequency, lag, MAX_STEP) for frequency in frequencies])


def search_run(corner, workdir, state):
    """The band that the search chooses, from counts of only the codes that it reads.

    Each count comes from the tuning runs' deck at the preset vtune, started from the start-up
    run's state, and a second window lower in vtune gives the band's slope. The runs take 25
    steps a VCO cycle, and their frequencies are moved to the trims' 50. Code 0 gets a run only
    where the search counts it, as the logic does.
    """
    levels = search_levels(corner.vdd)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    results = {}

    def count(code):
        if code not in results:
            freq = search_point(corner, workdir, state, code, levels)
            results[code] = (search_count(freq[0]), freq)
        return results[code][0]

    band = search_band(count)
    counts = {code: result[0] for code, result in sorted(results.items())}
    freq = results[band][1]
    return band, counts, float(freq[0]), search_slope(band, freq, levels)


def search_levels(vdd):
    """The preset vtune, at which the search counts, and the second window below it."""
    return [vdd / 2, vdd / 2 - SEARCH_SLOPE_STEP]


def search_point(corner, workdir, state, code, levels):
    """Frequencies of one code at the levels, as the search's run reads them and moved to the
    trims' 50 steps a cycle."""
    import tune
    states = {start: state for start in tune.START_BANDS}
    freq, swing, steady, offset = tune.run_bands(corner, workdir, states, [code], levels,
                                                 least_settle=SEARCH_SETTLE,
                                                 step=tune.COARSE_STEP)[code]
    time = loopmeas.read_raw(Path(workdir) / f"band{code}.raw", ["time"])["time"]
    windows = len(levels) * (tune.RAMP + tune.MEASURE)
    freq = at_trim_step(time, time[-1] - windows, time[-1],
                        tune.settled_frequencies(levels, freq, offset))
    print(f"search code {code}: {freq[0] / 1e9:.5f} GHz, {swing[0]:.3f} V, count "
          f"{search_count(freq[0])}{'' if steady[0] else ', swing or frequency still moving'}",
          flush=True)
    return freq


def search_slope(band, freq, levels):
    slope = float((freq[1] - freq[0]) / (levels[1] - levels[0]))
    if not slope < 0:
        raise BenchError(f"band {band} tunes at {slope / 1e6:.1f} MHz/V at mid-window, not down")
    return slope


def preset_vtune(vdd, frequency, slope):
    """First vtune aimed at 3.2 GHz from the search's mid-window frequency and slope."""
    return float(np.clip(vdd / 2 + (VCO_HZ - frequency) / slope, WINDOW_MARGIN,
                         vdd - WINDOW_MARGIN))


def trim_run(corner, workdir, band, vtune, settled, slope):
    """vtune for 3.2 GHz in open-loop runs of the clock deck from the band's settled state.

    The first step takes the search's slope, later ones the secant through the last two runs.
    Returns the trimmed vtune, its run's vectors and raw file, its frequency and every trim
    point.
    """
    import tune
    workdir = Path(workdir)
    history = []
    last_edge = TRIM_EDGE + (TRIM_CYCLES - 1) * REFERENCE_PERIOD
    stop = last_edge + TRIM_SNAPSHOT + TRIM_TAIL
    start = clock_state(settled)
    ripple = None
    for attempt in range(TRIM_ATTEMPTS):
        pinned = {**start, "vtune": vtune, "c1": vtune}
        name = f"trim{attempt}"
        raw = workdir / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        state = complete_state(workdir, f"{name}_state",
                               clock_deck(corner, band, vtune, TRIM_EDGE, stop, {}, raw), pinned)
        netlist = tune.coil_netlist(corner.netlist, state, workdir / f"{name}.cells.spice")
        # The snapshot is taken at a tank peak, where vtune's ripple is at its low point. Pinned
        # there at c1's level, vtune's mean starts several mV above c1 and then discharges into
        # c1 for tens of nanoseconds, so the trim would read a frequency that is still rising.
        # vtune therefore starts below c1 by the ripple's offset, which a short probe measures.
        if ripple is None:
            ripple = ripple_offset(corner, workdir, band, vtune, state, netlist)
            print(f"trim: vtune's mean lies {ripple * 1e3:.2f} mV above its value at a tank peak",
                  flush=True)
        state["vtune"] = vtune - ripple
        spice.run(workdir, name, clock_deck(corner, band, vtune, TRIM_EDGE, stop, state, raw,
                                            netlist))
        vectors = clock_vectors(raw, TRIM_SAVED)
        if vectors["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} stopped at {vectors['time'][-1] * 1e9:.1f} ns")
        instants, phase = phase_at_samples(vectors, corner.vdd, after=TRIM_EDGE)
        frequency = oscillator_frequency(instants, phase, tank_crossings(vectors))
        level = mean_level(vectors, "v(vtune)", instants[0], instants[-1])
        history.append((level, frequency))
        print(f"trim {attempt}: vtune {level:.4f} V (held from {vtune:.4f} V) gives "
              f"{frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency - VCO_HZ) < FREQUENCY_TOLERANCE:
            return level, vectors, raw, frequency, history
        if len(history) >= 2 and history[-1][1] != history[-2][1]:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
        vtune = float(np.clip(vtune + (VCO_HZ - frequency) / slope, WINDOW_MARGIN,
                              corner.vdd - WINDOW_MARGIN))
    raise BenchError(f"no vtune within the window gives 3.2 GHz: {history}")


Trimmed = namedtuple("Trimmed", "vtune vectors raw frequency history table lock_vtune kvco")


def trim_lock_point(corner, workdir, band, first, slope, tuning):
    """The band settled at vtune first from the start-up state, then trimmed to 3.2 GHz.

    Gives the trimmed vtune, the last trim's vectors, raw file and frequency, every trim point,
    the band's tuning through the trim points, and its vtune and Kvco at 3.2 GHz.
    """
    vdd = corner.vdd
    settled, settled_hz = settle_run(corner, workdir, band, first, tuning)
    aim = float(np.clip(first + (VCO_HZ - settled_hz) / slope, WINDOW_MARGIN,
                        vdd - WINDOW_MARGIN))
    print(f"settle: {settled_hz / 1e9:.5f} GHz at {first:.4f} V as the trims read it, first trim "
          f"at {aim:.4f} V", flush=True)
    vtune, trim, trim_raw, trimmed_hz, history = trim_run(corner, workdir, band, aim, settled,
                                                          slope)
    table = TrimTable(trim_points(history, slope), vdd)
    lock_vtune = vtune_for(table, band, VCO_HZ, vdd)
    return Trimmed(vtune, trim, trim_raw, trimmed_hz, history, table, lock_vtune,
                   table.kvco(lock_vtune))


Held = namedtuple("Held", "vectors raw frequency drift trend")


def hold_run(corner, workdir, band, vtune, trim, trim_raw):
    """The last trim run on for HOLD_CYCLES reference cycles from a tank peak after its last
    sample, open loop at the trimmed vtune, with the reference's edges in step.

    Gives the run's vectors, its raw file, its frequency and free drift a reference cycle over
    its samples, and the swing's change a reference period over its last whole periods.
    """
    import tune
    workdir = Path(workdir)
    peaks = tank_peaks(trim)
    peaks = peaks[trim["time"][peaks] <= trim["time"][-1] - TRIM_TAIL]
    if peaks.size == 0:
        raise BenchError("the trim has no tank peak to hold from")
    index = int(peaks[-1])
    moment = float(trim["time"][index])
    first = TRIM_EDGE + TRIM_CYCLES * REFERENCE_PERIOD - moment
    last = first + (HOLD_CYCLES - 1) * REFERENCE_PERIOD
    stop = last + TRIM_SNAPSHOT + TRIM_TAIL
    raw = workdir / "hold.raw"
    if raw.exists():
        raw.unlink()
    pinned = {node: value for node, value in tune.state_at(trim_raw, index).items()
              if node not in CLOCK_SOURCES}
    state = complete_state(workdir, "hold_state",
                           clock_deck(corner, band, vtune, first, stop, {}, raw), pinned)
    netlist = tune.coil_netlist(corner.netlist, state, workdir / "hold.cells.spice")
    spice.run(workdir, "hold", clock_deck(corner, band, vtune, first, stop, state, raw, netlist))
    vectors = clock_vectors(raw, TRIM_SAVED)
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the hold run stopped at {vectors['time'][-1] * 1e9:.1f} ns")
    instants, phase = phase_at_samples(vectors, corner.vdd, after=first - REFERENCE_PERIOD / 2)
    frequency = oscillator_frequency(instants, phase, tank_crossings(vectors))
    trend = swing_trend_before(vectors, last)
    print(f"hold: {frequency / 1e9:.5f} GHz, swing moving {100 * trend:.4f}% a reference period",
          flush=True)
    return Held(vectors, raw, frequency, loopmeas.free_drift(phase), trend)


def ripple_offset(corner, workdir, band, vtune, state, netlist):
    """How far vtune's mean over whole tank cycles lies above its value at the snapshot's peak,
    from a short clock deck run that starts at the snapshot."""
    raw = Path(workdir) / "ripple.raw"
    if raw.exists():
        raw.unlink()
    spice.run(workdir, "ripple", clock_deck(corner, band, vtune, TRIM_EDGE, RIPPLE_RUN, state, raw,
                                           netlist))
    vectors = clock_vectors(raw, ["v(xpll.p)", "v(xpll.n)", "v(vtune)"])
    zero = tank_crossings(vectors)
    if zero.size < 2:
        raise BenchError("the ripple probe holds less than one tank cycle")
    return mean_level(vectors, "v(vtune)", zero[0], zero[-1]) - float(vectors["v(vtune)"][0])


def mean_level(vectors, name, start, stop):
    """Time average of a vector between two moments."""
    time = vectors["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise BenchError(f"no span between {start * 1e9:.2f} and {stop * 1e9:.2f} ns for {name}")
    return float(np.trapezoid(vectors[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def tank_peaks(vectors):
    """Index of the positive tank peak of every whole cycle, where the coil current is near
    zero."""
    vdiff = vectors["v(xpll.p)"] - vectors["v(xpll.n)"]
    positions = np.searchsorted(vectors["time"], tank_crossings(vectors))
    peaks = [left + int(np.argmax(vdiff[left:right]))
             for left, right in zip(positions[:-1], positions[1:]) if right - left >= 3]
    return np.array(peaks, dtype=int)


def lock_moment(vectors, vdd, frequency):
    """The tank peak from which the whole deck continues a trim, and the first div32 edge after
    it, both in the trim's time.

    The latest peak is taken at which div32 is low, the trim's last sample has left the tank
    and the next div32 edge comes within DIVIDER_GAP, as in the low half of a reference cycle of
    lock. Beyond the trim's end the divider runs on at the trim's frequency.
    """
    time = vectors["time"]
    reference = loopmeas.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    divider = loopmeas.crossings(time, vectors["v(div32)"], vdd / 2)
    if reference.size == 0 or divider.size == 0:
        raise BenchError("the trim has no reference or divider edge")
    peaks = tank_peaks(vectors)
    peaks = peaks[(time[peaks] > reference[-1] + SAMPLE_SETTLE) & (time[peaks] < time[-1] - VCO_PERIOD)]
    dividers = np.concatenate([divider, divider[-1] + DIVIDE / frequency * np.arange(1, 3)])
    for index in peaks[::-1]:
        moment = time[index]
        following = dividers[dividers > moment][0]
        if vectors["v(div32)"][index] < vdd / 2 and DIVIDER_GAP[0] <= following - moment <= DIVIDER_GAP[1]:
            return int(index), float(following)
    raise BenchError("no tank peak after the trim's last sample has its next div32 edge within "
                     f"{DIVIDER_GAP[0] * 1e9:.1f} to {DIVIDER_GAP[1] * 1e9:.1f} ns")


def lock_edge(zero, divider, frequency, moment, figures):
    """First reference edge of a run that continues a trim from a moment, in that run's time.

    The tank's rising crossings go on from the trim at its frequency. The edge puts the sample
    on the lock point of the tank cycle whose reference clock edge falls nearest the divider
    edge, so that the pair reaches pfd_dz together as in lock.
    """
    zero = np.asarray(zero, dtype=float)
    zero = zero[zero > moment]
    if zero.size == 0 or not divider > moment:
        raise BenchError("the trim has no tank crossing or divider edge after its snapshot")
    period = 1 / frequency
    cycles = np.arange(int(np.ceil((divider - zero[0]) / period)) + 2)
    sample = zero[0] + cycles * period + figures["lock_point"]
    edge = sample - figures["sample_delay"]
    clock = edge + figures["reference_delay"]
    allowed = edge - moment >= EDGE_LEAD
    if not allowed.any():
        raise BenchError("no reference edge fits after the snapshot")
    choice = int(np.argmin(np.where(allowed, np.abs(clock - divider), np.inf)))
    if abs(clock[choice] - divider) > period:
        raise BenchError("no reference edge fits before the divider edge")
    return float(edge[choice] - moment)


def whole_deck_state(trim_state, held):
    """The trim's state under the analog top's names, less what the whole deck takes from its
    operating point, with the sampler's hold nodes at their level in lock and pfd_dz's latches
    low."""
    state = {node: value for node, value in trim_state.items()
             if not node.startswith(TRIM_FREED) and node not in TRIM_FREED_NODES}
    missing = {"xpll.sp", "xpll.sn"} - set(held)
    if missing:
        raise BenchError(f"no level in lock for {sorted(missing)}")
    return {**state, **held, **PFD_START}


def held_in_lock(vectors, instants):
    """The sampler's hold nodes over the last whole hold of a run in lock, between a sample
    and the next."""
    if len(instants) < 2:
        raise BenchError("a level in lock needs two samples")
    start, stop = instants[-2] + SAMPLE_SETTLE, instants[-1] - SAMPLE_SETTLE
    return {node: mean_level(vectors, f"v({node})", start, stop) for node in ("xpll.sp", "xpll.sn")}


def level_before(vectors, name, moment, span=1e-9, zero=None):
    """Mean of a vector over the span before a moment, over whole tank cycles where the tank's
    crossings are given."""
    start = moment - span
    if zero is not None:
        zero = np.asarray(zero, dtype=float)
        inside = zero[(zero >= start) & (zero <= moment)]
        if inside.size < 2:
            raise BenchError(f"no whole tank cycle in the {span * 1e9:.1f} ns before "
                             f"{moment * 1e9:.2f} ns")
        start, moment = inside[0], inside[-1]
    return mean_level(vectors, name, start, moment)


def helper_pulses(vectors, vdd, start, stop):
    """Pulses that pfd_dz gives fll_cp between start and stop, up and dn together."""
    return sum(loopmeas.pulses(vectors["time"], vectors[name], vdd / 2, start, stop)
               for name in ("v(xpll.up)", "v(xpll.dn)"))


def require_quiet_helper(vectors, vdd, start, stop, run):
    # ngspice may end its last step a hair before the requested stop
    count = helper_pulses(vectors, vdd, start, min(stop, float(vectors["time"][-1])))
    if count:
        raise BenchError(f"pfd_dz drove fll_cp {count} times in the {run}, which the model's "
                         "record in track leaves out")


def swing_trend_before(vectors, last_edge):
    """Change of the swing a reference period over the SWING_PERIODS whole reference periods
    before the last reference edge."""
    vdiff = vectors["v(xpll.p)"] - vectors["v(xpll.n)"]
    return loopmeas.swing_trend(vectors["time"], vdiff,
                                last_edge - SWING_PERIODS * REFERENCE_PERIOD, SWING_PERIODS,
                                REFERENCE_PERIOD)


def require_steady_swing(trend):
    if not abs(trend) <= SWING_TREND_LIMIT:
        raise BenchError(f"the hold run's swing still moves by {100 * trend:.3f}% a reference period, "
                         f"more than {100 * SWING_TREND_LIMIT:.3f}%, so the ten cycles would not "
                         "start in lock")


def trim_points(history, slope):
    """Points for the preset band's tuning: the trim runs where they are far enough apart for a
    slope, else the last one with the search's slope through it."""
    vtune = [point[0] for point in history]
    if len(history) >= 2 and max(vtune) - min(vtune) >= MIN_TRIM_SPAN:
        return list(history)
    last_vtune, last_hz = history[-1]
    return [(last_vtune, last_hz),
            (last_vtune - SEARCH_SLOPE_STEP, last_hz - slope * SEARCH_SLOPE_STEP)]


def tank_swing(vectors):
    """Differential peak of the tank after the trim's first reference edge."""
    settled = vectors["time"] > TRIM_EDGE
    differential = (vectors["v(xpll.p)"] - vectors["v(xpll.n)"])[settled]
    if differential.size < 2:
        raise BenchError("the trim run has no tank after its first reference edge")
    return float(0.5 * (np.max(differential) - np.min(differential)))


def trim_figures(vectors, vdd, lock_point):
    """What the stand-ins and the transistor run need from the last trim run, with the
    expected lock point from the detector run."""
    time = vectors["time"]
    zero = tank_crossings(vectors)
    reference = loopmeas.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    reference = reference[reference > TRIM_EDGE]
    divider = loopmeas.crossings(time, vectors["v(div32)"], vdd / 2)
    divider = divider[divider > TRIM_EDGE]
    instants = sampling_instants(vectors, vdd, TRIM_EDGE)
    if reference.size < 2 or divider.size < 2 or instants.size < 2:
        raise BenchError("the trim run has too few reference, divider or sampling edges")
    if not abs(lock_point) <= VCO_PERIOD / 2:
        raise BenchError(f"the expected lock point {lock_point * 1e12:.1f} ps lies outside a VCO period")
    settled = time > TRIM_EDGE
    level = 0.5 * (vectors["v(xpll.p)"] + vectors["v(xpll.n)"])[settled]
    # Divider delay as a fraction of a VCO period past the tank crossing before each edge
    before = zero[np.searchsorted(zero, divider) - 1]
    delay = float(np.median((divider - before) % VCO_PERIOD))

    swing = tank_swing(vectors)
    return {
        "lock_point": float(lock_point),
        "swing": swing,
        "level": float(np.mean(level)),
        "reference_delay": float(np.median(reference - TRIM_EDGE - REFERENCE_PERIOD *
                                           np.round((reference - TRIM_EDGE) / REFERENCE_PERIOD))),
        "sample_delay": float(np.median((instants - TRIM_EDGE) % REFERENCE_PERIOD)),
        "divider_delay": delay,
    }


def varactor_load(corner, workdir):
    """Capacitance of the bank's varactor gates on vtune, which the oscillator stand-in lacks."""
    import blockparams
    cells = Path(corner.netlist).read_text()
    text, names = blockparams.vtune_load_deck(corner, cells)
    output = spice.run(workdir, "varactor_load", text)
    return blockparams.vtune_load_figures(blockparams.printed(output, names, "varactor_load"))[
        "vtune_load_f"]


def window_source(centres):
    """The stand-in's sampling windows, each fading in TRACK_LEAD before a sampling instant
    and out WINDOW_TAIL after it."""
    openings = np.asarray(centres, dtype=float) - TRACK_LEAD - WINDOW_RAMP
    return ("Vwindow standin_window 0 "
            + pulse_points(openings, WINDOW_RAMP, TRACK_LEAD + WINDOW_TAIL, 1))


def settling_run(corner, workdir, table, band, vtune, figures, cycles, step=STEP):
    """Loop with the behavioural oscillator and dividers, every other block on transistors,
    from lock with a step of the reference edge after LEAD_CYCLES."""
    netlist = settling_cells(workdir, corner.netlist)
    vdd = corner.vdd
    edges = reference_edges(SETTLING_EDGE, LEAD_CYCLES + cycles + 1, LEAD_CYCLES, step)
    stop = edges[-1] + 1e-9

    # Start so that the first sample falls on the expected lock point
    first_sample = edges[0] + figures["sample_delay"]
    start = (figures["lock_point"] * VCO_HZ - VCO_HZ * first_sample) % 1.0

    # div32 rises on the tank cycle that puts it nearest the reference clock's edge
    reference_edge = edges[0] + figures["reference_delay"]
    cycle_at_edge = VCO_HZ * (reference_edge - figures["divider_delay"]) + start
    edge_cycle = float(np.round(cycle_at_edge) % DIVIDE)

    offsets = (np.asarray(table.freq[band], dtype=float) - VCO_HZ) / 1e6
    tuning = (f".model standin_tuning pwl(x_array=[{' '.join(f'{v:.6g}' for v in table.vtune)}] "
              f"y_array=[{' '.join(f'{f:.6g}' for f in offsets)}] input_domain=0.01 fraction=TRUE)")
    parameters = (f".param standin_f0={VCO_HZ:.6e} standin_swing={figures['swing']:.6g} "
                  f"standin_level={figures['level']:.6g} standin_start={start:.9f} "
                  f"standin_delay={figures['divider_delay']:.6e} standin_edge_cycle={edge_cycle:.0f} "
                  f"standin_vdd={vdd} standin_vtune_load={varactor_load(corner, workdir):.6e}")

    # Breakpoints force fine steps through each sampling window and leave the rest free
    centres = edges + figures["sample_delay"]
    steps = spice.fine_steps([(centre - TRACK_LEAD, centre + WINDOW_TAIL) for centre in centres],
                             BREAK_STEP)
    extra = ["* STAND-IN FIT AT THIS CORNER", tuning, parameters, "",
             "* TIME STEP CONTROL AND THE STAND-IN'S SAMPLING WINDOWS", *steps,
             window_source(centres)]
    initial = {"vtune": vtune, "xpll.c1": vtune, "xpll.sp": figures["level"],
               "xpll.sn": figures["level"], "vco_cycles": 0.0, **PFD_START}
    text = deck(corner, netlist, band, stop, edges, armed=True, initial=initial, extra=extra,
                saved=SETTLING_SAVED, max_step=COARSE_STEP)
    vectors = simulate(workdir, "settling", text, stop, SETTLING_SAVED)

    instants = sampling_instants(vectors, vdd, edges[0])
    if instants.size != edges.size:
        raise BenchError(f"the settling run took {instants.size} samples of {edges.size} "
                         "reference edges")
    cycles_run = np.interp(instants, vectors["time"], vectors["v(vco_cycles)"])
    phase = standin_phase(instants, cycles_run, start)
    reference = loopmeas.crossings(vectors["time"], vectors["v(ref_clk)"], vdd / 2)
    divider = loopmeas.crossings(vectors["time"], vectors["v(div32)"], vdd / 2)
    aligned = edge_offset(reference[reference > edges[0]][:1], divider)
    if abs(aligned) > DIVIDER_LIMIT:
        raise BenchError(f"the stand-in divider started {aligned * 1e12:.0f} ps from the reference")
    require_quiet_helper(vectors, vdd, edges[0], stop, "settling run")
    return instants, phase, vectors, edges


def transistor_run(corner, workdir, band, trim, trim_raw, trim_hz, figures, lock_point, held,
                   cycles, step):
    """Whole transistor loop continuing the hold run of the trim in lock from a tank peak, with
    a step of the reference edge after LEAD_CYCLES.

    Returns the sampling instants and phases, the vectors, the reference edges, and the div32
    edges in and outside the dead zone of each reference period from the step on.
    """
    vdd = corner.vdd
    index, divider_edge = lock_moment(trim, vdd, trim_hz)
    moment = float(trim["time"][index])
    first = lock_edge(tank_crossings(trim), divider_edge, trim_hz, moment,
                      dict(figures, lock_point=lock_point))
    edges = reference_edges(first, LEAD_CYCLES + cycles + 1, LEAD_CYCLES, step)
    # the last sample needs a tank crossing after it, and ss samples 0.9 ns after the edge
    stop = edges[-1] + figures["sample_delay"] + 0.5e-9
    saved = SAVED + PROBED + top_nodes("vvar")
    name = "transistor" if cycles <= TRANSISTOR_CYCLES else "full"
    import tune
    pinned = whole_deck_state(top_state(tune.state_at(trim_raw, index)), held)
    text = deck(corner, corner.netlist, band, stop, edges, armed=True, saved=saved)
    state = complete_state(workdir, f"{name}_state", text, pinned)
    netlist = tune.coil_netlist(corner.netlist, state, Path(workdir) / f"{name}.cells.spice")
    text = deck(corner, netlist, band, stop, edges, armed=True, initial=state,
                saved=saved, uic=True)
    vectors = simulate(workdir, name, text, stop, saved)
    reference = loopmeas.crossings(vectors["time"], vectors["v(ref_clk)"], vdd / 2)
    divider = loopmeas.crossings(vectors["time"], vectors["v(div32)"], vdd / 2)
    aligned = edge_offset(reference[reference > edges[0]][:1], divider)
    if abs(aligned) > DIVIDER_LIMIT:
        raise BenchError(f"the divider edge started {aligned * 1e12:.0f} ps from the reference edge, "
                         "outside the track dead zone, so the run did not start in track")
    instants, phase = phase_at_samples(vectors, vdd, after=edges[0])
    if instants.size != edges.size:
        raise BenchError(f"{instants.size} samples of {edges.size} reference edges")
    clocks = reference[(reference > edges[0]) & (reference < stop - REFERENCE_PERIOD / 2)]
    lead = loopmeas.divider_edges_in_dead_zone(clocks[:LEAD_CYCLES], divider, DIVIDER_LIMIT,
                                               REFERENCE_PERIOD)
    if not (np.all(lead[0] == 1) and np.all(lead[1] == 0)):
        raise BenchError(f"the reference periods before the step held {lead[0].tolist()} div32 "
                         f"edges in their dead zone and {lead[1].tolist()} elsewhere, so the run "
                         "did not start in lock")
    counted = loopmeas.divider_edges_in_dead_zone(clocks[LEAD_CYCLES:], divider, DIVIDER_LIMIT,
                                                  REFERENCE_PERIOD)
    require_quiet_helper(vectors, vdd, edges[0], stop, name + " run")
    return instants, phase, vectors, edges, counted


# FIGURES

def settled_figures(instants, phase):
    drift = loopmeas.drift(instants, phase, SETTLED_CYCLES)
    lock_error, start_error = loopmeas.lock_figures(phase, SETTLED_CYCLES)
    return lock_error, start_error, drift


def require_settled(drift, run):
    if drift > DRIFT_LIMIT:
        raise BenchError(f"the {run} has not settled: it drifts {drift * 1e12:.2f} ps from the "
                         f"model's record over the last {SETTLED_CYCLES} cycles")


def model_parameters(corner, workdir, table, swing, tank_dc):
    """Model parameters from block runs at this corner and the preset band's trim points, and
    the sampling phase after the tank's rising zero crossing at which the held sample is zero.

    The records start within TRACK_ERROR_LIMIT of the lock point, far inside the track dead
    zone, so pfd_dz and the helper pump never act in them and their block runs are left to
    bench model.
    """
    import blockparams
    import model
    blocks = blockparams.measure_parameters(corner, workdir / "blocks", swing=swing,
                                            tank_dc=tank_dc, jobs=JOBS,
                                            track_only=True)
    # The held sample's zero crossing over a whole VCO period is where the loop will lock. A trim
    # sample near the tank's peak fixes it poorly, since the hold keeps 0.8 to 0.9 of the swing.
    zero = (blocks["held_zero_phase_s"] + VCO_PERIOD / 2) % VCO_PERIOD - VCO_PERIOD / 2
    return model.model_parameters(table, blocks, corner.vdd, track_only=True), zero


def model_record(params, band, start, vtune, c1, step, cycles, workdir):
    """Model response in track from a state in lock and a step of the reference edge, from the
    first sample after the step.

    The model starts from the state at the sample before the step: its phase error against the
    lock point, vtune and c1. Every later reference edge moves by the step.
    """
    import model
    if not (abs(start) <= TRACK_ERROR_LIMIT and abs(start + step) <= TRACK_ERROR_LIMIT):
        raise BenchError(f"a model record from {start * 1e12:.0f} ps and a step of "
                         f"{step * 1e12:.0f} ps would reach pfd_dz and the helper pump, whose "
                         "block runs the loop bench leaves out")
    _, error = model.phase_step(params, band, vtune, float(start), cycles + 1, workdir, c1=c1,
                                step_s=float(step))
    return error[1:]


def state_before_step(vectors, instants, phase, edges, lock_point, zero=None):
    """Phase error against the lock point at the sample before the step, and vtune and c1 over
    the nanosecond before that sample's reference edge."""
    moment = edges[LEAD_CYCLES - 1]
    return (float(phase[LEAD_CYCLES - 1] - lock_point),
            level_before(vectors, "v(vtune)", moment, zero=zero),
            level_before(vectors, "v(xpll.c1)", moment, zero=zero))


def write_record(path, instants, error):
    np.savetxt(path, np.column_stack([np.asarray(instants) * 1e9, np.asarray(error) * 1e12]),
               delimiter=",", header="time_ns,error_ps", comments="")


def loop_bench(args):
    import model
    corner = spice.signoff_corner()
    workdir = Path(corner.workdir)
    vdd = corner.vdd

    # Start-up, search and trim at this corner
    tuning, tank_dc = startup_run(corner, workdir, STARTUP_BAND)
    print(f"tank_dc_v = {tank_dc:.4f}", flush=True)
    band, counts, search_hz, slope = search_run(corner, workdir / "search", tuning)
    print(f"search reads {counts} and chooses band {band}", flush=True)
    first = preset_vtune(vdd, search_hz, slope)
    vtune, trim, trim_raw, trimmed_hz, history, table, lock_vtune, kvco = trim_lock_point(
        corner, workdir, band, first, slope, tuning)
    hold = hold_run(corner, workdir, band, vtune, trim, trim_raw)
    params, held_zero = model_parameters(corner, workdir, table, tank_swing(trim), tank_dc)
    figures = trim_figures(trim, vdd, held_zero)
    drift_per_cycle = hold.drift
    model_vtune = vtune_for(table, band, hold.frequency, vdd)

    # Settling run from lock at the stand-in's own 3.2 GHz, or the whole transistor run in its
    # place, each with a step of the reference edge
    if args.full:
        run = "whole transistor run"
        require_steady_swing(hold.trend)
        held = {"xpll.sp": figures["level"], "xpll.sn": figures["level"]}
        instants, phase, vectors, edges, _ = transistor_run(
            corner, workdir, band, hold.vectors, hold.raw, hold.frequency, figures,
            figures["lock_point"], held, args.cycles, STEP)
        zero = tank_crossings(vectors)
        start_vtune, start_c1 = model_vtune, model_vtune
    else:
        run = "settling run"
        instants, phase, vectors, edges = settling_run(corner, workdir, table, band, lock_vtune,
                                                       figures, args.cycles)
        # A poor estimate of the lock point leaves too small a step, so the run is repeated
        # from the lock point it found
        if abs(phase[LEAD_CYCLES] - phase[-1]) < SMALLEST_STEP:
            print(f"settling run: a step of {abs(phase[LEAD_CYCLES] - phase[-1]) * 1e12:.1f} ps, "
                  "run again", flush=True)
            figures = dict(figures, lock_point=float(phase[-1]))
            instants, phase, vectors, edges = settling_run(corner, workdir, table, band,
                                                           lock_vtune, figures, args.cycles)
        zero = None
        start_vtune, start_c1 = lock_vtune, lock_vtune
    lock_point = float(phase[-1])
    pre_error, pre_vtune, pre_c1 = state_before_step(vectors, instants, phase, edges, lock_point,
                                                     zero)
    if args.full:
        pre_vtune, pre_c1 = model_vtune + pre_vtune - vtune, model_vtune + pre_c1 - vtune
    instants, phase = instants[LEAD_CYCLES:], phase[LEAD_CYCLES:]
    lock_error, start_error, drift = settled_figures(instants, phase)
    error = phase - lock_point
    write_record(workdir / ("full.csv" if args.full else "settling.csv"), instants, error)
    print(f"{run}: {phase.size} samples from the step, drift {drift * 1e12:.3f} ps over the "
          f"last {SETTLED_CYCLES}", flush=True)
    power = None
    if args.full:
        power = loopmeas.average_power(vectors["time"], vectors["i(vsupply)"], vdd,
                                       instants[-SETTLED_CYCLES], instants[-1])

    # Ten cycles on transistors from lock, after a step of the reference edge
    if not args.full:
        require_steady_swing(hold.trend)
        held = held_in_lock(vectors, instants)
        short_instants, short_phase, short, short_edges, counts_in_periods = transistor_run(
            corner, workdir, band, hold.vectors, hold.raw, hold.frequency, figures, lock_point,
            held, TRANSISTOR_CYCLES, TRANSISTOR_OFFSET)
        short_pre, short_vtune, short_c1 = state_before_step(
            short, short_instants, short_phase, short_edges, lock_point, tank_crossings(short))
        counted = cycles_between(tank_crossings(short), short_instants[LEAD_CYCLES:])
        short_instants = short_instants[LEAD_CYCLES:]
        short_error = short_phase[LEAD_CYCLES:] - lock_point
        write_record(workdir / "transistor.csv", short_instants, short_error)
        power = loopmeas.average_power(short["time"], short["i(vsupply)"], vdd,
                                       short_instants[0], short_instants[-1])

    print(f"band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"preset_ghz = {trimmed_hz / 1e9:.5f}")
    print(f"hold_ghz = {hold.frequency / 1e9:.5f}")
    print(f"hold_swing_trend_pct = {100 * hold.trend:.4f}")
    print(f"lock_vtune_v = {lock_vtune:.4f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"settling_start_vtune_v = {start_vtune:.4f}")
    print(f"settling_start_c1_v = {start_c1:.4f}")
    print(f"settling_step_vtune_v = {pre_vtune:.4f}")
    print(f"settling_step_c1_v = {pre_c1:.4f}")
    print(f"settling_step_error_ps = {pre_error * 1e12:.3f}")
    print(f"expected_lock_point_ps = {figures['lock_point'] * 1e12:.2f}")
    print(f"lock_point_ps = {lock_point * 1e12:.2f}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}", flush=True)

    # Model from the same state and step
    settled_model = model_record(params, band, pre_error, pre_vtune, pre_c1, STEP,
                                 phase.size, workdir / "model0")
    settled_model = settled_model - settled_model[-1]
    count = min(error.size, settled_model.size)
    write_record(workdir / "model.csv", instants[:count], settled_model[:count])
    agreement = model.agreement_pct(instants[:count] - instants[0], settled_model[:count],
                                    error[:count])
    model_drift = loopmeas.drift(instants[:count], settled_model[:count], SETTLED_CYCLES)
    beyond = loopmeas.drift(instants[:count], error[:count] - settled_model[:count],
                            SETTLED_CYCLES)
    print(f"model_drift_ps = {model_drift * 1e12:.3f}")
    print(f"drift_beyond_model_ps = {beyond * 1e12:.3f}")
    print(f"agreement_pct = {agreement:.2f}")

    if not args.full:
        # The transistor run and its model start from the trim's vtune, residual included, and
        # from the state that the lead-in left
        short_model = model_record(params, band, short_pre, model_vtune + short_vtune - vtune,
                                   model_vtune + short_c1 - vtune, TRANSISTOR_OFFSET,
                                   short_error.size, workdir / "model1")
        count = min(short_error.size, short_model.size)
        write_record(workdir / "model_transistor.csv", short_instants[:count], short_model[:count])
        gap = np.max(np.abs(short_model[:count] - short_error[:count])) / abs(short_error[0])
        inside, outside = counts_in_periods
        in_dead_zone = int(np.count_nonzero((inside == 1) & (outside == 0)))
        mine = loopmeas.correction(short_error[:count], drift_per_cycle)
        theirs = loopmeas.correction(short_model[:count], drift_per_cycle)
        print(f"transistor_step_vtune_v = {short_vtune:.4f}")
        print(f"transistor_step_c1_v = {short_c1:.4f}")
        print(f"transistor_step_error_ps = {short_pre * 1e12:.3f}")
        print(f"held_sp_v = {held['xpll.sp']:.4f}")
        print(f"held_sn_v = {held['xpll.sn']:.4f}")
        print(f"transistor_start_ps = {short_error[0] * 1e12:.2f}")
        print(f"transistor_end_ps = {short_error[-1] * 1e12:.2f}")
        print(f"free_drift_ps_per_cycle = {drift_per_cycle * 1e12:.3f}")
        print(f"transistor_correction_ps = {mine * 1e12:.3f}")
        print(f"model_correction_ps = {theirs * 1e12:.3f}")
        print(f"transistor_gap_pct = {100 * gap:.2f}")
        print(f"correction_ratio = "
              f"{loopmeas.correction_ratio(short_error[:count], short_model[:count], drift_per_cycle, count - 1):.3f}")
        print(f"reference_periods = {inside.size}")
        # periods with one div32 edge within the limit of their reference edge and none elsewhere
        print(f"div32_edges_in_dead_zone = {in_dead_zone}")
        print(f"vco_cycles_per_reference = {np.mean(counted):.3f}")
        if in_dead_zone != inside.size:
            print(f"loop bench: the transistor run's reference periods held {inside.tolist()} div32 "
                  f"edges within {DIVIDER_LIMIT * 1e12:.0f} ps of their edge and "
                  f"{outside.tolist()} elsewhere", file=sys.stderr)

    require_settled(beyond, run)


def main(argv):
    parser = argparse.ArgumentParser(prog="characterise.py loop", description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="one whole transistor run in place of the settling and ten-cycle runs")
    parser.add_argument("--cycles", type=int, help="reference cycles of the settling or whole run")
    args = parser.parse_args(argv)
    # make loop-full reaches the whole run through signoff, which passes no arguments
    if os.environ.get("LOOP_RUN") == "full":
        args.full = True
    if args.cycles is None:
        args.cycles = FULL_CYCLES if args.full else SETTLING_CYCLES
    if args.cycles <= SETTLED_CYCLES:
        parser.error(f"--cycles must exceed {SETTLED_CYCLES}")
    started = clock.time()
    code = 0
    try:
        loop_bench(args)
    except (BenchError, loopmeas.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        code = 1
    print(f"wall_min = {(clock.time() - started) / 60:.1f}")
    return code
