#!/usr/bin/env python3
"""Start-up and steadiness of the regulated oscillator at a signoff corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import spice  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

DECK = spice.ROOT / "benches" / "blocks" / "vco_startup.spice"
RAW_NAME = "vco_startup.raw"
SAVED = ["time", "v(en)", "v(p)", "v(n)", "i(vdd)", "v(b0)", "v(b1)", "v(b2)"]
BITS = ("v(b0)", "v(b1)", "v(b2)")
SKEWED = ("sf", "fs")
JOBS = spice.simulations_at_once()

WINDOW = 100e-9             # settled window at the end of the run
FREQUENCY_CYCLES = 16       # cycles in each short frequency window
START_FRACTION = 0.9        # start-up ends at 90% of the settled swing
MIN_SWING = 0.2             # V peak differential, below this the oscillator has not started
SETTLED_RIPPLE = 10.0       # percent, beyond this the swing has not settled
SETTLE_SWING = 0.02         # band change, fraction of the final swing
SETTLE_FREQUENCY = 0.2e6    # band change, Hz from the final frequency
FINAL_WINDOW = 30e-9        # band change, the final values come from the end of its segment
EDGE_GAP = 1e-9             # bit edges closer than this are one band change
EDGE_GUARD = 1e-9           # the steady window ends this long before the first bit edge
RETURN_TOLERANCE = 0.1      # band return, fraction of the new band's final swing
RETURN_STEADY = 0.02        # band return, the final window's own ripple must stay under this


# ENVELOPE AND FREQUENCY

def _vertex(time, signal, index):
    """Extreme of the parabola through a sample and its two neighbours."""
    if index == 0 or index == signal.size - 1:
        return signal[index]
    t = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(t, signal[index - 1:index + 2], 2)
    if a == 0:
        return signal[index]
    return c - b * b / (4 * a)


def cycle_amplitude(time, vdiff):
    """Half the peak-to-peak of each full cycle between rising zero crossings."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    rising = loopmeas.crossings(time, vdiff, 0.0, rising=True)
    if rising.size < 3:
        raise MeasureError("fewer than two full cycles")
    edges = np.searchsorted(time, rising)
    amplitude = np.empty(rising.size - 1)
    for k, (first, last) in enumerate(zip(edges[:-1], edges[1:])):
        segment = vdiff[first:last]
        high = first + int(np.argmax(segment))
        low = first + int(np.argmin(segment))
        amplitude[k] = (_vertex(time, vdiff, high) - _vertex(time, vdiff, low)) / 2
    return rising[:-1], amplitude


def ripple_percent(amplitude):
    """Mean of the envelope and its half peak-to-peak as a percentage of the mean."""
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.size < 2 or not np.all(np.isfinite(amplitude)):
        raise MeasureError("too few or garbled envelope points")
    mean = float(np.mean(amplitude))
    if mean <= 0:
        raise MeasureError("the envelope has no positive mean")
    return mean, float((amplitude.max() - amplitude.min()) / 2 / mean * 100)


