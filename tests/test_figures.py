import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from figures import FigureError, parse_figures  # noqa: E402

LOG = """
swing_vpk           =  7.9e-01 at=  9.2e-07
startup_ns = 7.379906e+01
tank_dc_v           =  9.354859e-01 from=  9.000000e-07 to=  1.000000e-06
startup_ns = 6.5e+01
"""


def test_values_and_the_last_print_wins():
    values = parse_figures(LOG, ["swing_vpk", "startup_ns", "tank_dc_v"])
    assert values == {"swing_vpk": 0.79, "startup_ns": 65.0, "tank_dc_v": pytest.approx(0.9354859)}


def test_missing_figure_fails():
    with pytest.raises(FigureError):
        parse_figures(LOG, ["freq_ghz"])


def test_failed_measure_fails():
    with pytest.raises(FigureError):
        parse_figures("startup_ns = failed, no regulated swing by 1 us\n", ["startup_ns"])


def test_name_must_match_whole():
    with pytest.raises(FigureError):
        parse_figures("my_startup_ns = 5\n", ["startup_ns"])
