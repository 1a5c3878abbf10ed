"""Measurements of the closed-loop transient: sampling-instant phase, lock error and power."""

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILE

def raw_header(path):
    """The bytes of an ngspice binary raw file, where its binary body starts, and its header's
    lines."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    return data, marker, data[:marker].decode("latin-1").splitlines()


def read_raw(path, names):
    """Read the named vectors of an ngspice binary raw file with one real transient plot."""
    data, marker, header = raw_header(path)

    points = variables = None
    columns = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            columns.append(fields[1].lower())
    if not points or not variables or len(columns) != variables:
        raise MeasureError(f"{path} has a garbled header")

    start = marker + len(b"Binary:\n")
    available = (len(data) - start) // 8
    if available < points * variables:
        raise MeasureError(f"{path} is cut short: {available} of {points * variables} values")
    body = np.frombuffer(data, dtype="<f8", count=points * variables, offset=start)
    table = body[: points * variables].reshape(points, variables)

    vectors = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path} has no vector {name}")
        vectors[name] = table[:, columns.index(key)].copy()
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"vector {name} holds values that are not finite")
    return vectors


def raw_variables(path):
    """Names and kinds (voltage, current, time and so on) of the vectors in a raw file, in order."""
    _, _, header = raw_header(path)
    kinds = {}
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path} has a garbled variable line: {line}")
            kinds[fields[1].lower()] = fields[2].lower()
    if not kinds:
        raise MeasureError(f"{path} lists no vectors")
    return kinds


# EDGES

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


# PHASE

def sampling_phase(zero_crossings, instants, period):
    """Time from the nearest rising zero crossing to each sampling instant, unwrapped.

    A positive value means the oscillator crossed zero before the sample was taken,
    so the oscillator is early. Slips of a whole period are kept, not folded away.
    """
    zero_crossings = np.asarray(zero_crossings, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if zero_crossings.size < 2 or instants.size < 1:
        raise MeasureError("too few edges to measure a phase")
    inside = (instants > zero_crossings[0]) & (instants < zero_crossings[-1])
    if not np.all(inside):
        raise MeasureError("a sampling instant lies outside the oscillator waveform")

    after = np.searchsorted(zero_crossings, instants)
    earlier = zero_crossings[after - 1]
    later = zero_crossings[after]
    nearest = np.where(instants - earlier <= later - instants, earlier, later)
    wrapped = instants - nearest
    return np.unwrap(wrapped * 2 * np.pi / period) * period / (2 * np.pi)


def lock_figures(phase, settled_cycles=30):
    """Lock error over the last cycles and the error the run started from, both against the last cycle."""
    phase = np.asarray(phase, dtype=float)
    if phase.size <= settled_cycles:
        raise MeasureError(f"{phase.size} reference cycles, more than {settled_cycles} needed")
    if not np.all(np.isfinite(phase)):
        raise MeasureError("the phase holds values that are not finite")
    final = phase[-1]
    lock_error = float(np.max(np.abs(phase[-settled_cycles:] - final)))
    start_error = float(abs(phase[0] - final))
    return lock_error, start_error


def drift(instants, phase, window=30):
    """Phase drift over the last window of samples: the fitted slope times the window's span."""
    instants = np.asarray(instants, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if instants.shape != phase.shape:
        raise MeasureError("instants and phase differ in length")
    if phase.size < window or window < 3:
        raise MeasureError(f"{phase.size} samples, {window} needed for the drift")
    instants, phase = instants[-window:], phase[-window:]
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(instants))):
        raise MeasureError("the phase holds values that are not finite")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("the sampling instants must increase")
    slope = np.polyfit(instants - instants[0], phase, 1)[0]
    return float(abs(slope) * (instants[-1] - instants[0]))


# TRANSISTOR RUN

def divider_edges_in_dead_zone(reference, divider, limit, period):
    """div32 edges within limit of each reference edge, and in the rest of its period.

    Each reference period runs from half a period before its edge to half a period after.
    Returns two integer arrays: edges inside the limit and edges elsewhere in the period.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size == 0:
        raise MeasureError("the reference has no edge")
    if not (limit > 0 and period > 2 * limit):
        raise MeasureError("the dead zone must be positive and shorter than half a period")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divider))):
        raise MeasureError("an edge time is not finite")
    inside, outside = [], []
    for edge in reference:
        offset = divider - edge
        near = np.abs(offset) <= limit
        within = (offset >= -period / 2) & (offset < period / 2)
        inside.append(int(np.count_nonzero(near)))
        outside.append(int(np.count_nonzero(within & ~near)))
    return np.array(inside), np.array(outside)


def free_drift(phase):
    """Phase change a reference cycle of an open-loop record, from a straight-line fit."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 3 or not np.all(np.isfinite(phase)):
        raise MeasureError("an open-loop record needs three finite samples")
    return float(np.polyfit(np.arange(phase.size), phase, 1)[0])


