#!/usr/bin/env python3
"""Tuning runs of the oscillator over every band at one corner, run by bench model."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


BANDS = 8
VCO_HZ = 3.2e9
COUNT_HZ = VCO_HZ / 512          # one count of the band search
REFERENCE_PERIOD = 10e-9
FINE_STEP = 1 / VCO_HZ / 50      # through every window that gives a frequency
COARSE_STEP = 2 * FINE_STEP      # start-up and settling, judged only for steadiness
JOBS = spice.simulations_at_once()

# STAIRCASE
# The table runs from rail to rail, so the model never clamps the tuning flat, while the rows
# are judged over the control window alone.
EDGE_MARGIN = 0.35               # control window is 0.35 V to vdd - 0.35 V
INSIDE_POINTS = 5
# An enable held high from time zero leaves the amplitude integrator railed at the operating
# point, a state that no real start-up passes through, so the run enables the core after it.
ENABLE = 2e-9
STARTUP = 400e-9                 # start-up run, long enough for the slowest corner (ss, about 210 ns)
# With the common-mode loop well inside the amplitude loop, a band change either way settles
# within the first settling time, so every band starts from one start-up run. 50 ns left the
# first windows of bands 0 to 3 unsteady at ff.
START_BANDS = (4,)
TAIL = 40e-9                     # end of the start-up run, which must be steady
FIRST_SETTLE = 70e-9             # amplitude loop takes up the band change, 61 ns up to band 0 at ff
# A change of fewer codes settles sooner. The start-up run's own band needs only a lead-in.
SETTLE_BY_CODES = (2e-9, 50e-9, 60e-9)
# The staircase runs with the reference held low, so the sampler stays open as it is between
# samples in lock, and no window holds its kick.
RAMP = 0.5e-9
MEASURE = 5e-9                   # 16 VCO cycles
# Each step moves the varactor nodes through their 15 ns feeds, so a window reads vtune late
# by about 10 to 20 mV. The top point is held through the settling time and reads no lag.
# The staircase runs down from the top. Below the window the regulated swing rises steeply
# (0.66 V at 0.7 V, 0.72 V at 0.35 V, 0.80 V at 0.01 V, band 0 at ff), and the amplitude loop
# could not follow steps from there within a window. Above it the swing is flat.

# STEADINESS
# The start-up tail must hold its frequency within +-0.2 MHz and its swing within +-2%, from
# window to window.
# A staircase window only has to show that nothing rings. After a band change the swing is
# still within 2 or 3% of its final value. After a vtune step the varactor feeds recover within
# the window, by up to 2.8 MHz between its halves in band 0 at ff, so each half is moved by its
# own section offset before the two are compared.
TAIL_SWING_TOLERANCE = 0.02
TAIL_WANDER_HZ = 0.4e6
TAIL_WINDOW = 10e-9
SWING_TOLERANCE = 0.03
WANDER_HZ = 2e6
MIN_SWING = 0.3                  # V peak differential, below this the tank is not running

# VARACTOR FEEDS
# Each vtune step moves the varactor section nodes through their gate capacitance. The feeds
# bring them back with about 15 ns, and bias_gen's outer taps, which take the charge of the large
# sections, recover over about 40 ns. A window therefore sees vtune less the nodes' offset from
# their settled biases, read in the first window before any step, and its frequency is moved to
# the table's vtune along the band's own slope. The two outer sections hold 97% of the varactor
# area, so their mean offset is taken.
SECTIONS = 4
OUTER_SECTIONS = (0, 3)

# SUPPLY PUSHING
# Two runs in the lock band at the lock vtune start from the same state, one at the corner's
# supply and one with every supply of the deck SUPPLY_STEP higher, and read one window at the
# same time. The band change's own tail is common to both, so it drops out of the difference.
# They take 25 steps a cycle, because the warping that costs is the same in both and cancels.
SUPPLY_STEP = 0.05
PUSH_SETTLE = 150e-9             # to the window, for the swing to follow the supply
PUSH_WANDER_HZ = 0.4e6

SAVED = (["v(p)", "v(n)", "v(vtune)"] + [f"v(vvar{index})" for index in range(SECTIONS)]
         + [f"v(xbank.v{index}{side})" for index in range(SECTIONS) for side in "pn"])


class TuneTable:
    """Frequency over vtune for every band, with row = band code."""

    def __init__(self, vtune, freq, steady, swing, swing_points=None, tank_dc=None):
        self.vtune = np.asarray(vtune, dtype=float)
        self.freq = np.asarray(freq, dtype=float)
        self.steady = np.asarray(steady, dtype=bool)
        self.swing = np.asarray(swing, dtype=float)
        self.swing_points = None if swing_points is None else np.asarray(swing_points, dtype=float)
        self.tank_dc = tank_dc
        self.pushing = None
        if self.freq.shape != (BANDS, self.vtune.size):
            raise BenchError(f"tuning table is {self.freq.shape}, not {BANDS} x {self.vtune.size}")
        if self.swing_points is not None and self.swing_points.shape != self.freq.shape:
            raise BenchError(f"swing table is {self.swing_points.shape}, not {self.freq.shape}")


# MEASUREMENT

def window_crossings(time_s, vdiff, start, stop):
    crossings = loopmeas.crossings(time_s, vdiff, 0.0)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 8:
        raise BenchError(f"only {inside.size} zero crossings between {start * 1e9:.1f} and "
                         f"{stop * 1e9:.1f} ns, so the tank is not running")
    return inside


def window_figures(time_s, vdiff, start, stop, tolerance=SWING_TOLERANCE, wander=WANDER_HZ):
    """Frequency, mean swing and steadiness of the tank over one window.

    The frequency is a least-squares fit of the rising zero crossings against their count,
    so the sampler's kick once a reference period moves it less than the end crossings would.
    """
    inside = window_crossings(time_s, vdiff, start, stop)
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    first, second, _ = window_halves(time_s, vdiff, start, stop)

    swings = []
    for left, right in zip(inside[:-1], inside[1:]):
        cycle = (time_s >= left) & (time_s < right)
        swings.append((vdiff[cycle].max() - vdiff[cycle].min()) / 2)
    swings = np.asarray(swings)
    mean = float(swings.mean())
    steady = bool(mean > MIN_SWING
                  and np.all(np.abs(swings / mean - 1) <= tolerance)
                  and abs(first - second) <= wander)
    return 1 / period, mean, steady


def window_halves(time_s, vdiff, start, stop):
    """Frequencies of the two halves of a window, as window_figures takes them, and the time
    between them."""
    inside = window_crossings(time_s, vdiff, start, stop)
    count = np.arange(inside.size)
    half = inside.size // 2
    first = 1 / np.polyfit(count[:half + 1], inside[:half + 1], 1)[0]
    second = 1 / np.polyfit(count[half:], inside[half:], 1)[0]
    return float(first), float(second), float(inside[half])


def tail_steady(time_s, vdiff, stop):
    """Whether the swing and frequency hold over the start-up run's tail, window by window."""
    figures = [window_figures(time_s, vdiff, start, start + TAIL_WINDOW, TAIL_SWING_TOLERANCE)
               for start in np.arange(stop - TAIL, stop - TAIL_WINDOW / 2, TAIL_WINDOW)]
    freq = np.array([figure[0] for figure in figures])
    swing = np.array([figure[1] for figure in figures])
    steady = (all(figure[2] for figure in figures)
              and np.ptp(freq) <= TAIL_WANDER_HZ
              and np.all(np.abs(swing / swing.mean() - 1) <= TAIL_SWING_TOLERANCE))
    return bool(steady), float(np.ptp(freq)), float(np.ptp(swing) / swing.mean())


