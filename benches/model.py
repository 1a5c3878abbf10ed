#!/usr/bin/env python3
"""Real-number loop model of demsspll (bench model): parameters, runs and loop figures."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import spice  # noqa: E402
import tune  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = (ROOT / "model" / "model_bench.sv", ROOT / "model" / "pll_model.sv")
LOGIC_DIR = ROOT / "rtl"

REFERENCE_HZ = 100e6
DIVIDE = 32
VCO_HZ = REFERENCE_HZ * DIVIDE
VCO_PERIOD = 1 / VCO_HZ
REFERENCE_PERIOD = 1 / REFERENCE_HZ
BANDS = 8
JOBS = spice.simulations_at_once()

# LOOP RESPONSE
LOCK_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0)   # shares of the band's choice region
PHASE_STEP = 1e-12                          # small enough that the sampler stays linear
STEP_AT = 0.1e-6
RESPONSE_LENGTH = 10e-6                     # about 15 times the filter's R*C1
FREQUENCIES = np.logspace(4, np.log10(49e6), 800)

# SETTLING
# Each run starts from reset, and its record before the reference step gives the reset figure.
SETTLE_TOLERANCE = 5e-12
SETTLED_SAMPLES = 100
SETTLED_SPREAD = 1e-12
RESET_RELEASE = 20e-9
FREQUENCY_STEP_AT = 35e-6
FREQUENCY_STEP = 0.01
STEP_LENGTH = 10e-6
OFFSETS = 8                                 # divider offsets over one VCO period

# RELOCK
# Each run forces its band through CONTROL and locks at a point of the band's choice region that
# lock_point_transform moves to 3.2 GHz. Besides these shares of the region, every step also runs
# from the lock point whose step ends exactly at the end of the control window.
RELOCK_POINTS = (0.0, 1 / 3, 2 / 3, 1.0)
RELOCK_OFFSETS = tuple(range(OFFSETS))      # in eighths of a VCO period
RELOCK_STEP_AT = 12e-6

TRACE_FLAGS = ("band", "en", "preset", "acquire", "gear", "pump_en", "fll_en", "fll_act", "lock",
               "cal_fail")


# PARAMETER FILES

def write_parameters(path, params, first_line):
    lines = [f"# {first_line}"]
    for name, value in params.items():
        if not np.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path} line {number} is not 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise BenchError(f"{path} line {number}: {fields[1]} is not a number") from error
    return params


def table_parameters(vtune, freq):
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.ndim != 1 or freq.shape != (BANDS, vtune.size) or vtune.size < 2:
        raise BenchError(f"the tuning table must be {BANDS} rows over one vtune axis")
    if np.any(np.diff(vtune) <= 0) or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise BenchError("the tuning table is garbled")
    params = {f"vtune_v_{i}": float(v) for i, v in enumerate(vtune)}
    for band in range(BANDS):
        params.update({f"freq_hz_{band}_{i}": float(f) for i, f in enumerate(freq[band])})
    return params


def table_of(params):
    count = 0
    while f"vtune_v_{count}" in params:
        count += 1
    if count < 2:
        raise BenchError("the parameters hold no tuning table")
    vtune = np.array([params[f"vtune_v_{i}"] for i in range(count)])
    try:
        freq = np.array([[params[f"freq_hz_{b}_{i}"] for i in range(count)] for b in range(BANDS)])
    except KeyError as error:
        raise BenchError(f"the tuning table misses {error}") from error
    return vtune, freq


# Block figure behind each model parameter
BLOCK_KEYS = {
    "slope_v_per_s": "held_slope_v_per_s",
    "gm_normal_s": "gm_normal_s",
    "gm_gear_s": "gm_gear_s",
    "window_s": "pump_window_s",
    "r_ohm": "r_ohm",
    "c1_f": "c1_f",
    "c2_f": "c2_f",
    "gear_r_factor": "gear_r_factor",
    "cp_prop_up_a": "fll_up_vtune_normal_a",
    "cp_prop_dn_a": "fll_dn_vtune_normal_a",
    "cp_int_up_a": "fll_up_c1_normal_a",
    "cp_int_dn_a": "fll_dn_c1_normal_a",
    "cp_prop_up_gear_a": "fll_up_vtune_gear_a",
    "cp_prop_dn_gear_a": "fll_dn_vtune_gear_a",
    "cp_int_up_gear_a": "fll_up_c1_gear_a",
    "cp_int_dn_gear_a": "fll_dn_c1_gear_a",
    "dz_acquire_s": "pfd_dead_zone_acquire_s",
    "dz_track_up_s": "pfd_dead_zone_track_up_s",
    "dz_track_dn_s": "pfd_dead_zone_track_dn_s",
    "fll_threshold_up_s": "pfd_act_threshold_up_s",
    "fll_threshold_dn_s": "pfd_act_threshold_dn_s",
    "divider_delay_s": "divider_delay_s",
    "sample_delay_s": "sample_delay_s",
    "realign_offset_s": "realign_offset_s",
}
# Block tables behind the model's tables: the axis, then each column as block key and model name
PUMP_TABLE = ("pump_held_v", {"pump_charge_normal_c": "pump_charge_c_0",
                              "pump_charge_gear_c": "pump_charge_c_1"})
HELPER_TABLE = ("fll_cp_v", {key: name for name, key in BLOCK_KEYS.items() if name.startswith("cp_")})
DETECTOR_TABLE = ("detector_v", {"detector_offset_normal_s": "detector_offset_s_0",
                                 "detector_offset_gear_s": "detector_offset_s_1"})
HELPER_AXIS = "cp_v"
# A lock-point Kvco from the trims that differs from the table's by more than this is a fault of
# one of the two runs
KVCO_RATIO_LIMITS = (0.7, 1.4)


# Parameters of pfd_dz and the helper pump, which act only beyond the track dead zone
BEYOND_DEAD_ZONE = ("cp_", "dz_", "fll_threshold_")


def lock_kvco_table(vtune, freq, lock_vtune, kvco, table_kvco):
    """The tuning table rescaled by the trims' Kvco over the table's own at the lock point.

    Every band is scaled about its own frequency at the lock point's vtune, so the lock band
    keeps 3.2 GHz there and every slope changes by the same factor. The factor compares the two
    measures of the local slope, so the error of the table's straight segments, which differs
    from point to point, is not spread over the other lock points.
    """
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if not vtune[0] < lock_vtune < vtune[-1]:
        raise BenchError(f"the lock point at {lock_vtune:.3f} V lies outside the tuning table")
    ratio = kvco / table_kvco
    if not KVCO_RATIO_LIMITS[0] <= ratio <= KVCO_RATIO_LIMITS[1]:
        raise BenchError(f"the trims' Kvco is {ratio:.3f} times the tuning table's at the lock point")
    centre = np.array([[np.interp(lock_vtune, vtune, row)] for row in freq])
    return centre + (freq - centre) * ratio


def block_table(blocks, axis, columns):
    """A table of the block figures, as its axis and a dict of its columns, each indexed from 0.

    The axis must rise, every column must hold a finite value at every point, and a figure
    past the last point must not be there.
    """
    count = 0
    while f"{axis}_{count}" in blocks:
        count += 1
    if count < 2:
        raise BenchError(f"the block figures hold no table along {axis}")
    values = {}
    for name in (axis, *columns):
        try:
            values[name] = np.array([float(blocks[f"{name}_{index}"]) for index in range(count)])
        except KeyError as error:
            raise BenchError(f"the table along {axis} misses {error}") from None
        if f"{name}_{count}" in blocks or not np.all(np.isfinite(values[name])):
            raise BenchError(f"the table's {name} is garbled")
    if np.any(np.diff(values[axis]) <= 0):
        raise BenchError(f"the table's {axis} does not rise")
    return values.pop(axis), values


def table_entries(blocks, table, axis_name):
    """Model parameters of a block table: the axis under axis_name, each column under its name."""
    axis, columns = block_table(blocks, table[0], table[1])
    params = {f"{axis_name}_{index}": float(value) for index, value in enumerate(axis)}
    for key, name in table[1].items():
        params.update({f"{name}_{index}": float(value) for index, value in enumerate(columns[key])})
    return params


def pump_entries(blocks):
    """Model parameters of the gm pump's table, each gear less its own charge at zero held.

    The detector's offset enters the model once, through its own table of zero-charge phases
    against vtune in each gear, which the sampler's pedestal is part of.
    """
    held, columns = block_table(blocks, PUMP_TABLE[0], PUMP_TABLE[1])
    if not held[0] < 0 < held[-1]:
        raise BenchError("the pump's table does not span zero held")
    params = {f"{PUMP_TABLE[0]}_{index}": float(value) for index, value in enumerate(held)}
    for key, name in PUMP_TABLE[1].items():
        charge = columns[key] - np.interp(0.0, held, columns[key])
        params.update({f"{name}_{index}": float(value) for index, value in enumerate(charge)})
    return params


def helper_table_of(params):
    """fll_cp's levels and its current tables under the model's names, from model parameters."""
    return block_table(params, HELPER_AXIS, HELPER_TABLE[1].values())


def model_parameters(table, blocks, vdd, track_only=False, lock=None):
    """Model parameters from the corner's tuning table and block figures.

    track_only leaves the parameters of pfd_dz and the helper pump at the model's own values,
    and the detector without its offset, for runs in one gear whose error stays well inside the
    track dead zone. lock, as (vtune, Kvco of the trims, Kvco of the table), rescales the table
    to the trims' measure at the lock point.
    """
    keys = {name: key for name, key in BLOCK_KEYS.items()
            if not (track_only and name.startswith(BEYOND_DEAD_ZONE))}
    missing = [key for key in keys.values() if key not in blocks]
    if missing:
        raise BenchError(f"the block parameters lack {', '.join(missing)}")
    params = {"vdd_v": float(vdd), "ref_nominal_hz": REFERENCE_HZ, "divide": DIVIDE}
    for name, key in keys.items():
        value = float(blocks[key])
        if not np.isfinite(value):
            raise BenchError(f"block parameter {key} is {value}")
        params[name] = value
    # The varactor gates sit on vtune beside the filter's own C2
    if "vtune_load_f" not in blocks:
        raise BenchError("the block parameters lack vtune_load_f")
    params["c2_f"] += float(blocks["vtune_load_f"])
    # Large-signal tables of both pumps
    params.update(pump_entries(blocks))
    if not track_only:
        params.update(table_entries(blocks, HELPER_TABLE, HELPER_AXIS))
        # The detector's offset in each gear against vtune. Runs from lock in one gear at one
        # lock point carry it as a constant, so the loop bench's records leave it out.
        params.update(table_entries(blocks, DETECTOR_TABLE, DETECTOR_TABLE[0]))
    # The pump window closes at the next reference edge
    params["window_start_s"] = 1 / REFERENCE_HZ - params["window_s"]
    if not 0 < params["sample_delay_s"] < params["window_start_s"]:
        raise BenchError(f"the sample delay of {params['sample_delay_s'] * 1e12:.1f} ps does not "
                         f"fall before the pump window opens at {params['window_start_s'] * 1e12:.1f} ps")
    freq = table.freq
    if lock is not None:
        freq = lock_kvco_table(table.vtune, table.freq, *lock)
    params.update(table_parameters(table.vtune, freq))
    return params


# RUNS

def compile_model(workdir, logic_sources=None):
    """Compile the model with the control logic into workdir/model.vvp."""
    if logic_sources is None:
        logic_sources = sorted(LOGIC_DIR.glob("*.sv"))
    if not any(Path(source).name == "pll_ctrl.sv" for source in logic_sources):
        raise BenchError("no pll_ctrl.sv among the logic sources")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, MODEL_SOURCES),
               *map(str, logic_sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


class Trace:
    """Samples and PFD pairs that one model run wrote."""

    def __init__(self, samples, pairs, figures):
        self.samples = samples
        self.pairs = pairs
        self.figures = figures

    def __getitem__(self, name):
        columns = ("time", "error", "vtune", "c1", "vco_hz") + TRACE_FLAGS
        return self.samples[:, columns.index(name)]


def parse_trace(path):
    samples, pairs = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the model trace {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields and fields[0] == "S" and len(fields) == 16:
                samples.append([float(field) for field in fields[1:]])
            elif fields and fields[0] == "P" and len(fields) == 4:
                pairs.append([float(field) for field in fields[1:]])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path} line {number} is garbled: {line[:80]}") from None
    if not samples:
        raise BenchError(f"{path} holds no samples")
    samples = np.array(samples)
    pairs = np.array(pairs).reshape(-1, 3)
    if not np.all(np.isfinite(samples)) or not np.all(np.isfinite(pairs)):
        raise BenchError(f"{path} holds values that are not finite")
    if np.any(np.diff(samples[:, 0]) <= 0):
        raise BenchError(f"{path} has samples out of order")
    return samples, pairs


def run_model(vvp, params_path, workdir, name, stop_s, overrides=None):
    """Run the compiled model and return its trace. Any assertion or error fails the run."""
    workdir = Path(workdir).resolve()
    trace = workdir / f"{name}.trace"
    command = ["vvp", "-n", str(Path(vvp).resolve()), f"+params={Path(params_path).resolve()}",
               f"+trace={trace}", f"+stop_s={stop_s:.9g}", f"+reset_s={RESET_RELEASE:.9g}"]
    command += [f"+{key}={value:.12g}" for key, value in (overrides or {}).items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except OSError as error:
        raise BenchError(f"cannot run vvp: {error}") from error
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"ERROR|FATAL", output):
        raise BenchError(f"model run {name} failed; see {workdir / name}.log")
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    if figures.get("assertion_failures") != 0:
        raise BenchError(f"model run {name} did not finish cleanly; see {workdir / name}.log")
    samples, pairs = parse_trace(trace)
    return Trace(samples, pairs, figures)


def phase_step(params, band, vtune0, start_error_s, cycles, workdir, logic_sources=None, c1=None,
               step_s=None):
    """Model response in track at the normal gear from a preset and a starting phase error.

    With step_s every reference edge after the first comes step_s later, so the first sample
    holds the starting state and the later ones the response to the step. Returns the sampling
    instants, the first at zero, and the phase error at each.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if isinstance(params, (str, Path)):
        params = read_parameters(params)
    params_path = workdir / "phase_step.params"
    write_parameters(params_path, params, "model parameters of a phase-step run of benches/model.py")
    vvp = compile_model(workdir, logic_sources)
    overrides = {"manual": 1, "manual_band": band, "manual_vtune_v": vtune0,
                 "manual_start_error_s": start_error_s}
    if c1 is not None:
        overrides["manual_c1_v"] = c1
    first = params.get("ref_first_s", 5e-9)
    stop = first + (cycles + 0.5) * REFERENCE_PERIOD
    if step_s is not None:
        # The model's window closes a nominal period after it opened, so an edge that comes
        # early would leave it open into the next cycle
        if not step_s >= 0:
            raise BenchError(f"the model takes a later reference edge, not a step of "
                             f"{step_s * 1e12:.1f} ps")
        overrides["ref_phase_step_time_s"] = first + 0.5 * REFERENCE_PERIOD
        overrides["ref_phase_step_s"] = step_s
        stop += step_s
    trace = run_model(vvp, params_path, workdir, "phase_step", stop, overrides)
    instants = trace["time"][:cycles]
    if instants.size < cycles:
        raise BenchError(f"the phase-step run gave {instants.size} of {cycles} samples")
    return instants - instants[0], trace["error"][:cycles]