def frequency_wander(rising, cycles=FREQUENCY_CYCLES):
    """Mean frequency and half the peak-to-peak of the frequency over sliding short windows."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2 * cycles + 1:
        raise MeasureError(f"{rising.size} edges, {2 * cycles + 1} needed for the frequency")
    span = rising[cycles:] - rising[:-cycles]
    if np.any(span <= 0):
        raise MeasureError("the edges do not increase")
    frequency = cycles / span
    mean = (rising.size - 1) / (rising[-1] - rising[0])
    return float(mean), float((frequency.max() - frequency.min()) / 2)


# FIGURES OF ONE RUN

def enable_time(time, enable):
    """First rise of the enable through half its final level."""
    final = float(enable[-1])
    if final <= 0:
        raise MeasureError("the enable never rises")
    edges = loopmeas.crossings(time, enable, final / 2, rising=True)
    if edges.size == 0:
        raise MeasureError("the enable never rises")
    return float(edges[0])


def figures(vectors, window=WINDOW, stop=None):
    """Start-up, swing, ripple, wander, tank level and core current over the window ending at stop.

    The window ends at the end of the run unless a stop is given.

    Returns the figures and whether the swing has settled. Raises MeasureError when the
    oscillator never starts.
    """
    time = vectors["time"]
    vdiff = vectors["v(p)"] - vectors["v(n)"]
    level = (vectors["v(p)"] + vectors["v(n)"]) / 2
    stop = float(time[-1]) if stop is None else float(stop)
    begin = stop - window
    if begin <= time[0] or stop > time[-1]:
        raise MeasureError("the run does not hold the settled window")
    start = enable_time(time, vectors["v(en)"])

    inside = (time >= begin) & (time <= stop)
    cycles, amplitude = cycle_amplitude(time[inside], vdiff[inside])
    rising = loopmeas.crossings(time[inside], vdiff[inside], 0.0, rising=True)
    swing, ripple = ripple_percent(amplitude)
    if swing < MIN_SWING:
        raise MeasureError(f"swing {swing:.3f} V at the end of the run, the oscillator has not started")
    frequency, wander = frequency_wander(rising)

    reached = loopmeas.crossings(time, vdiff, START_FRACTION * swing, rising=True)
    reached = reached[reached > start]
    if reached.size == 0:
        raise MeasureError("the swing never reaches 90% of its settled value")
    startup = float(reached[0]) - start

    weight = time[inside]
    tank = np.trapezoid(level[inside], weight) / (weight[-1] - weight[0])
    current = -np.trapezoid(vectors["i(vdd)"][inside], weight) / (weight[-1] - weight[0])

    settled = ripple <= SETTLED_RIPPLE and startup + start < begin
    values = {
        "startup_ns": startup * 1e9,
        "swing_vpk": swing,
        "swing_ripple_pct": ripple,
        "freq_ghz": frequency * 1e-9,
        "freq_wander_mhz": wander * 1e-6,
        "tank_dc_v": float(tank),
        "core_ma": float(current) * 1e3,
    }
    return values, settled


# BAND CHANGE

def band_changes(vectors):
    """Times and codes of every change of the bank code, from the bit voltages of the run.

    Returns a list of (time, code before, code after). A bit is high above half the supply,
    which is taken from the enable's final level.
    """
    time = np.asarray(vectors["time"], dtype=float)
    supply = float(vectors["v(en)"][-1])
    if supply <= 0:
        raise MeasureError("the enable never rises, so the bit levels are unknown")
    code = np.zeros(time.size, dtype=int)
    for weight, name in enumerate(BITS):
        bit = np.asarray(vectors[name], dtype=float)
        if bit.shape != time.shape or not np.all(np.isfinite(bit)):
            raise MeasureError(f"{name} is missing or garbled")
        code += (bit > supply / 2).astype(int) << weight
    moves = np.nonzero(np.diff(code))[0]
    changes = []
    for index in moves:
        if changes and time[index + 1] - changes[-1][0] < EDGE_GAP:
            changes[-1] = (changes[-1][0], changes[-1][1], int(code[index + 1]))
        else:
            changes.append((float(time[index + 1]), int(code[index]), int(code[index + 1])))
    return [change for change in changes if change[1] != change[2]]


def band_settle(time, vdiff, edge, end, final=FINAL_WINDOW, cycles=FREQUENCY_CYCLES):
    """Time from a band edge until the swing and the frequency stay near their final values.

    The final values are the means over the last `final` seconds before `end`. The swing is
    judged cycle by cycle and the frequency over windows of `cycles` cycles, each placed at its
    middle. Returns the settle time, the final swing and the final frequency.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if not time[0] < edge < end - final or end > time[-1]:
        raise MeasureError("the run does not hold the band change and its final window")
    inside = (time >= edge) & (time <= end)
    rising = loopmeas.crossings(time[inside], vdiff[inside], 0.0, rising=True)
    if rising.size < 2 * cycles + 1:
        raise MeasureError(f"{rising.size} edges after the band change, {2 * cycles + 1} needed")
    _, amplitude = cycle_amplitude(time[inside], vdiff[inside])
    swing_at = (rising[:-1] + rising[1:]) / 2
    span = rising[cycles:] - rising[:-cycles]
    frequency = cycles / span
    frequency_at = (rising[cycles:] + rising[:-cycles]) / 2

    tail = swing_at >= end - final
    frequency_tail = frequency_at >= end - final
    if tail.sum() < cycles or not frequency_tail.any():
        raise MeasureError("too few cycles in the final window")
    swing = float(np.mean(amplitude[tail]))
    final_frequency = float(np.mean(frequency[frequency_tail]))
    if swing <= 0:
        raise MeasureError("no swing after the band change")

    off = np.concatenate([swing_at[np.abs(amplitude / swing - 1) > SETTLE_SWING],
                          frequency_at[np.abs(frequency - final_frequency) > SETTLE_FREQUENCY]])
    settle = float(off.max()) - edge if off.size else 0.0
    return max(settle, 0.0), swing, final_frequency


