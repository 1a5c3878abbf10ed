#!/usr/bin/env python3
"""Track dead zone of pfd_dz as fll_cp's charge shows it, at a signoff corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import spice  # noqa: E402
from blockparams import REFERENCE_PERIOD, SOURCE_OHMS  # noqa: E402
from spice import BenchError  # noqa: E402

# SCHEDULE
# Edge spacings are positive when div32 is late, which gives UP. The ramp reference must have
# settled within the first microsecond, so the measured cycles start there.
FIRST = 2e-9
SETTLE = 1e-6
QUIET_CYCLES = 2                 # zero spacing, the pump's idle charge
SPACINGS_PS = (500, 600, 700, 850)
REPEATS = 2
PLATEAU_PS = 3000                # one long pulse a side, read for the pump's own current
PLATEAU_WINDOW = (1.2e-9, 2.6e-9)
CHARGE_WINDOW = (-1e-9, 4e-9)    # around the cycle's first edge
FINE_STEP = 25e-12
FINE_SPAN = (-0.2e-9, 1.0e-9)
COARSE_STEP = 200e-12
MINIMUM_PULSE = 20e-12           # charge of a narrower pulse at the pump's current gives no fit


def schedule():
    """Every cycle after the settling time as (first edge, spacing in s, measured)."""
    settle_cycles = math.ceil((SETTLE - FIRST) / REFERENCE_PERIOD)
    spacings = [0] * (settle_cycles + QUIET_CYCLES)
    for sign in (1, -1):
        for spacing in SPACINGS_PS:
            spacings += [sign * spacing] * REPEATS
        spacings.append(sign * PLATEAU_PS)
    spacings.append(0)
    cycles = []
    for index, spacing in enumerate(spacings):
        cycles.append((FIRST + index * REFERENCE_PERIOD, spacing * 1e-12, index >= settle_cycles))
    return cycles


def deck(corner, cells):
    vdd = corner.vdd
    cycles = schedule()
    reference = [edge + max(-spacing, 0) for edge, spacing, _ in cycles]
    divider = [edge + max(spacing, 0) for edge, spacing, _ in cycles]
    stop = cycles[-1][0] + REFERENCE_PERIOD
    spans = [(edge + FINE_SPAN[0], edge + abs(spacing) + FINE_SPAN[1])
             for edge, spacing, measured in cycles if measured]
    lines = blockparams.header_lines(corner, "pfd_dz track dead zone on fll_cp's charge") + [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        blockparams.bias_line(cells),
        f"Vreference reference 0 {blockparams.pwl(blockparams.edge_train(reference, vdd))}",
        f"Rreference reference ref {SOURCE_OHMS}",
        f"Vdivider divider 0 {blockparams.pwl(blockparams.edge_train(divider, vdd))}",
        f"Rdivider divider div32 {SOURCE_OHMS}",
        "Vacquire acquire 0 0",
        "Vclear clear 0 0",
        blockparams.instance(cells, "pfd_dz", "Xpfd", {
            "vdd": "vdd", "vss": "0", "ref": "ref", "div32": "div32", "up": "up", "dn": "dn",
            "acquire": "acquire", "fll_act": "fll_act", "clear": "clear", "realign": "0"}),
        "Cact fll_act 0 5f",
        "",
        "* PUMP",
        "Vgear gear 0 0",
        f"Vtune vtune 0 {vdd / 2}",
        f"Vc1 c1 0 {vdd / 2}",
        blockparams.instance(cells, "fll_cp", "Xpump", {
            "vdd": "vdd", "vss": "0", "up": "up", "dn": "dn", "en": "en", "gear": "gear",
            "vtune": "vtune", "c1": "c1", "ib_cp": "ib_cp"}),
        *spice.fine_steps(spans, FINE_STEP),
        "",
    ]
    saved = ["i(vtune)", "i(vc1)"]
    text = "\n".join(lines + blockparams.transient(COARSE_STEP, stop, "RAWFILE", saved)) + "\n"
    return text, saved, stop


# MEASUREMENT

def _integral(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"no pump current from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def pump_record(vectors):
    """Time and the pump's output current i(vtune) + i(vc1), checked for a usable record."""
    try:
        time = np.asarray(vectors["time"], dtype=float)
        current = np.asarray(vectors["i(vtune)"], dtype=float) + np.asarray(vectors["i(vc1)"],
                                                                            dtype=float)
    except KeyError as error:
        raise BenchError(f"the run saved no {error}") from error
    except ValueError as error:
        raise BenchError(f"the pump current record is garbled: {error}") from error
    if time.ndim != 1 or time.size < 2 or time.shape != current.shape:
        raise BenchError("the pump current record is empty or garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))
            and np.all(np.diff(time) > 0)):
        raise BenchError("the pump current record is not finite or not in time order")
    return time, current


