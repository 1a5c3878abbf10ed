import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "blocks" / "fll_cp.spice"

# Stand-in pump with known thresholds on the 50 ps edges (0 to 1.8 V in 50 ps, 36 mV/ps):
# up into vtune conducts above 90% of the supply, so it loses 40 ps and first gives the charge
# of 10 ps at 50 ps; dn into vtune conducts above 30%, so it gains 20 ps and even the 0 ps slot
# gives charge; up from c1 takes 20 uA above 70%, losing 20 ps and reaching 10 ps of charge at 30 ps.
# A rising edge of en puts 1 fF times the 1.8 V swing into vtune and takes 0.5 fF times it from c1.
STAND_IN = """
.subckt fll_cp vdd vss up dn en gear vtune c1 ib_cp
Rib ib_cp vss 10k
Bsink_t vtune vss i = 10u*(0.5 + 0.5*tanh((v(up) - 1.62)/0.002))
Bsource_t vss vtune i = {dn_current}*(0.5 + 0.5*tanh((v(dn) - 0.54)/0.002))
Bsink_c c1 vss i = 20u*(0.5 + 0.5*tanh((v(up) - 1.26)/0.002))
Ckick_t en vtune {kick_t}
Ben_b en_b vss v = 1.8 - v(en)
Ckick_c en_b c1 {kick_c}
.ends fll_cp
"""


def run_bench(tmp_path, dn_current="10u", kick_t="1f", kick_c="0.5f", edit=None):
    text = BENCH.read_text()
    text = re.sub(r"^\.lib .*\n", "", text, flags=re.M)
    if edit:
        text = edit(text)
    (tmp_path / "stand_in.spice").write_text(STAND_IN.format(dn_current=dn_current, kick_t=kick_t,
                                                             kick_c=kick_c))
    text, count = re.subn(r"^\.include \S*fll_cp\.spice", ".include stand_in.spice", text,
                          flags=re.M)
    assert count == 1
    (tmp_path / "bench.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.M):
        figures[name] = value
    return result.returncode, figures


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    code, figures = run_bench(tmp_path_factory.mktemp("known"))
    assert code == 0
    return figures


@pytest.mark.parametrize("at", ["_v035", "_v090", "_v145"])
def test_pulse_loss_and_shortest_pulse_of_a_known_pump(known, at):
    def value(name):
        return float(known[name + "_normal" + at])

    assert value("pulse_current_ua_up_prop") == pytest.approx(10, rel=0.01)
    assert value("pulse_loss_ps_up_prop") == pytest.approx(40, abs=1.5)
    assert value("shortest_pulse_ps_up_prop") == pytest.approx(50, abs=2)
    assert value("pulse_current_ua_dn_prop") == pytest.approx(10, rel=0.01)
    assert value("pulse_loss_ps_dn_prop") == pytest.approx(-20, abs=1.5)
    assert value("shortest_pulse_ps_dn_prop") == 0
    assert value("pulse_current_ua_up_int") == pytest.approx(20, rel=0.01)
    assert value("pulse_loss_ps_up_int") == pytest.approx(20, abs=1.5)
    assert value("shortest_pulse_ps_up_int") == pytest.approx(30, abs=2)


def test_a_side_that_gives_no_charge_prints_no_figure(tmp_path):
    code, figures = run_bench(tmp_path, dn_current="0")
    assert code == 0
    assert figures["pulse_loss_ps_dn_prop_normal_v090"] == "none"
    assert figures["shortest_pulse_ps_dn_prop_normal_v090"] == "none"
    assert float(figures["pulse_loss_ps_up_prop_normal_v090"]) == pytest.approx(40, abs=1.5)


def test_enable_charge_of_a_known_kick(known):
    assert float(known["enable_charge_fc_prop_on"]) == pytest.approx(1.8, abs=0.02)
    assert float(known["enable_charge_fc_prop_off"]) == pytest.approx(-1.8, abs=0.02)
    assert float(known["enable_charge_fc_int_on"]) == pytest.approx(-0.9, abs=0.02)
    assert float(known["enable_charge_fc_int_off"]) == pytest.approx(0.9, abs=0.02)


def test_a_pump_that_moves_nothing_on_enable_reads_zero(tmp_path):
    code, figures = run_bench(tmp_path, kick_t="1e-30", kick_c="1e-30")
    assert code == 0
    for name in ("prop_on", "prop_off", "int_on", "int_off"):
        assert abs(float(figures[f"enable_charge_fc_{name}"])) < 0.01


def test_an_enable_charge_that_is_not_measured_fails(tmp_path):
    # a run that ends before the falling edge gives that integral nothing to measure
    def short(text):
        text, count = re.subn(r"^tran 1p 85n 0 10p$", "tran 1p 30n 0 10p", text, flags=re.M)
        assert count == 1
        return text

    code, figures = run_bench(tmp_path, edit=short)
    assert code != 0
    assert "enable_charge_fc_prop_off" not in figures
