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
STAND_IN = """
.subckt fll_cp vdd vss up dn en gear vtune c1 ib_cp
Rib ib_cp vss 10k
Bsink_t vtune vss i = 10u*(0.5 + 0.5*tanh((v(up) - 1.62)/0.002))
Bsource_t vss vtune i = {dn_current}*(0.5 + 0.5*tanh((v(dn) - 0.54)/0.002))
Bsink_c c1 vss i = 20u*(0.5 + 0.5*tanh((v(up) - 1.26)/0.002))
.ends fll_cp
"""


def run_bench(tmp_path, dn_current="10u"):
    text = BENCH.read_text()
    text = re.sub(r"^\.lib .*\n", "", text, flags=re.M)
    (tmp_path / "stand_in.spice").write_text(STAND_IN.format(dn_current=dn_current))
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
