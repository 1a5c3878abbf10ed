import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VTUNE = [0.4, 0.9, 1.4]


def band_row(band):
    # 2% band step, 4% span, falling with vtune
    mid = 3.2e9 * math.exp(0.02 * (3.5 - band))
    return [mid * 1.02, mid, mid / 1.02]


def write_table(path, rows=None, extra=(), skip=None):
    lines = ["# tuning for the tests", "vdd_v 1.8", "r_ohm 28000.0"]
    lines += [f"vtune_v_{i} {value}" for i, value in enumerate(VTUNE)]
    rows = rows or [band_row(band) for band in range(8)]
    for band, row in enumerate(rows):
        for i, value in enumerate(row):
            if (band, i) != skip:
                lines.append(f"freq_hz_{band}_{i} {value!r}")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table(tmp_path):
    return logic.read_parameters(write_table(tmp_path / "tt.params"))


# PARAMETER FILES

def test_reads_scalars_and_table(table):
    assert table.vtune == VTUNE
    assert table.get("r_ohm") == 28000.0
    assert table.get("divide") == 32.0
    assert table.target_hz == pytest.approx(3.2e9)
    assert table.table[3][1] == pytest.approx(band_row(3)[1])


def test_interpolates_and_clamps_like_the_model(table):
    row = band_row(2)
    assert table.raw_hz(2, 0.65) == pytest.approx((row[0] + row[1]) / 2)
    assert table.raw_hz(2, 0.1) == row[0]
    assert table.raw_hz(2, 1.7) == row[2]


def test_scale_and_offset_apply(tmp_path):
    path = write_table(tmp_path / "a.params", extra=["freq_scale 1.01", "freq_offset_hz 2e6"])
    parameters = logic.read_parameters(path)
    assert parameters.hz(4, 0.9) == pytest.approx(band_row(4)[1] * 1.01 + 2e6)
    scale = parameters.scale_for(band_row(4)[1], 3.3e9)
    assert parameters.hz(4, 0.9, scale) == pytest.approx(3.3e9)


def test_missing_table_entry_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_parameters(write_table(tmp_path / "a.params", skip=(5, 1)))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_parameters(write_table(tmp_path / "a.params", extra=["r_ohm 28k"]))
    with pytest.raises(BenchError):
        logic.read_parameters(write_table(tmp_path / "b.params", extra=["c1_f"]))


def test_vtune_must_increase(tmp_path):
    path = write_table(tmp_path / "a.params")
    path.write_text(path.read_text().replace("vtune_v_2 1.4", "vtune_v_2 0.8"))
    with pytest.raises(BenchError):
        logic.read_parameters(path)


# PLACING 3.2 GHZ

def test_nearest_band_either_side(tmp_path):
    rows = [band_row(band) for band in range(8)]
    # band 3 is 1.0% above 3.2 GHz at mid-window and band 4 is 0.4% below, then the reverse
    rows[3] = [value / rows[3][1] * 3.232e9 for value in rows[3]]
    rows[4] = [value / rows[4][1] * 3.1872e9 for value in rows[4]]
    assert logic.nearest_band(logic.read_parameters(write_table(tmp_path / "a.params", rows))) == 4
    rows[3] = [value / rows[3][1] * 3.2128e9 for value in rows[3]]
    rows[4] = [value / rows[4][1] * 3.168e9 for value in rows[4]]
    assert logic.nearest_band(logic.read_parameters(write_table(tmp_path / "b.params", rows))) == 3


def test_centred_scale_puts_target_at_mid_window(table):
    scale = logic.centred_scale(table)
    assert table.hz(logic.nearest_band(table), 0.9, scale) == pytest.approx(3.2e9)


def test_bracket_scale_places_target_by_share(table):
    scale = logic.bracket_scale(table, 2, 0.25)
    upper, lower = table.hz(2, 0.9, scale), table.hz(3, 0.9, scale)
    assert upper > 3.2e9 > lower
    assert math.log(upper / 3.2e9) == pytest.approx(0.25 * math.log(upper / lower))


def test_unreachable_scales(table):
    fast = logic.too_fast_scale(table, 0.02)
    assert min(table.hz(7, v, fast) for v in VTUNE) == pytest.approx(3.2e9 * 1.02)
    slow = logic.too_slow_scale(table, 0.005)
    assert max(table.hz(0, v, slow) for v in VTUNE) == pytest.approx(3.2e9 * 0.995)


def test_overlap_of_the_test_table(table):
    span = 2 * math.log(1.02)
    assert logic.overlap(table.table) == pytest.approx((span - 0.02) / span)


def test_narrowed_table_has_the_wanted_overlap(tmp_path, table):
    narrowed = logic.narrowed_table(table, 0.25)
    assert logic.overlap(narrowed) == pytest.approx(0.25, abs=1e-3)
    assert logic.band_spans(narrowed) == pytest.approx(logic.band_spans(table.table))
    path = tmp_path / "narrow.params"
    logic.write_parameters(table, narrowed, path)
    again = logic.read_parameters(path)
    assert again.get("r_ohm") == 28000.0
    assert again.table[6][2] == pytest.approx(narrowed[6][2])