# LOOP RESPONSE

def closed_loop_response(error_s, step_s, frequencies_hz, sample_hz=REFERENCE_HZ):
    """Closed-loop transfer function from a reference phase step.

    error_s holds the sampling phase error from the first sample after the step, against the
    settled error before it. The oscillator has followed by step_s minus the error, so the
    differences of that record are the impulse response.
    """
    error_s = np.asarray(error_s, dtype=float)
    if error_s.size < 16 or not np.all(np.isfinite(error_s)) or step_s == 0:
        raise BenchError("the step response is too short or garbled")
    if abs(error_s[-1]) > 0.01 * abs(step_s):
        raise BenchError("the step response has not settled by the end of the record")
    followed = (step_s - error_s) / step_s
    impulse = np.diff(np.concatenate([[0.0], followed]))
    index = np.arange(impulse.size)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    kernel = np.exp(-2j * np.pi * np.outer(frequencies_hz, index) / sample_hz)
    return kernel @ impulse


def bandwidth_peaking(frequencies_hz, response):
    """-3 dB bandwidth above the peak and the peaking in dB of a closed-loop response."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequencies_hz.shape != magnitude.shape or frequencies_hz.size < 3:
        raise BenchError("frequencies and response differ in length")
    if np.any(np.diff(frequencies_hz) <= 0) or not np.all(np.isfinite(magnitude)):
        raise BenchError("the response is garbled")
    if abs(magnitude[0] - 1) > 0.05:
        raise BenchError(f"the response at {frequencies_hz[0]:.3g} Hz is {magnitude[0]:.3f}, not 1")
    peak = int(np.argmax(magnitude))
    peaking_db = 20 * np.log10(magnitude[peak])
    below = np.nonzero(magnitude[peak:] < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise BenchError("the response does not fall 3 dB within the frequency range")
    index = peak + below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (low - np.log(1 / np.sqrt(2))) / (low - high)
    bandwidth = np.exp(np.log(frequencies_hz[index - 1])
                       + share * np.log(frequencies_hz[index] / frequencies_hz[index - 1]))
    return float(bandwidth), float(peaking_db)


def worst_bandwidth(bandwidths, centre):
    """The bandwidth furthest from the centre of its window."""
    bandwidths = np.asarray(bandwidths, dtype=float)
    if bandwidths.size == 0 or not np.all(np.isfinite(bandwidths)):
        raise BenchError("no bandwidth to judge")
    return float(bandwidths[np.argmax(np.abs(bandwidths - centre))])


def lock_points(vtune, freq, band, vdd, positions=LOCK_POINTS):
    """Lock points of a band over its choice region, as shares of the region from its low end.

    Returns (vtune, frequency) pairs: the control voltage at which the band's table gives that
    frequency.
    """
    vtune = np.asarray(vtune, dtype=float)
    row = np.asarray(freq[band], dtype=float)
    slope = np.diff(row)
    if not (np.all(slope < 0) or np.all(slope > 0)):
        raise BenchError(f"band {band} does not tune monotonically")
    low, high, _ = tune.choice_regions(vtune, freq, vdd)
    order = np.argsort(row)
    points = []
    for position in positions:
        target = low[band] + position * (high[band] - low[band])
        points.append((float(np.interp(target, row[order], vtune[order])), float(target)))
    return points


# CLOSED FORM OF THE SAMPLED LOOP

def _expm(matrix):
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_transition(params, kvco_hz_per_v, gear=False):
    """One reference period of the linearised sampled loop, from its state equations.

    The state is (vtune, c1, oscillator phase lead in s, held sample) at the sampling instant.
    The held sample drives the pump for its window, the filter integrates, and the phase
    integrates Kvco times vtune. Only the helper loop is left out, since it is quiet in track.
    Returns the state's transition over a period and the drive of a reference phase step.
    """
    resistance = params["r_ohm"] / (params["gear_r_factor"] if gear else 1.0)
    c1, c2 = params["c1_f"], params["c2_f"]
    gm = params["gm_gear_s" if gear else "gm_normal_s"]
    window_gm = gm / (params.get("ref_nominal_hz", REFERENCE_HZ) * params["window_s"])
    vco_hz = params.get("divide", DIVIDE) * params.get("ref_nominal_hz", REFERENCE_HZ)
    period = 1 / params.get("ref_nominal_hz", REFERENCE_HZ)
    before = params.get("window_start_s", 400e-12) - params.get("sample_delay_s", 250e-12)
    after = period - before - params["window_s"]
    if before < 0 or after < 0:
        raise BenchError("the pump window does not fit between two samples")

    closed = np.array([
        [-1 / (resistance * c2), 1 / (resistance * c2), 0, 0],
        [1 / (resistance * c1), -1 / (resistance * c1), 0, 0],
        [kvco_hz_per_v / vco_hz, 0, 0, 0],
        [0, 0, 0, 0],
    ])
    pumping = closed.copy()
    pumping[0, 3] = window_gm / c2
    cycle = _expm(closed * after) @ _expm(pumping * params["window_s"]) @ _expm(closed * before)

    # The sample holds slope * (phase lead + reference delay)
    hold = np.eye(4)
    hold[3, :] = [0, 0, params["slope_v_per_s"], 0]
    return cycle @ hold, cycle @ np.array([0, 0, 0, params["slope_v_per_s"]])


def sampled_loop_response(params, kvco_hz_per_v, frequencies_hz, gear=False):
    """Closed-loop transfer function of the linearised sampled loop."""
    transition, drive = loop_transition(params, kvco_hz_per_v, gear)
    period = 1 / params.get("ref_nominal_hz", REFERENCE_HZ)
    output = np.array([0, 0, -1.0, 0])
    response = []
    for frequency in np.asarray(frequencies_hz, dtype=float):
        z = np.exp(2j * np.pi * frequency * period)
        state = np.linalg.solve(z * np.eye(4) - transition, drive)
        response.append(output @ state)
    return np.array(response)


def quiet_c1_offset(params, kvco_hz_per_v, start_error_s):
    """c1 minus vtune at the first sample that leaves the slow mode of R and C1 unexcited.

    A phase step alone charges C1 through R while the loop pulls the phase in, and C1 then
    gives that charge back over about a microsecond. Started with this offset, the step decays
    with the loop's fast modes only.
    """
    transition, _ = loop_transition(params, kvco_hz_per_v)
    values, vectors = np.linalg.eig(transition.T)
    real = np.abs(values.imag) < 1e-9 * np.maximum(np.abs(values), 1e-30)
    if not np.any(real & (np.abs(values) > 1e-9)):
        raise BenchError("the sampled loop has no real mode to leave out")
    slow = int(np.argmax(np.where(real, np.abs(values), -1.0)))
    if not 0 < values[slow].real < 1:
        raise BenchError(f"the slowest real mode of the loop is {values[slow]:.4g}, not inside the unit circle")
    left = vectors[:, slow].real
    if abs(left[1]) < 1e-12 * np.max(np.abs(left)):
        raise BenchError("c1 does not reach the slow mode")
    # state at the first sample: vtune unmoved, phase lead equal to the error, the held sample
    # still to be taken
    return float(-left[2] * start_error_s / left[1])


def kvco_at(vtune, freq, band, control, scale=1.0):
    vtune = np.asarray(vtune, dtype=float)
    row = np.asarray(freq[band], dtype=float) * scale
    index = int(np.clip(np.searchsorted(vtune, control), 1, vtune.size - 1))
    return float((row[index] - row[index - 1]) / (vtune[index] - vtune[index - 1]))


# SETTLING

def settled_value(error_s, samples=SETTLED_SAMPLES, spread=SETTLED_SPREAD):
    """Final phase error, taken from the last samples, which must have settled."""
    error_s = np.asarray(error_s, dtype=float)
    if error_s.size < samples or not np.all(np.isfinite(error_s)):
        raise BenchError(f"{error_s.size} samples, at least {samples} needed")
    tail = error_s[-samples:]
    if tail.max() - tail.min() > spread:
        raise BenchError(f"the phase still moves {1e12 * (tail.max() - tail.min()):.2f} ps "
                         f"over the last {samples} samples")
    return float(tail.mean())


def settling_time(instants_s, error_s, start_s, tolerance_s=SETTLE_TOLERANCE):
    """Time from start_s until the phase error stays within tolerance of its final value."""
    instants_s = np.asarray(instants_s, dtype=float)
    error_s = np.asarray(error_s, dtype=float)
    if instants_s.shape != error_s.shape or np.any(np.diff(instants_s) <= 0):
        raise BenchError("instants and errors are garbled")
    final = settled_value(error_s)
    after = instants_s >= start_s
    if not np.any(after):
        raise BenchError("no sample after the start")
    outside = np.nonzero(after & (np.abs(error_s - final) > tolerance_s))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= instants_s.size:
        raise BenchError("the phase is outside the tolerance at the end of the record")
    return float(instants_s[last + 1] - start_s)


def searches_after(trace, start_s):
    """Band searches (rising edges of preset) after start_s."""
    preset = trace["preset"]
    time = trace["time"]
    rising = np.nonzero((preset[1:] > 0.5) & (preset[:-1] < 0.5))[0] + 1
    return int(np.count_nonzero(time[rising] > start_s))


def handover_spacing(trace, disturbances=(), end=None):
    """Largest divider-to-reference spacing in track after a hand-over from acquire.

    A reference disturbance ends the quiet stretch, and the next hand-over starts a new one.
    Pairs after end are not counted.
    """
    time, acquire, pump = trace["time"], trace["acquire"], trace["pump_en"]
    track = (acquire < 0.5) & (pump > 0.5)
    handovers = time[1:][track[1:] & ~track[:-1]]
    if end is not None:
        handovers = handovers[handovers <= end]
    largest = 0.0
    for pair_time, spacing, in_acquire in trace.pairs:
        if in_acquire > 0.5 or (end is not None and pair_time > end):
            continue
        earlier = handovers[handovers <= pair_time]
        if earlier.size == 0:
            continue
        if any(earlier[-1] < moment <= pair_time for moment in disturbances):
            continue
        largest = max(largest, abs(spacing))
    if handovers.size == 0:
        raise BenchError("the loop never handed over to track")
    return largest


# AGREEMENT WITH TRANSISTORS

def halving_time(instants_s, error_s):
    instants_s = np.asarray(instants_s, dtype=float)
    error = np.abs(np.asarray(error_s, dtype=float))
    if error.size < 2 or error[0] == 0:
        raise BenchError("the record has no starting error")
    below = np.nonzero(error <= error[0] / 2)[0]
    if below.size == 0:
        raise BenchError("the error never halves within the record")
    index = below[0]
    share = (error[index - 1] - error[0] / 2) / (error[index - 1] - error[index])
    return float(instants_s[index - 1] + share * (instants_s[index] - instants_s[index - 1]))


def agreement_pct(instants_s, model_error_s, transistor_error_s):
    """Worse of the largest phase gap as a share of the step and the gap between the times to
    halve the error as a share of the model's. Both errors are against their own final phase
    and sampled at the same instants, the first being the step."""
    model = np.asarray(model_error_s, dtype=float)
    transistor = np.asarray(transistor_error_s, dtype=float)
    if model.shape != transistor.shape or model.size < 3:
        raise BenchError("the model and transistor records differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise BenchError("a record holds values that are not finite")
    gap = np.max(np.abs(model - transistor)) / abs(model[0])
    model_half = halving_time(instants_s, model)
    transistor_half = halving_time(instants_s, transistor)
    return float(100 * max(gap, abs(transistor_half - model_half) / model_half))


# BENCH

def lock_point_transform(frequency):
    """freq_scale and freq_offset_hz that move a table point at this frequency to 3.2 GHz.

    The band would lock there on a die whose tank holds a little more or less fixed capacitance,
    so the total capacitance at 3.2 GHz is the same in every band. The varactor's slope then
    gives a Kvco that goes as the cube of frequency, not in proportion to it, which a plain
    scaling of the table would give.
    """
    scale = (VCO_HZ / frequency) ** 3
    return scale, VCO_HZ - scale * frequency


def detector_offset(params, vtune, gear=0):
    """The detector's zero-charge phase at vtune in a gear, as the model interpolates it, or zero
    for parameters without its table."""
    if "detector_v_0" not in params:
        return 0.0
    levels, columns = block_table(params, DETECTOR_TABLE[0], DETECTOR_TABLE[1].values())
    return float(np.interp(vtune, levels, columns[DETECTOR_TABLE[1][
        "detector_offset_gear_s" if gear else "detector_offset_normal_s"]]))


def response_case(vvp, params_path, workdir, band, vtune0, frequency):
    scale, offset = lock_point_transform(frequency)
    name = f"response_b{band}_{vtune0:.3f}"
    # the run starts at its own lock phase, so the step is all that moves it
    params = read_parameters(params_path)
    overrides = {"manual": 1, "manual_band": band, "manual_vtune_v": vtune0, "freq_scale": scale,
                 "freq_offset_hz": offset, "manual_start_error_s": detector_offset(params, vtune0),
                 "ref_phase_step_time_s": STEP_AT, "ref_phase_step_s": PHASE_STEP}
    trace = run_model(vvp, params_path, workdir, name, STEP_AT + RESPONSE_LENGTH, overrides)
    before = trace["time"] < STEP_AT
    baseline = float(np.mean(trace["error"][before][-10:]))
    error = trace["error"][~before] - baseline
    response = closed_loop_response(error, PHASE_STEP, FREQUENCIES)
    bandwidth, peaking = bandwidth_peaking(FREQUENCIES, response)
    return band, vtune0, bandwidth, peaking


def inside_band(freq, band, target):
    row = np.asarray(freq[band], dtype=float)
    return bool(row.min() <= target <= row.max())


def overshoot(figures, vdd):
    """Furthest that vtune went past the control window after the step, negative if it stayed
    inside."""
    try:
        high, low = figures["vtune_high_after_step"], figures["vtune_low_after_step"]
    except KeyError as error:
        raise BenchError(f"the model run printed no {error}") from None
    edge = tune.EDGE_MARGIN
    return max(high - (vdd - edge), edge - low)


def acquisition_ranges(figures, before_only=False):
    """Lowest and highest vtune and c1 that a model run reached while acquire or the gear was
    high, over the whole run or only up to its reference step."""
    spans = ("before_step",) if before_only else ("before_step", "after_step")
    ranges = {}
    for node in ("vtune", "c1"):
        try:
            low = min(figures[f"acquisition_{node}_low_{span}"] for span in spans)
            high = max(figures[f"acquisition_{node}_high_{span}"] for span in spans)
        except KeyError as error:
            raise BenchError(f"the model run printed no {error}") from None
        if not low <= high:
            raise BenchError(f"the model run's {node} in acquisition spans {low} to {high} V")
        ranges[node] = (float(low), float(high))
    return ranges


def fll_cp_range(params, ranges):
    """Least share, in percent, that an output of fll_cp gives of its own mid-window current
    over the range that its node reached, with the output and the voltage where it falls least.

    acquire holds the gear high, so acquisition is judged on the gear's tables.
    """
    levels, columns = helper_table_of(params)
    middle = params["vdd_v"] / 2
    least = None
    for node, output in (("vtune", "prop"), ("c1", "int")):
        low, high = ranges[node]
        points = np.concatenate(([low, high], levels[(levels > low) & (levels < high)]))
        for side in ("up", "dn"):
            currents = columns[f"cp_{output}_{side}_gear_a"]
            reference = np.interp(middle, levels, currents)
            if not reference > 0:
                raise BenchError(f"fll_cp's gear {side} into {node} gives no current at mid-window")
            shares = 100 * np.interp(points, levels, currents) / reference
            index = int(np.argmin(shares))
            if least is None or shares[index] < least[0]:
                least = (float(shares[index]), f"{side} into {node}", float(points[index]))
    return least


def range_summary(params, steps):
    """The least of fll_cp's shares over every run, and the run, output and voltage that set it."""
    if not steps:
        raise BenchError("no run to judge fll_cp's range on")
    shares = [(fll_cp_range(params, case["range"]), case["label"]) for case in steps]
    (share, output, level), label = min(shares, key=lambda item: item[0][0])
    return {"fll_cp_range_least_pct": share,
            "fll_cp_range_case": f"{label}, {output} at {level:.3f} V"}