def spans(freq):
    """Lowest and highest frequency of every band over the window."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 2 or freq.shape[1] < 2 or not np.all(np.isfinite(freq)):
        raise BenchError("the tuning table is garbled")
    return freq.min(axis=1), freq.max(axis=1)


def coverage(freq):
    low, high = spans(freq)
    return float(low.min()), float(high.max())


def overlaps(freq):
    """Shared span of each adjacent pair of bands over the narrower band, in percent.

    Bands are paired by code. A pair that does not touch gives a negative overlap.
    """
    low, high = spans(freq)
    result = []
    for band in range(len(low) - 1):
        shared = min(high[band], high[band + 1]) - max(low[band], low[band + 1])
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        if narrower <= 0:
            raise BenchError(f"band {band} or {band + 1} does not tune")
        result.append(100 * shared / narrower)
    return np.asarray(result)


def slope(vtune, freq, at):
    """df/dvtune at a point, from a parabola through the three nearest table points."""
    vtune = np.asarray(vtune, dtype=float)
    nearest = np.sort(np.argsort(np.abs(vtune - at))[:3])
    fit = np.polyfit(vtune[nearest], np.asarray(freq, dtype=float)[nearest], 2)
    return float(2 * fit[0] * at + fit[1])


def crossing_vtune(vtune, freq, target):
    """vtune at which a band passes the target frequency, or None if it never does."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    for index in range(vtune.size - 1):
        a, b = freq[index] - target, freq[index + 1] - target
        if a == 0:
            return float(vtune[index])
        if a * b < 0:
            return float(vtune[index] + (vtune[index + 1] - vtune[index]) * a / (a - b))
    if freq[-1] == target:
        return float(vtune[-1])
    return None


def mid_window(table, vdd):
    order = np.argsort(table.vtune)
    return np.array([np.interp(vdd / 2, table.vtune[order], row[order]) for row in table.freq])


# CHOICE REGION
COUNT_ERROR = 1.0                # worst error of one search count, in counts
TUNE_LOW = 3.12e9                # coverage that the tuning rows ask for
TUNE_HIGH = 3.28e9