def band_return(time, vdiff, edge, end, final=FINAL_WINDOW, tolerance=RETURN_TOLERANCE):
    """Time from a band edge until the cycle-by-cycle swing is back within a tolerance of the
    new band's final swing and stays there.

    The final swing is the mean over the cycles that start in the last `final` seconds before
    `end`, which must be steady. A cycle counts until its closing zero crossing, so the time
    runs to the end of the last cycle outside the tolerance. Returns the time and the swing.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if not time[0] < edge < end - final or end > time[-1]:
        raise MeasureError("the run does not hold the band change and its final window")
    inside = (time >= edge) & (time <= end)
    if not np.all(np.isfinite(vdiff[inside])):
        raise MeasureError("the swing after the band change is garbled")
    rising = loopmeas.crossings(time[inside], vdiff[inside], 0.0, rising=True)
    if rising.size < FREQUENCY_CYCLES + 1:
        raise MeasureError(f"{rising.size} cycles after the band change, the oscillator stopped")
    _, amplitude = cycle_amplitude(time[inside], vdiff[inside])

    tail = rising[:-1] >= end - final
    if tail.sum() < FREQUENCY_CYCLES:
        raise MeasureError("too few cycles in the final window")
    swing, ripple = ripple_percent(amplitude[tail])
    if swing < MIN_SWING:
        raise MeasureError(f"swing {swing:.3f} V at the end of the band, the oscillator stopped")
    if ripple > RETURN_STEADY * 100:
        raise MeasureError(f"the swing still moves by {ripple:.1f}% at the end of the band")

    off = np.nonzero(np.abs(amplitude / swing - 1) > tolerance)[0]
    if off.size == 0:
        return 0.0, swing
    return max(float(rising[off[-1] + 1]) - edge, 0.0), swing


def return_figures(vectors):
    """Worst band return over every step of a run that starts in band 0 and settles there."""
    changes = band_changes(vectors)
    if not changes or changes[0][1] != 0:
        raise MeasureError("the run does not start in band 0")
    time = np.asarray(vectors["time"], dtype=float)
    vdiff = np.asarray(vectors["v(p)"], dtype=float) - np.asarray(vectors["v(n)"], dtype=float)
    first = changes[0][0]
    before = (time >= first - FINAL_WINDOW) & (time < first)
    _, amplitude = cycle_amplitude(time[before], vdiff[before])
    swing, ripple = ripple_percent(amplitude)
    if swing < MIN_SWING or ripple > RETURN_STEADY * 100:
        raise MeasureError(f"band 0 has not settled before the first step (swing {swing:.3f} V, "
                           f"ripple {ripple:.1f}%)")

    values = {"band_return_from_vpk": swing}
    ends = [change[0] for change in changes[1:]] + [float(time[-1])]
    for (edge, code, new), end in zip(changes, ends):
        key = f"band_return_{code}_to_{new}_ns"
        if key in values:
            raise MeasureError(f"the run steps from {code} to {new} twice")
        values[key] = band_return(time, vdiff, edge, end)[0] * 1e9
    values["band_return_ns"] = max(value for key, value in values.items() if key.endswith("_ns"))
    return values


# DECKS

def skewed_header(header_text, process):
    """The corner header with its transistors moved from tt to a skewed process section."""
    names = ("parameters_fet_tt.spice", "corners/tt.spice", "corners/tt/")
    for name in names:
        if name not in header_text:
            raise spice.BenchError(f"the corner header has no {name} to move to {process}")
    text = header_text
    for name in names:
        text = text.replace(name, name.replace("tt", process))
    return text


def deck_for(bench_text, header, netlist, raw):
    """The block bench on the corner header and the cells that signoff gives."""
    lines = bench_text.splitlines()
    if not lines or not any(line.startswith(".lib ") for line in lines):
        raise spice.BenchError(f"{DECK} has no .lib line to replace")
    if RAW_NAME not in bench_text:
        raise spice.BenchError(f"{DECK} writes no {RAW_NAME}")
    kept = [line for line in lines[1:]
            if not re.match(r"\.(lib|include|temp)\b|\.param\s+vdd\s*=", line, re.I)]
    body = "\n".join(kept).replace(RAW_NAME, str(raw))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def rewritten(bench_text, bit_line, tran_line):
    """The deck with each bank bit's schedule and its tran line rewritten, and without the
    deck's own measures, whose windows no longer apply."""
    lines, bits, cut, inside = [], 0, False, False
    for line in bench_text.splitlines():
        if re.match(r"Vb\d\s+\S+\s+0\s+pwl\(", line, re.I):
            line = bit_line(line)
            bits += 1
        elif re.match(r"tran\s", line, re.I):
            line = tran_line(line)
            cut = True
        elif line.lower().startswith("write "):
            inside = True
        elif inside and line.lower().startswith(".endc"):
            inside = False
        elif inside:
            continue
        lines.append(line)
    if bits != len(BITS) or not cut:
        raise MeasureError(f"{DECK} has no band schedule on every bit or no tran line")
    return "\n".join(lines) + "\n"


