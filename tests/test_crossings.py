import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = """small bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ref_buf.spice
.param supply=1.8
.temp 27
Vdd vdd 0 1.8
Vref ref 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
Vtune vtune 0 1.45
Vmid mid 0 0.9
Vbig big 0 11.8
.control
let width = area/1.8e-12
foreach g 0 1.8
end
.endc
.end
"""

CORNERS = {crossing.name: crossing for crossing in crossings.CROSSINGS}
COMBINED = "/nokit/sky130A/libs.tech/combined"


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("name, fet, res, cap, rescap, temp", [
    ("tt", "tt", "nom", "nom", "res_typical__cap_typical", "27"),
    ("ss_cold", "ss", "high", "high", "res_high__cap_high", "-40"),
    ("ff_hot", "ff", "low", "low", "res_low__cap_low", "110"),
    ("ss_rescap_low", "ss", "low", "low", "res_low__cap_low", "27"),
    ("ff_rescap_high", "ff", "high", "high", "res_high__cap_high", "27"),
])
def test_header_files_for_each_crossing(name, fet, res, cap, rescap, temp):
    text = crossings.header(CORNERS[name], "/nokit")
    files = includes(text)
    assert f"{COMBINED}/continuous/parameters_fet_{fet}.spice" in files
    assert f"{COMBINED}/continuous/parameters_res_{res}.spice" in files
    assert f"{COMBINED}/continuous/parameters_cap_{cap}.spice" in files
    assert f"{COMBINED}/corners/{fet}.spice" in files
    assert f"{COMBINED}/corners/{fet}/specialized_cells.spice" in files
    assert files[-2:] == [f"{COMBINED}/rescap/{rescap}.spice",
                          f"{COMBINED}/rescap/{rescap}__lin.spice"]
    assert f"{COMBINED}/continuous/models_fet.spice" in files
    assert f".temp {temp}\n" in text


def test_the_two_low_supply_crossings_run_at_1v71():
    assert CORNERS["ss_cold"].vdd == 1.71
    assert CORNERS["ff_hot"].vdd == 1.71
    assert CORNERS["ss_rescap_low"].vdd == 1.8