def window_spans(vtune, freq, vdd):
    """Lowest and highest frequency of every band over the control window."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    inside = (vtune >= EDGE_MARGIN - 1e-6) & (vtune <= vdd - EDGE_MARGIN + 1e-6)
    if np.count_nonzero(inside) < 2:
        raise BenchError("the tuning table has fewer than two points inside the control window")
    return spans(freq[:, inside])


def choice_regions(vtune, freq, vdd, count_error=COUNT_ERROR):
    """Positions of 3.2 GHz, in each band's own frequency, at which the search keeps that band.

    The search counts div32 edges between two reference edges exactly 512 cycles apart, with
    vtune held at mid-window, so a count reads the frequency in steps of 6.25 MHz. The counter
    crosses into the reference domain as a Gray code, so an edge that meets a sampling edge falls
    into one window or the other, and a count differs from f / 6.25 MHz by at most one. Code 0
    is counted in a window of its own, so its count carries the same error.

    The decisions end on a bracket of two counted codes c and c + 1 around 3.2 GHz, and the one
    whose count lies nearer 512 is kept, the lower code on a tie. With 3.2 GHz at x and
    mid-window frequencies F, c is kept while (F_c - x) + e_c <= (x - F_c+1) - e_c+1, so the
    boundary lies at the mid-point of F_c and F_c+1, moved by (e_c + e_c+1) / 2, which is at
    most one count either way. Every region therefore reaches one count past the mid-points to
    its neighbours. A count is 6.25 MHz of the oscillator that locks. Moved to 3.2 GHz by
    lock_point_transform, whose scale is (3.2 GHz / x)^3, that is 6.25 MHz * (x / 3.2 GHz)^3 of
    the table.

    Outside bands 0 and 7 the search has no other band to choose, so there the region ends
    where a die would stop meeting the coverage rows: band 0 moved to 3.2 GHz must still reach
    3.28 GHz within the control window, and band 7 must still reach 3.12 GHz. Where that end
    passes the inner boundary, the region shrinks to the boundary. Every region is clipped to its
    band's span over the window. Returns the low and high ends of each region, edges included,
    and how far the search would keep each band beyond that span on its inner sides.
    """
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if freq.shape != (BANDS, vtune.size) or not np.all(np.isfinite(freq)):
        raise BenchError("the tuning table is garbled")
    order = np.argsort(vtune)
    centre = np.array([np.interp(vdd / 2, vtune[order], row[order]) for row in freq])
    if np.any(np.diff(centre) >= 0):
        raise BenchError("the bands' mid-window frequencies do not fall with the code")
    span_low, span_high = window_spans(vtune, freq, vdd)

    def boundary(middle, shift):
        position = middle
        for _ in range(8):
            position = middle + shift * (position / VCO_HZ) ** 3
        return position

    low, high, beyond = span_low.copy(), span_high.copy(), np.zeros(BANDS)
    high[0] = boundary(span_high[0], VCO_HZ - TUNE_HIGH)
    low[-1] = boundary(span_low[-1], VCO_HZ - TUNE_LOW)
    for band in range(BANDS):
        if band > 0:
            edge = boundary((centre[band - 1] + centre[band]) / 2, count_error * COUNT_HZ)
            beyond[band] = max(beyond[band], edge - span_high[band])
            high[band] = min(edge, span_high[band])
            if band == BANDS - 1:
                low[band] = min(low[band], high[band])
        if band < BANDS - 1:
            edge = boundary((centre[band] + centre[band + 1]) / 2, -count_error * COUNT_HZ)
            beyond[band] = max(beyond[band], span_low[band] - edge)
            low[band] = max(edge, span_low[band])
            if band == 0:
                high[band] = max(high[band], low[band])
        if low[band] > high[band]:
            raise BenchError(f"band {band} tunes nowhere inside its choice region")
    return low, high, beyond


def lock_ranges(table, vdd):
    """Kvco over every band's choice region.

    Every band locks at 3.2 GHz with the same tank capacitance, so its Kvco is also given scaled
    to 3.2 GHz (as the cube of frequency), which compares bands and corners on the varactor
    alone. Returns rows of (band, vtune, frequency, kvco, kvco at 3.2 GHz, choosable), where a
    band is choosable when 3.2 GHz lies inside its region.
    """
    low, high, _ = choice_regions(table.vtune, table.freq, vdd)
    rows = []
    for band in range(BANDS):
        choosable = low[band] <= VCO_HZ <= high[band]
        for frequency in np.linspace(low[band], high[band], 9):
            point = crossing_vtune(table.vtune, table.freq[band], frequency)
            if point is None:
                raise BenchError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
            kvco = slope(table.vtune, table.freq[band], point)
            rows.append((band, point, frequency, kvco, kvco * (VCO_HZ / frequency) ** 3, choosable))
    return rows


def lock_point(table, vdd):
    """Band the search keeps for 3.2 GHz with exact counts, its vtune and Kvco."""
    low, high, _ = choice_regions(table.vtune, table.freq, vdd, count_error=0.0)
    bands = [band for band in range(BANDS) if low[band] <= VCO_HZ <= high[band]]
    if not bands:
        raise BenchError("no band keeps 3.2 GHz inside the control window")
    band = bands[0]
    point = crossing_vtune(table.vtune, table.freq[band], VCO_HZ)
    return band, point, slope(table.vtune, table.freq[band], point)


def lock_swing(table, vdd):
    """Swing at the lock point, read in its band's window at the lock point's vtune.

    The bands that follow a band change in the staircase are still recovering their swing at
    ss, so a mean over the bands reads it low there.
    """
    if table.swing_points is None:
        raise BenchError("the tuning table has no swing at each point")
    band, point, _ = lock_point(table, vdd)
    order = np.argsort(table.vtune)
    row = table.swing_points[band][order]
    if not np.all(np.isfinite(row)) or np.any(row <= 0):
        raise BenchError(f"band {band} has no swing reading at every point")
    return float(np.interp(point, table.vtune[order], row))


def spread_pct(values):
    values = np.abs(np.asarray(values, dtype=float))
    mean = (values.max() + values.min()) / 2
    return float(100 * (values.max() - values.min()) / 2 / mean)


# DECKS

def staircase(vdd):
    """Table points over every vtune the filter can reach, the control window's ends included."""
    inside = np.linspace(EDGE_MARGIN, vdd - EDGE_MARGIN, INSIDE_POINTS)
    return np.concatenate([[0.0], inside, [vdd]])


