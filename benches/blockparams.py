"""Block parameters of the loop model, measured at one corner in the calling bench's own run."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from figures import FigureError, parse_figures  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, signoff_corner, simulations_at_once  # noqa: E402

REFERENCE_PERIOD = 10e-9
VCO_HZ = 3.2e9
VCO_PERIOD = 1 / VCO_HZ
EDGE = 100e-12                   # reference and divider edges in every bench
SOURCE_OHMS = 50
SWING = 0.8                      # regulated differential peak of the oscillator
# The tank stand-in's source resistance is the reactance of the tank capacitance at 3.2 GHz,
# as in the loop bench's settling run, because the sampler's hold capacitors charge from that
# capacitance. The 200 ohm of the tank's resonance let the sampler's own kick into the tank
# waveform and read the held slope 14% high at ff.
TANK_OHMS = 20
JOBS = simulations_at_once()

# PFD CYCLES
# Each cycle gets its own edge spacing (positive when div32 is late, so UP is wide), and the
# activity latch is read and then cleared within the cycle. The track cycles start once the
# ramp reference, clocked by ref, has settled, and both clocks run at zero spacing until then.
# The track dead zone comes from fll_cp's charge at its own current, which a long pulse of
# each side gives, so the pump's pulse loss counts.
PFD_FIRST = 3e-9
PFD_ACQUIRE = [0, 40, -40, 50, -50, 60, -60, 70, -70, 80, -80, 90, -90, 100, -100, 120, -120,
               150, -150, 300, -300]
PFD_TRACK_FIRST = 1.003e-6
PFD_TRACK = [0, 300, -300, 700, -700, 800, -800]
PFD_PLATEAU = 3000               # ps, the long pulse of each side
PFD_PLATEAU_WINDOW = (1.2e-9, 2.6e-9)
PFD_IDLE_WINDOW = (4.8e-9, 5.8e-9)
PFD_READ = 6.0e-9                # after the edge, when fll_act is read
PFD_CLEAR = 6.5e-9               # after the edge, clear asserted for 1 ns
PFD_STEP = 10e-12                # every width within 0.6 ps of a 2 ps run, at a sixth of the CPU
PFD_FINE_SPAN = (-0.5e-9, 1.5e-9)
PFD_COARSE_STEP = 200e-12        # between the cycles, where only the ramp reference moves
DEAD_ZONE_ACQUIRE_ERROR = 300
DEAD_ZONE_TRACK_ERRORS = (700, 800)
MINIMUM_PULSE = 20e-12           # narrower track pulses are not used for the dead zone

def supplied_reference(vdd, cells):
    """Supply, bias_gen and the 100 MHz reference through its source resistance."""
    return [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        bias_line(cells),
        f"Vreference reference 0 PULSE(0 {vdd} {DETECTOR_FIRST:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})",
        f"Rreference reference ref_in {SOURCE_OHMS}",
    ]


# DETECTOR
# The tank runs 6.25 MHz above 3.2 GHz, so each reference edge samples it a sixteenth of a
# VCO period later than the last, and 16 cycles sweep a whole period.
PHASE_STEPS = 16
DETECTOR_FIRST = 2e-9
DETECTOR_SETTLE = 3              # cycles before the first held sample is used
# Fine steps only from each reference edge through samp's track pulse (0.4 to 0.65 ns after it
# at tt) and the hold, coarse between. Against 6.25 ps throughout, the held slope moved by 0.3%
# and the run took 45% less CPU.
DETECTOR_TRACK = (0.1e-9, 1.2e-9)
DETECTOR_BREAK = 2 * VCO_PERIOD / 50
DETECTOR_STEP = 2 * VCO_PERIOD / 50
SAMPLE_DELAY_SPREAD = 10e-12    # samp's edge moves only with the switches' load over the phase
# The pump's staircase holds each differential level for PUMP_CYCLES reference cycles and
# measures the last. The levels run as a power of 1.5 of their index, so the smallest, near 0.1 V,
# gives the slope at zero that the small-signal figures use, and the steps grow towards the
# swing, where the curve flattens. A step of the staircase is a small part of the whole swing,
# so the pump's settling error after each step stays a share of that step.
PUMP_LEVELS = 4                  # a side of zero, each gear
PUMP_SPACING = 1.5
PUMP_CYCLES = 2
PUMP_FINE_SPAN = (-0.3e-9, 1.2e-9)   # about each reference edge, where the window and inputs switch
PUMP_FINE_STEP = 20e-12
PUMP_COARSE_STEP = 200e-12
# DETECTOR OFFSET
# The tank runs at exactly 3.2 GHz and the reference edges dwell at two sampling phases either
# side of the held sample's zero, with out held at levels across the control window in each
# gear. The normal gear climbs the levels and the gear comes back down them, so every step of
# out is one level. The dump follower of the pump slews out's steps at about 5 mV/ns, so each
# level starts with lead-in cycles that are not measured.
OFFSET_LEVELS = 5
OFFSET_MARGIN = 0.35             # control window is this far inside both rails
OFFSET_PHASES = (-6e-12, 6e-12)  # about the held sample's zero
OFFSET_LEAD = 8
OFFSET_CYCLES = 3                # at each phase, the last one measured
OFFSET_HOLD_READ = 3e-9          # after the edge, well inside the pump window
# DIVIDER
DIVIDER_STOP = 36e-9
DIVIDER_FROM = 12e-9


# RUNS

def header_lines(corner, title):
    return [title, f".include {corner.header}", f".include {corner.netlist}", ""]


def transient(step, stop, raw, saved):
    return [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saved)}",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"write {raw} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def simulate(workdir, name, text, saved=None, stop=None):
    """Run one deck. A transient returns its saved vectors, any other run its printed lines."""
    workdir = Path(workdir)
    raw = workdir / f"{name}.raw"
    text = text.replace("RAWFILE", str(raw))
    if raw.exists():
        raw.unlink()
    if saved is None:
        return spice.run(workdir, name, text)
    spice.run(workdir, name, text)
    if not raw.exists():
        raise BenchError(f"{name} wrote no raw file")
    return read_transient(raw, saved, stop, name)


def read_transient(raw, saved, stop, name):
    """Saved vectors of a finished transient, which must have reached its stop time."""
    try:
        vectors = loopmeas.read_raw(raw, ["time"] + saved)
    except loopmeas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from error
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {vectors['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return vectors


def printed(output, names, run):
    try:
        return parse_figures(output, names)
    except FigureError as error:
        raise BenchError(f"{run}: {error}") from error


# WAVEFORM HELPERS

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def edge_train(edges, vdd, width=REFERENCE_PERIOD / 2 - EDGE):
    """PWL points of a clock with a rising edge (centre of its ramp) at each given time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + EDGE / 2 + width, vdd), (edge + 1.5 * EDGE + width, 0.0)]
    return points


