import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


GOOD = "title\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + "\n".join(spice.operating_point()) + \
    "\nprint v(a)\n.endc\n.end\n"

TRANSIENT_LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xpll.xpump.s1                             0.31
xpll.xpump.g2                          {g2}
vsupply#branch                        -0.0021
xpll.xvco_bank.offset_mhz                 152

No. of Data Rows : 59
"""


def test_failed_simulation_fails_the_run(tmp_path):
    deck = "title\nV1 a 0 1\nR1 a 0 1k\nXnone a 0 nosuchcell\n.end\n"
    with pytest.raises(BenchError):
        spice.run(tmp_path, "bad", deck, vdd=1.8)


def test_good_run_returns_its_log(tmp_path):
    assert "v(a) = 1" in spice.run(tmp_path, "good", GOOD, vdd=1.8)


# RAILS

def test_initial_solution_inside_the_rails_passes():
    spice.check_rails(TRANSIENT_LOG.format(g2="1.9"), 1.8)
    nodes = spice.operating_points(TRANSIENT_LOG.format(g2="1.9"))[0]
    assert nodes["xpll.xpump.g2"] == pytest.approx(1.9)
    assert "vsupply#branch" not in nodes


@pytest.mark.parametrize("g2", ["407", "2.2", "-0.45"])
def test_node_outside_the_rails_fails_and_is_named(g2):
    with pytest.raises(BenchError, match="xpll.xpump.g2"):
        spice.check_rails(TRANSIENT_LOG.format(g2=g2), 1.8)


def test_nodes_pinned_to_an_earlier_state_are_left_out():
    log = TRANSIENT_LOG.format(g2="-0.45")
    spice.check_rails(log, 1.8, pinned=["xpll.xpump.g2"])
    with pytest.raises(BenchError, match="xpll.xpump.g2"):
        spice.check_rails(log, 1.8, pinned=["xpll.xpump.s1"])
    deck = "t\n.ic v(xpll.xpump.g2)=-0.45 v(vtune)=0.9\n.IC V(xpll.p)=1.5\nV1 a 0 1\n"
    assert spice.pinned_nodes(deck) == ["xpll.xpump.g2", "vtune", "xpll.p"]
    assert spice.pinned_nodes("t\nV1 a 0 1\n* .ic v(x)=1\n") == []


def test_run_does_not_check_a_pinned_node(tmp_path):
    deck = ("title\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\nC2 b c 1p\nR2 c 0 1meg\n.ic v(c)=-0.6\n"
            ".control\ntran 1p 5p\n.endc\n.end\n")
    spice.run(tmp_path, "pinned", deck, vdd=1.8)
    with pytest.raises(BenchError, match="outside the rails"):
        spice.run(tmp_path, "unpinned", deck.replace(".ic v(c)=-0.6", ".ic v(a)=1"), vdd=0.5)


def test_garbled_node_line_fails():
    with pytest.raises(BenchError, match="cannot be read"):
        spice.check_rails(TRANSIENT_LOG.format(g2="1.9 V x"), 1.8)
    with pytest.raises(BenchError, match="cannot be read"):
        spice.check_rails(TRANSIENT_LOG.format(g2="high"), 1.8)


def test_log_with_no_operating_point_fails_unless_started_from_a_state():
    with pytest.raises(BenchError, match="no operating point"):
        spice.check_rails("No. of Data Rows : 59\n", 1.8)
    spice.check_rails("No. of Data Rows : 59\n", 1.8, starts_from_state=True)


def test_printed_operating_point_is_checked_and_needs_its_end():
    log = f"{spice.OP_BEGIN}\nNo. of Data Rows : 1\na = 1.0\nb = 2.5\nv1#branch = -1e-3\n{spice.OP_END}\n"
    with pytest.raises(BenchError, match="b at 2.5"):
        spice.check_rails(log, 1.8)
    spice.check_rails(log, 2.5)
    with pytest.raises(BenchError, match="no end"):
        spice.check_rails(log.replace(spice.OP_END, ""), 2.5)


def test_run_fails_on_a_node_outside_the_rails(tmp_path):
    deck = GOOD.replace("V1 a 0 1", "V1 a 0 2.5")
    with pytest.raises(BenchError, match="outside the rails"):
        spice.run(tmp_path, "high", deck, vdd=1.8)
    spice.run(tmp_path, "high_supply", deck, vdd=2.5)


def test_transient_prints_its_initial_solution(tmp_path):
    deck = "title\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1n 5n\n.endc\n.end\n"
    spice.run(tmp_path, "tran", deck, vdd=1.8)
    with pytest.raises(BenchError, match="outside the rails"):
        spice.run(tmp_path, "tran_low", deck, vdd=0.5)


def test_supply_comes_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert spice.supply() == pytest.approx(1.71)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        spice.supply()


def test_two_cores_run_one_simulation_at_a_time():
    assert spice.simulations_at_once(2) == 1
    assert spice.simulations_at_once(8) == 2


def test_run_all_runs_every_deck_and_fails_on_a_bad_one(tmp_path):
    bad = "title\nV1 a 0 1\nXnone a 0 nosuchcell\n.end\n"
    spice.run_all(tmp_path, [("one", GOOD), ("two", GOOD), ("three", GOOD)], 2, vdd=1.8)
    for name in ("one", "two", "three"):
        assert "v(a) = 1" in (tmp_path / f"{name}.log").read_text()
    with pytest.raises(BenchError):
        spice.run_all(tmp_path, [("four", GOOD), ("five", bad)], 2, vdd=1.8)
