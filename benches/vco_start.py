#!/usr/bin/env python3
"""Start-up and steadiness of the regulated oscillator at a signoff corner."""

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
SAVED = ["time", "v(en)", "v(p)", "v(n)", "i(vdd)"]
SKEWED = ("sf", "fs")
JOBS = 2

WINDOW = 100e-9             # settled window at the end of the run
FREQUENCY_CYCLES = 16       # cycles in each short frequency window
START_FRACTION = 0.9        # start-up ends at 90% of the settled swing
MIN_SWING = 0.2             # V peak differential, below this the oscillator has not started
SETTLED_RIPPLE = 10.0       # percent, beyond this the swing has not settled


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


def figures(vectors, window=WINDOW):
    """Start-up, swing, ripple, wander, tank level and core current over the last window of a run.

    Returns the figures and whether the swing has settled. Raises MeasureError when the
    oscillator never starts.
    """
    time = vectors["time"]
    vdiff = vectors["v(p)"] - vectors["v(n)"]
    level = (vectors["v(p)"] + vectors["v(n)"]) / 2
    stop = float(time[-1])
    begin = stop - window
    if begin <= time[0]:
        raise MeasureError("the run is shorter than the settled window")
    start = enable_time(time, vectors["v(en)"])

    inside = time >= begin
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


# BENCH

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
        decks.append((name, suffix, raw, deck_for(bench_text, header, corner.netlist, raw)))
    return decks


def _simulate(corner, decks):
    """Run the decks, at most JOBS at once, and return their raw files by name."""
    done = {}
    pending = list(decks)
    while pending:
        batch, pending = pending[:JOBS], pending[JOBS:]
        started = [(name, raw, spice.start(corner.workdir, name, text))
                   for name, _, raw, text in batch]
        for name, raw, (process, log) in started:
            spice.finish(name, process, log)
            done[name] = raw
    return done


def main(argv=()):
    try:
        corner = spice.signoff_corner()
        decks = _runs(corner)
        raws = _simulate(corner, decks)
    except (spice.BenchError, OSError) as error:
        print(f"vco_start: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, suffix, _, _ in decks:
        try:
            vectors = loopmeas.read_raw(raws[name], SAVED)
            values, settled = figures(vectors)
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