def time_above(time, signal, level, start, stop):
    """Time the signal spends above the level between start and stop, edges interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise BenchError(f"no waveform from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    total = 0.0
    for index in range(grid.size - 1):
        low, high = values[index], values[index + 1]
        span = grid[index + 1] - grid[index]
        if low >= 0 and high >= 0:
            total += span
        elif low > 0 or high > 0:
            total += span * max(low, high) / abs(high - low)
    return total


def level_at(time, signal, instants):
    return np.interp(instants, time, signal)


# PFD_DZ

def pfd_schedule():
    """First edge, edge spacing and mode of every measured cycle."""
    track = [0] + PFD_TRACK + [PFD_PLATEAU, -PFD_PLATEAU]
    errors = PFD_ACQUIRE + track
    acquire = [True] * len(PFD_ACQUIRE) + [False] * len(track)
    edges = np.concatenate((PFD_FIRST + REFERENCE_PERIOD * np.arange(len(PFD_ACQUIRE)),
                            PFD_TRACK_FIRST + REFERENCE_PERIOD * np.arange(len(track))))
    return edges, np.array(errors) * 1e-12, np.array(acquire)


def pfd_deck(corner, cells):
    """Both clocks through 50 ohm, one edge spacing a cycle, loaded by fll_cp in its own gear."""
    vdd = corner.vdd
    edges, errors, acquire = pfd_schedule()
    waiting = np.arange(edges[len(PFD_ACQUIRE) - 1] + REFERENCE_PERIOD, PFD_TRACK_FIRST - 1e-12,
                        REFERENCE_PERIOD)
    reference = np.sort(np.concatenate((edges + np.maximum(-errors, 0), waiting)))
    divider = np.sort(np.concatenate((edges + np.maximum(errors, 0), waiting)))
    stop = edges[-1] + REFERENCE_PERIOD
    mode = [(0.0, vdd if acquire[0] else 0.0)]
    clear = [(0.0, vdd), (1e-9, vdd), (1.1e-9, 0.0)]
    for index, edge in enumerate(edges):
        level = vdd if acquire[index] else 0.0
        if index and acquire[index] != acquire[index - 1]:
            # the mode changes a cycle after the last of the old, so the wait is spent in track
            switch = edges[index - 1] + REFERENCE_PERIOD - 3e-9
            mode += [(switch, mode[-1][1]), (switch + 0.1e-9, level)]
        start = edge + PFD_CLEAR
        clear += [(start, 0.0), (start + 0.1e-9, vdd), (start + 1e-9, vdd), (start + 1.1e-9, 0.0)]
    spans = [(edge + PFD_FINE_SPAN[0], edge + abs(error) + PFD_FINE_SPAN[1])
             for edge, error in zip(edges, errors)]
    lines = header_lines(corner, "pfd_dz dead zones and activity threshold") + [
        f"Vsupply vdd 0 {vdd}",
        f"Vreference reference 0 {pwl(edge_train(reference, vdd))}",
        f"Rreference reference ref {SOURCE_OHMS}",
        f"Vdivider divider 0 {pwl(edge_train(divider, vdd))}",
        f"Rdivider divider div32 {SOURCE_OHMS}",
        f"Vacquire acquire 0 {pwl(mode)}",
        f"Vclear clear 0 {pwl(clear)}",
        f"Ven en 0 {vdd}",
        "Xpfd vdd 0 ref div32 up dn acquire fll_act clear 0 pfd_dz",
        "",
        "* LOADS",
        bias_line(cells),
        f"Vtune vtune 0 {vdd / 2}",
        f"Vc1 c1 0 {vdd / 2}",
        "Xpump vdd 0 up dn en acquire vtune c1 ib_cp fll_cp",
        "Cact fll_act 0 5f",
        *spice.fine_steps(spans, PFD_STEP),
        "",
    ]
    saved = ["v(up)", "v(dn)", "v(fll_act)", "v(ref)", "v(div32)", "i(vtune)", "i(vc1)"]
    return "\n".join(lines + transient(PFD_COARSE_STEP, stop, "RAWFILE", saved)) + "\n", saved, stop


def pfd_cycles(vectors, vdd):
    """Output widths, pump charge, pump current and latch state of every cycle of the PFD run.

    current is the pump's mean output current over the plateau window less its idle current
    later in the cycle, which only the long pulses use.
    """
    edges, errors, acquire = pfd_schedule()
    time = vectors["time"]
    pump = vectors["i(vtune)"] + vectors["i(vc1)"]
    rows = []
    for edge, error, mode in zip(edges, errors, acquire):
        start, stop = edge - 1e-9, edge + PFD_READ - 0.2e-9
        up = time_above(time, vectors["v(up)"], vdd / 2, start, stop)
        dn = time_above(time, vectors["v(dn)"], vdd / 2, start, stop)
        inside = (time >= start) & (time <= stop)
        charge = float(np.trapezoid(pump[inside], time[inside]))
        levels = []
        for begin, end in (PFD_PLATEAU_WINDOW, PFD_IDLE_WINDOW):
            window = (time >= edge + begin) & (time <= edge + end)
            levels.append(float(np.trapezoid(pump[window], time[window])) / (end - begin))
        active = level_at(time, vectors["v(fll_act)"], edge + PFD_READ) > vdd / 2
        cleared = level_at(time, vectors["v(fll_act)"], edge + REFERENCE_PERIOD - 0.5e-9) < vdd / 2
        rows.append({"acquire": bool(mode), "error": float(error), "up": up, "dn": dn,
                     "charge": charge, "current": levels[0] - levels[1], "active": bool(active),
                     "cleared": bool(cleared)})
    return rows


def pfd_figures(rows):
    """Dead zones, activity threshold and the acquire offset from the PFD cycles."""
    def row(acquire, error):
        for entry in rows:
            if entry["acquire"] == acquire and abs(entry["error"] - error * 1e-12) < 1e-15:
                return entry
        raise BenchError(f"no PFD cycle at {error} ps in {'acquire' if acquire else 'track'}")

    def dead_zone(acquire, error):
        up = row(acquire, error)
        dn = row(acquire, -error)
        return error * 1e-12 - (up["up"] - up["dn"]), error * 1e-12 - (dn["dn"] - dn["up"])

    def pump_current(sign):
        # i(vtune) and i(vc1) flow into the holding sources, so UP reads negative
        current = sign * -row(False, sign * PFD_PLATEAU)["current"]
        if not current > 0:
            raise BenchError(f"fll_cp's {'up' if sign > 0 else 'dn'} current in track is "
                             f"{current:.3g} A, not positive")
        return current

    def track_zones(sign):
        # an error inside the dead zone gives no pulse and only a bound, so it is left out
        current = pump_current(sign)
        quiet = row(False, 0)["charge"]
        zones = []
        for error in DEAD_ZONE_TRACK_ERRORS:
            width = sign * -(row(False, sign * error)["charge"] - quiet) / current
            if width < -MINIMUM_PULSE:
                raise BenchError(f"a {'late' if sign > 0 else 'early'} divider of {error} ps "
                                 f"moved fll_cp's charge the wrong way")
            if width >= MINIMUM_PULSE:
                zones.append(error * 1e-12 - width)
        if not zones:
            raise BenchError(f"the track dead zone is wider than {max(DEAD_ZONE_TRACK_ERRORS)} ps")
        return zones

    def threshold(sign):
        errors = sorted(abs(error) for error in PFD_ACQUIRE if error * sign > 0)
        quiet = [error for error in errors if not row(True, sign * error)["active"]]
        active = [error for error in errors if row(True, sign * error)["active"]]
        if not quiet or not active or max(quiet) > min(active):
            raise BenchError(f"fll_act in acquire does not switch once over {errors} ps "
                             f"(quiet at {quiet}, set at {active})")
        return (max(quiet) + min(active)) / 2 * 1e-12

    for entry in rows:
        if not entry["cleared"]:
            raise BenchError(f"fll_act stayed set after clear at {entry['error'] * 1e12:.0f} ps")
    acquire_up, acquire_dn = dead_zone(True, DEAD_ZONE_ACQUIRE_ERROR)
    track_up = track_zones(1)
    track_dn = track_zones(-1)
    zero = row(True, 0)
    slope = (row(True, 100)["charge"] - row(True, -100)["charge"]) / 200e-12
    if slope >= 0:
        raise BenchError("the helper pump does not pull vtune down for a late divider")
    return {
        "pfd_dead_zone_acquire_s": max(abs(acquire_up), abs(acquire_dn)),
        "pfd_dead_zone_track_up_s": min(track_up),
        "pfd_dead_zone_track_dn_s": min(track_dn),
        "pfd_dead_zone_track_s": min(track_up + track_dn),
        "pfd_dead_zone_track_max_s": max(track_up + track_dn),
        "pfd_act_threshold_up_s": threshold(1),
        "pfd_act_threshold_dn_s": threshold(-1),
        "pfd_act_at_zero": float(row(True, 0)["active"] or row(False, 0)["active"]),
        "pfd_track_quiet_charge_c": max(abs(row(False, error)["charge"]) for error in (0, 300, -300)),
        "pfd_track_pulse_up_s": row(False, max(DEAD_ZONE_TRACK_ERRORS))["up"],
        "pfd_track_pulse_dn_s": row(False, -max(DEAD_ZONE_TRACK_ERRORS))["dn"],
        "pfd_track_charge_up_c": -row(False, max(DEAD_ZONE_TRACK_ERRORS))["charge"],
        "pfd_track_charge_dn_c": row(False, -max(DEAD_ZONE_TRACK_ERRORS))["charge"],
        "fll_offset_acquire_s": -zero["charge"] / slope,
    }


# SUBCIRCUITS

def subcircuit_ports(text, cell):
    """Port list of a subcircuit in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            ports = fields[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"the netlist has no subcircuit {cell}")