def cycle_charges(time, current, cycles):
    """Charge that the pump takes from its outputs in each measured cycle, less its idle charge.

    current flows into the holding sources, so UP (which sinks from the outputs) reads negative
    and its charge here is positive, and DN's is negative.
    """
    charges = []
    for edge, spacing, measured in cycles:
        if measured and abs(spacing) < PLATEAU_PS * 1e-12:
            charge = -_integral(time, current, edge + CHARGE_WINDOW[0], edge + CHARGE_WINDOW[1])
            charges.append((spacing, charge))
    quiet = [charge for spacing, charge in charges if spacing == 0]
    if not quiet:
        raise BenchError("no quiet cycle gives the pump's idle charge")
    idle = float(np.mean(quiet))
    return [(spacing, charge - idle) for spacing, charge in charges if spacing != 0]


def plateau_currents(time, current, cycles):
    """The pump's UP and DN currents in the middle of the long pulse of each side."""
    found = {}
    for edge, spacing, measured in cycles:
        if measured and abs(spacing) >= PLATEAU_PS * 1e-12:
            start, stop = edge + PLATEAU_WINDOW[0], edge + PLATEAU_WINDOW[1]
            idle_start = edge + abs(spacing) + 2e-9
            level = _integral(time, current, start, stop) / (stop - start)
            idle = _integral(time, current, idle_start, idle_start + 2e-9) / 2e-9
            found["up" if spacing > 0 else "dn"] = (idle - level) * (1 if spacing > 0 else -1)
    for side in ("up", "dn"):
        if side not in found:
            raise BenchError(f"no long {side} pulse gives the pump's current")
        if not found[side] > 0:
            raise BenchError(f"the pump's {side} current is {found[side]:.3g} A, not positive")
    return found


def fit_dead_zones(charges, currents):
    """Dead zone of each side from Q = I*(e - DZ) with fll_cp's own current I.

    Spacings whose charge is under MINIMUM_PULSE at that current gave no pulse and are left out.
    A spacing whose charge has the other side's sign fails, as a swapped pump or detector would.
    """
    zones = {}
    for side, sign in (("up", 1), ("dn", -1)):
        current = currents[side]
        if not (math.isfinite(current) and current > 0):
            raise BenchError(f"the pump's {side} current {current} is not positive")
        points = []
        for spacing, charge in charges:
            if not (math.isfinite(spacing) and math.isfinite(charge)):
                raise BenchError(f"a charge record is not finite: {spacing}, {charge}")
            if spacing * sign <= 0:
                continue
            width = sign * charge / current
            if width < -MINIMUM_PULSE:
                raise BenchError(f"a {side} spacing of {abs(spacing) * 1e12:.0f} ps gave charge "
                                 f"of the other side ({charge:.3g} C)")
            if width >= MINIMUM_PULSE:
                points.append(abs(spacing) - width)
        if not points:
            spacings = sorted({abs(spacing) * 1e12 for spacing, _ in charges if spacing * sign > 0})
            raise BenchError(f"no {side} spacing of {spacings} ps gave a pulse")
        zones[side] = float(np.mean(points))
    return zones


def figures(vectors, cycles):
    time, current = pump_record(vectors)
    currents = plateau_currents(time, current, cycles)
    zones = fit_dead_zones(cycle_charges(time, current, cycles), currents)
    return {
        "dead_zone_up_ps": zones["up"] * 1e12,
        "dead_zone_dn_ps": zones["dn"] * 1e12,
        "dead_zone_least_ps": min(zones.values()) * 1e12,
        "dead_zone_widest_ps": max(zones.values()) * 1e12,
        "pump_up_ua": currents["up"] * 1e6,
        "pump_dn_ua": currents["dn"] * 1e6,
    }


def main(argv=()):
    try:
        corner = spice.signoff_corner()
        cells = Path(corner.netlist).read_text()
        text, saved, stop = deck(corner, cells)
        vectors = blockparams.simulate(corner.workdir, "deadzone", text, saved, stop)
        values = figures(vectors, schedule())
    except (BenchError, OSError) as error:
        print(f"deadzone bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
