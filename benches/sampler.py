"""Reference spur and static phase error of the sampler and pump, from one transient and one AC run."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import loopmeas  # noqa: E402
import spice  # noqa: E402
from blockparams import (REFERENCE_PERIOD, SOURCE_OHMS, SWING, TANK_OHMS, VCO_HZ,  # noqa: E402
                         VCO_PERIOD)
from spice import BenchError  # noqa: E402

OMEGA = 2 * math.pi * VCO_HZ

# The tank stand-in is held at this common mode at every corner. The oscillator's own level
# (0.87 to 1.04 V over the corners in bench vco_start) is not measured in this bench.
TANK_COMMON = 0.9
WINDOW_MARGIN = 0.35             # control window is 0.35 V to vdd - 0.35 V

# SWEEP AND DWELLS
# The tank runs at exactly 3.2 GHz and each pair of reference edges is delayed by another
# eighth of a VCO period, so every sampling phase is held for two cycles and the second is
# measured. The pump's input devices pull the hold nodes after a step of the held sample, so
# the first held sample at a new phase is off by up to 60 mV (tt).
# The pump's zero-charge level needs a steady input, because its first two windows after a
# held-input step still carry up to a fifth more or less than its settled charge. The tank
# therefore stops after the sweep and is held at two small differential levels, three cycles
# each, with the pump's output at each window end in turn.
PHASE_STEPS = 8
LEAD_CYCLES = 2                              # before the first sweep pair
DWELL_LEVEL = 0.06                           # V differential on the tank in the dwells
DWELL_CYCLES = 3                             # at each level, the last one measured
SWITCH_CYCLES = 1                            # more at the first level after the output steps
FIRST = blockparams.DETECTOR_FIRST
SKIPPED = blockparams.DETECTOR_SETTLE        # cycles before the first held sample that is read
TRACK = blockparams.DETECTOR_TRACK
STEP = 25e-12                                # within 0.05 ps and 0.05 dB of 12.5 ps, at 0.7 of the CPU
HOLD_READ = 1e-9                             # the held sample is read this long after samp falls

# VARACTOR C-V
CV_STEP = 0.02                               # V of vtune between capacitance points
AC_HOLD_OHMS = blockparams.FILTER_HOLD_OHMS


# SCHEDULE

def schedule():
    """(kind, window end, phase step or dwell level, measured) of every reference cycle.

    The window end is 0 for the low end and 1 for the high end, the dwell level +1 or -1.
    """
    cycles = [("sweep", 0, 0, False)] * LEAD_CYCLES
    for step in range(PHASE_STEPS):
        cycles += [("sweep", 0, step, False), ("sweep", 0, step, True)]
    for end in (0, 1):
        for level in (1, -1):
            extra = SWITCH_CYCLES if end and level == 1 else 0
            cycles += [("dwell", end, level, False)] * (DWELL_CYCLES - 1 + extra)
            cycles += [("dwell", end, level, True)]
    return cycles


def edge_times(cycles):
    """Reference edges of every cycle and one more, which closes the last pump window."""
    shifts = []
    for kind, _, value, _ in cycles:
        shifts.append(value if kind == "sweep" else shifts[-1])
    shifts.append(shifts[-1])
    return np.array([FIRST + index * REFERENCE_PERIOD + shift * VCO_PERIOD / PHASE_STEPS
                     for index, shift in enumerate(shifts)])


def window_ends(vdd):
    return (WINDOW_MARGIN, vdd - WINDOW_MARGIN)


def stimulus(cycles, edges, vdd):
    """PWL points of the tank's envelope and differential level and of the pump's output."""
    envelope = [(0.0, 1.0)]
    level = [(0.0, 0.0)]
    output = [(0.0, window_ends(vdd)[0])]
    for index, (kind, end, value, _) in enumerate(cycles):
        if kind != "dwell":
            continue
        # changes land before the track pulse of the cycle, which is never measured
        change = edges[index] + 0.05e-9
        if envelope[-1][1] != 0.0:
            envelope += [(change, 1.0), (change + 0.1e-9, 0.0)]
        if level[-1][1] != value * DWELL_LEVEL:
            level += [(change, level[-1][1]), (change + 0.1e-9, value * DWELL_LEVEL)]
        target = window_ends(vdd)[end]
        if output[-1][1] != target:
            # the output steps after the sample, while the hold nodes are already isolated
            step = edges[index] + TRACK[1]
            output += [(step, output[-1][1]), (step + 0.2e-9, target)]
    return envelope, level, output


# DECKS

def coil_inductance(cells):
    """Differential inductance of the coil subcircuit, summed over its inductors."""
    match = re.search(r"^\s*\.subckt\s+coil\b.*?^\s*\.ends", cells, re.I | re.M | re.S)
    if not match:
        raise BenchError("the netlist has no coil subcircuit")
    total = 0.0
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "l" and len(fields) >= 4:
            total += spice_number(fields[3])
    if not total > 0:
        raise BenchError("the coil subcircuit holds no inductor")
    return total


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def tank_capacitance(inductance):
    return 1 / (OMEGA ** 2 * inductance)


def transient_deck(corner, cells):
    """ref_buf, sampler and gm_pump on the tank stand-in, the pump's output held at each window end."""
    vdd = corner.vdd
    cycles = schedule()
    edges = edge_times(cycles)
    stop = edges[-1] + VCO_PERIOD
    envelope, level, output = stimulus(cycles, edges, vdd)
    tank = f"{SWING / 2}*sin({OMEGA:.12e}*time)*v(envelope)"
    lines = blockparams.header_lines(corner, "sampler spur and static phase error") + [
        f"Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        blockparams.bias_line(cells),
        f"Vreference reference 0 {blockparams.pwl(blockparams.edge_train(edges, vdd))}",
        f"Rreference reference ref_in {SOURCE_OHMS}",
        "",
        "* TANK STAND-IN",
        "* Each side is an ideal source and a 0 V sensor, whose current is the current into the tank.",
        f"Venvelope envelope 0 {blockparams.pwl(envelope)}",
        f"Vlevel level 0 {blockparams.pwl(level)}",
        f"Bdrive_p drive_p 0 V={TANK_COMMON} + {tank} + 0.5*v(level)",
        f"Bdrive_n drive_n 0 V={TANK_COMMON} - {tank} - 0.5*v(level)",
        "Vtank_p tank_p drive_p 0",
        "Vtank_n tank_n drive_n 0",
        f"Rtank_p tank_p p {TANK_OHMS}",
        f"Rtank_n tank_n n {TANK_OHMS}",
        "",
        "* DETECTOR",
        blockparams.instance(cells, "ref_buf", "Xbuffer", {
            "vdd": "vdd", "vss": "0", "ref_in": "ref_in", "ref_clk": "ref_clk", "samp": "samp",
            "samp_b": "samp_b", "gate": "gate"}),
        "Cref_clk ref_clk 0 30f",
        blockparams.instance(cells, "sampler", "Xsampler", {
            "p": "p", "n": "n", "samp": "samp", "samp_b": "samp_b", "sp": "sp", "sn": "sn",
            "vss": "0"}),
        blockparams.instance(cells, "gm_pump", "Xpump", {
            "vdd": "vdd", "vss": "0", "sp": "sp", "sn": "sn", "gate": "gate", "en": "en",
            "gear": "0", "out": "out", "ib_pump": "ib_pump"}),
        f"Vout out 0 {blockparams.pwl(output)}",
        f".ic v(sp)={TANK_COMMON} v(sn)={TANK_COMMON}",
        "",
        "* FINE STEPS THROUGH EACH SAMPLE",
        *spice.fine_steps([(edge + TRACK[0], edge + TRACK[1]) for edge in edges[:-1]],
                          blockparams.DETECTOR_BREAK),
        "",
    ]
    saved = ["v(ref_in)", "v(p)", "v(n)", "v(samp)", "v(sp)", "v(sn)", "i(vout)",
             "i(vtank_p)", "i(vtank_n)"]
    return "\n".join(lines + blockparams.transient(STEP, stop, "RAWFILE", saved)) + "\n", saved, stop


