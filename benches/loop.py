#!/usr/bin/env python3
"""Closed-loop transistor bench of demsspll (bench loop)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from spice import FATAL, BenchError  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "sspll.spice"
STANDINS = ROOT / "benches" / "behavioural" / "standins.spice"

REFERENCE_HZ = 100e6
DIVIDE = 32
VCO_HZ = REFERENCE_HZ * DIVIDE
VCO_PERIOD = 1 / VCO_HZ
REFERENCE_PERIOD = 1 / REFERENCE_HZ
MAX_STEP = VCO_PERIOD / 50

# LOOP RUN
FIRST_EDGE = 60e-9               # reference starts once the oscillator has settled
START_FROM_LOCK = 65e-12         # first sample this far early of the expected lock point
CYCLES = 80                      # reference cycles after the first edge
SETTLED_CYCLES = 30
HELPER_DELAY_CYCLES = 2          # logic arms the helper pump once the reference runs
# The pump's window is open while the reference is still, so the logic enables the
# sampler pump at the first reference edge, before the first sample is held.
PRERUN_CYCLES = 5
FREQUENCY_TOLERANCE = 1.5e6
PRESET_ATTEMPTS = 4
DIVIDER_LIMIT = 300e-12          # well inside the 475 ps track dead zone

# Band and vtune for 3.2 GHz at tt, from this bench's own open-loop runs (the block bench
# benches/blocks/vco_tune.spice gives 0.72 V with its estimated loads). A corner with no
# preset fails until the tune bench runs there.
# The lock point lies a little after the tank's rising zero crossing, because the hold
# capacitors track the tank through the switch resistance. It comes from an earlier loop run.
PRESETS = {
    "tt": {"band": 4, "vtune": 0.8194, "kvco": -130e6, "lock_point": 38e-12},
}

# Settled bias of the oscillator at tt from benches/blocks/vco_startup.spice, so that the
# swing and common-mode loops start near their final state. The hold nodes start at the
# tank level. The tank gets a small kick, so that it starts the same way in every run.
STARTING_NODES = {
    "xpll.xcore.gn": 0.767, "xpll.xcore.gpc": 0.938, "xpll.xcore.cm": 0.938,
    "xpll.xcore.cmr": 0.938, "xpll.xcore.pk": 0.682, "xpll.xcore.pkd": 0.426,
    "xpll.xcore.rp": 0.394, "xpll.xcore.tail": 0.302, "xpll.vvar": 0.297,
    "xpll.sp": 0.9, "xpll.sn": 0.9, "xpll.p": 0.948, "xpll.n": 0.928,
}

SAVED = ["v(xpll.p)", "v(xpll.n)", "v(xpll.samp)", "v(ref_clk)", "v(div32)", "v(vtune)",
         "v(xpll.xcore.gn)", "v(xpll.xcore.cm)", "v(xpll.vvar)", "i(vsupply)"]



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


def cells(workdir, netlist, behavioural):
    text = Path(netlist).read_text()
    if not behavioural:
        return Path(netlist)
    standins = STANDINS.read_text()
    blocks = drop_subcircuits(text, set(behavioural))
    models = [line for line in standins.splitlines() if line.startswith(".model")]
    wanted = []
    for name in behavioural:
        match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", standins, re.M | re.S)
        if not match:
            raise BenchError(f"no stand-in for {name}")
        wanted.append(match.group(0))
    path = workdir / "cells.spice"
    path.write_text(blocks + "\n".join(models) + "\n" + "\n".join(wanted) + "\n")
    return path


# DECK

def deck(header, netlist, vdd, preset, vtune, reference_delay, stop, loop_closed, raw):
    band = [preset["band"] >> bit & 1 for bit in range(3)]
    level = lambda bit: f"{vdd if bit else 0}"  # noqa: E731
    helper_on = reference_delay + HELPER_DELAY_CYCLES * REFERENCE_PERIOD
    # vtune floats in the open-loop runs too, because the varactors move it by tens of mV
    # before the first sample, and the preset must see the same drift as the loop.
    tune = [f".ic v(vtune)={vtune} v(xpll.c1)={vtune}"]
    if loop_closed:
        pump_on = reference_delay
        tune += [f"Vpump pump_en 0 PWL(0 0 {pump_on:.6e} 0 {pump_on + 100e-12:.6e} {vdd})",
                 f"Vhelper fll_en 0 PWL(0 0 {helper_on:.6e} 0 {helper_on + 100e-12:.6e} {vdd})"]
    else:
        tune += ["Vpump pump_en 0 0", "Vhelper fll_en 0 0"]
    lines = [
        "demsspll closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vsupply vdd 0 {vdd}",
        f"Vreference reference 0 PULSE(0 {vdd} {reference_delay:.6e} 100p 100p 4.9n 10n)",
        "Rsource reference ref_in 50",
        "",
        "* LOGIC, IN TRACK AT THE NORMAL GEAR",
        f"Vband0 band0 0 {level(band[0])}",
        f"Vband1 band1 0 {level(band[1])}",
        f"Vband2 band2 0 {level(band[2])}",
        "Vpreset preset 0 0",
        "Vacquire acquire 0 0",
        "Vgear gear 0 0",
        "Vclear fll_clear 0 0",
        f"Ven en 0 {vdd}",
        *tune,
        "",
        "* LOADS",
        "Cadc clk_out 0 200f",
        "Cref ref_clk 0 30f",
        "Cdiv div32 0 20f",
        "",
        "Xpll vdd 0 ref_in clk_out ref_clk div32 fll_act band0 band1 band2 preset acquire gear",
        "+ fll_clear en pump_en fll_en vtune sspll",
        "",
        "* STARTING STATE",
        *[f".ic v({node})={value}" for node, value in STARTING_NODES.items()],
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(SAVED)}",
        f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
        f"write {raw} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, text, stop):
    path = workdir / f"{name}.spice"
    raw = workdir / f"{name}.raw"
    log = workdir / f"{name}.log"
    path.write_text(text.replace("RAWFILE", str(raw)))
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = re.search(FATAL, output, re.I | re.M)
    if result.returncode != 0 or failed or not raw.exists():
        reason = failed.group(0) if failed else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed in {name} ({reason}); see {log}")
    vectors = loopmeas.read_raw(raw, ["time"] + SAVED)
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {vectors['time'][-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    return vectors


# MEASUREMENT

def tank_crossings(vectors):
    return loopmeas.crossings(vectors["time"], vectors["v(xpll.p)"] - vectors["v(xpll.n)"], 0.0)


def phase_at_samples(vectors, vdd, after=0.0):
    zero = tank_crossings(vectors)
    instants = loopmeas.crossings(vectors["time"], vectors["v(xpll.samp)"], vdd / 2, rising=False)
    instants = instants[(instants > after) & (instants < zero[-1])]
    return instants, loopmeas.sampling_phase(zero, instants, VCO_PERIOD)


def oscillator_frequency(instants, phase, zero_crossings):
    """Average oscillator frequency over the samples of an open-loop run.

    The drift of the sampling-instant phase is exact but blind to whole multiples of the
    reference, so a count of zero crossings over the same span decides the harmonic first.
    """
    if instants.size < 3:
        raise BenchError(f"only {instants.size} samples in the preset run")
    inside = zero_crossings[(zero_crossings >= instants[0]) & (zero_crossings <= instants[-1])]
    if inside.size < 3:
        raise BenchError("the oscillator does not run in the preset run")
    counted = (inside.size - 1) / (inside[-1] - inside[0])
    if abs(counted - VCO_HZ) > REFERENCE_HZ / 4:
        return counted
    drift = np.polyfit(instants, phase, 1)[0]
    return VCO_HZ * (1 + drift)


def helper_offset(vectors, vdd, after, edges=None):
    """Median time from the reference edges at the PFD to their nearest divider edges."""
    time = vectors["time"]
    reference = loopmeas.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    divider = loopmeas.crossings(time, vectors["v(div32)"], vdd / 2)
    reference = reference[reference > after][:edges]
    if reference.size == 0 or divider.size == 0:
        raise BenchError("the reference or the divider output has no edge in the preset run")
    nearest = divider[np.argmin(np.abs(divider[None, :] - reference[:, None]), axis=1)]
    return float(np.median(nearest - reference))


# LOOP

def preset_run(workdir, header, netlist, vdd, preset):
    """Find vtune for 3.2 GHz with the loop open, then the sampling and divider phases."""
    vtune = preset["vtune"]
    stop = FIRST_EDGE + PRERUN_CYCLES * REFERENCE_PERIOD
    history = []
    for attempt in range(PRESET_ATTEMPTS):
        text = deck(header, netlist, vdd, preset, vtune, FIRST_EDGE, stop, False, "RAWFILE")
        vectors = simulate(workdir, f"preset{attempt}", text, stop)
        instants, phase = phase_at_samples(vectors, vdd, after=FIRST_EDGE)
        frequency = oscillator_frequency(instants, phase, tank_crossings(vectors))
        history.append((vtune, frequency))
        print(f"preset {attempt}: vtune {vtune:.4f} V gives {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency - VCO_HZ) < FREQUENCY_TOLERANCE:
            return vtune, vectors
        if len(history) >= 2 and history[-1][1] != history[-2][1]:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
        else:
            slope = preset["kvco"]
        vtune = float(np.clip(vtune + (VCO_HZ - frequency) / slope, 0.35, vdd - 0.35))
    raise BenchError(f"no vtune within the window gives 3.2 GHz: {history}")


def loop_run(args):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = cells(workdir, os.environ["SIGNOFF_NETLIST"], args.behavioural)
    if corner not in PRESETS:
        raise BenchError(f"no preset band and vtune for corner {corner} yet")
    preset = PRESETS[corner]

    vtune, vectors = preset_run(workdir, header, netlist, vdd, preset)
    instants, phase = phase_at_samples(vectors, vdd, after=FIRST_EDGE)
    shift = (preset["lock_point"] + START_FROM_LOCK - phase[0]) % VCO_PERIOD
    offset = helper_offset(vectors, vdd, FIRST_EDGE)
    candidates = shift + VCO_PERIOD * np.arange(DIVIDE)
    residual = (offset - candidates + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    delay = FIRST_EDGE + float(candidates[np.argmin(np.abs(residual))])
    print(f"divider edge {np.min(np.abs(residual)) * 1e12:.0f} ps from the reference edge", flush=True)

    stop = delay + args.cycles * REFERENCE_PERIOD + 1e-9
    text = deck(header, netlist, vdd, preset, vtune, delay, stop, True, "RAWFILE")
    vectors = simulate(workdir, "loop", text, stop)
    aligned = helper_offset(vectors, vdd, delay, edges=1)
    if abs(aligned) > DIVIDER_LIMIT:
        raise BenchError(f"the divider edge started {aligned * 1e12:.0f} ps from the reference edge, "
                         f"outside the track dead zone, so the run did not start in track")
    instants, phase = phase_at_samples(vectors, vdd, after=delay)
    if instants.size < args.cycles - 1:
        raise BenchError(f"only {instants.size} samples in {args.cycles} reference cycles")
    settled = tank_crossings(vectors)
    settled = settled[(settled >= instants[-SETTLED_CYCLES]) & (settled <= instants[-1])]
    vco_hz = (settled.size - 1) / (settled[-1] - settled[0])
    if abs(vco_hz - VCO_HZ) > REFERENCE_HZ / 4:
        raise BenchError(f"the loop settled at {vco_hz / 1e9:.4f} GHz, on another harmonic")
    lock_error, start_error = loopmeas.lock_figures(phase, SETTLED_CYCLES)
    locked_from = instants[-SETTLED_CYCLES]
    power = loopmeas.average_power(vectors["time"], vectors["i(vsupply)"], vdd, locked_from, instants[-1])

    np.savetxt(workdir / "phase.csv", np.column_stack([instants * 1e9, phase * 1e12]),
               delimiter=",", header="time_ns,phase_ps", comments="")
    print(f"start_divider_ps = {aligned * 1e12:.1f}")
    print(f"vco_ghz = {vco_hz / 1e9:.5f}")
    print(f"final_phase_ps = {phase[-1] * 1e12:.3f}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="characterise.py loop", description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles to run")
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by stand-ins")
    args = parser.parse_args(argv)
    args.behavioural = [name for name in args.behavioural.split(",") if name]
    if args.cycles <= SETTLED_CYCLES:
        parser.error(f"--cycles must exceed {SETTLED_CYCLES}")
    try:
        loop_run(args)
    except (BenchError, loopmeas.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0