def instance(text, cell, name, nodes):
    """Instance line that wires ports by name, so a port added to a cell gets its own node."""
    ports = subcircuit_ports(text, cell)
    wired = [nodes.get(port, f"{name.lower()}_{port}") for port in ports]
    return f"{name} {' '.join(wired)} {cell}"


def bias_line(text, supply="vdd"):
    return instance(text, "bias_gen", "Xbias", {"vdd": supply, "vss": "0", "en": "en",
                                                "ib_vco": "ib_vco", "ib_buf": "ib_buf",
                                                "ib_pump": "ib_pump", "ib_cp": "ib_cp"})


# DETECTOR

def detector_deck(corner, cells, swing, tank_dc):
    """ref_buf, sampler and pump on a tank stand-in that slips one step of phase a cycle.

    The stand-in sits at the tank's own DC level, because the held common mode, and with it the
    headroom of the pump's input tails, follows the tank's.
    """
    vdd = corner.vdd
    cycles = DETECTOR_SETTLE + PHASE_STEPS + 1
    stop = DETECTOR_FIRST + cycles * REFERENCE_PERIOD
    frequency = VCO_HZ + 1 / (PHASE_STEPS * REFERENCE_PERIOD)
    lines = header_lines(corner, "sampler held sample over one VCO period") + [
        *supplied_reference(vdd, cells),
        *sampled_tank(cells, swing, tank_dc, frequency),
        "Xpump vdd 0 sp sn gate en 0 out ib_pump gm_pump",
        f"Vout out 0 {vdd / 2}",
        f".ic v(sp)={tank_dc:.6g} v(sn)={tank_dc:.6g}",
        "",
        "* FINE STEPS THROUGH EACH SAMPLE",
        *spice.fine_steps([(DETECTOR_FIRST + cycle * REFERENCE_PERIOD + DETECTOR_TRACK[0],
                            DETECTOR_FIRST + cycle * REFERENCE_PERIOD + DETECTOR_TRACK[1])
                           for cycle in range(cycles)], DETECTOR_BREAK),
        "",
    ]
    saved = ["v(p)", "v(n)", "v(samp)", "v(sp)", "v(sn)", "v(gate)", "i(vout)"]
    return "\n".join(lines + transient(DETECTOR_STEP, stop, "RAWFILE", saved)) + "\n", saved, stop


def sampled_tank(cells, swing, tank_dc, frequency):
    """A tank stand-in through the tank's source resistance, with ref_buf and the sampler on it."""
    return [
        f"Vtank_p tank_p 0 SIN({tank_dc:.6g} {swing / 2} {frequency:.9e})",
        f"Vtank_n tank_n 0 SIN({tank_dc:.6g} {-swing / 2} {frequency:.9e})",
        f"Rtank_p tank_p p {TANK_OHMS}",
        f"Rtank_n tank_n n {TANK_OHMS}",
        reference_buffer(cells),
        "Cref_clk ref_clk 0 30f",
        instance(cells, "sampler", "Xsampler", {"p": "p", "n": "n", "samp": "samp",
                                                "samp_b": "samp_b", "sp": "sp", "sn": "sn",
                                                "vss": "0"}),
    ]


def reference_buffer(cells):
    return instance(cells, "ref_buf", "Xbuffer", {"vdd": "vdd", "vss": "0", "ref_in": "ref_in",
                                                  "ref_clk": "ref_clk", "samp": "samp",
                                                  "samp_b": "samp_b", "gate": "gate"})


def held_common_mode(vectors, vdd):
    """Mean of the two hold nodes over each hold, from 1 ns after samp falls to the next edge."""
    time = vectors["time"]
    instants = loopmeas.crossings(time, vectors["v(samp)"], vdd / 2, rising=False)
    instants = instants[instants > DETECTOR_FIRST + DETECTOR_SETTLE * REFERENCE_PERIOD]
    levels = []
    for instant in instants:
        start = instant + 1e-9
        stop = instant + REFERENCE_PERIOD - 1.5e-9
        inside = (time >= start) & (time <= stop)
        if stop > time[-1] or np.count_nonzero(inside) < 2:
            continue
        middle = (vectors["v(sp)"][inside] + vectors["v(sn)"][inside]) / 2
        levels.append(float(np.trapezoid(middle, time[inside]) / (time[inside][-1] - time[inside][0])))
    if not levels:
        raise BenchError("no whole hold in the detector run")
    return min(levels), max(levels)


def held_samples(vectors, vdd):
    """Sampling phase (time since the tank's last rising zero crossing) and held voltage a cycle."""
    time = vectors["time"]
    zero = loopmeas.crossings(time, vectors["v(p)"] - vectors["v(n)"], 0.0)
    instants = loopmeas.crossings(time, vectors["v(samp)"], vdd / 2, rising=False)
    instants = instants[instants > DETECTOR_FIRST + DETECTOR_SETTLE * REFERENCE_PERIOD]
    instants = instants[instants + 1e-9 < time[-1]]
    if instants.size < PHASE_STEPS or zero.size < 2:
        raise BenchError(f"only {instants.size} samples held in the detector run")
    after_edge = (instants - DETECTOR_FIRST) % REFERENCE_PERIOD
    if np.any((after_edge < DETECTOR_TRACK[0]) | (after_edge > DETECTOR_TRACK[1])):
        raise BenchError(f"a sample is held {after_edge.max() * 1e9:.2f} ns after its reference "
                         f"edge, outside the run's fine steps")
    phases = []
    for instant in instants:
        before = zero[zero <= instant]
        if before.size == 0:
            raise BenchError("a sample was taken before the tank's first zero crossing")
        phases.append(instant - before[-1])
    held = level_at(time, vectors["v(sp)"] - vectors["v(sn)"], instants + 1e-9)
    return np.array(phases), held


