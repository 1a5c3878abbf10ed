import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


def test_failed_simulation_fails_the_run(tmp_path):
    deck = "title\nV1 a 0 1\nR1 a 0 1k\nXnone a 0 nosuchcell\n.end\n"
    with pytest.raises(BenchError):
        spice.run(tmp_path, "bad", deck)


def test_good_run_returns_its_log(tmp_path):
    deck = "title\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert "v(a) = 1" in spice.run(tmp_path, "good", deck)


def test_two_cores_run_one_simulation_at_a_time():
    assert spice.simulations_at_once(2) == 1
    assert spice.simulations_at_once(8) == 2


def test_run_all_runs_every_deck_and_fails_on_a_bad_one(tmp_path):
    good = "title\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    bad = "title\nV1 a 0 1\nXnone a 0 nosuchcell\n.end\n"
    spice.run_all(tmp_path, [("one", good), ("two", good), ("three", good)], 2)
    for name in ("one", "two", "three"):
        assert "v(a) = 1" in (tmp_path / f"{name}.log").read_text()
    with pytest.raises(BenchError):
        spice.run_all(tmp_path, [("four", good), ("five", bad)], 2)