def ac_deck(corner, cells):
    """Filter impedance at vtune at 100 MHz at each window end, and the bank's C-V at 3.2 GHz."""
    vdd = corner.vdd
    biases = {"vdd": "vdd", "vss": "0", "en": "vdd"}
    loaded = {"p": "tank", "n": "tank", "vtune": "vtune", "vss": "0"}
    swept = {"p": "cv_p", "n": "cv_n", "vtune": "cv_tune", "vss": "0"}
    for port in blockparams.subcircuit_ports(cells, "vco_bank"):
        if port.startswith("vvar"):
            biases[port] = loaded[port] = swept[port] = port
        elif port.startswith("b") and port[1:].isdigit():
            loaded[port] = swept[port] = "0"
    ends = window_ends(vdd)
    levels = np.arange(ends[0], ends[1] + CV_STEP / 2, CV_STEP)
    lines = blockparams.header_lines(corner, "filter impedance and varactor C-V") + [
        f"Vsupply vdd 0 {vdd}",
        blockparams.instance(cells, "bias_gen", "Xbias", biases),
        "",
        "* FILTER WITH THE VARACTOR GATES",
        blockparams.instance(cells, "loop_filter", "Xfilter", {
            "vdd": "vdd", "vss": "0", "vtune": "vtune", "c1": "c1", "preset": "0", "gear": "0"}),
        f"Vtank tank 0 {TANK_COMMON}",
        blockparams.instance(cells, "vco_bank", "Xloaded", loaded),
        "Iac 0 vtune DC 0 AC 1",
        f"Vhold hold 0 {ends[0]}",
        f"Rhold hold vtune {AC_HOLD_OHMS:g}",
        "",
        "* BANK DRIVEN DIFFERENTIALLY",
        f"Vcv_p cv_p 0 DC {TANK_COMMON} AC 0.5",
        f"Vcv_n cv_n 0 DC {TANK_COMMON} AC 0.5 180",
        f"Vcv_tune cv_tune 0 {ends[0]}",
        blockparams.instance(cells, "vco_bank", "Xswept", swept),
        "",
        ".control",
        "set num_threads=1",
    ]
    # one stimulus at a time, so the shared section biases carry nothing between the banks
    names = []
    lines += ["alter @vcv_p[acmag]=0", "alter @vcv_n[acmag]=0"]
    for index, level in enumerate(ends):
        lines += [f"alter vhold dc={level:.6g}", "op", *spice.operating_point(), f"ac lin 1 {1 / REFERENCE_PERIOD:g} {1 / REFERENCE_PERIOD:g}",
                  "let zre = real(v(vtune))", "let zim = imag(v(vtune))",
                  f'echo "z_{index}_re = $&zre"', f'echo "z_{index}_im = $&zim"']
        names += [f"z_{index}_re", f"z_{index}_im"]
    lines += ["alter @iac[acmag]=0", "alter @vcv_p[acmag]=0.5", "alter @vcv_n[acmag]=0.5"]
    for index, level in enumerate(levels):
        lines += [f"alter vcv_tune dc={level:.6g}", "op", *spice.operating_point(), f"ac lin 1 {VCO_HZ:g} {VCO_HZ:g}",
                  f"let cv = -imag(i(vcv_p))/{OMEGA:.9e}", f'echo "cv_{index} = $&cv"']
        names.append(f"cv_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, levels


# MEASUREMENTS

def filter_impedances(values):
    """Impedance at vtune at each window end, with the hold resistor taken out."""
    impedances = []
    for index in (0, 1):
        total = complex(values[f"z_{index}_re"], values[f"z_{index}_im"])
        if total == 0:
            raise BenchError("the filter impedance at vtune reads zero")
        impedance = 1 / (1 / total - 1 / AC_HOLD_OHMS)
        if not impedance.imag < 0:
            raise BenchError(f"the filter at vtune is not capacitive at 100 MHz ({impedance:.4g} ohm)")
        impedances.append(impedance)
    return impedances


def kvco_curve(levels, capacitance, tank):
    """Kvco over vtune from the bank's differential C-V, for a tank resonating at 3.2 GHz."""
    levels = np.asarray(levels, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if levels.size < 3 or levels.size != capacitance.size or np.any(np.diff(levels) <= 0):
        raise BenchError("the C-V run needs three levels or more in rising order")
    if not np.all(capacitance > 0):
        raise BenchError("the bank shows no capacitance in the C-V run")
    slope = np.gradient(capacitance, levels)
    return -(VCO_HZ / 2) * slope / tank


def sine_fit(phases, held, period=VCO_PERIOD):
    """Amplitude, delay and pedestal of A*sin(w*(t - delay)) + pedestal through the held samples."""
    if len(phases) < 5 or len(phases) != len(held):
        raise BenchError("too few held samples to fit a sine")
    a, b, pedestal, residual = blockparams.sine_fit(phases, held, period)
    delay = (math.atan2(-b, a) * period / (2 * math.pi)) % period
    return math.hypot(a, b), delay, pedestal, residual


def zero_charge_level(held, charge):
    """Held sample at which the pump's net charge a period is zero, from a line through the samples."""
    held = np.asarray(held, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if held.size < 2 or held.size != charge.size:
        raise BenchError("too few pump cycles to fit the charge")
    if np.ptp(held) <= 0:
        raise BenchError("the pump cycles hold one level")
    gain, offset = np.polyfit(held, charge, 1)
    if not gain > 0:
        raise BenchError("a positive held sample does not source charge into the output")
    return float(-offset / gain), float(gain)


def static_error(level, amplitude, pedestal, period=VCO_PERIOD):
    """Time of the lock point after the ideal zero crossing, on the rising slope."""
    ratio = (level - pedestal) / amplitude
    if abs(ratio) >= 1:
        raise BenchError("the zero-charge level lies beyond the held swing")
    return math.asin(ratio) * period / (2 * math.pi)


def worse(first, second):
    """The end with the larger magnitude, returned as (index, value)."""
    return (0, first) if abs(first) >= abs(second) else (1, second)


def fundamental(time, signal, start, stop):
    """Complex peak amplitude at the period stop - start, with start as the time origin."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"no waveform from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi / (stop - start)
    return complex(2 / (stop - start) * np.trapezoid(values * np.exp(-1j * omega * (grid - start)), grid))


def phase_rate(into_p, into_n, theta, tank, swing=SWING):
    """dphi/dt of an LC tank from the differential current into it, cos(theta) i / (2 C V).

    A current into p and out of n moves the differential voltage by i / (2 C) for C the
    differential capacitance, and a kick dv at phase theta moves the phase by cos(theta) dv / V.
    """
    return np.cos(theta) * (np.asarray(into_p) - np.asarray(into_n)) / (2 * tank * swing)


def cycle_average(time, rate, period=VCO_PERIOD):
    """Rate averaged over one tank period around each time, which takes out the 2*theta terms."""
    time = np.asarray(time, dtype=float)
    rate = np.asarray(rate, dtype=float)
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (rate[1:] + rate[:-1]) / 2)))
    inside = (time - period / 2 >= time[0]) & (time + period / 2 <= time[-1])
    centre = time[inside]
    averaged = (np.interp(centre + period / 2, time, total)
                - np.interp(centre - period / 2, time, total)) / period
    return centre, averaged


def peak_phase(rate_amplitude, frequency=1 / REFERENCE_PERIOD):
    """Peak phase deviation of a phase rate with the given complex amplitude at that frequency."""
    return abs(rate_amplitude) / (2 * math.pi * frequency)


def spur_dbc(peak):
    if not peak > 0:
        raise BenchError("the spur's phase deviation is not positive")
    return 20 * math.log10(peak / 2)


def ripple_phase(current_amplitude, impedance, kvco_hz_per_v, frequency=1 / REFERENCE_PERIOD):
    """Peak phase deviation from the pump's current at the reference frequency into vtune."""
    return abs(current_amplitude * impedance) * abs(kvco_hz_per_v) / frequency


def interpolate_cycle(phases, values, target, period=VCO_PERIOD):
    """Value at the target phase, linear between the two cycles whose phases bracket it."""
    phases = np.asarray(phases, dtype=float) % period
    order = np.argsort(phases)
    phases = phases[order]
    values = [values[index] for index in order]
    target %= period
    extended = np.concatenate((phases[-1:] - period, phases, phases[:1] + period))
    chosen = [len(values) - 1] + list(range(len(values))) + [0]
    index = int(np.searchsorted(extended, target, side="right")) - 1
    index = min(max(index, 0), extended.size - 2)
    span = extended[index + 1] - extended[index]
    if not span > 0 or span > 2 * period / len(values):
        raise BenchError("the sweep leaves a gap around the lock phase")
    share = (target - extended[index]) / span
    return (1 - share) * values[chosen[index]] + share * values[chosen[index + 1]]


# TRANSIENT ANALYSIS

def cycle_records(vectors, vdd, tank):
    """Held sample of every measured cycle, with the load-step term of each sweep cycle and
    the pump's charge and current at 100 MHz of each dwell cycle."""
    time = vectors["time"]
    cycles = schedule()
    phases, held = blockparams.held_samples(vectors, vdd)
    edges = loopmeas.crossings(time, vectors["v(ref_in)"], vdd / 2)
    expected = edge_times(cycles)
    if edges.size != expected.size or np.max(np.abs(edges - expected)) > 0.3e-9:
        raise BenchError(f"{edges.size} reference edges in the run, {expected.size} expected")
    if phases.size != len(cycles) - SKIPPED:
        raise BenchError(f"{phases.size} samples held in the run, {len(cycles) - SKIPPED} expected")
    theta = OMEGA * time
    rate = phase_rate(vectors["i(vtank_p)"], vectors["i(vtank_n)"], theta, tank)
    centre, averaged = cycle_average(time, rate)
    current = vectors["i(vout)"]
    records = []
    for index, (kind, end, value, measured) in enumerate(cycles):
        if not measured:
            continue
        if index < SKIPPED:
            raise BenchError("a measured cycle comes before the first held sample that is read")
        start, stop = edges[index], edges[index + 1]
        record = {"kind": kind, "end": end, "value": value, "phase": float(phases[index - SKIPPED]),
                  "held": float(held[index - SKIPPED])}
        if kind == "sweep":
            record["rate_amplitude"] = fundamental(centre, averaged, start, stop)
        else:
            inside = (time >= start) & (time <= stop)
            # i(vout) is positive when the pump sources current into out
            record["charge"] = float(np.trapezoid(current[inside], time[inside]))
            record["current_amplitude"] = fundamental(time, current, start, stop)
        records.append(record)
    return records


def analyse(records, impedances, kvco_worst):
    sweep = [row for row in records if row["kind"] == "sweep"]
    if len(sweep) != PHASE_STEPS:
        raise BenchError(f"{len(sweep)} measured sweep cycles, {PHASE_STEPS} expected")
    amplitude, delay, pedestal, residual = sine_fit([row["phase"] for row in sweep],
                                                    [row["held"] for row in sweep])
    ends = []
    for end in (0, 1):
        rows = sorted((row for row in records if row["kind"] == "dwell" and row["end"] == end),
                      key=lambda row: row["held"])
        if len(rows) != 2:
            raise BenchError(f"{len(rows)} measured dwell cycles at window end {end}, 2 expected")
        level, gain = zero_charge_level([row["held"] for row in rows], [row["charge"] for row in rows])
        error = static_error(level, amplitude, pedestal)
        lock = delay + error
        share = (level - rows[0]["held"]) / (rows[1]["held"] - rows[0]["held"])
        current = (1 - share) * rows[0]["current_amplitude"] + share * rows[1]["current_amplitude"]
        rate = interpolate_cycle([row["phase"] for row in sweep],
                                 [row["rate_amplitude"] for row in sweep], lock)
        ripple = ripple_phase(current, impedances[end], kvco_worst)
        load = peak_phase(rate)
        ends.append({"level": level, "gain": gain, "error": error, "lock": lock,
                     "ripple": ripple, "load": load, "spur": spur_dbc(ripple + load)})
    worst_error = worse(ends[0]["error"], ends[1]["error"])
    chosen = ends[0] if ends[0]["spur"] >= ends[1]["spur"] else ends[1]
    slope = amplitude * 2 * math.pi / VCO_PERIOD * math.cos(
        2 * math.pi * ends[worst_error[0]]["error"] / VCO_PERIOD)
    return {
        "spur_dbc": chosen["spur"],
        "spur_ripple_dbc": spur_dbc(chosen["ripple"]),
        "spur_load_dbc": spur_dbc(chosen["load"]),
        "static_error_ps": abs(worst_error[1]) * 1e12,
        "error_low_ps": ends[0]["error"] * 1e12,
        "error_high_ps": ends[1]["error"] * 1e12,
        "zero_charge_low_mv": ends[0]["level"] * 1e3,
        "zero_charge_high_mv": ends[1]["level"] * 1e3,
        "pedestal_mv": pedestal * 1e3,
        "held_amplitude_v": amplitude,
        "held_slope_mv_per_ps": slope * 1e-9,
        "sample_delay_ps": delay * 1e12,
        "lock_phase_ps": chosen["lock"] * 1e12,
        "pump_gm_us": ends[0]["gain"] / REFERENCE_PERIOD * 1e6,
        "sine_residual_mv": residual * 1e3,
    }


def common_offset(levels, tank_common):
    """The hold nodes' mean level over a hold, of all holds the one farthest from the tank's."""
    return max((level - tank_common for level in levels), key=abs)


# RUN

def read_run(raw, saved, stop):
    return blockparams.read_transient(raw, saved, stop, "sampler")


def measure(corner):
    try:
        cells = Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {corner.netlist}: {error}") from error
    tank = tank_capacitance(coil_inductance(cells))
    workdir = corner.workdir
    text, saved, stop = transient_deck(corner, cells)
    ac_text, names, levels = ac_deck(corner, cells)
    raw = workdir / "sampler.raw"
    text = text.replace("RAWFILE", str(raw))
    if raw.exists():
        raw.unlink()

    # both runs at once where the machine has the cores
    if spice.simulations_at_once() > 1:
        process, log = spice.start(workdir, "sampler", text)
        try:
            ac_output = spice.run(workdir, "sampler_ac", ac_text)
        except BenchError:
            process.kill()
            process.wait()
            log.close()
            raise
        spice.finish("sampler", process, log)
    else:
        spice.run(workdir, "sampler", text)
        ac_output = spice.run(workdir, "sampler_ac", ac_text)

    vectors = read_run(raw, saved, stop)
    values = blockparams.printed(ac_output, names, "sampler_ac")
    impedances = filter_impedances(values)
    kvco = kvco_curve(levels, [values[f"cv_{index}"] for index in range(levels.size)], tank)
    kvco_worst = float(np.max(np.abs(kvco)))
    records = cycle_records(vectors, corner.vdd, tank)
    figures = analyse(records, impedances, kvco_worst)
    figures["held_common_offset_mv"] = common_offset(
        blockparams.held_common_mode(vectors, corner.vdd), TANK_COMMON) * 1e3
    figures["kvco_worst_mhz_per_v"] = kvco_worst / 1e6
    figures["kvco_worst_at_v"] = float(levels[int(np.argmax(np.abs(kvco)))])
    figures["filter_z_low_ohm"] = abs(impedances[0])
    figures["filter_z_high_ohm"] = abs(impedances[1])
    figures["tank_c_pf"] = tank * 1e12
    return figures


def main(argv=()):
    try:
        corner = spice.signoff_corner()
        figures = measure(corner)
    except (BenchError, OSError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"sampler bench failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
