#!/usr/bin/env python3

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import FATAL, ROOT, BenchError  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str  # typical, high or low
    cap: str
    vdd: float
    temp: float


# CROSSINGS
# tt runs first through the same rewriting, so every crossing has its reference in the same run.
CROSSINGS = (
    Crossing("tt", "tt", "typical", "typical", 1.8, 27),
    Crossing("ss_cold", "ss", "high", "high", 1.71, -40),
    Crossing("ff_hot", "ff", "low", "low", 1.71, 110),
    Crossing("ss_rescap_low", "ss", "low", "low", 1.8, 27),
    Crossing("ff_rescap_high", "ff", "high", "high", 1.8, 27),
)


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = None
    high: float = None
    why: str = ""

    def misses(self, value):
        return (self.low is not None and value < self.low) or \
               (self.high is not None and value > self.high)


# FIGURES AND CHECKS
# Every figure listed must be printed at every crossing. A check applies to each printed value
# of its figure, so a bench that prints one name in a loop is held at every pass.
BENCHES = {
    "clk_buf": (["duty_pct", "rise_ps", "delay_ps", "i_buf_ma", "quarter_ratio"],
                [Check("quarter_ratio", 3.98, 4.02, "two TSPC stages divide by 4")]),
    "divider": (["div_ratio", "div32_edges_in_256_cycles", "i_div8_ma"],
                [Check("div_ratio", 31.9, 32.1, "divides by 32"),
                 Check("div32_edges_in_256_cycles", 8, 8, "8 edges in 256 cycles")]),
    "ref_buf": (["samp_width_ps", "sample_delay_ps", "gate_start_ps", "gate_lead_ps", "failures"],
                [Check("failures", 0, 0, "every edge measured"),
                 Check("gate_start_ps", 0, None, "gate opens after the sample"),
                 Check("gate_lead_ps", 0, None, "gate closes before the next sample")]),
    "detector": (["track_gain", "track_delay_ps", "held_slope_mv_per_ps", "gm_eff_us",
                  "gm_eff_gear_us", "tank_c_step_ff", "spur_dbc", "gm_sign", "failures"],
                 [Check("failures", 0, 0, "every point measured"),
                  Check("track_gain", 0.95, None, "sampler tracking loss under 5%"),
                  Check("gm_sign", 1, 1, "positive sample sources current"),
                  Check("spur_dbc", None, -40, "reference spur")]),
    "gm_pump_rout": (["rout_min_mohm", "rout_min_gear_mohm", "offset_max_na", "failures"],
                     [Check("failures", 0, 0, "every sweep measured"),
                      Check("rout_min_mohm", 20, None, "16 nA/ps into 20 Mohm"),
                      Check("rout_min_gear_mohm", 1.25, None, "20 Mohm over 16 in the gear")]),
    "loop_filter": (["fzero_khz_normal_v090", "fpole_mhz_normal_v090", "ctotal_pf_normal_v090",
                     "zero_ratio_v035", "zero_ratio_v090", "zero_ratio_v145",
                     "preset_settle_1mv_ns_from_v145"],
                    []),
    "fll_cp": (["i_up_prop_ua_normal_v090", "i_up_prop_ua_gear_v090",
                "mismatch_prop_pct_normal_v145", "mismatch_prop_pct_gear_v090",
                "mismatch_prop_pct_gear_v145",
                "pulse_loss_ps_up_prop_normal_v035", "pulse_loss_ps_up_prop_normal_v090",
                "pulse_loss_ps_up_prop_normal_v145", "pulse_loss_ps_dn_prop_normal_v035",
                "pulse_loss_ps_dn_prop_normal_v090", "pulse_loss_ps_dn_prop_normal_v145",
                "shortest_pulse_ps_up_prop_normal_v090", "shortest_pulse_ps_dn_prop_normal_v090",
                "pulse_loss_ps_up_prop_gear_v090", "pulse_loss_ps_dn_prop_gear_v090"],
               []),
    "pfd_dz": (["dead_zone_acquire_up_ps", "dead_zone_acquire_dn_ps", "dead_zone_track_up_ps",
                "dead_zone_track_dn_ps"],
               [Check("dead_zone_track_up_ps", None, 500, "track dead zone at most 500 ps"),
                Check("dead_zone_track_dn_ps", None, 500, "track dead zone at most 500 ps")]),
    "bias_gen": (["ib_vco_ua", "ib_pump_ua", "supply_ua", "vvar0_v", "vvar3_v", "startup_ns",
                  "vvar0_mv_per_v", "vvar3_mv_per_v"],
                 []),
    "varactor_cv": (["span_window_ff", "slope_low_ff_per_v", "slope_mid_ff_per_v",
                     "slope_high_ff_per_v"],
                    []),
    "vco_startup": (["swing_vpk", "tank_dc_v", "core_ma"],
                    [Check("swing_vpk", 0.4, None, "a regulated swing"),
                     Check("tank_dc_v", 0.6, 1.2, "tank level clear of the rails")]),
    "vco_gm": (["gm_rp_start", "gm_rp_regulated", "rp_ohm", "f_tank_ghz", "gm_start_ms",
                "gm_regulated_ms", "c_core_ff", "swing_band0_vpk", "gz_drift_mv"],
               [Check("gm_rp_start", 2, None, "start-up in the lowest band"),
                Check("gm_rp_regulated", 1.5, None, "band 0's regulated bias in the lowest band"),
                Check("gz_drift_mv", -5, 5, "band 0 settled before its bias is held")]),
    "vco_tune": (["fmin_ghz", "fmax_ghz", "overlap_pct", "best_band", "best_vtune"],
                 [Check("fmin_ghz", None, 3.12, "tune_low"),
                  Check("fmax_ghz", 3.28, None, "tune_high"),
                  Check("overlap_pct", 20, None, "tune_overlap")]),

    "band_return": (["band_return_ns"],
                    [Check("band_return_ns", None, 160, "the search's 16 settling cycles")]),
    "tune": (["fmin_ghz", "fmax_ghz", "overlap_pct", "lock_band", "lock_vtune_v",
              "kvco_lock_mhz_per_v"],
             [Check("fmin_ghz", None, 3.12, "tune_low"),
              Check("fmax_ghz", 3.28, None, "tune_high"),
              Check("overlap_pct", 20, None, "tune_overlap")]),
    "model": (["fmin_ghz", "fmax_ghz", "overlap_pct", "lock_band", "lock_vtune_v",
               "kvco_lock_mhz_per_v", "search_kvco_mhz_per_v", "trim_points", "kvco_trim_mhz_per_v",
               "kvco_trim_scale", "sample_delay_ps",
               "bw_min_mhz", "bw_max_mhz", "peaking_db", "settle_reset_us", "settle_step_us",
               "step_searches", "dead_zone_margin_ps", "dead_zone_max_ps", "trim_cpu_s", "cpu_s"],
              [Check("fmin_ghz", None, 3.12, "tune_low"),
               Check("fmax_ghz", 3.28, None, "tune_high"),
               Check("overlap_pct", 20, None, "tune_overlap"),
               Check("bw_min_mhz", 2.25, None, "bandwidth"),
               Check("bw_max_mhz", None, 3.75, "bandwidth"),
               Check("peaking_db", None, 1.5, "peaking"),
               Check("settle_reset_us", None, 25, "settle_reset"),
               Check("settle_step_us", None, 1, "settle_step"),
               Check("step_searches", None, 0, "step_no_search"),
               Check("dead_zone_margin_ps", 50, None, "dead_zone_margin"),
               Check("dead_zone_max_ps", None, 500, "dead_zone_max")]),
}