def step_case(vvp, params_path, workdir, freq, offset, step, vdd):
    """Reset to lock through the search, then a reference step. A step that leaves the chosen
    band's range over the control window is run but marked, since only steps inside the band are
    judged."""
    name = f"step{step:+.0%}_{offset * 1e12:.0f}ps"
    overrides = {"div_offset_s": offset, "ref_step_time_s": FREQUENCY_STEP_AT, "ref_step": step}
    trace = run_model(vvp, params_path, workdir, name, FREQUENCY_STEP_AT + STEP_LENGTH, overrides)
    before = trace["time"] < FREQUENCY_STEP_AT
    if trace["lock"][before][-1] < 0.5 or trace["cal_fail"][before][-1] > 0.5:
        raise BenchError(f"model run {name} is out of lock before the step")
    reset = settling_time(trace["time"][before], trace["error"][before], RESET_RELEASE)
    band = int(trace["band"][before][-1])
    inside = inside_band(freq, band, VCO_HZ * (1 + step))

    # Count only the reset of a step outside the band. There the divider slips on after every
    # hand-over until it leaves the dead zone, which makes the spacing the dead zone itself.
    need = handover_spacing(trace, (FREQUENCY_STEP_AT,), None if inside else FREQUENCY_STEP_AT)
    result = {"reset": reset, "inside": inside, "need": need,
              "range": acquisition_ranges(trace.figures, before_only=not inside),
              "label": f"band {band} as searched, {step:+.0%} step, {offset * 1e12:.0f} ps offset"}
    if not inside:
        return result
    if trace["lock"][-1] < 0.5 or trace["cal_fail"][-1] > 0.5:
        raise BenchError(f"model run {name} is out of lock after the step")
    result.update(step=settling_time(trace["time"], trace["error"], FREQUENCY_STEP_AT),
                  searches=searches_after(trace, FREQUENCY_STEP_AT), vtune=trace["vtune"][-1],
                  overshoot=overshoot(trace.figures, vdd),
                  clamps=int(trace.figures.get("tuning_clamps", -1)))
    return result


