import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deadzone  # noqa: E402
from spice import BenchError  # noqa: E402

STEP = 1e-12
CURRENT = 20e-6
IDLE = 0.4e-9                    # A into the holding sources between pulses
DELAY = 0.3e-9                   # from the first edge to the pulse


def record(zone_up, zone_dn, current_up=CURRENT, current_dn=CURRENT, sign=1):
    """Pump current of the bench's schedule: a pulse of each spacing beyond the dead zone.

    UP sinks from the outputs, so it reads as a negative current into the holding sources.
    """
    cycles = deadzone.schedule()
    measured = [cycle for cycle in cycles if cycle[2]]
    time = np.arange(measured[0][0] - 5e-9, cycles[-1][0] + 10e-9, STEP)
    current = np.full(time.size, IDLE)
    for edge, spacing, _ in measured:
        zone, level = (zone_up, -current_up) if spacing > 0 else (zone_dn, current_dn)
        width = abs(spacing) - zone
        if spacing and width > 0:
            inside = (time >= edge + DELAY) & (time < edge + DELAY + width)
            current[inside] += sign * level
    return {"time": time, "i(vtune)": current * 0.75, "i(vc1)": current * 0.25}, cycles


def test_known_dead_zones():
    vectors, cycles = record(400e-12, 380e-12)
    values = deadzone.figures(vectors, cycles)
    assert values["dead_zone_up_ps"] == pytest.approx(400, abs=1)
    assert values["dead_zone_dn_ps"] == pytest.approx(380, abs=1)
    assert values["dead_zone_least_ps"] == pytest.approx(380, abs=1)
    assert values["dead_zone_widest_ps"] == pytest.approx(400, abs=1)
    assert values["pump_up_ua"] == pytest.approx(20, abs=0.01)


def test_least_and_widest_in_either_order():
    vectors, cycles = record(350e-12, 460e-12, current_dn=15e-6)
    values = deadzone.figures(vectors, cycles)
    assert values["dead_zone_least_ps"] == pytest.approx(350, abs=1)
    assert values["dead_zone_widest_ps"] == pytest.approx(460, abs=1)
    assert values["pump_dn_ua"] == pytest.approx(15, abs=0.01)


def test_the_pumps_own_current_sets_the_width():
    # the same charge at half the current is twice the width
    charges = [(600e-12, 4e-15), (-600e-12, -4e-15)]
    full = deadzone.fit_dead_zones(charges, {"up": 20e-6, "dn": 20e-6})
    half = deadzone.fit_dead_zones(charges, {"up": 10e-6, "dn": 10e-6})
    assert full["up"] == pytest.approx(400e-12, abs=1e-15)
    assert half["dn"] == pytest.approx(200e-12, abs=1e-15)


def test_a_spacing_inside_the_dead_zone_is_left_out():
    vectors, cycles = record(560e-12, 560e-12)
    values = deadzone.figures(vectors, cycles)
    assert values["dead_zone_least_ps"] == pytest.approx(560, abs=1)
    charges = [(500e-12, 0.0), (700e-12, 3e-15), (-700e-12, -3e-15)]
    zones = deadzone.fit_dead_zones(charges, {"up": 20e-6, "dn": 20e-6})
    assert zones["up"] == pytest.approx(550e-12, abs=1e-15)


def test_a_dead_zone_wider_than_every_spacing_fails():
    vectors, cycles = record(400e-12, 900e-12)
    with pytest.raises(BenchError):
        deadzone.figures(vectors, cycles)


def test_swapped_sides_fail():
    vectors, cycles = record(400e-12, 400e-12, sign=-1)
    with pytest.raises(BenchError):
        deadzone.figures(vectors, cycles)
    charges = [(600e-12, -4e-15), (-600e-12, 4e-15)]
    with pytest.raises(BenchError):
        deadzone.fit_dead_zones(charges, {"up": 20e-6, "dn": 20e-6})


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "missing", "backwards"])
def test_garbled_records_fail(garble):
    vectors, cycles = record(400e-12, 400e-12)
    if garble == "nan":
        vectors["i(vtune)"][vectors["i(vtune)"].size // 2] = math.nan
    elif garble == "short":
        vectors["i(vc1)"] = vectors["i(vc1)"][:-10]
    elif garble == "empty":
        vectors = {name: np.array([]) for name in vectors}
    elif garble == "missing":
        del vectors["i(vc1)"]
    else:
        vectors["time"] = vectors["time"][::-1].copy()
    with pytest.raises(BenchError):
        deadzone.figures(vectors, cycles)


def test_a_record_that_ends_early_fails():
    vectors, cycles = record(400e-12, 400e-12)
    keep = vectors["time"] < cycles[-3][0]
    vectors = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(BenchError):
        deadzone.figures(vectors, cycles)


def test_schedule_settles_before_measuring():
    cycles = deadzone.schedule()
    first = next(edge for edge, _, measured in cycles if measured)
    assert first >= deadzone.SETTLE
    spacings = {round(spacing * 1e12) for _, spacing, measured in cycles if measured}
    assert {500, -500, 850, -850, 3000, -3000, 0} <= spacings