def test_rewrite_at_low_supply(tmp_path):
    text = crossings.rewrite(DECK, CORNERS["ss_cold"], "/nokit", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "small bench"
    assert ".lib" not in text
    assert "parameters_fet_ss.spice" in text
    assert [line for line in lines if line.startswith(".temp")] == [".temp -40"]
    assert ".param supply=1.71" in lines
    assert "Vdd vdd 0 1.71" in lines
    assert "Vref ref 0 pulse(0 1.71 1n 100p 100p 4.9n 10n)" in lines
    assert "foreach g 0 1.71" in lines
    assert "Vtune vtune 0 1.36" in lines
    assert "Vmid mid 0 0.9" in lines
    assert "Vbig big 0 11.8" in lines
    assert "let width = area/1.8e-12" in lines
    circuit = str((tmp_path / "../../circuits/ref_buf.spice").resolve())
    assert f".include {circuit}" in lines


def test_rewrite_at_typical_keeps_the_levels(tmp_path):
    text = crossings.rewrite(DECK, CORNERS["tt"], "/nokit", tmp_path)
    assert "Vdd vdd 0 1.8\n" in text
    assert "Vtune vtune 0 1.45\n" in text
    assert "parameters_fet_tt.spice" in text


def test_override_is_applied_and_must_match(tmp_path):
    override = [("1.8e-12", "{vdd}e-12")]
    text = crossings.rewrite(DECK, CORNERS["ff_hot"], "/nokit", tmp_path, override)
    assert "let width = area/1.71e-12" in text
    with pytest.raises(BenchError):
        crossings.rewrite(DECK, CORNERS["ff_hot"], "/nokit", tmp_path, [("foreach celsius", "x")])


def test_deck_without_lib_fails(tmp_path):
    deck = DECK.replace(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n", "")
    with pytest.raises(BenchError):
        crossings.rewrite(deck, CORNERS["ss_cold"], "/nokit", tmp_path)


def test_deck_with_a_second_lib_fails(tmp_path):
    deck = DECK.replace(".temp 27", ".lib /nokit/models.lib ss")
    with pytest.raises(BenchError):
        crossings.rewrite(deck, CORNERS["ss_cold"], "/nokit", tmp_path)


LOG = """
rise_ps = 21.5
duty_pct            =  4.9e+01 from=  1.2e-08
startup_ns = failed, no regulated swing by 1 us
div_ratio = 32.0
div_ratio = 31.0
"""


def test_collect_keeps_every_value_in_order():
    figures = crossings.collect(LOG)
    assert figures["rise_ps"] == [21.5]
    assert figures["duty_pct"] == [49.0]
    assert figures["div_ratio"] == [32.0, 31.0]
    assert figures["startup_ns"] == ["failed"]


@pytest.mark.parametrize("values", [[32.0, 31.0], [31.0, 32.0]])
def test_a_check_holds_every_printed_value(values):
    figures = {name: [1.0] for name in crossings.BENCHES["divider"][0]}
    figures["div_ratio"] = values
    figures["div32_edges_in_256_cycles"] = [8.0, 8.0]
    problems = crossings.judge("divider", figures)
    assert len(problems) == 1 and problems[0].startswith("div_ratio = 31")


def test_clean_run_has_no_problem():
    figures = {name: [1.0] for name in crossings.BENCHES["divider"][0]}
    figures["div_ratio"] = [32.0, 32.0]
    figures["div32_edges_in_256_cycles"] = [8.0, 8.0]
    assert crossings.judge("divider", figures) == []


def test_missing_and_failed_figures_are_problems():
    figures = {name: [1.0] for name in crossings.BENCHES["vco_startup"][0]}
    figures["swing_vpk"] = ["failed"]
    del figures["core_ma"]
    problems = crossings.judge("vco_startup", figures)
    assert "no figure core_ma" in problems
    assert "figure swing_vpk is 'failed'" in problems


def test_upper_and_lower_limits():
    names = crossings.BENCHES["vco_tune"][0]
    figures = {name: [1.0] for name in names}
    figures.update(fmin_ghz=[3.13], fmax_ghz=[3.27], overlap_pct=[25.0])
    problems = crossings.judge("vco_tune", figures)
    assert len(problems) == 2
    figures.update(fmin_ghz=[3.11], fmax_ghz=[3.29])
    assert crossings.judge("vco_tune", figures) == []


def test_gm_rp_checks_both_biases():
    figures = {name: [1.0] for name in crossings.BENCHES["vco_gm"][0]}
    figures.update(gm_rp_start=[2.1], gm_rp_regulated=[1.6], gz_drift_mv=[0.5])
    assert crossings.judge("vco_gm", figures) == []
    figures.update(gm_rp_start=[1.9], gm_rp_regulated=[1.4], gz_drift_mv=[-8.0])
    problems = crossings.judge("vco_gm", figures)
    assert len(problems) == 3
    assert any(problem.startswith("gm_rp_regulated = 1.4") for problem in problems)


def write_run(folder, divider_ratio):
    figures = {name: [1.0] for name in crossings.BENCHES["divider"][0]}
    figures["div_ratio"] = [divider_ratio]
    figures["div32_edges_in_256_cycles"] = [8.0]
    folder.mkdir()
    result = {"bench": "divider", "crossing": "ss_cold", "figures": figures, "problems": []}
    (folder / "figures.json").write_text(crossings.json.dumps([result]))


def test_merge_takes_the_later_run_and_judges_again(tmp_path):
    write_run(tmp_path / "first", 31.0)
    write_run(tmp_path / "second", 32.0)
    merged = crossings.merge([tmp_path / "first", tmp_path / "second"])
    assert len(merged) == 1
    assert merged[0]["run"] == "second" and merged[0]["problems"] == []
    merged = crossings.merge([tmp_path / "second", tmp_path / "first"])
    assert merged[0]["run"] == "first" and merged[0]["problems"][0].startswith("div_ratio = 31")


def test_merge_of_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        crossings.merge([tmp_path / "nothing"])


# COMMAND BENCHES

SCRIPT = """
import os
from pathlib import Path
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
assert ".temp -40" in header and ".param vdd=1.71" in header
assert ".subckt coil" in cells and ".subckt sampler" in cells
assert os.environ["SIGNOFF_VDD"] == "1.71" and os.environ["SIGNOFF_TEMP"] == "-40"
init = Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit").read_text()
assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
print("fmin_ghz = 3.05")
print("fmax_ghz = {high}")
print("overlap_pct = 30")
print("lock_band = 2")
print("lock_vtune_v = 0.9")
print("kvco_lock_mhz_per_v = -110")
raise SystemExit({code})
"""


def command_run(monkeypatch, tmp_path, high, code):
    script = SCRIPT.format(high=high, code=code)
    monkeypatch.setitem(crossings.COMMANDS, "tune",
                        ([sys.executable, "-c", script], ["coil", "sampler"]))
    return crossings.run_one("tune", CORNERS["ss_cold"], tmp_path, "/nokit")


def test_command_bench_gets_the_crossing_and_its_cells(monkeypatch, tmp_path):
    result = command_run(monkeypatch, tmp_path, 3.3, 0)
    assert result["problems"] == []
    assert result["figures"]["fmax_ghz"] == [3.3]
    assert set(result["circuits"]) == {"coil.spice", "sampler.spice"}


def test_command_bench_misses_and_failures_are_problems(monkeypatch, tmp_path):
    result = command_run(monkeypatch, tmp_path, 3.2, 0)
    assert result["problems"] == ["fmax_ghz = 3.2 misses tune_high"]
    result = command_run(monkeypatch, tmp_path, 3.3, 1)
    assert any(problem.startswith("failed") for problem in result["problems"])


def test_block_runs_read_the_simulator_settings(monkeypatch, tmp_path):
    seen = {}

    def fake_run(command, cwd, stdout, stderr, env):
        seen["init"] = Path(env["SPICE_USERINIT_DIR"], ".spiceinit").read_text()
        stdout.write("swing_vpk = 0.7\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    crossings.run_one("vco_startup", CORNERS["tt"], tmp_path, "/nokit")
    assert "set ngbehavior=hsa" in seen["init"]


# BENCH MODEL AT THE CROSSINGS

def model_figures(**changes):
    figures = {name: [1.0] for name in crossings.BENCHES["model"][0]}
    figures.update(fmin_ghz=[3.05], fmax_ghz=[3.35], overlap_pct=[30.0], bw_min_mhz=[2.5],
                   bw_max_mhz=[3.5], peaking_db=[1.0], settle_reset_us=[20.0],
                   settle_step_us=[0.9], step_searches=[0.0], dead_zone_margin_ps=[80.0],
                   dead_zone_max_ps=[450.0])
    figures.update({name: [value] for name, value in changes.items()})
    return figures


def test_model_at_a_crossing_is_clean_within_the_rows():
    assert crossings.judge("model", model_figures()) == []


@pytest.mark.parametrize("name, value, row", [
    ("bw_min_mhz", 2.1, "bandwidth"), ("bw_max_mhz", 3.9, "bandwidth"),
    ("peaking_db", 1.6, "peaking"), ("settle_reset_us", 26.0, "settle_reset"),
    ("settle_step_us", 1.2, "settle_step"), ("step_searches", 1.0, "step_no_search"),
    ("dead_zone_margin_ps", 30.0, "dead_zone_margin"), ("dead_zone_max_ps", 520.0, "dead_zone_max"),
    ("fmax_ghz", 3.27, "tune_high"),
])
def test_model_misses_each_row(name, value, row):
    problems = crossings.judge("model", model_figures(**{name: value}))
    assert problems == [f"{name} = {value:g} misses {row}"]


def test_model_without_its_sample_delay_or_trim_kvco_fails():
    figures = model_figures()
    del figures["sample_delay_ps"]
    figures["kvco_trim_mhz_per_v"] = ["nan?"]
    problems = crossings.judge("model", figures)
    assert "no figure sample_delay_ps" in problems
    assert "figure kvco_trim_mhz_per_v is 'nan?'" in problems


def test_model_runs_only_when_named():
    assert "model" in crossings.ON_REQUEST
    assert set(crossings.COMMANDS["model"][1]) >= {"vco_core", "ref_buf", "sampler", "pfd_dz"}