def correction(error, drift_per_cycle, cycles=None):
    """What the loop took out of the error beyond the free-running drift, after a number of cycles.

    With no loop the error moves by the drift every cycle, so an open-loop record gives zero.
    """
    error = np.asarray(error, dtype=float)
    cycles = error.size - 1 if cycles is None else cycles
    if error.size < 2 or not 0 < cycles < error.size or not np.all(np.isfinite(error)):
        raise MeasureError("too few samples or garbled errors to judge a correction")
    return float(error[cycles] - (error[0] + cycles * drift_per_cycle))


def correction_ratio(transistor, model, drift_per_cycle, cycles):
    """The transistor loop's correction beyond its free drift over the model's, both from the
    same offset and residual frequency. It is negative when the two correct opposite ways."""
    mine = correction(transistor, drift_per_cycle, cycles)
    theirs = correction(model, drift_per_cycle, cycles)
    if theirs == 0:
        raise MeasureError("the model makes no correction to compare with")
    return mine / theirs


def corrects_like_model(transistor, model, drift_per_cycle, cycles):
    """True when the transistor loop's correction has the model's sign and at least half its size."""
    return bool(correction_ratio(transistor, model, drift_per_cycle, cycles) >= 0.5)


def swing_trend(time, differential, start, periods, period):
    """Change of the tank's swing a reference period, as a share of the swing.

    Each tank cycle's swing is half its peak-to-peak, and the cycles that start in each of the
    reference periods from start are averaged, so that the sampler's kick, once a period,
    weighs the same in each. A straight line through those means gives the change.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if periods < 2 or not period > 0:
        raise MeasureError("the swing's trend needs two reference periods or more")
    if start < time[0] or start + periods * period > time[-1]:
        raise MeasureError("the reference periods lie outside the run")
    zero = crossings(time, differential, 0.0)
    means = []
    for index in range(periods):
        begin = start + index * period
        first = np.searchsorted(zero, begin)
        last = np.searchsorted(zero, begin + period)
        if last - first < 2 or last >= zero.size:
            raise MeasureError(f"the tank does not run in reference period {index}")
        swings = []
        for left, right in zip(zero[first:last], zero[first + 1:last + 1]):
            cycle = differential[(time >= left) & (time < right)]
            swings.append(0.5 * (cycle.max() - cycle.min()))
        means.append(np.mean(swings))
    means = np.array(means)
    if not np.all(means > 0):
        raise MeasureError("the tank has no swing")
    return float(np.polyfit(np.arange(periods), means, 1)[0] / np.mean(means))


def pulses(time, signal, level, start, stop):
    """Pulses of a logic signal between start and stop, one already high at start included."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("garbled vectors or a window outside the run")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds values that are not finite")
    rising = crossings(time, signal, level)
    already = np.interp(start, time, signal) >= level
    return int(already) + int(np.count_nonzero((rising > start) & (rising <= stop)))


# POWER

def average_power(time, supply_current, vdd, start, stop):
    """Average power drawn from a supply source over [start, stop].

    ngspice gives a source's current flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or not stop > start:
        raise MeasureError("garbled power window or vectors")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the run")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the power window holds fewer than two points")
    charge = np.trapezoid(-current[window], time[window])
    return float(vdd * charge / (time[window][-1] - time[window][0]))


# TIME STEP

def trapezoid_lag(time, start, stop, frequency):
    """Fraction by which the trapezoidal rule slows an oscillation over the steps of a run.

    The rule maps a tone through the bilinear transform, so a step h turns 2 pi f into
    (2 / h) atan(pi f h). The lag is that shortfall averaged over the steps between start
    and stop, each weighted by its length.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)) or not frequency > 0 or not stop > start:
        raise MeasureError("garbled time vector, window or frequency")
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    if steps.size < 2 or np.any(steps <= 0):
        raise MeasureError("fewer than two steps, or steps that do not increase, in the window")
    angle = np.pi * frequency * steps
    lag = 1 - np.arctan(angle) / angle
    return float(np.sum(lag * steps) / np.sum(steps))


def moved_to_step(frequency, lag, step):
    """A frequency read with one trapezoidal lag, as a run of fixed steps would read it."""
    if not 0 <= lag < 1 or not step > 0 or not frequency > 0:
        raise MeasureError("garbled frequency, lag or step")
    true = frequency / (1 - lag)
    angle = np.pi * true * step
    return float(true * np.arctan(angle) / angle)