def step_end(frequency, step):
    """Position in the table that a reference step moves a lock point at frequency to, once
    lock_point_transform has put that point at 3.2 GHz."""
    scale, _ = lock_point_transform(frequency)
    return frequency + step * VCO_HZ / scale


def start_for_end(end, step):
    """Lock point whose step ends at the given position in the table."""
    frequency = end
    for _ in range(20):
        frequency = end - step * VCO_HZ * (frequency / VCO_HZ) ** 3
    return frequency


def relock_cases(vtune, freq, vdd, steps=(FREQUENCY_STEP, -FREQUENCY_STEP),
                 shares=RELOCK_POINTS):
    """Lock points and steps to run: every band whose choice region holds 3.2 GHz, at the given
    shares of its region and at the lock point whose step ends at either end of the window.

    Returns the judged cases as (band, frequency, step) and the number left out because their
    step ends outside the band's span over the control window.
    """
    low, high, _ = tune.choice_regions(vtune, freq, vdd)
    span_low, span_high = tune.window_spans(vtune, freq, vdd)
    cases, left_out = [], 0
    for band in range(BANDS):
        if not low[band] <= VCO_HZ <= high[band]:
            continue
        points = [low[band] + share * (high[band] - low[band]) for share in shares]
        for step in steps:
            ends = [start_for_end(edge, step) for edge in (span_low[band], span_high[band])]
            candidates = points + [end for end in ends if low[band] <= end <= high[band]]
            for frequency in sorted(set(candidates)):
                target = step_end(frequency, step)
                # 1 Hz of tolerance keeps the cases that end exactly at the window's end
                if span_low[band] - 1.0 <= target <= span_high[band] + 1.0:
                    cases.append((band, frequency, step))
                else:
                    left_out += 1
    if not cases:
        raise BenchError("no band's choice region holds 3.2 GHz, so no relock case can run")
    return cases, left_out