def sweep(points):
    """Table points in the order the staircase visits them, from the top down."""
    return np.asarray(points)[::-1]


def window_opens(count, settle=None):
    """Start of each measuring window: the first once the band change has settled, and each
    later one as the ramp into its level ends."""
    settle = FIRST_SETTLE if settle is None else settle
    return [settle + index * (RAMP + MEASURE) for index in range(count)]


def vtune_source(levels, opens):
    """Staircase that holds the first level from time zero and ramps into each later level
    just before its window."""
    if len(levels) != len(opens):
        raise BenchError("the staircase needs one window for every level")
    times, values = [0.0], [float(levels[0])]
    for value, opening in zip(levels[1:], opens[1:]):
        times += [opening - RAMP, opening]
        values += [values[-1], float(value)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in zip(times, values)) + ")"


# The oscillator, its bias and its clock path under the analog top's own instance names
OSCILLATOR = [
    "Xbias vdd 0 en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen",
    "Xcore vdd 0 en p n ib_vco vco_core",
    "Xbank p n vtune b0 b1 b2 vvar0 vvar1 vvar2 vvar3 0 vco_bank",
    "Xcoil p n 0 coil",
    "Xbuf vdd 0 p n clk_out clk_div ib_buf clk_buf",
    "Xdiv2 vdd 0 clk_div div2 0 div_tspc",
]


def tank_netlist(vdd, band, vtune, enable=None, supply=None):
    """The oscillator with its loads and the sampler held open, as between references in lock.

    supply, a source value, moves vdd and with it every logic level of the deck.
    """
    bits = [(band >> bit) & 1 for bit in range(3)]
    level = f"{vdd}" if enable is None else f"PWL(0 0 {enable:.4e} 0 {enable + 100e-12:.4e} {vdd})"
    high = f"0 {vdd}" if supply is None else "vdd 0"
    # ref_buf holds samp low and samp_b high between references, as sources do, at a tenth of
    # the cost
    sampling = ["* SAMPLER HELD OPEN", "Vsamp samp 0 0", f"Vsamp_b samp_b {high}"]
    return [
        "* SUPPLY, ENABLE AND BAND",
        f"Vsupply vdd 0 {vdd if supply is None else supply}",
        f"Ven en {high}" if supply is not None and enable is None else f"Ven en 0 {level}",
        *[f"Vb{bit} b{bit} {high if bits[bit] else '0 0'}" for bit in range(3)],
        f"Vtune vtune 0 {vtune}",
        "",
        *sampling,
        "",
        "* OSCILLATOR WITH ITS REAL LOADS",
        *OSCILLATOR,
        "Xsampler p n samp samp_b sp sn 0 sampler",
        "",
        "* LOADS",
        "Cadc clk_out 0 200f",
        "Cdiv2 div2 0 6f $ input of the next divider stage",
        "* current outputs that feed blocks outside this bench, each into a diode",
        "XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
    ]


def startup_deck(corner, raw, band, vtune):
    lines = [
        "tune start-up",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *tank_netlist(corner.vdd, band, vtune, ENABLE),
        "* A 50 uA, 20 ps kick starts the tank the same way in every run",
        f"Ikick 0 p PULSE(0 50u {ENABLE + 0.5e-9:.4e} 5p 5p 20p 1)",
        *spice.batch(raw, [f"tran {COARSE_STEP:.4e} {STARTUP:.4e} {STARTUP - TAIL:.4e} "
                           f"{COARSE_STEP:.4e}"]),
    ]
    return "\n".join(lines) + "\n"


def state_deck(title, corner, raw, band, state, vtune, analysis, saved, supply=None):
    """One band run that continues the start-up state."""
    netlist = coil_netlist(corner.netlist, state, Path(raw).with_suffix(".cells.spice"))
    tank = tank_netlist(corner.vdd, band, vtune, supply=None if supply is None else f"{supply:.4f}")
    lines = [
        title,
        f".include {corner.header}",
        f".include {netlist}",
        *tank,
        "",
        "* SETTLED STATE FROM THE START-UP RUN",
        *initial_voltages(band_state(state, band)),
        *spice.batch(raw, [analysis], saved),
    ]
    return "\n".join(lines) + "\n"