# Benches that run only when named, because they take minutes a crossing
ON_REQUEST = ("model",)

# Command benches on the crossing's header and the cells they name, as signoff gives them
MODEL_CELLS = ["bias_gen", "vco_core", "vco_bank", "coil", "clk_buf", "div_tspc", "div8", "ref_buf",
               "sampler", "gm_pump", "loop_filter", "pfd_dz", "fll_cp"]
COMMANDS = {
    "band_return": (["python3", "benches/characterise.py", "vco_start", "--band-return"],
                    ["vco_core", "vco_bank", "coil", "bias_gen"]),
    "tune": (["python3", "benches/characterise.py", "model", "--tuning-only"], MODEL_CELLS),
    "model": (["python3", "benches/characterise.py", "model"], MODEL_CELLS),
}

BLOCK_OF = {
    "clk_buf": "clk_buf",
    "divider": "div_tspc, div8",
    "ref_buf": "ref_buf",
    "detector": "sampler, gm_pump",
    "gm_pump_rout": "gm_pump",
    "loop_filter": "loop_filter",
    "fll_cp": "fll_cp",
    "pfd_dz": "pfd_dz",
    "bias_gen": "bias_gen",
    "varactor_cv": "vco_bank",
    "vco_startup": "vco_core",
    "vco_gm": "vco_core",
    "vco_tune": "vco_core, vco_bank",
    "tune": "vco_core, vco_bank",
    "band_return": "vco_core",
    "model": "every block",
}

# Lines of a bench that hold a temperature or the supply in a form the general rules can't see.
# Each must still be in the deck, so a bench that changes shape fails here instead of running
# at the wrong condition.
OVERRIDES = {
    "gm_pump_rout": [("foreach celsius 27 110", "foreach celsius {temp}")],
    "pfd_dz": [("1.8e-12", "{vdd}e-12")],
}


