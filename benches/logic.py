#!/usr/bin/env python3
"""Logic bench of demsspll: Icarus reset test, Yosys synthesis and the bench around the model."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, parse_figures  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = "pll_ctrl"
RESET_TEST = ROOT / "tests" / "rtl" / "pll_ctrl_reset_tb.sv"
MODEL = ROOT / "model" / "pll_model.sv"
BENCH = ROOT / "model" / "logic_bench.sv"
SYNC_CELL = ROOT / "rtl" / "sync_cell.sv"
SYNC_CELL_APERTURE = ROOT / "model" / "sync_cell_aperture.sv"
CASES = ROOT / "tests" / "cases"

BANDS = 8

# Defaults of the model for keys that a parameter file may leave out
MODEL_DEFAULTS = {"vdd_v": 1.8, "ref_nominal_hz": 100.0e6, "divide": 32.0, "freq_scale": 1.0,
                  "freq_offset_hz": 0.0}

# CASES
STEP_IN_BAND = 0.01
STEP_OUT_OF_BAND = 0.04
FAST_MARGIN = 0.02               # slowest band's lowest frequency above 3.2 GHz
SLOW_MARGIN = 0.02
STUCK_SLOW = 0.005               # the UP-side case of the design review, 0.5% short of 3.2 GHz
NARROW_OVERLAP = 0.25
ABOVE_BAND_1 = 0.003
LOWER_BANDS_SHIFT = 0.015        # bands 2 to 7 moved down, so 2 e(1) - e(2) overshoots e(0)
ZERO_SHARE = 0.4                 # 3.2 GHz this far from band 0 towards band 1, in log
HANDOVER_POINTS = 8
COVERAGE = (3.12e9, 3.28e9)      # the specification's range, inside every corner's bands
OUTSIDE_MARGIN = 0.001           # beyond the table's fastest and slowest frequencies
GAPS = {"gap_5": 5, "gap_50": 50, "gap_500": 500, "gap_never": -1}
APERTURE_SEED = 7
QUIET_HELPER_S = 20.0e-9         # dead zones and thresholds longer than a reference period

# Scalars that follow the reference period, because the gate pulse and the dead zone are timed
# from it
PERIOD_SCALARS = ("window_start_s", "window_s", "dz_track_up_s", "dz_track_dn_s")
QUIET_SCALARS = ("dz_acquire_s", "dz_track_up_s", "dz_track_dn_s", "fll_threshold_up_s",
                 "fll_threshold_dn_s")


class Parameters:
    """A model parameter file: its scalars and its tuning table."""

    def __init__(self, path, values, vtune, table):
        self.path = Path(path)
        self.values = values
        self.vtune = vtune
        self.table = table

    def get(self, name):
        return self.values.get(name, MODEL_DEFAULTS.get(name))

    @property
    def target_hz(self):
        reference = self.values.get("ref_hz", 0.0)
        if reference <= 0.0:
            reference = self.get("ref_nominal_hz")
        return self.get("divide") * reference

    @property
    def preset_v(self):
        return self.get("vdd_v") / 2.0

    def raw_hz(self, band, control):
        """The table alone, interpolated and clamped as the model does."""
        points, row = self.vtune, self.table[band]
        if control <= points[0]:
            return row[0]
        if control >= points[-1]:
            return row[-1]
        i = 1
        while points[i] < control:
            i += 1
        share = (control - points[i - 1]) / (points[i] - points[i - 1])
        return row[i - 1] + share * (row[i] - row[i - 1])

    def hz(self, band, control, scale=None):
        scale = self.get("freq_scale") if scale is None else scale
        return self.raw_hz(band, control) * scale + self.get("freq_offset_hz")

    def scale_for(self, raw_hz, wanted_hz):
        """freq_scale that puts a raw table frequency at the wanted frequency."""
        return (wanted_hz - self.get("freq_offset_hz")) / raw_hz


def read_parameters(path):
    values, vtune, rows = {}, {}, {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            value = float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: no 'name value' pair in '{line}'") from None
        name = fields[0]
        point = re.fullmatch(r"vtune_v_(\d+)", name)
        entry = re.fullmatch(r"freq_hz_(\d)_(\d+)", name)
        if point:
            vtune[int(point.group(1))] = value
        elif entry:
            rows.setdefault(int(entry.group(1)), {})[int(entry.group(2))] = value
        else:
            values[name] = value

    count = len(vtune)
    if count < 2 or sorted(vtune) != list(range(count)):
        raise BenchError(f"{path}: the vtune points are missing or not numbered from 0")
    points = [vtune[i] for i in range(count)]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise BenchError(f"{path}: vtune_v does not increase")
    table = []
    for band in range(BANDS):
        row = rows.get(band, {})
        if sorted(row) != list(range(count)) or min(row.values()) <= 0.0:
            raise BenchError(f"{path}: band {band} of the tuning table is incomplete")
        table.append([row[i] for i in range(count)])
    return Parameters(path, values, points, table)


# PLACING 3.2 GHZ IN THE TABLE

def nearest_band(parameters):
    target = parameters.target_hz
    errors = [abs(parameters.hz(band, parameters.preset_v) - target) for band in range(BANDS)]
    return errors.index(min(errors))


def centred_scale(parameters):
    """Scale that puts 3.2 GHz at mid-window of the band that the search picks."""
    band = nearest_band(parameters)
    return parameters.scale_for(parameters.raw_hz(band, parameters.preset_v), parameters.target_hz)


def bracket_scale(parameters, band, share):
    """Scale that puts 3.2 GHz between band and band + 1 at mid-window, share of the way in log."""
    upper = parameters.raw_hz(band, parameters.preset_v)
    lower = parameters.raw_hz(band + 1, parameters.preset_v)
    return parameters.scale_for(upper ** (1.0 - share) * lower ** share, parameters.target_hz)


def too_fast_scale(parameters, margin):
    slowest = min(parameters.table[BANDS - 1])
    return parameters.scale_for(slowest, parameters.target_hz * (1.0 + margin))


def too_slow_scale(parameters, margin):
    fastest = max(parameters.table[0])
    return parameters.scale_for(fastest, parameters.target_hz * (1.0 - margin))


def reference_args(parameters, ref_hz):
    """Plusargs that move the reference to ref_hz, with the scalars that follow its period."""
    if ref_hz <= 0.0:
        raise BenchError(f"{parameters.path}: reference of {ref_hz} Hz")
    nominal = parameters.get("ref_nominal_hz")
    args = [f"+ref_hz={ref_hz!r}"]
    for name in PERIOD_SCALARS:
        if name not in parameters.values:
            raise BenchError(f"{parameters.path}: {name} is missing")
        args.append(f"+{name}={parameters.values[name] * nominal / ref_hz!r}")
    return args


def outside_references(parameters):
    """References that put 32 times them just above the fastest band and below the slowest."""
    divide = parameters.get("divide")
    fastest = max(max(row) for row in parameters.table) * parameters.get("freq_scale")
    slowest = min(min(row) for row in parameters.table) * parameters.get("freq_scale")
    return fastest * (1.0 + OUTSIDE_MARGIN) / divide, slowest * (1.0 - OUTSIDE_MARGIN) / divide


def harmonic_scale(parameters, harmonic):
    """Scale that puts the band nearest that harmonic of the reference exactly on it at mid-window."""
    band = BANDS - 1 if harmonic > parameters.get("divide") else 0
    wanted = harmonic * parameters.target_hz / parameters.get("divide")
    return parameters.scale_for(parameters.raw_hz(band, parameters.preset_v), wanted)


def band_spans(table):
    return [math.log(max(row) / min(row)) for row in table]


def overlap(table):
    """Smallest overlap of adjacent bands, as shared span over the narrower band."""
    shares = []
    for upper, lower in zip(table, table[1:]):
        shared = math.log(min(max(lower), max(upper)) / max(min(lower), min(upper)))
        narrower = min(math.log(max(upper) / min(upper)), math.log(max(lower) / min(lower)))
        shares.append(shared / narrower)
    return min(shares)


def narrowed_table(parameters, wanted_overlap):
    """The table with the band step widened evenly until adjacent bands overlap by wanted_overlap."""
    table = parameters.table
    spans = band_spans(table)
    mids = [math.sqrt(max(row) * min(row)) for row in table]
    step = sum(math.log(a / b) for a, b in zip(mids, mids[1:])) / (BANDS - 1)
    widen = (1.0 - wanted_overlap) * sum(spans) / BANDS - step
    centre = (BANDS - 1) / 2.0
    return [[value * math.exp(-(band - centre) * widen) for value in row]
            for band, row in enumerate(table)]


def shifted_table(parameters, first_band, shift):
    """The table with every band from first_band on moved down in frequency by shift."""
    return [[value * (1.0 - shift) if band >= first_band else value for value in row]
            for band, row in enumerate(parameters.table)]


def write_parameters(parameters, table, path, change="its bands spread to a narrower overlap"):
    lines = [f"# {parameters.path.name} with {change} by benches/logic.py"]
    for name, value in parameters.values.items():
        lines.append(f"{name} {value!r}")
    for i, value in enumerate(parameters.vtune):
        lines.append(f"vtune_v_{i} {value!r}")
    for band, row in enumerate(table):
        for i, value in enumerate(row):
            lines.append(f"freq_hz_{band}_{i} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# CASE LIST

class Case:
    def __init__(self, name, params, kind, args=(), cal_fail=False, aperture=False):
        self.name = name
        self.params = Path(params)
        self.kind = kind
        self.args = list(args)
        self.cal_fail = cal_fail
        self.aperture = aperture

    def command(self, executable):
        args = ["vvp", "-n", str(executable), f"+params={self.params}", f"+case={self.kind}"]
        args += self.args
        if self.cal_fail:
            args.append("+cal_fail")
        return args


def corner_cases(corner, parameters):
    path = parameters.path
    centred = f"+freq_scale={centred_scale(parameters)!r}"
    divide = parameters.get("divide")
    above, below = outside_references(parameters)
    return [
        Case(f"{corner}:reset_lock", path, "reset_lock"),
        Case(f"{corner}:step_up", path, "step", [centred, f"+step={STEP_IN_BAND!r}"]),
        Case(f"{corner}:step_down", path, "step", [centred, f"+step={-STEP_IN_BAND!r}"]),
        Case(f"{corner}:reference_low", path, "reset_lock",
             reference_args(parameters, COVERAGE[0] / divide)),
        Case(f"{corner}:reference_high", path, "reset_lock",
             reference_args(parameters, COVERAGE[1] / divide)),
        Case(f"{corner}:reference_above", path, "cal_fail", reference_args(parameters, above),
             cal_fail=True),
        Case(f"{corner}:reference_below", path, "cal_fail", reference_args(parameters, below),
             cal_fail=True),
    ]


def logic_cases(corner, parameters, workdir):
    path = parameters.path
    centred = f"+freq_scale={centred_scale(parameters)!r}"
    cases = []

    # every bracket, alternately nearer its upper and its lower band
    for band in range(BANDS - 1):
        share = 0.35 if band % 2 == 0 else 0.65
        scale = bracket_scale(parameters, band, share)
        cases.append(Case(f"{corner}:bracket_{band}{band + 1}", path, "reset_lock",
                          [f"+freq_scale={scale!r}"]))

    # bracket (0, 1) with the narrow overlap, 3.2 GHz just above band 1
    narrow = Path(workdir) / f"{corner}_overlap{round(NARROW_OVERLAP * 100)}.params"
    table = narrowed_table(parameters, NARROW_OVERLAP)
    write_parameters(parameters, table, narrow)
    narrowed = read_parameters(narrow)
    wanted_band_1 = parameters.target_hz / (1.0 + ABOVE_BAND_1)
    scale = narrowed.scale_for(narrowed.raw_hz(1, narrowed.preset_v), wanted_band_1)
    cases.append(Case(f"{corner}:bracket_01_overlap{round(NARROW_OVERLAP * 100)}", narrow,
                      "reset_lock", [f"+freq_scale={scale!r}"]))

    # bracket (0, 1) where code 0's own count and the extrapolation from codes 1 and 2 disagree
    shifted = Path(workdir) / f"{corner}_lower_bands.params"
    write_parameters(parameters, shifted_table(parameters, 2, LOWER_BANDS_SHIFT), shifted,
                     f"bands 2 to 7 moved down by {LOWER_BANDS_SHIFT:.1%}")
    scale = bracket_scale(read_parameters(shifted), 0, ZERO_SHARE)
    cases.append(Case(f"{corner}:bracket_01_counted", shifted, "reset_lock",
                      [f"+freq_scale={scale!r}", "+band=0", "+extrapolation_differs"]))

    # calibration that cannot succeed
    cases += [
        Case(f"{corner}:too_fast", path, "cal_fail",
             [f"+freq_scale={too_fast_scale(parameters, FAST_MARGIN)!r}"], cal_fail=True),
        Case(f"{corner}:too_slow", path, "cal_fail",
             [f"+freq_scale={too_slow_scale(parameters, SLOW_MARGIN)!r}"], cal_fail=True),
        Case(f"{corner}:up_side_only", path, "cal_fail",
             [f"+freq_scale={too_slow_scale(parameters, STUCK_SLOW)!r}"], cal_fail=True),
    ]

    # a helper that neither pulls nor reports, with the chosen band on the 31st or 33rd harmonic
    quiet = [f"+{name}={QUIET_HELPER_S!r}" for name in QUIET_SCALARS] + ["+quiet_helper"]
    for harmonic in (31, 33):
        cases.append(Case(f"{corner}:harmonic_{harmonic}", path, "cal_fail",
                          [f"+freq_scale={harmonic_scale(parameters, harmonic)!r}"] + quiet,
                          cal_fail=True))

    # disturbances
    cases += [
        Case(f"{corner}:step_out", path, "step_out", [centred, f"+step={STEP_OUT_OF_BAND!r}"]),
        Case(f"{corner}:loss", path, "loss", [centred]),
        Case(f"{corner}:reset_in_lock", path, "reset_in_lock"),
        Case(f"{corner}:reset_in_search", path, "reset_in_search", [centred]),
        Case(f"{corner}:monitor_read", path, "monitor",
             [f"+freq_scale={bracket_scale(parameters, 4, 0.5)!r}"]),
        Case(f"{corner}:registers", path, "registers", [centred]),
    ]

    # the reference stops in lock
    for name, cycles in GAPS.items():
        cases.append(Case(f"{corner}:{name}", path, "gap", [centred, f"+gap_cycles={cycles}"]))

    # div32 through the reference edge in lock, samples there resolved at random
    cases.append(Case(f"{corner}:aperture", path, "aperture",
                      [centred, f"+aperture_seed={APERTURE_SEED}"], aperture=True))

    # hand-over from reset and after a step, over a whole oscillator period of divider offset
    period = 1.0 / parameters.target_hz
    for point in range(HANDOVER_POINTS):
        offset = period * point / HANDOVER_POINTS
        step = STEP_IN_BAND if point % 2 == 0 else -STEP_IN_BAND
        cases.append(Case(f"{corner}:handover_{point}", path, "step",
                          [centred, f"+div_offset_s={offset!r}", f"+step={step!r}"]))
    return cases


def parameter_sets(folder):
    paths = sorted(Path(folder).resolve().glob("*.params"))
    if not paths:
        raise BenchError(f"no model parameter sets (*.params) in {folder}")
    # the typical corner carries the cases that run once
    paths.sort(key=lambda path: (path.stem != "tt" and not path.stem.endswith("_tt"), path.name))
    return paths


# RESULTS

class CaseResult:
    def __init__(self, name, checks, misses, cal_fail_flagged, messages):
        self.name = name
        self.checks = checks
        self.misses = misses
        self.cal_fail_flagged = cal_fail_flagged
        self.messages = messages


def parse_case(name, text):
    try:
        values = parse_figures(text, ["checks", "misses", "cal_fail_flagged"])
    except FigureError as error:
        raise BenchError(f"case {name}: {error}") from None
    if values["checks"] < 1:
        raise BenchError(f"case {name}: no check was made")
    messages = re.findall(r"^miss at .*$", text, re.M)
    if len(messages) != values["misses"]:
        raise BenchError(f"case {name}: {len(messages)} misses listed, {values['misses']:.0f} counted")
    return CaseResult(name, int(values["checks"]), int(values["misses"]),
                      values["cal_fail_flagged"] == 1, messages)


def parse_reset_test(text):
    try:
        values = parse_figures(text, ["samples", "unknown_outputs"])
    except FigureError as error:
        raise BenchError(f"reset test: {error}") from None
    if values["samples"] < 100:
        raise BenchError(f"reset test: only {values['samples']:.0f} samples")
    return int(values["unknown_outputs"])


def parse_synthesis(text, top=TOP):
    """Cell and latch counts from the last statistics of the top module."""
    blocks = re.split(rf"^=== {re.escape(top)} ===$", text, flags=re.M)
    if len(blocks) < 2:
        raise BenchError(f"synthesis printed no statistics for {top}")
    block = blocks[-1]
    total = re.search(r"^\s*(\d+)\s+cells\s*$", block, re.M)
    if not total:
        raise BenchError(f"synthesis statistics of {top} give no cell count")
    latches = sum(int(count) for count, kind in re.findall(r"^\s*(\d+)\s+(\$\S+)\s*$", block, re.M)
                  if "dlatch" in kind.lower())
    return int(total.group(1)), latches


# RUNS

def run(command, workdir, log):
    with open(Path(workdir) / log, "w") as output:
        result = subprocess.run(command, cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    text = (Path(workdir) / log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}); see {Path(workdir) / log}")
    return text


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    return [str(path) for path in sources]


def reset_test(workdir):
    executable = Path(workdir) / "reset_test.vvp"
    run(["iverilog", "-g2012", "-s", "pll_ctrl_reset_tb", "-o", str(executable)]
        + rtl_sources() + [str(RESET_TEST)], workdir, "reset_compile.log")
    return parse_reset_test(run(["vvp", "-n", str(executable)], workdir, "reset_test.log"))


def synthesis(workdir):
    script = (f"read_slang {' '.join(rtl_sources())}; synth -top {TOP}; "
              "select -assert-none t:$dlatch t:$_DLATCH*; stat")
    return parse_synthesis(run(["yosys", "-p", script], workdir, "synthesis.log"))


def run_case(case, executables, workdir):
    log = re.sub(r"[^A-Za-z0-9_.-]", "_", case.name) + ".log"
    executable = executables["aperture" if case.aperture else "plain"]
    return parse_case(case.name, run(case.command(executable), workdir, log))


def bench_sources(aperture):
    """The model, the RTL and the bench, with the synchroniser cell swapped for its aperture model."""
    sources = rtl_sources()
    if aperture:
        if str(SYNC_CELL) not in sources:
            raise BenchError(f"{SYNC_CELL} is not among the RTL sources")
        sources = [source for source in sources if source != str(SYNC_CELL)]
        sources.append(str(SYNC_CELL_APERTURE))
    return [str(MODEL)] + sources + [str(BENCH)]


def select_cases(cases, patterns):
    if not patterns:
        return cases
    chosen = [case for case in cases if any(re.fullmatch(pattern, case.name) for pattern in patterns)]
    if not chosen:
        raise BenchError(f"no case matches {', '.join(patterns)}")
    return chosen


def logic_bench(workdir, folder, jobs, patterns=()):
    paths = parameter_sets(folder)
    cases = []
    for index, path in enumerate(paths):
        parameters = read_parameters(path)
        cases += corner_cases(path.stem, parameters)
        if index == 0:
            cases += logic_cases(path.stem, parameters, workdir)
    cases = select_cases(cases, patterns)

    executables = {}
    for kind in ("plain", "aperture"):
        if kind == "aperture" and not any(case.aperture for case in cases):
            continue
        executable = Path(workdir) / f"logic_bench_{kind}.vvp"
        defines = ["-DAPERTURE"] if kind == "aperture" else []
        run(["iverilog", "-g2012", *defines, "-s", "logic_bench", "-o", str(executable)]
            + bench_sources(kind == "aperture"), workdir, f"bench_compile_{kind}.log")
        executables[kind] = executable

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(case, executables, workdir), cases))
    return cases, results


def main(argv=()):
    parser = argparse.ArgumentParser(prog="characterise.py logic")
    parser.add_argument("--cases", default=str(CASES), help="folder of model parameter sets")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", action="append", default=[], metavar="PATTERN",
                        help="run only the cases whose names match, with no reset test or synthesis")
    parser.add_argument("--workdir", help="run folder, in place of $SIGNOFF_DIR or build/logic")
    options = parser.parse_args(list(argv))
    workdir = Path(options.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    latches = 0
    try:
        if not options.only:
            unknown = reset_test(workdir)
            print(f"unknown_outputs = {unknown}", flush=True)
            cells, latches = synthesis(workdir)
            print(f"cells = {cells}", flush=True)
            print(f"latches = {latches}", flush=True)
        cases, results = logic_bench(workdir, options.cases, options.jobs, options.only)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failed = [result for result in results if result.misses]
    flagged = sum(1 for case, result in zip(cases, results)
                  if case.cal_fail and result.cal_fail_flagged and not result.misses)
    for result in failed:
        for message in result.messages:
            print(f"missed case {result.name}: {message}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(failed)}")
    print(f"cal_fail_cases = {flagged}")
    if latches:
        print(f"logic: {latches} latches inferred", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