def band_deck(corner, raw, band, levels, state, least_settle=0.0, step=FINE_STEP):
    """Staircase of one band from the start-up state."""
    opens = window_opens(len(levels), max(settle_time(band), least_settle))
    stop = opens[-1] + MEASURE
    text = state_deck(f"tune band {band}", corner, raw, band, state, vtune_source(levels, opens),
                      f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", SAVED)
    return text, opens, stop


def pushing_deck(corner, raw, band, vtune, state, supply, stop):
    """The lock band held at the lock vtune from the start-up state, at one supply."""
    return state_deck(f"tune pushing in band {band} at {supply:.3f} V", corner, raw, band, state,
                      f"{vtune:.5f}",
                      f"tran {COARSE_STEP:.4e} {stop:.4e} {stop - MEASURE:.4e} "
                      f"{COARSE_STEP:.4e} uic", ["v(p)", "v(n)"], supply=supply)


def pushing(low, high, opening, step):
    """Frequency change per volt of supply between two runs, each (time, vdiff), of which the
    second has its supply step higher, read over the same window. Both must be steady there."""
    if not step or not np.isfinite(step):
        raise BenchError("the supply step is zero or garbled")
    figures = []
    for time_s, vdiff in (low, high):
        time_s = np.asarray(time_s, dtype=float)
        vdiff = np.asarray(vdiff, dtype=float)
        if time_s.shape != vdiff.shape or not np.all(np.isfinite(vdiff)):
            raise BenchError("a pushing run's tank is garbled")
        try:
            figures.append(window_figures(time_s, vdiff, opening, opening + MEASURE,
                                          wander=PUSH_WANDER_HZ))
        except loopmeas.MeasureError as error:
            raise BenchError(f"pushing run: {error}") from error
    unsteady = [name for name, figure in zip(("low", "high"), figures) if not figure[2]]
    if unsteady:
        raise BenchError(f"the {' and '.join(unsteady)} supply's pushing window is not steady")
    return (figures[1][0] - figures[0][0]) / step


def measure_pushing(corner, workdir, states, band, vtune, jobs=JOBS, settle=PUSH_SETTLE):
    """Supply pushing of the oscillator at a lock point, in Hz/V, from two runs, at most jobs
    at once."""
    stop = settle + MEASURE
    state = states[start_band(band)]
    supplies = {"pushing_low": corner.vdd, "pushing_high": corner.vdd + SUPPLY_STEP}
    raws = {name: Path(workdir) / f"{name}.raw" for name in supplies}
    spice.run_all(workdir, [(name, pushing_deck(corner, raws[name], band, vtune, state, supply,
                                                stop))
                            for name, supply in supplies.items()], jobs)
    tanks = []
    for raw in raws.values():
        try:
            vectors = loopmeas.read_raw(raw, ["time", "v(p)", "v(n)"])
        except loopmeas.MeasureError as error:
            raise BenchError(f"pushing run: {error}") from error
        if vectors["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{raw} stopped at {vectors['time'][-1] * 1e9:.1f} ns")
        tanks.append((vectors["time"], vectors["v(p)"] - vectors["v(n)"]))
    return pushing(*tanks, settle, SUPPLY_STEP)


# START-UP STATE

def snapshot(raw, positive="p", negative="n"):
    """The state at the last positive peak of the tank, and whether the tail was steady.

    At the peak the coil's swing current is near zero, but it still carries the core's DC
    current, which the state keeps beside the node voltages.
    """
    names = raw_names(raw)
    nodes = [name for name in names if name.startswith("v(") and "#" not in name]
    vectors = loopmeas.read_raw(raw, ["time"] + nodes)
    if f"v({positive})" not in vectors or f"v({negative})" not in vectors:
        raise BenchError(f"{raw} holds no tank nodes {positive} and {negative}")
    vdiff = vectors[f"v({positive})"] - vectors[f"v({negative})"]
    last = vectors["time"] >= vectors["time"][-1] - 1 / VCO_HZ
    peak = int(np.nonzero(last)[0][0] + np.argmax(vdiff[last]))
    if peak in (0, vdiff.size - 1):
        raise BenchError("no tank peak at the end of the start-up run")
    return state_at(raw, peak), tail_steady(vectors["time"], vdiff, vectors["time"][-1])


def state_at(raw, index):
    """Every node voltage of a 'save all' raw file at one point, by bare node name, and the
    current of each inductor of the coil under 'coil:' and its name in the coil."""
    names = raw_names(raw)
    nodes = [name for name in names if name.startswith("v(") and "#" not in name]
    coil = {name: name[2:-1].split(".")[-1] for name in names
            if name.startswith("i(l.") and ".xcoil." in name}
    if not coil:
        raise BenchError(f"{raw} holds no coil current")
    vectors = loopmeas.read_raw(raw, ["time"] + nodes + list(coil))
    state = {name[2:-1]: float(vectors[name][index]) for name in nodes}
    state.update({f"coil:{inductor}": float(vectors[name][index]) for name, inductor in coil.items()})
    return state


def initial_voltages(state):
    """.ic lines for the node voltages of a state."""
    return [f".ic v({node})={value:.6g}" for node, value in state.items() if ":" not in node]


def coil_netlist(netlist, state, path):
    """A copy of the netlist whose coil inductors start at the state's currents, for a run with
    uic, which would otherwise start them at zero and drop the core's DC current."""
    currents = {name.split(":", 1)[1]: value for name, value in state.items()
                if name.startswith("coil:")}
    if not currents:
        raise BenchError("the state holds no coil current")
    lines, inside, found = [], False, set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1].lower() == "coil":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].lower() in currents:
            name = fields[0].lower()
            line = f"{line.split('$')[0].rstrip()} ic={currents[name]:.6e}"
            found.add(name)
        lines.append(line)
    if found != set(currents):
        raise BenchError(f"the netlist's coil lacks {sorted(set(currents) - found)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return str(path)


def raw_names(raw):
    data = Path(raw).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{raw} is not a binary raw file")
    names, listing = [], False
    for line in data[:marker].decode("latin-1").splitlines():
        if line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            names.append(line.split()[1].lower())
    return names


def start_band(band):
    """Start-up run that a band starts from: the nearest at or above its frequency (lower code),
    or the highest-frequency one for a band above them all."""
    if not 0 <= band < BANDS:
        raise BenchError(f"no band {band}")
    return max((start for start in START_BANDS if start <= band), default=min(START_BANDS))


def settle_time(band):
    """Time from the band change to the first window, by the codes moved from the start-up run."""
    codes = abs(band - start_band(band))
    return SETTLE_BY_CODES[codes] if codes < len(SETTLE_BY_CODES) else FIRST_SETTLE


def band_state(state, band):
    """Start-up state moved to another band.

    A switched-off bank node floats at the level its own junction sets, and every bit is
    scaled from bit 0, so an off bit takes bit 0's values. A switched-on node sits at vss.
    """
    moved = dict(state)
    for bit in range(3):
        for side in ("p", "n"):
            node = f"xbank.s{bit}{side}"
            moved[node] = 0.0 if (band >> bit) & 1 else state[f"xbank.s0{side}"]
    return moved


# RUNS

def read_run(raw, stop):
    vectors = loopmeas.read_raw(raw, ["time"] + SAVED)
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{raw} stopped at {vectors['time'][-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    return vectors


def section_offset(vectors, start, stop, biases):
    """Mean offset of the outer varactor section nodes from their settled biases over a window."""
    time_s = vectors["time"]
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    offsets = []
    for index in OUTER_SECTIONS:
        try:
            node = (vectors[f"v(xbank.v{index}p)"] + vectors[f"v(xbank.v{index}n)"]) / 2
        except KeyError as error:
            raise BenchError(f"the run lacks {error}") from error
        offsets.append(np.mean(node[inside]) - biases[index])
    offsets = np.asarray(offsets)
    if not np.all(np.isfinite(offsets)):
        raise BenchError("the varactor section nodes are garbled")
    return float(offsets.mean())


def section_biases(vectors, start, stop):
    """Mean of every section's bias line over a window."""
    time_s = vectors["time"]
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    try:
        biases = [float(np.mean(vectors[f"v(vvar{index})"][inside])) for index in range(SECTIONS)]
    except KeyError as error:
        raise BenchError(f"the run lacks {error}") from error
    if not np.all(np.isfinite(biases)):
        raise BenchError("the section biases are garbled")
    return biases


def effective_slopes(levels, freq, offsets):
    """The band's slope at each window, through the windows' effective points (vtune less the
    section offset)."""
    levels = np.asarray(levels, dtype=float)
    freq = np.asarray(freq, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if levels.size < 2 or freq.shape != levels.shape or offsets.shape != levels.shape:
        raise BenchError("levels, frequencies and offsets differ in length")
    effective = levels - offsets
    order = np.argsort(effective)
    if np.any(np.diff(effective[order]) <= 0):
        raise BenchError("the windows' effective vtune is not monotonic")
    slope = np.empty_like(freq)
    slope[order] = np.gradient(freq[order], effective[order], edge_order=min(2, levels.size - 1))
    return slope


def settled_frequencies(levels, freq, offsets):
    """Frequencies moved from each window's effective vtune (vtune less the section offset) to
    the table's vtune, along the band's slope through the windows' effective points."""
    slope = effective_slopes(levels, freq, offsets)
    return np.asarray(freq, dtype=float) + slope * np.asarray(offsets, dtype=float)


def halves_steady(first, second, slope, first_offset, second_offset, wander=WANDER_HZ):
    """Whether a window's halves agree once each is moved by its own section offset, so that
    the feeds' recovery within the window does not count as wander."""
    return bool(abs((second + slope * second_offset) - (first + slope * first_offset)) <= wander)


def band_figures(vectors, opens):
    """Frequency, swing, steadiness and section offset of every window of a band run."""
    time_s = vectors["time"]
    vdiff = vectors["v(p)"] - vectors["v(n)"]
    biases = section_biases(vectors, opens[0], opens[0] + MEASURE)
    freq, swing, swing_steady, offset, levels, halves = [], [], [], [], [], []
    for opening in opens:
        stop = opening + MEASURE
        frequency, amplitude, ok = window_figures(time_s, vdiff, opening, stop, wander=np.inf)
        first, second, split = window_halves(time_s, vdiff, opening, stop)
        inside = (time_s >= opening) & (time_s <= stop)
        freq.append(frequency)
        swing.append(amplitude)
        swing_steady.append(ok)
        offset.append(section_offset(vectors, opening, stop, biases))
        levels.append(float(np.mean(vectors["v(vtune)"][inside])))
        halves.append((first, second, section_offset(vectors, opening, split, biases),
                       section_offset(vectors, split, stop, biases)))
    slopes = effective_slopes(levels, freq, offset)
    steady = [ok and halves_steady(first, second, slope, early, late)
              for ok, slope, (first, second, early, late) in zip(swing_steady, slopes, halves)]
    return np.asarray(freq), np.asarray(swing), np.asarray(steady), np.asarray(offset)


def startup_vtune(vdd):
    """vtune of the start-up run, the staircase's first level."""
    return float(sweep(staircase(vdd))[0])


def tank_level(raw):
    """Mean of (p + n) / 2 over the whole tank cycles of a run's saved tail."""
    try:
        vectors = loopmeas.read_raw(raw, ["time", "v(p)", "v(n)"])
    except loopmeas.MeasureError as error:
        raise BenchError(f"tank level: {error}") from error
    time = vectors["time"]
    zero = loopmeas.crossings(time, vectors["v(p)"] - vectors["v(n)"], 0.0)
    if zero.size < 2:
        raise BenchError(f"{raw} holds no whole tank cycle")
    inside = (time >= zero[0]) & (time <= zero[-1])
    grid = np.concatenate(([zero[0]], time[inside], [zero[-1]]))
    middle = np.interp(grid, time, (vectors["v(p)"] + vectors["v(n)"]) / 2)
    return float(np.trapezoid(middle, grid) / (zero[-1] - zero[0]))


def start_states(corner, workdir, vtune, bands=None):
    """Start-up runs, and the settled state and tank level of each by band."""
    bands = START_BANDS if bands is None else bands
    states, levels, unstarted = {}, {}, []
    for band in bands:
        name = f"startup{band}"
        raw = Path(workdir) / f"{name}.raw"
        spice.run(workdir, name, startup_deck(corner, raw, band, vtune))
        states[band], (started, wander, ripple) = snapshot(raw)
        levels[band] = tank_level(raw)
        print(f"start-up in band {band}, tail: frequency within {wander / 1e6:.3f} MHz, swing "
              f"within {100 * ripple:.2f}% peak to peak, tank level {levels[band]:.4f} V", flush=True)
        if not started:
            unstarted.append(band)
    if unstarted:
        raise BenchError(f"the swing or frequency of the start-up run in band {unstarted} is not "
                         f"steady over its last {TAIL * 1e9:.0f} ns")
    return states, levels


def run_bands(corner, workdir, states, bands, levels, jobs=JOBS, least_settle=0.0,
              step=FINE_STEP):
    """Staircase runs of the bands over the levels, at most jobs at once, each settling for at
    least least_settle before its first window.

    Returns frequency, swing, steadiness and section offset of every band at each level, in the
    levels' order. The frequencies are as read, not yet moved to the table's vtune.
    """
    workdir = Path(workdir)
    runs, results = [], {}
    pending = list(bands)
    while pending or runs:
        while pending and len(runs) < jobs:
            band = pending.pop(0)
            raw = workdir / f"band{band}.raw"
            text, opens, stop = band_deck(corner, raw, band, levels, states[start_band(band)],
                                          least_settle, step)
            runs.append((band, raw, opens, stop, *spice.start(workdir, f"band{band}", text)))
        band, raw, opens, stop, process, log = runs.pop(0)
        spice.finish(f"band{band}", process, log)
        results[band] = band_figures(read_run(raw, stop), opens)
    return results


def measure_table(corner, workdir, jobs=JOBS):
    """Tuning table of every band over every vtune the filter can reach."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    points = staircase(corner.vdd)
    order = sweep(points)
    states, levels = start_states(corner, workdir, order[0])
    results = run_bands(corner, workdir, states, range(BANDS), order, jobs)
    results = {band: tuple(values[::-1] for values in figures) for band, figures in results.items()}

    read = np.array([results[band][0] for band in range(BANDS)])
    offsets = np.array([results[band][3] for band in range(BANDS)])
    freq = np.array([settled_frequencies(points, read[band], offsets[band])
                     for band in range(BANDS)])
    moved = np.abs(freq - read)
    print(f"varactor feeds: section offsets {1e3 * offsets.min():.1f} to {1e3 * offsets.max():.1f} mV, "
          f"frequencies moved by up to {moved.max() / 1e6:.2f} MHz", flush=True)
    swing = np.array([results[band][1] for band in range(BANDS)])
    steady_steps = np.array([results[band][2] for band in range(BANDS)])
    table = TuneTable(points, freq, steady_steps.all(axis=1), swing.mean(axis=1), swing,
                      levels[START_BANDS[0]])
    write_csv(workdir / "tune_table.csv", corner.name, points, freq, swing, steady_steps)
    unsteady = [(int(band), round(float(points[step]), 3))
                for band, step in zip(*np.nonzero(~steady_steps))]
    if unsteady:
        raise BenchError(f"swing or frequency not steady at (band, vtune) {unsteady}; "
                         f"see {workdir / 'tune_table.csv'}")

    band, point, _ = lock_point(table, corner.vdd)
    table.pushing = measure_pushing(corner, workdir, states, band, point, jobs)
    print(f"pushing_mhz_per_v = {table.pushing / 1e6:.2f}", flush=True)
    return table


def write_csv(path, corner_name, points, freq, swing, steady):
    lines = ["corner,band,vtune_v,freq_ghz,swing_vpk,steady"]
    for band in range(freq.shape[0]):
        for index, value in enumerate(points):
            lines.append(f"{corner_name},{band},{value:.4f},{freq[band, index] / 1e9:.6f},"
                         f"{swing[band, index]:.4f},{int(steady[band, index])}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """Tables of a tune_table.csv, by corner: (vtune, freq in Hz with row = band)."""
    text = Path(path).read_text().splitlines()
    if not text or text[0] != "corner,band,vtune_v,freq_ghz,swing_vpk,steady":
        raise BenchError(f"{path} is not a tuning table")
    rows = {}
    for line in text[1:]:
        fields = line.split(",")
        if len(fields) != 6:
            raise BenchError(f"{path}: garbled line '{line}'")
        try:
            rows.setdefault(fields[0], []).append((int(fields[1]), float(fields[2]), float(fields[3]) * 1e9))
        except ValueError as error:
            raise BenchError(f"{path}: garbled line '{line}'") from error
    tables = {}
    for name, entries in rows.items():
        vtune = np.unique([entry[1] for entry in entries])
        freq = np.full((BANDS, vtune.size), np.nan)
        for band, value, frequency in entries:
            freq[band, np.searchsorted(vtune, value)] = frequency
        if not np.all(np.isfinite(freq)):
            raise BenchError(f"{path}: corner {name} is missing points")
        tables[name] = (vtune, freq)
    return tables


# FIGURES

def in_window(table, vdd):
    """The table's columns inside the control window, over which the tuning rows are judged."""
    inside = ((table.vtune >= EDGE_MARGIN - 1e-6) & (table.vtune <= vdd - EDGE_MARGIN + 1e-6))
    if np.count_nonzero(inside) < 2:
        raise BenchError("the tuning table has fewer than two points inside the control window")
    return table.freq[:, inside]


def report(table, vdd, workdir):
    """Print the tuning rows' figures, judged over the control window, and write the lock ranges."""
    window = in_window(table, vdd)
    fmin, fmax = coverage(window)
    overlap = overlaps(window)
    band, point, kvco = lock_point(table, vdd)
    rows = lock_ranges(table, vdd)
    low, high = spans(window)
    region_low, region_high, beyond = choice_regions(table.vtune, table.freq, vdd)
    for code in range(BANDS):
        scaled = [row[4] for row in rows if row[0] == code]
        print(f"band {code}: {low[code] / 1e9:.4f} to {high[code] / 1e9:.4f} GHz, "
              f"swing {table.swing[code]:.3f} V, choice region {region_low[code] / 1e9:.4f} to "
              f"{region_high[code] / 1e9:.4f} GHz, lock-range Kvco at 3.2 GHz "
              f"{max(scaled) / 1e6:.1f} to {min(scaled) / 1e6:.1f} MHz/V")
        if beyond[code] > 0:
            print(f"band {code}: the search keeps it up to {beyond[code] / 1e6:.2f} MHz beyond "
                  f"its span in the control window")
    lines = ["band,vtune_v,freq_ghz,kvco_mhz_per_v,kvco_3g2_mhz_per_v,choosable"]
    lines += [f"{row[0]},{row[1]:.4f},{row[2] / 1e9:.5f},{row[3] / 1e6:.2f},{row[4] / 1e6:.2f},"
              f"{int(row[5])}" for row in rows]
    (Path(workdir) / "lock_ranges.csv").write_text("\n".join(lines) + "\n")
    choosable = [row[4] for row in rows if row[5]]
    if not choosable:
        raise BenchError("no band's lock range holds 3.2 GHz")
    middle = [slope(table.vtune, table.freq[code], vdd / 2)
              * (VCO_HZ / mid_window(table, vdd)[code]) ** 3
              for code in sorted({row[0] for row in rows if row[5]})]
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap.min():.1f}")
    print(f"step_pct = {100 * np.mean(np.diff(np.log((low + high)[::-1] / 2))):.3f}")
    print(f"span_pct = {100 * np.mean(np.log(high / low)):.3f}")
    print(f"lock_band = {band}")
    print(f"lock_vtune_v = {point:.4f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_mid_mhz_per_v = {np.mean(middle) / 1e6:.2f}")
    print(f"kvco_range_spread_pct = {spread_pct(choosable):.2f}")
    print(f"kvco_all_bands_spread_pct = {spread_pct([row[4] for row in rows]):.2f}")