def relock_case(vvp, params_path, workdir, vtune, freq, vdd, band, frequency, step, offset):
    """Forced band, lock at the given lock point, then a reference step."""
    scale, shift = lock_point_transform(frequency)
    point = tune.crossing_vtune(vtune, freq[band], frequency)
    name = f"relock_b{band}_{frequency / 1e6:.2f}MHz{step:+.0%}_{offset * 1e12:.0f}ps"
    overrides = {"force_band": band, "freq_scale": scale, "freq_offset_hz": shift,
                 "div_offset_s": offset, "ref_step_time_s": RELOCK_STEP_AT, "ref_step": step}
    trace = run_model(vvp, params_path, workdir, name, RELOCK_STEP_AT + STEP_LENGTH, overrides)
    before = trace["time"] < RELOCK_STEP_AT
    if trace["lock"][before][-1] < 0.5 or trace["band"][before][-1] != band:
        raise BenchError(f"model run {name} is not locked in band {band} before the step")
    if trace["lock"][-1] < 0.5 or trace["cal_fail"][-1] > 0.5:
        raise BenchError(f"model run {name} is out of lock after the step")
    return {"reset": None, "inside": True, "need": handover_spacing(trace, (RELOCK_STEP_AT,)),
            "range": acquisition_ranges(trace.figures),
            "step": settling_time(trace["time"], trace["error"], RELOCK_STEP_AT),
            "searches": searches_after(trace, RELOCK_STEP_AT), "vtune": trace["vtune"][-1],
            "overshoot": overshoot(trace.figures, vdd),
            "clamps": int(trace.figures.get("tuning_clamps", -1)),
            "label": f"band {band} at {frequency / 1e9:.4f} GHz ({point:.3f} V), {step:+.0%} step, "
                     f"{offset * 1e12:.0f} ps offset"}