# HEADER

def header(crossing, pdk_root):
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    level = {"typical": "nom", "high": "high", "low": "low"}
    process = crossing.process
    lines = [
        f"* crossing {crossing.name}: {process} transistors, res {crossing.res}, "
        f"cap {crossing.cap}, {crossing.vdd:g} V, {crossing.temp:g} C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{level[crossing.res]}.spice",
        f".include {combined}/continuous/parameters_cap_{level[crossing.cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    rescap = f"{combined}/rescap/res_{crossing.res}__cap_{crossing.cap}"
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {rescap}.spice",
        f".include {rescap}__lin.spice",
        ".option seed=1",
        f".temp {crossing.temp:g}",
    ]
    return "\n".join(lines) + "\n"


# SIMULATOR SETTINGS
# signoff starts every ngspice run with these settings, and the kit's devices read differently
# without its HSPICE-compatible mode, so every run here takes the same ones.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def simulator_environment(folder):
    """The environment of a run whose ngspice reads the settings above from folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


# DECK REWRITING

LIB = re.compile(r"^[ \t]*\.lib[ \t]+\S*sky130\.lib\.spice[ \t]+\w+[ \t]*\n", re.I | re.M)
TEMP = re.compile(r"^[ \t]*\.temp\b.*\n", re.I | re.M)
INCLUDE = re.compile(r"^([ \t]*\.include[ \t]+)(\S+)", re.I | re.M)
SUPPLY = re.compile(r"(?<![\w.])1\.8(?![\w.])")
WINDOW_TOP = re.compile(r"(?<![\w.])1\.45(?![\w.])")


def rewrite(text, crossing, pdk_root, deck_dir, overrides=()):
    """Put the crossing's header, temperature and supply into a block bench."""
    libs = LIB.findall(text)
    if len(libs) != 1:
        raise BenchError(f"expected one .lib line of the kit, found {len(libs)}")
    if re.search(r"^[ \t]*\.lib\b", LIB.sub("", text), re.I | re.M):
        raise BenchError("a second .lib line would load another corner")

    for old, new in overrides:
        if old not in text:
            raise BenchError(f"override no longer matches the bench: {old}")
        text = text.replace(old, new.format(temp=f"{crossing.temp:g}", vdd=f"{crossing.vdd:g}"))

    # Sources and logic levels at 1.8 V follow the supply, and so does the top of the control
    # window (1.45 V is 0.35 V under the supply).
    text = SUPPLY.sub(f"{crossing.vdd:g}", text)
    text = WINDOW_TOP.sub(f"{crossing.vdd - 0.35:.4g}", text)

    text = TEMP.sub("", text)
    text = INCLUDE.sub(lambda m: m.group(1) + str((Path(deck_dir) / m.group(2)).resolve()), text)
    return LIB.sub(lambda m: header(crossing, pdk_root), text, count=1)


# FIGURES