def test_shifted_table_moves_only_the_lower_bands(table):
    shifted = logic.shifted_table(table, 2, 0.015)
    assert shifted[:2] == table.table[:2]
    for band in range(2, 8):
        assert shifted[band] == pytest.approx([value * 0.985 for value in table.table[band]])


def test_counted_case_splits_count_and_extrapolation(tmp_path, table):
    cases = {case.name: case for case in logic.logic_cases("tt", table, tmp_path)}
    case = cases["tt:bracket_01_counted"]
    assert {"+band=0", "+extrapolation_differs"} <= set(case.args)
    shifted = logic.read_parameters(case.params)
    scale = float(next(arg for arg in case.args if arg.startswith("+freq_scale=")).split("=")[1])
    errors = [512 * shifted.hz(band, 0.9, scale) / 3.2e9 - 512 for band in range(3)]
    assert 3.0 < errors[0] < 5.0 and -7.0 < errors[1] < -5.0
    assert abs(2 * errors[1] - errors[2]) > abs(errors[1]) + 2.0


def test_case_list(tmp_path, table):
    cases = logic.logic_cases("tt", table, tmp_path)
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    assert {f"tt:bracket_{b}{b + 1}" for b in range(7)} <= set(names)
    assert sum(case.cal_fail for case in cases) == 5
    offsets = [float(arg.split("=")[1]) for case in cases for arg in case.args
               if arg.startswith("+div_offset_s=")]
    assert len(offsets) == logic.HANDOVER_POINTS
    assert max(offsets) == pytest.approx(312.5e-12 * 7 / 8)


def test_parameter_sets_put_tt_first(tmp_path):
    for name in ("ff", "ss", "tt"):
        write_table(tmp_path / f"{name}.params")
    assert [path.stem for path in logic.parameter_sets(tmp_path)] == ["tt", "ff", "ss"]


def test_no_parameter_sets_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.parameter_sets(tmp_path)


# LOGS

CASE_LOG = """search at 17.140 us chose band 4, closest 4
miss at 29.520 us: a reference step did not clear lock
checks = 14
misses = 1
cal_fail_flagged = 0
"""


def test_case_log():
    result = logic.parse_case("tt:step_up", CASE_LOG)
    assert (result.checks, result.misses, result.cal_fail_flagged) == (14, 1, False)
    assert result.messages == ["miss at 29.520 us: a reference step did not clear lock"]


def test_case_log_that_stopped_early_fails():
    with pytest.raises(BenchError):
        logic.parse_case("tt:step_up", CASE_LOG.split("checks")[0])


def test_case_log_with_uncounted_miss_fails():
    with pytest.raises(BenchError):
        logic.parse_case("tt:step_up", CASE_LOG.replace("misses = 1", "misses = 0"))


def test_reset_log():
    assert logic.parse_reset_test("samples = 1375\nunknown_outputs = 3\n") == 3
    with pytest.raises(BenchError):
        logic.parse_reset_test("samples = 1375\n")
    with pytest.raises(BenchError):
        logic.parse_reset_test("samples = 4\nunknown_outputs = 0\n")


STAT = """=== pll_ctrl ===

     1268 wires
       18 ports
     1509 cells
       58   $_ANDNOT_
      150   $_DFFE_PN0P_
{latch}
"""


def test_synthesis_statistics():
    assert logic.parse_synthesis(STAT.format(latch="")) == (1509, 0)
    assert logic.parse_synthesis(STAT.format(latch="        2   $_DLATCH_P_")) == (1509, 2)


def test_synthesis_takes_the_last_statistics():
    text = STAT.format(latch="        4   $_DLATCH_N_") + STAT.format(latch="").replace("1509", "1400")
    assert logic.parse_synthesis(text) == (1400, 0)


def test_synthesis_without_statistics_fails():
    with pytest.raises(BenchError):
        logic.parse_synthesis("ERROR: Module `pll_ctrl' not found!\n")


# MOVING THE REFERENCE

def test_reference_args_scale_the_period_scalars(tmp_path):
    path = write_table(tmp_path / "a.params", extra=["window_start_s 6e-10", "window_s 9.4e-09",
                                                     "dz_track_up_s 4.7e-10", "dz_track_dn_s 4.8e-10"])
    parameters = logic.read_parameters(path)
    args = dict(arg[1:].split("=") for arg in logic.reference_args(parameters, 50.0e6))
    assert float(args["ref_hz"]) == 50.0e6
    assert float(args["window_s"]) == pytest.approx(18.8e-9)
    assert float(args["window_start_s"]) == pytest.approx(1.2e-9)
    assert float(args["dz_track_up_s"]) == pytest.approx(0.94e-9)
    assert float(args["dz_track_dn_s"]) == pytest.approx(0.96e-9)