def start_only(bench_text, stop):
    """The deck cut to its start-up and steady window, with the bank held at its first code.

    The skewed runs judge only the start-up and the tank level, so they end at stop, leave the
    band changes and the deck's own measures to the main run, and take 25 steps a VCO cycle as
    the tuning runs' start-up does.
    """
    def held(line):
        match = re.match(r"(Vb\d\s+\S+\s+0)\s+pwl\(\s*0\s+(\S+)\s.*\)\s*$", line, re.I)
        if not match:
            raise MeasureError(f"{DECK}: no first level in '{line}'")
        return f"{match.group(1)} {match.group(2)}"

    def cut(line):
        if not re.match(r"tran\s+\S+\s+\S+\s+0\s+\S+\s*$", line, re.I):
            raise MeasureError(f"{DECK}: no tran line of step, stop, 0 and largest step in '{line}'")
        return f"tran {SKEWED_STEP * 1e12:g}p {stop * 1e9:g}n 0 {SKEWED_STEP * 1e12:g}p"

    return rewritten(bench_text, held, cut)


def moved_earlier(bench_text, shift):
    """The deck with its band changes and its end moved earlier by shift."""
    if shift == 0:
        return bench_text

    def earlier(match):
        value = float(match.group(1)) * 1e-9 - shift
        if value <= 0:
            raise MeasureError(f"{DECK} has an event at {match.group(0)}, before the shift")
        return f"{value * 1e9:g}n"

    def bit(line):
        match = re.match(r"(Vb\d\s+\S+\s+0\s+pwl\(\s*0\s+\S+)(.*\))\s*$", line, re.I)
        if not match:
            raise MeasureError(f"{DECK}: no schedule in '{line}'")
        return match.group(1) + re.sub(r"([\d.]+)n\b", earlier, match.group(2))

    def end(line):
        match = re.match(r"(tran\s+\S+\s+)([\d.]+n)(.*)$", line, re.I)
        if not match:
            raise MeasureError(f"{DECK}: no stop time in ns in '{line}'")
        return match.group(1) + earlier(re.match(r"([\d.]+)n", match.group(2))) + match.group(3)

    return rewritten(bench_text, bit, end)