LINE = re.compile(r"^\s*([A-Za-z_][\w\-]*)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def collect(text):
    """Every 'name = value' line of a log, values in order. A non-numeric value is kept as text."""
    figures = {}
    for name, value in LINE.findall(text):
        value = value.rstrip(",")
        figures.setdefault(name, []).append(float(value) if NUMBER.fullmatch(value) else value)
    return figures


def judge(bench, figures):
    """Problems of one run: missing or non-numeric figures, then missed checks."""
    names, checks = BENCHES[bench]
    problems = []
    for name in names:
        values = figures.get(name)
        if not values:
            problems.append(f"no figure {name}")
        elif any(isinstance(value, str) for value in values):
            problems.append(f"figure {name} is '{values[-1]}'")
    for check in checks:
        for value in figures.get(check.figure, []):
            if not isinstance(value, str) and check.misses(value):
                problems.append(f"{check.figure} = {value:g} misses {check.why}")
                break
    return problems


# RUNS

def circuits(deck):
    """Short hashes of the project's circuit files that a deck includes, to name their version."""
    found = {}
    for path in INCLUDE.findall(deck):
        path = Path(path[1])
        if path.parent == ROOT / "circuits":
            found[path.name] = hashlib.sha1(path.read_bytes()).hexdigest()[:10]
    return found


def run_command(bench, crossing, folder, pdk_root):
    command, cells = COMMANDS[bench]
    workdir = folder / crossing.name / bench
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{bench}.log"
    result = {"bench": bench, "crossing": crossing.name, "figures": {}, "problems": []}
    try:
        (workdir / "header.spice").write_text(header(crossing, pdk_root)
                                              + f".param vdd={crossing.vdd:g}\n")
        sources = [ROOT / "circuits" / f"{cell}.spice" for cell in cells]
        (workdir / "cells.spice").write_text("".join(path.read_text() for path in sources))
    except OSError as error:
        result["problems"].append(f"failed: {error}")
        return result
    result["circuits"] = {path.name: hashlib.sha1(path.read_bytes()).hexdigest()[:10]
                          for path in sources}

    environment = dict(simulator_environment(folder / "spice"), SIGNOFF_HEADER=str(workdir / "header.spice"),
                       SIGNOFF_NETLIST=str(workdir / "cells.spice"), SIGNOFF_DIR=str(workdir),
                       SIGNOFF_CORNER=crossing.name, SIGNOFF_VDD=f"{crossing.vdd:g}",
                       SIGNOFF_TEMP=f"{crossing.temp:g}")
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0:
        result["problems"].append(f"failed: {' '.join(command)} exit {code}, see {log}")
    result["figures"] = collect(text)
    result["problems"] += judge(bench, result["figures"])
    return result


def run_one(bench, crossing, folder, pdk_root):
    if bench in COMMANDS:
        return run_command(bench, crossing, folder, pdk_root)
    source = BLOCKS / f"{bench}.spice"
    workdir = folder / crossing.name / bench
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{bench}.spice"
    log = workdir / f"{bench}.log"
    result = {"bench": bench, "crossing": crossing.name, "figures": {}, "problems": []}
    try:
        deck.write_text(rewrite(source.read_text(), crossing, pdk_root, BLOCKS,
                                OVERRIDES.get(bench, ())))
    except (BenchError, OSError) as error:
        result["problems"].append(f"failed: {error}")
        return result

    result["circuits"] = circuits(deck.read_text())

    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT,
                              env=simulator_environment(folder / "spice")).returncode
    text = log.read_text(errors="replace")
    fatal = re.search(FATAL, text, re.I | re.M)
    if code != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit {code}"
        result["problems"].append(f"failed: ngspice ({reason}), see {log}")
    result["figures"] = collect(text)
    result["problems"] += judge(bench, result["figures"])
    return result


def show(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def table(results, crossings):
    """A Markdown table of the listed figures, one row a figure and one column a crossing."""
    head = ["block", "bench", "figure"] + [crossing.name for crossing in crossings] + ["run"]
    rows = [head, ["---"] * len(head)]
    for bench in BENCHES:
        found = {r["crossing"]: r for r in results if r["bench"] == bench}
        if not found:
            continue
        runs = sorted({r.get("run", "") for r in found.values()} - {""})
        for name in BENCHES[bench][0]:
            cells = []
            for crossing in crossings:
                values = found.get(crossing.name, {}).get("figures", {}).get(name)
                cells.append(" / ".join(show(v) for v in values) if values else "-")
            rows.append([BLOCK_OF[bench], bench, name] + cells + [", ".join(runs)])
    widths = [max(len(row[i]) for row in rows) for i in range(len(head))]
    return "\n".join("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
                     for row in rows)


def summarise(results, crossings, folder):
    summary = table(results, crossings)
    (folder / "table.txt").write_text(summary + "\n")
    print(summary)

    bad = [r for r in results if r["problems"]]
    for r in bad:
        for problem in r["problems"]:
            print(f"{r['bench']} at {r['crossing']}: {problem}")
    print(f"{len(results) - len(bad)} of {len(results)} runs clean")
    return 1 if bad else 0


def merge(folders):
    """Results of earlier runs, a later folder replacing a bench and crossing of an earlier one."""
    merged = {}
    for folder in folders:
        path = Path(folder) / "figures.json"
        if not path.is_file():
            raise BenchError(f"no results in {folder}")
        for result in json.loads(path.read_text()):
            result.setdefault("run", Path(folder).name)
            failed = [p for p in result["problems"] if p.startswith("failed")]
            result["problems"] = failed + judge(result["bench"], result["figures"])
            merged[(result["bench"], result["crossing"])] = result
    return list(merged.values())


def main(argv):
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings" / "run"))
    parser.add_argument("--merge", nargs="+", metavar="FOLDER",
                        help="tabulate earlier runs, a later folder replacing an earlier one")
    args = parser.parse_args(argv)
    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if args.merge:
        try:
            results = merge(args.merge)
        except (BenchError, OSError, ValueError, KeyError) as error:
            print(error, file=sys.stderr)
            return 2
        return summarise(results, crossings, folder)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        print("PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 2
    benches = args.bench or [bench for bench in BENCHES if bench not in ON_REQUEST]
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, folder, pdk_root), jobs))
    for result in results:
        result["run"] = folder.name

    (folder / "figures.json").write_text(json.dumps(results, indent=1))
    return summarise(results, crossings, folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