def test_reference_args_need_the_period_scalars(table):
    with pytest.raises(BenchError):
        logic.reference_args(table, 100.0e6)


def test_outside_references_straddle_the_table(table):
    above, below = logic.outside_references(table)
    fastest = max(max(row) for row in table.table)
    slowest = min(min(row) for row in table.table)
    assert 32 * above == pytest.approx(fastest * 1.001)
    assert 32 * below == pytest.approx(slowest * 0.999)


def test_harmonic_scale_puts_the_end_band_on_the_harmonic(table):
    assert table.hz(7, 0.9, logic.harmonic_scale(table, 33)) == pytest.approx(3.3e9)
    assert table.hz(0, 0.9, logic.harmonic_scale(table, 31)) == pytest.approx(3.1e9)


# CASE SELECTION AND SOURCES

def test_select_cases(tmp_path, table):
    cases = logic.logic_cases("tt", table, tmp_path)
    assert [case.name for case in logic.select_cases(cases, ["tt:gap_.*"])] == [
        "tt:gap_5", "tt:gap_50", "tt:gap_500", "tt:gap_never"]
    assert logic.select_cases(cases, []) == cases
    with pytest.raises(BenchError):
        logic.select_cases(cases, ["tt:gap"])


def test_aperture_sources_swap_the_synchroniser():
    plain = logic.bench_sources(False)
    aperture = logic.bench_sources(True)
    assert str(logic.SYNC_CELL) in plain and str(logic.SYNC_CELL_APERTURE) not in plain
    assert str(logic.SYNC_CELL_APERTURE) in aperture and str(logic.SYNC_CELL) not in aperture
    assert len(plain) == len(aperture)


def test_new_cases(tmp_path, table):
    cases = {case.name: case for case in logic.logic_cases("tt", table, tmp_path)}
    assert [case.name for case in cases.values() if case.aperture] == ["tt:aperture"]
    assert "+gap_cycles=-1" in cases["tt:gap_never"].args
    assert cases["tt:harmonic_33"].cal_fail and "+quiet_helper" in cases["tt:harmonic_33"].args
    assert cases["tt:reset_in_search"].kind == "reset_in_search"


# SYNCHRONISER MODEL

def test_aperture_model_resolves_only_inside_its_aperture(tmp_path):
    executable = tmp_path / "aperture.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sync_cell_aperture_tb", "-o", str(executable),
                    str(logic.SYNC_CELL_APERTURE), str(ROOT / "tests" / "rtl" / "sync_cell_aperture_tb.sv")],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True,
                          check=True).stdout
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}
    # a change 200 ps before or after the edge is outside the 50 ps aperture
    assert (figures["early_fresh"], figures["early_resolved"]) == (64, 0)
    assert (figures["late_stale"], figures["late_resolved"]) == (64, 0)
    # 20 ps either side is inside it, and both values come out
    for point in ("early_inside", "late_inside"):
        assert figures[f"{point}_resolved"] == 64
        assert figures[f"{point}_fresh"] > 8 and figures[f"{point}_stale"] > 8


# PLANTED FAULTS
# Each deliberate test bug is applied to a copy of the tree, and the one case that must catch it
# has to list a miss.

def run_with_fault(tmp_path, patch, *cases):
    tree = tmp_path / "tree"
    for folder in ("benches", "model", "rtl", "tests/cases"):
        shutil.copytree(ROOT / folder, tree / folder)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(ROOT / "tests" / "faults" / patch)],
                   check=True)
    only = [argument for case in cases for argument in ("--only", case)]
    result = subprocess.run([sys.executable, str(tree / "benches" / "logic.py"), *only,
                             "--workdir", str(tmp_path / "run"), "--jobs", "1",
                             "--cases", str(tree / "tests" / "cases")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"failures = {len(cases)}" in result.stdout
    return {case: [line for line in result.stdout.splitlines()
                   if line.startswith(f"missed case {case}:")] for case in cases}


def test_torn_monitor_read_is_caught(tmp_path):
    misses = run_with_fault(tmp_path, "logic_torn_monitor_read.patch", "model_tt:monitor_read")
    assert any("across an update" in line for line in misses["model_tt:monitor_read"])


def test_lock_off_the_32nd_harmonic_is_caught(tmp_path):
    misses = run_with_fault(tmp_path, "logic_any_harmonic.patch", "model_tt:harmonic_31",
                            "model_tt:harmonic_33")
    assert any("at 31.0000 times the reference" in line for line in misses["model_tt:harmonic_31"])
    assert any("at 33.0000 times the reference" in line for line in misses["model_tt:harmonic_33"])


def test_lock_with_no_reference_is_caught(tmp_path):
    misses = run_with_fault(tmp_path, "logic_no_watchdog.patch", "model_tt:gap_never")
    assert any("after the reference stopped" in line for line in misses["model_tt:gap_never"])