def sine_fit(phases, held, period=VCO_PERIOD):
    """a, b and offset of a*sin(wt) + b*cos(wt) + offset through the held samples, and the
    largest residual. A sine that does not swing through zero fails."""
    phases = np.asarray(phases, dtype=float)
    held = np.asarray(held, dtype=float)
    omega = 2 * np.pi / period
    basis = np.column_stack([np.sin(omega * phases), np.cos(omega * phases), np.ones_like(phases)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    amplitude = math.hypot(a, b)
    if amplitude <= abs(offset) or amplitude < 1e-3:
        raise BenchError(f"the held sample does not swing through zero (amplitude {amplitude:.3g} V)")
    residual = held - basis @ np.array([a, b, offset])
    return float(a), float(b), float(offset), float(np.max(np.abs(residual)))


def held_slope(phases, held, period=VCO_PERIOD):
    """Slope and phase of the rising zero crossing of the held sample against sampling phase.

    A sine fitted over the whole period finds the crossing, and a cubic through the samples
    within a sixth of a period of it gives the slope there.
    """
    phases = np.asarray(phases, dtype=float)
    held = np.asarray(held, dtype=float)
    if phases.size < 8 or phases.size != held.size:
        raise BenchError("too few held samples to fit")
    a, b, offset, _ = sine_fit(phases, held, period)
    amplitude = math.hypot(a, b)
    omega = 2 * np.pi / period
    # a*sin(wt) + b*cos(wt) = A*sin(wt + angle), rising through -offset
    angle = math.atan2(b, a)
    crossing = (math.asin(-offset / amplitude) - angle) / omega % period
    distance = (phases - crossing + period / 2) % period - period / 2
    near = np.abs(distance) <= period / 6
    if np.count_nonzero(near) < 5:
        raise BenchError("too few held samples near the zero crossing")
    slope = np.polyfit(distance[near], held[near], 3)[2]
    if slope <= 0:
        raise BenchError("the held sample falls where the fit rises")
    return float(slope), float(crossing), float(amplitude)


def sample_delay(vectors, vdd, zero_phase, period=VCO_PERIOD):
    """Time from the pump window's close to the instant whose tank voltage the sample holds.

    The model's reference edge closes the pump window and starts the sample delay, so gate's
    fall is the reference here. The held sample is zero when the tank crossed zero zero_phase
    before samp fell, taken within half a VCO period, so the tank is read that much before it.
    """
    missing = [name for name in ("time", "v(gate)", "v(samp)") if name not in vectors]
    if missing:
        raise BenchError(f"the detector run saved no {', '.join(missing)}")
    time = vectors["time"]
    closes = loopmeas.crossings(time, vectors["v(gate)"], vdd / 2, rising=False)
    instants = loopmeas.crossings(time, vectors["v(samp)"], vdd / 2, rising=False)
    instants = instants[instants > DETECTOR_FIRST + DETECTOR_SETTLE * REFERENCE_PERIOD]
    if instants.size < PHASE_STEPS or closes.size == 0:
        raise BenchError(f"{instants.size} samples and {closes.size} window closes in the detector run")
    previous = np.searchsorted(closes, instants) - 1
    if np.any(previous < 0):
        raise BenchError("a sample falls before the first close of the pump window")
    lag = (zero_phase + period / 2) % period - period / 2
    delays = instants - lag - closes[previous]
    if np.ptp(delays) > SAMPLE_DELAY_SPREAD:
        raise BenchError(f"the sample delay moves by {np.ptp(delays) * 1e12:.1f} ps from cycle to cycle")
    delay = float(np.median(delays))
    if not 0 < delay < REFERENCE_PERIOD / 2:
        raise BenchError(f"the sample delay is {delay * 1e12:.1f} ps after the pump window closes")
    return delay


# PUMP

def pump_levels(swing):
    """Held differential levels of the staircase, rising from -swing to +swing through zero."""
    if not swing > 0:
        raise BenchError(f"the pump's staircase needs a positive swing, not {swing}")
    shares = (np.arange(1, PUMP_LEVELS + 1) / PUMP_LEVELS) ** PUMP_SPACING
    return np.concatenate((-swing * shares[::-1], [0.0], swing * shares))


def pump_schedule(swing):
    """Gear, held level and level index of each cycle, with None for a cycle not measured.

    The normal gear climbs the staircase and the gear comes back down it, so the gear switches
    at the top level, where a lead-in of one level's cycles takes up the switch.
    """
    levels = pump_levels(swing)
    order = list(range(levels.size))
    schedule = []
    for gear, indices in ((0, order), (1, order[::-1])):
        if gear:
            schedule += [(gear, levels[indices[0]], None)] * PUMP_CYCLES
        for index in indices:
            schedule += [(gear, levels[index], index)] * PUMP_CYCLES
    return schedule


def pump_deck(corner, cells, tank_dc, swing):
    """gm_pump with held inputs from sources about the tank's DC level, as the sampler holds them,
    its window from ref_buf, out held at mid-supply."""
    vdd = corner.vdd
    schedule = pump_schedule(swing)
    stop = DETECTOR_FIRST + len(schedule) * REFERENCE_PERIOD + 1e-9
    first_gear, first_held, _ = schedule[0]
    positive = [(0.0, tank_dc + first_held / 2)]
    negative = [(0.0, tank_dc - first_held / 2)]
    gear = [(0.0, vdd * first_gear)]
    for index, (high, held, _) in enumerate(schedule):
        # inputs change just after the reference edge, while the window is shut
        start = DETECTOR_FIRST + index * REFERENCE_PERIOD + 0.1e-9
        positive += [(start, positive[-1][1]), (start + 0.2e-9, tank_dc + held / 2)]
        negative += [(start, negative[-1][1]), (start + 0.2e-9, tank_dc - held / 2)]
        gear += [(start, gear[-1][1]), (start + 0.2e-9, vdd * high)]
    edges = DETECTOR_FIRST + REFERENCE_PERIOD * np.arange(len(schedule) + 1)
    lines = header_lines(corner, "gm_pump charge a reference period over a staircase of held levels") + [
        *supplied_reference(vdd, cells),
        reference_buffer(cells),
        "Cref_clk ref_clk 0 30f",
        f"Vsp sp 0 {pwl(positive)}",
        f"Vsn sn 0 {pwl(negative)}",
        f"Vgear gear 0 {pwl(gear)}",
        "Xpump vdd 0 sp sn gate en gear out ib_pump gm_pump",
        f"Vout out 0 {vdd / 2}",
        "",
        "* FINE STEPS ABOUT EACH REFERENCE EDGE",
        *spice.fine_steps([(edge + PUMP_FINE_SPAN[0], edge + PUMP_FINE_SPAN[1]) for edge in edges
                           if edge + PUMP_FINE_SPAN[1] < stop], PUMP_FINE_STEP),
        "",
    ]
    saved = ["v(gate)", "v(ref_in)", "i(vout)"]
    return "\n".join(lines + transient(PUMP_COARSE_STEP, stop, "RAWFILE", saved)) + "\n", saved, stop


def pump_charges(vectors, vdd, schedule):
    """Charge into out over each reference period of the run, from one edge to the next."""
    time = vectors["time"]
    edges = loopmeas.crossings(time, vectors["v(ref_in)"], vdd / 2)
    if edges.size < len(schedule):
        raise BenchError(f"{edges.size} reference edges in the pump run, {len(schedule)} expected")
    charges = []
    for start in edges[:len(schedule)]:
        stop = start + REFERENCE_PERIOD
        if stop > time[-1]:
            raise BenchError("the pump run ends inside its last cycle")
        inside = (time >= start) & (time <= stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        # i(vout) is positive when the pump sources current into out
        charges.append(float(np.trapezoid(np.interp(grid, time, vectors["i(vout)"]), grid)))
    return np.array(charges)


def pump_figures(vectors, vdd, swing):
    """Charge a reference period against the held level in each gear, the slopes at zero, and
    the window length."""
    schedule = pump_schedule(swing)
    levels = pump_levels(swing)
    charges = pump_charges(vectors, vdd, schedule)
    table = np.full((2, levels.size), np.nan)
    change = np.zeros((2, levels.size))
    for cycle, (gear, _, index) in enumerate(schedule):
        last = cycle + 1 == len(schedule) or schedule[cycle + 1] != schedule[cycle]
        if index is None or not last:
            continue
        table[gear, index] = charges[cycle]
        if PUMP_CYCLES > 1:
            change[gear, index] = abs(charges[cycle] - charges[cycle - 1])
    middle = PUMP_LEVELS
    smallest = levels[middle + 1]
    gm = (table[:, middle + 1] - table[:, middle - 1]) / (2 * smallest * REFERENCE_PERIOD)
    swing_gm = (table[:, -1] - table[:, 0]) / (2 * swing * REFERENCE_PERIOD)
    if not np.all(gm > 0) or not np.all(swing_gm > 0):
        raise BenchError(f"a positive held sample does not source current into out (gm {gm})")
    windows = []
    time = vectors["time"]
    rising = loopmeas.crossings(time, vectors["v(gate)"], vdd / 2, rising=True)
    falling = loopmeas.crossings(time, vectors["v(gate)"], vdd / 2, rising=False)
    for start in rising:
        after = falling[falling > start]
        if after.size:
            windows.append(after[0] - start)
    if len(windows) < 2:
        raise BenchError("the pump window did not open and close twice")
    figures = {
        "gm_normal_s": float(gm[0]),
        "gm_gear_s": float(gm[1]),
        "gm_gear_ratio": float(gm[1] / gm[0]),
        "gm_normal_swing_s": float(swing_gm[0]),
        "gm_gear_swing_s": float(swing_gm[1]),
        "gm_gear_swing_ratio": float(swing_gm[1] / gm[0]),
        "gm_offset_a": float(table[0, middle] / REFERENCE_PERIOD),
        # the last cycle's change from the one before, as a share of the gear's whole span
        "gm_settling_pct": float(100 * np.max(change / np.abs(table[:, -1:] - table[:, :1]))),
        "pump_window_s": float(np.median(windows)),
    }
    for index, level in enumerate(levels):
        figures[f"pump_held_v_{index}"] = float(level)
        figures[f"pump_charge_normal_c_{index}"] = float(table[0, index])
        figures[f"pump_charge_gear_c_{index}"] = float(table[1, index])
    return figures


# DETECTOR OFFSET

def offset_levels(vdd):
    return np.linspace(OFFSET_MARGIN, vdd - OFFSET_MARGIN, OFFSET_LEVELS)


def offset_schedule():
    """Gear, level index, phase index and whether measured, of every reference cycle."""
    cycles = []
    for gear, levels in ((0, range(OFFSET_LEVELS)), (1, range(OFFSET_LEVELS - 1, -1, -1))):
        for level in levels:
            cycles += [(gear, level, 0, False)] * OFFSET_LEAD
            for phase in range(len(OFFSET_PHASES)):
                cycles += [(gear, level, phase, False)] * (OFFSET_CYCLES - 1)
                cycles.append((gear, level, phase, True))
    return cycles


def sample_lag(vectors, vdd, crossing):
    """Time from a reference edge to the tank's rising zero crossing at which the held sample
    is zero, from the detector run, whose source edges sit on DETECTOR_FIRST's grid."""
    if "v(samp)" not in vectors:
        raise BenchError("the detector run saved no v(samp)")
    instants = loopmeas.crossings(vectors["time"], vectors["v(samp)"], vdd / 2, rising=False)
    instants = instants[instants > DETECTOR_FIRST + DETECTOR_SETTLE * REFERENCE_PERIOD]
    if instants.size == 0:
        raise BenchError("no sample in the detector run to time the sampling lag")
    falls = (instants - DETECTOR_FIRST - EDGE / 2) % REFERENCE_PERIOD
    return float(np.median(falls) - crossing)


def offset_edges(cycles, lag):
    """Reference edges of every cycle and one more, each put so that the tank's rising zero
    crossing comes lag after it at phase zero."""
    first = math.ceil((DETECTOR_FIRST + lag) / VCO_PERIOD) * VCO_PERIOD - lag
    shifts = [OFFSET_PHASES[phase] for _, _, phase, _ in cycles]
    shifts.append(shifts[-1])
    return np.array([first + index * REFERENCE_PERIOD + shift for index, shift in enumerate(shifts)])


def offset_deck(corner, cells, swing, tank_dc, lag):
    """ref_buf, sampler and gm_pump on a tank stand-in at 3.2 GHz, out held at each level in
    each gear."""
    vdd = corner.vdd
    cycles = offset_schedule()
    edges = offset_edges(cycles, lag)
    stop = edges[-1] + 0.5e-9
    levels = offset_levels(vdd)
    output = [(0.0, levels[cycles[0][1]])]
    gear = [(0.0, vdd * cycles[0][0])]
    for index, (high, level, _, _) in enumerate(cycles):
        # out and gear step after the sample, while the window is open
        start = edges[index] + 1.5e-9
        for points, value in ((output, levels[level]), (gear, vdd * high)):
            if points[-1][1] != value:
                points += [(start, points[-1][1]), (start + 0.2e-9, value)]
    lines = header_lines(corner, "sampler and gm_pump zero-charge phase in each gear across the window") + [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        bias_line(cells),
        f"Vreference reference 0 {pwl(edge_train(edges, vdd))}",
        f"Rreference reference ref_in {SOURCE_OHMS}",
        *sampled_tank(cells, swing, tank_dc, VCO_HZ),
        f"Vgear gear 0 {pwl(gear)}",
        "Xpump vdd 0 sp sn gate en gear out ib_pump gm_pump",
        f"Vout out 0 {pwl(output)}",
        f".ic v(sp)={tank_dc:.6g} v(sn)={tank_dc:.6g}",
        "",
        "* FINE STEPS THROUGH EACH SAMPLE",
        *spice.fine_steps([(edge + DETECTOR_TRACK[0], edge + DETECTOR_TRACK[1])
                           for edge in edges[:-1]], DETECTOR_BREAK),
        "",
    ]
    saved = ["v(ref_in)", "v(sp)", "v(sn)", "i(vout)"]
    return "\n".join(lines + transient(DETECTOR_STEP, stop, "RAWFILE", saved)) + "\n", saved, stop


def line_zero(phases, values, what):
    """Phase at which a straight line through the values crosses zero rising."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.size != values.size or np.ptp(phases) <= 0:
        raise BenchError(f"the {what} needs two sampling phases or more")
    slope, intercept = np.polyfit(phases, values, 1)
    if not slope > 0:
        raise BenchError(f"the {what} does not rise with the sampling phase")
    return float(-intercept / slope)


def offset_figures(vectors, vdd):
    """The detector's zero-charge phase in each gear at each level of out, as a time after the
    normal gear's held zero, and the largest gap between the two gears."""
    for name in ("time", "v(ref_in)", "v(sp)", "v(sn)", "i(vout)"):
        if name not in vectors:
            raise BenchError(f"the offset run saved no {name}")
    time = vectors["time"]
    cycles = offset_schedule()
    edges = loopmeas.crossings(time, vectors["v(ref_in)"], vdd / 2)
    period_charges = pump_charges(vectors, vdd, cycles)
    held = vectors["v(sp)"] - vectors["v(sn)"]
    charges = {}
    normal_held = ([], [])
    for index, (gear, level, phase, measured) in enumerate(cycles):
        if not measured:
            continue
        charges.setdefault((gear, level), ([], []))
        charges[(gear, level)][0].append(OFFSET_PHASES[phase])
        charges[(gear, level)][1].append(period_charges[index])
        if gear == 0:
            normal_held[0].append(OFFSET_PHASES[phase])
            normal_held[1].append(float(np.interp(edges[index] + OFFSET_HOLD_READ, time, held)))
    held_zero = line_zero(*normal_held, "held sample")
    figures = {}
    for index, level in enumerate(offset_levels(vdd)):
        offsets = [line_zero(*charges[(gear, index)], "pump's charge") - held_zero for gear in (0, 1)]
        figures[f"detector_v_{index}"] = float(level)
        figures[f"detector_offset_normal_s_{index}"] = offsets[0]
        figures[f"detector_offset_gear_s_{index}"] = offsets[1]
    gaps = [figures[f"detector_offset_normal_s_{index}"] - figures[f"detector_offset_gear_s_{index}"]
            for index in range(OFFSET_LEVELS)]
    figures["detector_gear_move_s"] = float(max(gaps, key=abs))
    return figures


# LOOP FILTER

FILTER_LOW_HZ = 1e3
FILTER_HIGH_HZ = 20e6
FILTER_HOLD_OHMS = 1e9


def filter_deck(corner, cells, level=None):
    """Admittance at vtune at a low and a high frequency in each gear, preset off, with vtune
    held at level (mid-window unless given)."""
    vdd = corner.vdd
    level = vdd / 2 if level is None else level
    lines = header_lines(corner, "loop_filter admittance at vtune") + [
        f"Vsupply vdd 0 {vdd}",
        "Vgear gear 0 0",
        "Vpreset preset 0 0",
        instance(cells, "loop_filter", "Xfilter", {"vdd": "vdd", "vss": "0", "vtune": "vtune",
                                                    "c1": "c1", "preset": "preset", "gear": "gear"}),
        "Iac 0 vtune DC 0 AC 1",
        f"Vhold hold 0 {level}",
        f"Rhold hold vtune {FILTER_HOLD_OHMS:g}",
        ".control",
        "set num_threads=1",
    ]
    for gear, gate in (("normal", 0), ("gear", vdd)):
        lines.append(f"alter vgear dc={gate}")
        for band, frequency in (("low", FILTER_LOW_HZ), ("high", FILTER_HIGH_HZ)):
            lines += [
                "op", *spice.operating_point(),
                f"ac lin 1 {frequency:g} {frequency:g}",
                "let zre = real(v(vtune))",
                "let zim = imag(v(vtune))",
                f"echo \"z_{gear}_{band}_re = $&zre\"",
                f"echo \"z_{gear}_{band}_im = $&zim\"",
            ]
    lines += [".endc", ".end"]
    names = [f"z_{gear}_{band}_{part}" for gear in ("normal", "gear") for band in ("low", "high")
             for part in ("re", "im")]
    return "\n".join(lines) + "\n", names


def filter_elements(low, high, low_hz=FILTER_LOW_HZ, high_hz=FILTER_HIGH_HZ, hold=FILTER_HOLD_OHMS):
    """R, C1 and C2 of a series R-C1 in parallel with C2, from its impedance at two frequencies.

    The low frequency gives C1 + C2. At the high one, C2 is the value for which the admittance
    left after C2 is exactly R in series with the rest of the capacitance. That value lies
    below the one that takes all the susceptance, where the rest would be a pure resistor.
    """
    admittance_low = 1 / complex(low) - 1 / hold
    admittance_high = 1 / complex(high) - 1 / hold
    total = admittance_low.imag / (2 * math.pi * low_hz)
    if not total > 0:
        raise BenchError(f"the filter shows no capacitance at {low_hz:g} Hz")
    omega = 2 * math.pi * high_hz

    def mismatch(c2):
        rest = 1 / (admittance_high - 1j * omega * c2)
        return -1 / rest.imag / omega - (total - c2)

    low_c2 = 0.0
    high_c2 = min(admittance_high.imag / omega, total) * (1 - 1e-9)
    if not high_c2 > 0 or mismatch(low_c2) * mismatch(high_c2) > 0:
        raise BenchError("the filter's impedance does not fit a series R-C1 beside C2")
    for _ in range(200):
        middle = (low_c2 + high_c2) / 2
        if mismatch(low_c2) * mismatch(middle) <= 0:
            high_c2 = middle
        else:
            low_c2 = middle
    c2 = (low_c2 + high_c2) / 2
    resistance = (1 / (admittance_high - 1j * omega * c2)).real
    if not resistance > 0:
        raise BenchError("the filter's zero resistor came out negative")
    return resistance, total - c2, c2


def filter_figures(values):
    elements = {}
    for gear in ("normal", "gear"):
        low = complex(values[f"z_{gear}_low_re"], values[f"z_{gear}_low_im"])
        high = complex(values[f"z_{gear}_high_re"], values[f"z_{gear}_high_im"])
        elements[gear] = filter_elements(low, high)
    resistance, c1, c2 = elements["normal"]
    return {
        "r_ohm": resistance,
        "c1_f": c1,
        "c2_f": c2,
        "r_gear_ohm": elements["gear"][0],
        "gear_r_factor": resistance / elements["gear"][0],
    }


# VARACTOR LOAD ON VTUNE

LOAD_HZ = 1e6                               # far above the hold resistor's corner


def vtune_load_deck(corner, cells):
    """Capacitance that the bank's varactor gates put on vtune, small-signal at mid-window."""
    vdd = corner.vdd
    biases = {"vdd": "vdd", "vss": "0", "en": "vdd"}
    bank = {"p": "tank", "n": "tank", "vtune": "vtune", "vss": "0"}
    for port in subcircuit_ports(cells, "vco_bank"):
        if port.startswith("vvar"):
            biases[port] = bank[port] = port
        elif port.startswith("b") and port[1:].isdigit():
            bank[port] = "0"
    lines = header_lines(corner, "varactor load on vtune") + [
        f"Vsupply vdd 0 {vdd}",
        f"Vtank tank 0 {vdd / 2}",
        instance(cells, "bias_gen", "Xbias", biases),
        instance(cells, "vco_bank", "Xbank", bank),
        "Iac 0 vtune DC 0 AC 1",
        f"Vhold hold 0 {vdd / 2}",
        f"Rhold hold vtune {FILTER_HOLD_OHMS:g}",
        ".control",
        "set num_threads=1",
        "op", *spice.operating_point(),
        f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
        "let zre = real(v(vtune))",
        "let zim = imag(v(vtune))",
        'echo "z_load_re = $&zre"',
        'echo "z_load_im = $&zim"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["z_load_re", "z_load_im"]


def vtune_load_figures(values, frequency=LOAD_HZ, hold=FILTER_HOLD_OHMS):
    admittance = 1 / complex(values["z_load_re"], values["z_load_im"]) - 1 / hold
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise BenchError("the bank shows no capacitance on vtune")
    return {"vtune_load_f": capacitance}


# HELPER PUMP
# One run sweeps vtune and c1 together from rail to rail in each gear, with up, dn or neither
# held high, so every output's current comes against its own output voltage. The levels fall on
# mid-window exactly, where the run gives the figures that the model took before the tables.
HELPER_STEPS = 36
HELPER_SIDES = (("up", 1, 0), ("dn", 0, 1), ("idle", 0, 0))
HELPER_GEARS = (("normal", 0), ("gear", 1))


def helper_levels(vdd):
    return vdd * np.arange(HELPER_STEPS + 1) / HELPER_STEPS


def helper_deck(corner, cells):
    """fll_cp with vtune and c1 swept together over the supply in each gear and state of up and
    dn. Each sweep writes its own raw file, named HELPERRAW_SIDE_GEAR in the text."""
    vdd = corner.vdd
    lines = header_lines(corner, "fll_cp output currents from rail to rail") + [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        bias_line(cells),
        "Vup up 0 0",
        "Vdn dn 0 0",
        "Vgear gear 0 0",
        f"Vlevel level 0 {vdd / 2}",
        "Vtune vtune level 0",
        "Vc1 c1 level 0",
        "Xhelper vdd 0 up dn en gear vtune c1 ib_cp fll_cp",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    # the sweeps' own raw files give every level's nodes for the rails' check, and this one
    # operating point gives the run's log the table that every run's check reads
    lines += ["op", *spice.operating_point()]
    for gear, high in HELPER_GEARS:
        lines.append(f"alter vgear dc={vdd * high}")
        for side, up, dn in HELPER_SIDES:
            lines += [f"alter vup dc={vdd * up}", f"alter vdn dc={vdd * dn}",
                      f"dc vlevel 0 {vdd} {vdd / HELPER_STEPS:.9g}",
                      f"write HELPERRAW_{side}_{gear} all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def helper_sweeps(corner, cells, workdir):
    """Currents into the holding sources of vtune and c1 over the levels, keyed by side and gear."""
    text = helper_deck(corner, cells)
    raws = {(side, gear): Path(workdir) / f"helper_{side}_{gear}.raw"
            for gear, _ in HELPER_GEARS for side, _, _ in HELPER_SIDES}
    for (side, gear), raw in raws.items():
        text = text.replace(f"HELPERRAW_{side}_{gear}", str(raw))
        if raw.exists():
            raw.unlink()
    spice.run(workdir, "helper", text)
    levels = helper_levels(corner.vdd)
    sweeps = {}
    for key, raw in raws.items():
        try:
            kinds = loopmeas.raw_variables(raw)
            vectors = loopmeas.read_raw(raw, list(kinds))
        except loopmeas.MeasureError as error:
            raise BenchError(f"helper sweep {key}: {error}") from error
        # the first vector is the sweep's scale
        scale = next(iter(kinds))
        try:
            spice.check_voltages({name: values for name, values in vectors.items()
                                  if kinds[name] == "voltage" and name != scale}, corner.vdd)
        except BenchError as error:
            raise BenchError(f"helper sweep {key}: {error}") from error
        swept = vectors[scale]
        if swept.size != levels.size or np.max(np.abs(swept - levels)) > 1e-6:
            raise BenchError(f"helper sweep {key} did not step through the {levels.size} levels")
        sweeps[key] = {"vtune": vectors["i(vtune)"], "c1": vectors["i(vc1)"]}
    return sweeps


def helper_table(sweeps, vdd):
    """fll_cp's up and dn currents of each output and gear at every level, and the mid-window
    figures with their checks.

    i(vtune) is the current into the holding source's positive terminal, so up (which sinks
    from the node) reads negative and dn (which sources into it) reads positive.
    """
    levels = helper_levels(vdd)
    rows = []
    for index in range(levels.size):
        values = {}
        for (side, gear), currents in sweeps.items():
            for output in ("vtune", "c1"):
                values[f"{side}_{gear}_{output}_a"] = float(currents[output][index])
        rows.append(values)
    figures = helper_figures(rows[HELPER_STEPS // 2])
    for index, level in enumerate(levels):
        figures[f"fll_cp_v_{index}"] = float(level)
        for name, value in helper_currents(rows[index]).items():
            figures[f"{name}_{index}"] = value
    return figures


def helper_figures(values):
    """Up and dn currents of each output, as magnitudes, and the share that goes to vtune."""
    figures = {}
    for gear, _ in HELPER_GEARS:
        for output in ("vtune", "c1"):
            idle = values[f"idle_{gear}_{output}_a"]
            up = idle - values[f"up_{gear}_{output}_a"]
            dn = values[f"dn_{gear}_{output}_a"] - idle
            if up <= 0 or dn <= 0:
                raise BenchError(f"fll_cp's {output} output in the {gear} gear has the wrong sign "
                                 f"(up {up:.3g} A, dn {dn:.3g} A)")
            figures[f"fll_up_{output}_{gear}_a"] = up
            figures[f"fll_dn_{output}_{gear}_a"] = dn
        total = sum(figures[f"fll_{side}_{output}_{gear}_a"] for side in ("up", "dn")
                    for output in ("vtune", "c1"))
        figures[f"fll_split_vtune_{gear}"] = (figures[f"fll_up_vtune_{gear}_a"]
                                              + figures[f"fll_dn_vtune_{gear}_a"]) / total
    return figures


def helper_currents(values):
    """fll_cp's up and dn currents of each output and gear, as helper_figures names them, but
    with no check of their sign, because a source runs out of headroom near the rails."""
    figures = {}
    for gear, _ in HELPER_GEARS:
        for output in ("vtune", "c1"):
            idle = values[f"idle_{gear}_{output}_a"]
            figures[f"fll_up_{output}_{gear}_a"] = idle - values[f"up_{gear}_{output}_a"]
            figures[f"fll_dn_{output}_{gear}_a"] = values[f"dn_{gear}_{output}_a"] - idle
    return figures


# WIDENED WINDOW
# The filter's gear switch must still work where acquisition takes vtune past the control
# window. fll_cp's outputs there come from its table.

def widened_ratios(middle, ends):
    """Each figure at each end as a share of its value at mid-window, in percent."""
    ratios = {}
    for end, figures in ends.items():
        for name, value in figures.items():
            if name not in middle or not middle[name] > 0:
                raise BenchError(f"{name} has no positive value at mid-window to compare with")
            ratios[f"{name}_{end}"] = 100 * value / middle[name]
    return ratios


def widened_window(corner, workdir, low, high):
    """The filter's resistors at vtune = low and high, against mid-window.

    Returns the ratios in percent, keyed by figure and end.
    """
    vdd = corner.vdd
    if not 0 <= low < vdd / 2 < high <= vdd:
        raise BenchError(f"the widened window {low:.3f} to {high:.3f} V does not hold mid-window")
    workdir, cells = run_folder(corner, workdir)
    results = {}
    for end, level in (("middle", vdd / 2), ("low", low), ("high", high)):
        text, names = filter_deck(corner, cells, level)
        elements = filter_figures(printed(simulate(workdir, f"filter_{end}", text), names,
                                          f"filter_{end}"))
        results[end] = {"r_ohm": elements["r_ohm"], "r_gear_ohm": elements["r_gear_ohm"]}
    middle = results.pop("middle")
    return widened_ratios(middle, results)


# DIVIDER

def run_folder(corner, workdir):
    """The run folder, made, and the corner's netlist text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        return workdir, Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {corner.netlist}: {error}") from error


def clock_lines(corner, cells, swing):
    """Supply, bias and clk_buf with its ADC load on a 3.2 GHz tank stand-in, giving clk_div."""
    vdd = corner.vdd
    return [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        bias_line(cells),
        f"Vtank_p tank_p 0 SIN({vdd / 2} {swing / 2} {VCO_HZ:.9e})",
        f"Vtank_n tank_n 0 SIN({vdd / 2} {-swing / 2} {VCO_HZ:.9e})",
        f"Rtank_p tank_p p {TANK_OHMS}",
        f"Rtank_n tank_n n {TANK_OHMS}",
        instance(cells, "clk_buf", "Xbuffer", {"vdd": "vdd", "vss": "0", "p": "p", "n": "n",
                                               "clk_out": "clk_out", "clk_div": "clk_div",
                                               "ib_buf": "ib_buf"}),
        "Cadc clk_out 0 200f",
    ]


def divider_deck(corner, cells, swing):
    """clk_buf and the three dividers on a 3.2 GHz tank stand-in, with the ADC load."""
    lines = header_lines(corner, "divider delay from the tank to div32") + [
        *clock_lines(corner, cells, swing),
        "Xdivide2 vdd 0 clk_div div2 0 div_tspc",
        "Xdivide4 vdd 0 div2 div4 0 div_tspc",
        "Xdivide32 vdd 0 div4 div32 0 div8",
        "Cdiv div32 0 20f",
        "",
    ]
    saved = ["v(p)", "v(n)", "v(clk_div)", "v(div2)", "v(div4)", "v(div32)"]
    return "\n".join(lines + transient(VCO_PERIOD / 50, DIVIDER_STOP, "RAWFILE", saved)) + "\n", \
        saved, DIVIDER_STOP


def chain_delay(stages, output, start_after):
    """Delay from the first stage's input edge to each output edge, traced back stage by stage.

    stages lists (input edges, input period) from the output back to the chain's input. Each
    output edge is traced to the last input edge before it, which is right while every
    stage's delay is shorter than its input period.
    """
    delays = []
    for edge in output[output > start_after]:
        moment = edge
        for inputs, period in stages:
            before = inputs[inputs < moment]
            if before.size == 0:
                break
            if moment - before[-1] >= period * 0.95:
                raise BenchError(f"a divider stage took {(moment - before[-1]) * 1e12:.0f} ps, "
                                 f"too close to its input period to trace")
            moment = before[-1]
        else:
            delays.append(edge - moment)
    if not delays:
        raise BenchError("no div32 edge could be traced back to the tank")
    return float(np.median(delays)), float(np.ptp(delays))


def divider_figures(vectors, vdd):
    time = vectors["time"]
    # clk_buf inverts, so clk_div rises about 0.1 ns after the tank's falling zero crossing
    tank = loopmeas.crossings(time, vectors["v(p)"] - vectors["v(n)"], 0.0, rising=False)
    edges = {name: loopmeas.crossings(time, vectors[f"v({name})"], vdd / 2)
             for name in ("clk_div", "div2", "div4", "div32")}
    if edges["div32"][edges["div32"] > DIVIDER_FROM].size == 0:
        raise BenchError("div32 has no rising edge in the divider run")
    stages = [(edges["div4"], 4 * VCO_PERIOD), (edges["div2"], 2 * VCO_PERIOD),
              (edges["clk_div"], VCO_PERIOD), (tank, VCO_PERIOD)]
    delay, spread = chain_delay(stages, edges["div32"], DIVIDER_FROM)
    return {"divider_delay_s": delay + VCO_PERIOD / 2, "divider_delay_spread_s": spread}



# REALIGNMENT
# realign is high for one reference period from 0.3 ns after a reference edge, as the logic's
# flop drives it. Each trial moves the reference by a quarter of a VCO period against the tank,
# so the mean over the four is the centre of the spread that the phase of the release gives.
LOGIC_DELAY = 0.3e-9
REALIGN_TRIALS = 4
REALIGN_FIRST = 10e-9
REALIGN_SPACING = 30e-9


def realign_schedule():
    """Reference edge before each hold, one trial each."""
    trials = np.arange(REALIGN_TRIALS)
    return REALIGN_FIRST + REALIGN_SPACING * trials + VCO_PERIOD * trials / REALIGN_TRIALS


def realign_deck(corner, cells, swing):
    """clk_buf and the dividers on the tank stand-in, held by realign and released."""
    vdd = corner.vdd
    points = [(0.0, 0.0)]
    for edge in realign_schedule():
        hold = edge + LOGIC_DELAY
        points += [(hold, 0.0), (hold + 20e-12, vdd), (hold + REFERENCE_PERIOD, vdd),
                   (hold + REFERENCE_PERIOD + 20e-12, 0.0)]
    stop = realign_schedule()[-1] + 2 * REFERENCE_PERIOD + 1e-9
    lines = header_lines(corner, "first div32 edge after realign") + [
        *clock_lines(corner, cells, swing),
        f"Vrealign realign 0 {pwl(points)}",
        "Crealign realign 0 30f",
        "Xdivide2 vdd 0 clk_div div2 realign div_tspc",
        "Xdivide4 vdd 0 div2 div4 realign div_tspc",
        "Xdivide32 vdd 0 div4 div32 realign div8",
        "Cdiv div32 0 20f",
        "",
    ]
    saved = ["v(div32)"]
    return "\n".join(lines + transient(VCO_PERIOD / 50, stop, "RAWFILE", saved)) + "\n", \
        saved, stop


def realign_offsets(edges, references):
    """First div32 edge after each release minus the reference edge after the release.

    references are the edges before each hold. div32 must not rise while the chain is held,
    which starts a nanosecond after the hold so that an edge already in the chain may pass.
    """
    offsets = []
    for edge in references:
        release = edge + REFERENCE_PERIOD + LOGIC_DELAY
        held = edges[(edges > edge + LOGIC_DELAY + 1e-9) & (edges < release)]
        if held.size:
            raise BenchError(f"div32 rose at {held[0] * 1e9:.2f} ns while realign held it")
        after = edges[edges > release]
        if after.size == 0:
            raise BenchError(f"div32 never rose after the release at {release * 1e9:.2f} ns")
        offset = after[0] - (edge + 2 * REFERENCE_PERIOD)
        if abs(offset) > REFERENCE_PERIOD / 4:
            raise BenchError(f"the first div32 edge after the release at {release * 1e9:.2f} ns "
                             f"is {offset * 1e9:.2f} ns from the next reference edge")
        offsets.append(offset)
    return np.array(offsets)


def realign_figures(vectors, vdd):
    edges = loopmeas.crossings(vectors["time"], vectors["v(div32)"], vdd / 2)
    offsets = realign_offsets(edges, realign_schedule())
    return {"realign_offset_s": float(np.mean(offsets)),
            "realign_offset_spread_s": float(np.ptp(offsets))}

# ALL BLOCKS

def measure_parameters(corner, workdir, swing=SWING, tank_dc=None, jobs=JOBS, track_only=False):
    """Every block parameter of the loop model at this corner, from runs made here and now.

    swing is the oscillator's differential peak that the tank stand-ins use. The held-sample
    slope scales with it, so a caller with a measured swing passes it in. tank_dc is the tank's
    DC level from the caller's own start-up run, at which the sampler and the pump's held inputs
    sit. track_only leaves out pfd_dz and the helper pump, which act only on errors beyond the
    track dead zone, and the detector's offset run, whose offset is constant in one gear at one
    lock point.
    """
    if tank_dc is None or not 0 < tank_dc < corner.vdd:
        raise BenchError(f"no tank level for the detector and pump runs (given {tank_dc})")
    workdir, cells = run_folder(corner, workdir)
    vdd = corner.vdd

    def transient_run(name, build, measure):
        def task():
            text, saved, stop = build()
            return measure(simulate(workdir, name, text, saved, stop), vdd)
        return task

    def printed_run(name, build, measure):
        def task():
            text, names = build()
            return measure(printed(simulate(workdir, name, text), names, name))
        return task

    def detector_measure(vectors, vdd):
        slope, crossing, amplitude = held_slope(*held_samples(vectors, vdd))
        low, high = held_common_mode(vectors, vdd)
        figures = {"held_slope_v_per_s": slope, "held_zero_phase_s": crossing,
                   "sample_delay_s": sample_delay(vectors, vdd, crossing),
                   "held_amplitude_v": amplitude, "held_gain": amplitude / swing,
                   "held_cm_low_v": low, "held_cm_high_v": high, "tank_dc_v": tank_dc}
        if not track_only:
            # the offset run puts its edges by the lag that this run measured
            lag = sample_lag(vectors, vdd, crossing)
            text, saved, stop = offset_deck(corner, cells, swing, tank_dc, lag)
            figures.update(offset_figures(simulate(workdir, "offset", text, saved, stop), vdd))
        return figures

    tasks = {
        "detector": transient_run("detector", lambda: detector_deck(corner, cells, swing, tank_dc),
                                  detector_measure),
        "pfd": transient_run("pfd", lambda: pfd_deck(corner, cells),
                             lambda vectors, vdd: pfd_figures(pfd_cycles(vectors, vdd))),
        "pump": transient_run("pump", lambda: pump_deck(corner, cells, tank_dc, swing),
                              lambda vectors, vdd: pump_figures(vectors, vdd, swing)),
        "divider": transient_run("divider", lambda: divider_deck(corner, cells, swing),
                                 divider_figures),
        "realign": transient_run("realign", lambda: realign_deck(corner, cells, swing),
                                 realign_figures),
        "filter": printed_run("filter", lambda: filter_deck(corner, cells), filter_figures),
        "helper": lambda: helper_table(helper_sweeps(corner, cells, workdir), vdd),
        "vtune_load": printed_run("vtune_load", lambda: vtune_load_deck(corner, cells),
                                  vtune_load_figures),
    }
    if track_only:
        del tasks["pfd"], tasks["helper"]
    figures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks.values()]
        try:
            for future in futures:
                figures.update(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    # The helper pump turns a track pulse into less charge than its width at the DC current.
    for side in () if track_only else ("up", "dn"):
        current = figures[f"fll_{side}_vtune_normal_a"] + figures[f"fll_{side}_c1_normal_a"]
        figures[f"fll_width_loss_{side}_s"] = (figures[f"pfd_track_pulse_{side}_s"]
                                               - figures[f"pfd_track_charge_{side}_c"] / current)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"block parameter {name} is {value}")
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: blockparams.py TANK_DC_V (the tank's DC level at the corner)", file=sys.stderr)
        return 2
    try:
        corner = signoff_corner()
        figures = measure_parameters(corner, corner.workdir / "blockparams", tank_dc=float(argv[0]))
    except (BenchError, ValueError) as error:
        print(f"blockparams failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
