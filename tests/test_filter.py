import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import filter as filter_bench  # noqa: E402
from spice import BenchError  # noqa: E402


def test_figures_of_a_known_filter():
    values = filter_bench.figures({"r_ohm": 28e3, "c1_f": 23e-12, "c2_f": 0.47e-12,
                                   "gear_r_factor": 3.85})
    assert values["cap_ratio"] == pytest.approx(48.94, abs=0.01)
    assert values["zero_khz"] == pytest.approx(1 / (2 * math.pi * 28e3 * 23e-12) / 1e3, rel=1e-9)
    assert values["zero_khz"] == pytest.approx(247.1, abs=0.1)
    assert values["c1_pf"] == pytest.approx(23.0) and values["c2_pf"] == pytest.approx(0.47)


def test_a_plate_moved_from_c1_to_c2_lowers_the_ratio():
    clean = filter_bench.figures({"r_ohm": 28e3, "c1_f": 23e-12, "c2_f": 0.47e-12,
                                  "gear_r_factor": 3.85})
    slipped = filter_bench.figures({"r_ohm": 28e3, "c1_f": 21.56e-12, "c2_f": 1.91e-12,
                                    "gear_r_factor": 3.85})
    assert slipped["cap_ratio"] < 12 < 40 < clean["cap_ratio"]


@pytest.mark.parametrize("elements", [
    {"r_ohm": 28e3, "c1_f": 23e-12, "gear_r_factor": 3.85},
    {"r_ohm": 28e3, "c1_f": 23e-12, "c2_f": -1e-15, "gear_r_factor": 3.85},
    {"r_ohm": float("nan"), "c1_f": 23e-12, "c2_f": 0.47e-12, "gear_r_factor": 3.85},
    {"r_ohm": "garbled", "c1_f": 23e-12, "c2_f": 0.47e-12, "gear_r_factor": 3.85},
])
def test_missing_or_garbled_elements_fail(elements):
    with pytest.raises(BenchError):
        filter_bench.figures(elements)


def test_bench_without_a_corner_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert filter_bench.main([]) == 1