def summary(responses, steps):
    """Worst figures over the lock points and the reset and step runs."""
    inside = [case for case in steps if case["inside"]]
    resets = [case["reset"] for case in steps if case["reset"] is not None]
    if not responses or not inside or not resets:
        raise BenchError("no lock point, no reset or no reference step inside the band to judge")
    if any(case["clamps"] < 0 for case in inside):
        raise BenchError("a model run printed no count of clamped tuning")
    bandwidths = [response[2] for response in responses]
    worst = max(inside, key=lambda case: case["step"])
    return {
        "bw_mhz": worst_bandwidth(bandwidths, REFERENCE_HZ / 33) / 1e6,
        "bw_min_mhz": min(bandwidths) / 1e6,
        "bw_max_mhz": max(bandwidths) / 1e6,
        "peaking_db": max(response[3] for response in responses),
        "lock_points": len(responses),
        "settle_reset_us": max(resets) * 1e6,
        "settle_step_us": worst["step"] * 1e6,
        "settle_step_case": worst["label"],
        "step_searches": max(case["searches"] for case in inside),
        "step_cases_run": len(steps),
        "step_cases": len(inside),
        "step_cases_outside_band": len(steps) - len(inside),
        "step_vtune_min_v": min(case["vtune"] for case in inside),
        "step_vtune_max_v": max(case["vtune"] for case in inside),
        "overshoot_mv": max(case["overshoot"] for case in inside) * 1e3,
        "overshoot_case": max(inside, key=lambda case: case["overshoot"])["label"],
        "step_runs_clamped": sum(case["clamps"] > 0 for case in inside),
        "dead_zone_need_ps": max(case["need"] for case in steps) * 1e12,
    }