def band_return_deck(bench_text):
    """The deck with its bank stepped from band 0's settled state through RETURN_CODES."""
    edges = [RETURN_FIRST + k * RETURN_SEGMENT for k in range(len(RETURN_CODES))]
    stop = RETURN_FIRST + len(RETURN_CODES) * RETURN_SEGMENT

    def schedule(line):
        match = re.match(r"(Vb(\d)\s+\S+\s+0)\s+pwl\(", line, re.I)
        if not match:
            raise MeasureError(f"{DECK}: no schedule in '{line}'")
        weight = int(match.group(2))
        level = 0
        points = ["0 0"]
        for edge, code in zip(edges, RETURN_CODES):
            new = "{vdd}" if (code >> weight) & 1 else 0
            if new != level:
                points += [f"{edge * 1e9:g}n {level}", f"{edge * 1e9 + 0.1:g}n {new}"]
                level = new
        return f"{match.group(1)} pwl({' '.join(points)})"

    def cut(line):
        if not re.match(r"tran\s+\S+\s+\S+\s+0\s+\S+\s*$", line, re.I):
            raise MeasureError(f"{DECK}: no tran line of step, stop, 0 and largest step in '{line}'")
        step = f"{RETURN_STEP * 1e12:g}p"
        return f"tran {step} {stop * 1e9:g}n 0 {step}"

    return rewritten(bench_text, schedule, cut)


# BENCH

# The band-return run starts in band 0, settles there and then steps through RETURN_CODES, one
# segment each. It runs only at the condition of its row (BAND_RETURN_AT, temperature and supply),
# which no corner of its own has, and the other runs only at the corners' own conditions.
BAND_RETURN_AT = (-40.0, 1.71)
RETURN_CODES = (7, 0, 4, 0)
RETURN_FIRST = 250e-9
RETURN_SEGMENT = 175e-9
RETURN_STEP = 12.5e-12
RETURN_RAW = "vco_band_return"

SKEWED_STOP = 300e-9            # start-up near 130 ns at tt, and a 100 ns steady window after it
SKEWED_STEP = 12.5e-12
# The deck's steady window (600 to 700 ns) is set by ss, which starts in about 130 ns. tt and ff
# start within 60 ns, so their runs take the window and the band changes 200 ns earlier. At ff
# the frequency still settles with a time constant near 40 ns after the start, and over 200 to
# 300 ns it fell by 0.7 MHz.
EARLIER = {"tt": 200e-9, "ff": 200e-9}


def _runs(corner):
    bench_text = DECK.read_text()
    runs = [("vco_startup", corner.header, "")]
    if corner.name == "tt":
        header_text = Path(corner.header).read_text()
        for process in SKEWED:
            path = corner.workdir / f"header_{process}.spice"
            path.write_text(skewed_header(header_text, process))
            runs.append((f"vco_startup_{process}", path, f"_{process}"))
    decks = []
    for name, header, suffix in runs:
        raw = corner.workdir / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        if suffix:
            text = start_only(bench_text, SKEWED_STOP)
        else:
            text = moved_earlier(bench_text, EARLIER.get(corner.name, 0.0))
        decks.append((name, suffix, raw, deck_for(text, header, corner.netlist, raw)))
    return decks