def widened_window(corner, overshoot_v):
    """The filter's resistors at the control window's ends widened by the overshoot, printed as
    the least and most of their shares of the mid-window values."""
    if getattr(corner, "netlist", None) is None:
        print("widened-window block runs skipped: no netlist of the corner")
        return None
    import blockparams
    margin = tune.EDGE_MARGIN - max(overshoot_v, 0.0)
    low, high = max(margin, 0.0), min(corner.vdd - margin, corner.vdd)
    ratios = blockparams.widened_window(corner, Path(corner.workdir) / "widened", low, high)
    lines = ["figure,end,pct"] + [f"{name.rsplit('_', 1)[0]},{name.rsplit('_', 1)[1]},{value:.2f}"
                                  for name, value in ratios.items()]
    (Path(corner.workdir) / "widened" / "widened.csv").write_text("\n".join(lines) + "\n")
    print(f"widened_low_v = {low:.3f}")
    print(f"widened_high_v = {high:.3f}")
    print(f"filter_r_widened_pct = {min(ratios.values()):.1f} to {max(ratios.values()):.1f}")
    return ratios


def trimmed_lock(corner, workdir, table):
    """Lock vtune and Kvco from bench loop's search, settle and trim runs, made here, and the
    table's own Kvco there.

    The band is the one that this bench's table gives the search, so only that code runs at
    the search's levels, from this bench's own start-up run.
    """
    import loop
    import tune
    startup = Path(workdir) / "tune" / f"startup{tune.START_BANDS[0]}.raw"
    if not startup.is_file():
        raise BenchError(f"no start-up run at {startup} to settle the trims from")
    state, _ = tune.snapshot(startup)
    band, vtune, table_kvco = tune.lock_point(table, corner.vdd)
    trimdir = Path(workdir) / "trim"
    trimdir.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    levels = loop.search_levels(corner.vdd)
    freq = loop.search_point(corner, trimdir, state, band, levels)
    slope = loop.search_slope(band, freq, levels)
    first = loop.preset_vtune(corner.vdd, freq[0], slope)
    trimmed = loop.trim_lock_point(corner, trimdir, band, first, slope, state)
    print(f"search_kvco_mhz_per_v = {slope / 1e6:.2f}")
    print(f"trim_points = {len(trimmed.history)}")
    print(f"trim_span_mv = {1e3 * np.ptp([point[0] for point in trimmed.history]):.1f}")
    print(f"trim_lock_vtune_v = {trimmed.lock_vtune:.4f}")
    print(f"kvco_trim_mhz_per_v = {trimmed.kvco / 1e6:.2f}")
    print(f"kvco_trim_scale = {trimmed.kvco / table_kvco:.4f}")
    print(f"trim_cpu_s = {cpu_seconds() - before:.1f}", flush=True)
    return vtune, trimmed.kvco, table_kvco


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench(corner, logic_sources=None, blocks=None, table=None, tuning_only=False):
    workdir = Path(corner.workdir)
    if table is None:
        table = tune.measure_table(corner, workdir / "tune", jobs=JOBS)
        tune.report(table, corner.vdd, workdir / "tune")
    if not all(table.steady):
        raise BenchError("the tuning table has a band whose swing is not steady")
    if tuning_only:
        return None
    lock = None
    if blocks is None:
        import blockparams
        # The held-sample slope scales with the swing, which the tune runs measured
        swing = tune.lock_swing(table, corner.vdd)
        print(f"swing_at_lock_v = {swing:.4f}")
        # The sampler holds about the tank's own level, which the start-up run measured
        if table.tank_dc is None:
            raise BenchError("the tuning table carries no tank level from its start-up run")
        print(f"tank_dc_v = {table.tank_dc:.4f}")
        blocks = blockparams.measure_parameters(corner, workdir / "blocks", swing=swing,
                                                tank_dc=table.tank_dc)
        print(f"held_cm_v = {blocks['held_cm_low_v']:.4f} to {blocks['held_cm_high_v']:.4f}")
        print(f"sample_delay_ps = {blocks['sample_delay_s'] * 1e12:.2f}")
        for name in ("gm_normal_s", "gm_gear_s", "gm_gear_ratio", "gm_gear_swing_ratio",
                     "gm_settling_pct", "pump_window_s"):
            print(f"{name} = {blocks[name]:.6g}")
        print(f"gm_r = {blocks['gm_normal_s'] * blocks['r_ohm']:.5f}")
        for index in range(blockparams.OFFSET_LEVELS):
            print(f"detector offset at {blocks[f'detector_v_{index}']:.3f} V: "
                  f"{blocks[f'detector_offset_normal_s_{index}'] * 1e12:.2f} ps normal, "
                  f"{blocks[f'detector_offset_gear_s_{index}'] * 1e12:.2f} ps in the gear")
        print(f"gear_release_move_ps = {abs(blocks['detector_gear_move_s']) * 1e12:.3f}")
        lock = trimmed_lock(corner, workdir, table)
    params = model_parameters(table, blocks, corner.vdd, lock=lock)
    params_path = workdir / "model.params"
    write_parameters(params_path, params, f"generated by benches/model.py in bench model at corner "
                     f"{corner.name}, from the tune and block runs of that bench run")
    rundir = workdir / "run"
    vvp = compile_model(rundir, logic_sources)
    vtune, freq = table_of(params)

    # Closed-loop response, every band at every lock point
    cases = [(band, point, frequency) for band in range(BANDS)
             for point, frequency in lock_points(vtune, freq, band, corner.vdd)]
    if not cases:
        raise BenchError("no band has a lock point")
    with ThreadPoolExecutor(JOBS) as pool:
        responses = list(pool.map(lambda case: response_case(vvp, params_path, rundir, *case),
                                  cases))
    for band, point, bandwidth, peaking in responses:
        print(f"band {band} at {point:.3f} V: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")

    # Reset through the search, then +-1% reference steps, over a VCO period of divider offset.
    # A step is judged when it ends inside its band's range over the control window.
    window = tune.in_window(table, corner.vdd)
    step_cases = [(k * VCO_PERIOD / OFFSETS, sign * FREQUENCY_STEP)
                  for sign in (1, -1) for k in range(OFFSETS)]
    with ThreadPoolExecutor(JOBS) as pool:
        steps = list(pool.map(lambda case: step_case(vvp, params_path, rundir, window, *case,
                                                     corner.vdd), step_cases))

    # Relock from the lock points of the choice region, with the band forced
    cases, left_out = relock_cases(vtune, freq, corner.vdd)
    runs = [case + (k * VCO_PERIOD / OFFSETS,) for case in cases for k in RELOCK_OFFSETS]
    before = cpu_seconds()
    with ThreadPoolExecutor(JOBS) as pool:
        steps += list(pool.map(lambda run: relock_case(vvp, params_path, rundir, vtune, freq,
                                                       corner.vdd, *run), runs))
    print(f"relock_cases_left_out = {left_out}")
    print(f"relock_cpu_s = {cpu_seconds() - before:.1f}")

    figures = summary(responses, steps)
    figures.update(range_summary(params, steps))
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    widened_window(corner, figures["overshoot_mv"] / 1e3)
    dead_zone_ps = min(params['dz_track_up_s'], params['dz_track_dn_s']) * 1e12
    print(f"dead_zone_ps = {dead_zone_ps:.2f}")
    print(f"dead_zone_margin_ps = {dead_zone_ps - figures['dead_zone_need_ps']:.2f}")
    if "pfd_dead_zone_track_max_s" in blocks:
        print(f"dead_zone_max_ps = {blocks['pfd_dead_zone_track_max_s'] * 1e12:.2f}")
    return params


def main(argv):
    parser = argparse.ArgumentParser(prog="characterise.py model", description=__doc__)
    parser.add_argument("--tuning-only", action="store_true", help="stop after the tuning runs")
    args = parser.parse_args(argv)
    # make tune reaches the tuning runs alone through signoff, which passes no arguments
    if os.environ.get("MODEL_RUN") == "tune":
        args.tuning_only = True
    try:
        corner = spice.signoff_corner()
        bench(corner, tuning_only=args.tuning_only)
    except (BenchError, loopmeas.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