def _simulate(corner, decks):
    """Run the decks, at most JOBS at once, and return their raw files by name."""
    spice.run_all(corner.workdir, [(name, text) for name, _, _, text in decks], JOBS)
    return {name: raw for name, _, raw, _ in decks}


def direction(before, after):
    """Code 0 is the highest band, so a lower code moves the oscillator up."""
    return "up" if after < before else "down"


def run_figures(vectors):
    """Steady figures before the first band change, then the settle time of every change."""
    changes = band_changes(vectors)
    # A bit's ramp starts before its code flips at half the supply, so the window stops short
    stop = changes[0][0] - EDGE_GUARD if changes else None
    values, settled = figures(vectors, stop=stop)
    time = vectors["time"]
    vdiff = vectors["v(p)"] - vectors["v(n)"]
    ends = [change[0] for change in changes[1:]] + [float(time[-1])]
    for (edge, before, after), end in zip(changes, ends):
        key = f"band_settle_{direction(before, after)}_ns"
        if key in values:
            raise MeasureError(f"two band changes move {direction(before, after)}")
        settle, _, _ = band_settle(time, vdiff, edge, end)
        values[key] = settle * 1e9
    return values, settled


def print_raw(paths, figures=run_figures):
    """Figures of runs made elsewhere (the crossings), one raw file each. figures gives the
    values of a run and whether it settled."""
    failed = False
    for path in paths:
        try:
            values, settled = figures(loopmeas.read_raw(path, SAVED))
        except MeasureError as error:
            print(f"vco_start: {path}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"# {path}")
        for key, value in values.items():
            print(f"{key} = {value:.4g}")
        failed |= not settled
    return 1 if failed else 0


def at_band_return(corner):
    temp, vdd = BAND_RETURN_AT
    return abs(corner.temp - temp) < 0.01 and abs(corner.vdd - vdd) < 1e-4


def band_return_run(corner):
    """The band-return run alone, with its figures printed."""
    raw = corner.workdir / f"{RETURN_RAW}.raw"
    if raw.exists():
        raw.unlink()
    text = deck_for(band_return_deck(DECK.read_text()), corner.header, corner.netlist, raw)
    spice.run(corner.workdir, RETURN_RAW, text)
    for key, value in return_figures(loopmeas.read_raw(raw, SAVED)).items():
        print(f"{key} = {value:.4g}")


def main(argv=()):
    parser = argparse.ArgumentParser(prog="vco_start")
    parser.add_argument("--raw", nargs="+", metavar="FILE",
                        help="read the figures from finished runs instead of simulating")
    parser.add_argument("--band-return", action="store_true",
                        help="read the band-return figures with --raw, or make the band-return "
                             "run alone at the corner's own condition (the crossings)")
    args = parser.parse_args(list(argv))
    if args.raw:
        if args.band_return:
            return print_raw(args.raw, lambda vectors: (return_figures(vectors), True))
        return print_raw(args.raw)

    try:
        corner = spice.signoff_corner()
        if args.band_return or at_band_return(corner):
            band_return_run(corner)
            return 0
        decks = _runs(corner)
        raws = _simulate(corner, decks)
    except (spice.BenchError, OSError, MeasureError) as error:
        print(f"vco_start: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, suffix, _, _ in decks:
        try:
            vectors = loopmeas.read_raw(raws[name], SAVED)
            values, settled = run_figures(vectors)
        except MeasureError as error:
            print(f"vco_start: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in values.items():
            stem, unit = key.rsplit("_", 1)
            print(f"{stem}{suffix}_{unit} = {value:.4g}")
        if not settled:
            print(f"vco_start: {name}: the swing has not settled (ripple "
                  f"{values['swing_ripple_pct']:.1f}%)", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
