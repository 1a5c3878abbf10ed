import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blockparams  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, Corner  # noqa: E402

VDD = 1.8
PERIOD = blockparams.VCO_PERIOD


# PULSE WIDTHS

def test_time_above_measures_a_trapezoid_at_half_height():
    time = np.array([0, 1e-9, 1.1e-9, 1.4e-9, 1.5e-9, 3e-9])
    signal = np.array([0, 0, VDD, VDD, 0, 0])
    width = blockparams.time_above(time, signal, VDD / 2, 0.5e-9, 2e-9)
    assert width == pytest.approx(0.4e-9, rel=1e-6)


def test_time_above_counts_only_the_window():
    time = np.array([0, 1e-9, 1.1e-9, 1.4e-9, 1.5e-9, 3e-9])
    signal = np.array([0, 0, VDD, VDD, 0, 0])
    assert blockparams.time_above(time, signal, VDD / 2, 1.2e-9, 2e-9) == pytest.approx(0.25e-9)


def test_time_above_outside_the_run_fails():
    with pytest.raises(BenchError):
        blockparams.time_above(np.array([0, 1e-9]), np.array([0, 1.0]), 0.5, 0, 2e-9)


# HELD SAMPLE

def sine_samples(amplitude, zero_phase, offset=0.0, count=32):
    phases = (np.arange(count) * PERIOD / count + 3e-12) % PERIOD
    held = amplitude * np.sin(2 * np.pi * (phases - zero_phase) / PERIOD) + offset
    return phases, held


@pytest.mark.parametrize("amplitude, zero_phase", [(0.7, 40e-12), (0.35, 250e-12)])
def test_held_slope_of_a_sine(amplitude, zero_phase):
    phases, held = sine_samples(amplitude, zero_phase)
    slope, crossing, fitted = blockparams.held_slope(phases, held)
    assert slope == pytest.approx(amplitude * 2 * np.pi / PERIOD, rel=0.005)
    assert crossing == pytest.approx(zero_phase, abs=0.5e-12)
    assert fitted == pytest.approx(amplitude, rel=1e-6)


def test_held_slope_does_not_depend_on_sample_order():
    phases, held = sine_samples(0.7, 40e-12)
    order = np.random.default_rng(1).permutation(phases.size)
    assert blockparams.held_slope(phases[order], held[order]) == pytest.approx(
        blockparams.held_slope(phases, held))


def test_held_slope_finds_the_rising_crossing_with_an_offset():
    phases, held = sine_samples(0.7, 40e-12, offset=0.1)
    slope, crossing, _ = blockparams.held_slope(phases, held)
    expected = 40e-12 - math.asin(0.1 / 0.7) * PERIOD / (2 * np.pi)
    assert crossing == pytest.approx(expected, abs=0.5e-12)
    assert slope > 0


@pytest.mark.parametrize("held", [np.zeros(32), np.full(32, 0.3)])
def test_held_slope_of_a_flat_sample_fails(held):
    phases, _ = sine_samples(0.7, 40e-12)
    with pytest.raises(BenchError):
        blockparams.held_slope(phases, held)


def test_held_slope_needs_a_full_set():
    phases, held = sine_samples(0.7, 40e-12, count=6)
    with pytest.raises(BenchError):
        blockparams.held_slope(phases, held)


# LOOP FILTER

def filter_impedance(resistance, c1, c2, frequency, hold=blockparams.FILTER_HOLD_OHMS):
    s = 2j * math.pi * frequency
    admittance = s * c2 + 1 / (resistance + 1 / (s * c1)) + 1 / hold
    return 1 / admittance


@pytest.mark.parametrize("resistance, c1, c2", [(28e3, 23e-12, 0.47e-12), (7e3, 23e-12, 0.47e-12),
                                                (28e3, 0.47e-12, 23e-12)])
def test_filter_elements_recovered(resistance, c1, c2):
    low = filter_impedance(resistance, c1, c2, blockparams.FILTER_LOW_HZ)
    high = filter_impedance(resistance, c1, c2, blockparams.FILTER_HIGH_HZ)
    found = blockparams.filter_elements(low, high)
    assert found == pytest.approx((resistance, c1, c2), rel=1e-3)


def test_filter_figures_gear_factor():
    values = {}
    for gear, resistance in (("normal", 28e3), ("gear", 7e3)):
        for band, frequency in (("low", blockparams.FILTER_LOW_HZ), ("high", blockparams.FILTER_HIGH_HZ)):
            z = filter_impedance(resistance, 23e-12, 0.47e-12, frequency)
            values[f"z_{gear}_{band}_re"] = z.real
            values[f"z_{gear}_{band}_im"] = z.imag
    figures = blockparams.filter_figures(values)
    assert figures["gear_r_factor"] == pytest.approx(4.0, rel=1e-3)
    assert figures["r_ohm"] == pytest.approx(28e3, rel=1e-3)


def test_filter_with_no_capacitance_fails():
    with pytest.raises(BenchError):
        blockparams.filter_elements(complex(1e3, 0), complex(1e3, 0))


# HELPER PUMP

def helper_values(up=10e-6, dn=11e-6, gear_factor=16, idle=1e-12):
    values = {}
    for gear, scale in (("normal", 1), ("gear", gear_factor)):
        for output, share in (("vtune", 1.0), ("c1", 1.0)):
            values[f"idle_{gear}_{output}_a"] = idle
            values[f"up_{gear}_{output}_a"] = idle - up * scale * share
            values[f"dn_{gear}_{output}_a"] = idle + dn * scale * share
    return values


def test_helper_currents_and_split():
    figures = blockparams.helper_figures(helper_values())
    assert figures["fll_up_vtune_normal_a"] == pytest.approx(10e-6)
    assert figures["fll_dn_c1_gear_a"] == pytest.approx(176e-6)
    assert figures["fll_split_vtune_normal"] == pytest.approx(0.5)


def test_helper_with_swapped_signs_fails():
    with pytest.raises(BenchError):
        blockparams.helper_figures(helper_values(up=-10e-6))


def helper_sweeps(vdd=VDD, up=10e-6, dn=11e-6, gear_factor=16, idle=1e-12):
    """Sweeps of an ideal pump whose up side fades below 0.3 V and dn side above vdd - 0.3 V."""
    levels = blockparams.helper_levels(vdd)
    fade_up = np.clip(levels / 0.3, 0, 1)
    fade_dn = np.clip((vdd - levels) / 0.3, 0, 1)
    sweeps = {}
    for gear, scale in (("normal", 1), ("gear", gear_factor)):
        for side, current in (("up", -up * fade_up), ("dn", dn * fade_dn), ("idle", 0 * levels)):
            sweeps[(side, gear)] = {output: idle + scale * current for output in ("vtune", "c1")}
    return sweeps, levels


def test_helper_levels_run_from_rail_to_rail_through_mid_window():
    levels = blockparams.helper_levels(1.71)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.71)
    assert levels[blockparams.HELPER_STEPS // 2] == pytest.approx(0.855)
    assert 0.045 <= np.diff(levels).max() <= 0.1


def test_helper_table_against_output_voltage():
    sweeps, levels = helper_sweeps()
    figures = blockparams.helper_table(sweeps, VDD)
    assert figures["fll_up_vtune_normal_a"] == pytest.approx(10e-6)
    assert figures["fll_dn_c1_gear_a"] == pytest.approx(176e-6)
    for index, level in enumerate(levels):
        assert figures[f"fll_cp_v_{index}"] == pytest.approx(level)
        assert figures[f"fll_up_vtune_gear_a_{index}"] == pytest.approx(160e-6 * min(level / 0.3, 1))
        assert figures[f"fll_dn_c1_normal_a_{index}"] == pytest.approx(
            11e-6 * min((VDD - level) / 0.3, 1))
    assert figures["fll_up_c1_gear_a_0"] == pytest.approx(0, abs=1e-12)


def test_helper_table_with_swapped_signs_at_mid_window_fails():
    sweeps, _ = helper_sweeps(up=-10e-6)
    with pytest.raises(BenchError):
        blockparams.helper_table(sweeps, VDD)


def test_helper_table_missing_a_sweep_fails():
    sweeps, _ = helper_sweeps()
    del sweeps[("dn", "gear")]
    with pytest.raises(KeyError):
        blockparams.helper_table(sweeps, VDD)


def test_helper_deck_sweeps_every_gear_and_side(tmp_path):
    text = blockparams.helper_deck(corner_at(tmp_path), CELLS)
    assert text.count("\ndc vlevel 0 1.71 0.0475\n") == 6
    for side, _, _ in blockparams.HELPER_SIDES:
        for gear, _ in blockparams.HELPER_GEARS:
            assert f"write HELPERRAW_{side}_{gear} all" in text
    assert "Vtune vtune level 0" in text and "Vc1 c1 level 0" in text


@pytest.mark.parametrize("node, low, high", [("v(a)", -0.31, 1.0), ("v(b)", 0.0, 2.02)])
def test_a_node_outside_the_rails_fails(node, low, high):
    voltages = {"v(ok)": np.array([0.0, 1.8]), node: np.array([low, high])}
    with pytest.raises(BenchError, match=node.replace("(", r"\(").replace(")", r"\)")):
        spice.check_voltages(voltages, 1.71)


def test_nodes_at_the_rails_pass():
    spice.check_voltages({"v(a)": np.array([-0.29, 2.0])}, 1.71)


# PUMP

SWING = 0.8


def linear_charge(gm):
    return lambda held: gm * held * blockparams.REFERENCE_PERIOD


def saturating_charge(gm, limit):
    return lambda held: limit * math.tanh(gm * held * blockparams.REFERENCE_PERIOD / limit)


def pump_vectors(normal, gear, window=9.4e-9, offset=0.0, lag=0.0, swing=SWING):
    """Pump current of each cycle from a charge law a gear, with the window's pulse in the cycle.

    lag keeps that share of the step from the last cycle's level in each cycle's charge.
    """
    schedule = blockparams.pump_schedule(swing)
    first = blockparams.DETECTOR_FIRST
    cycle = blockparams.REFERENCE_PERIOD
    # no sample falls on an edge, where the modulo below could put it on either side
    time = np.arange(0, first + len(schedule) * cycle + 1e-9, 10e-12) + 2.5e-12
    reference = np.where(((time - first) % cycle < cycle / 2) & (time >= first), VDD, 0.0)
    opening = cycle - window
    gate = np.where(((time - first) % cycle >= opening) & (time >= first), VDD, 0.0)
    current = np.zeros_like(time)
    previous = None
    for index, (high, held, _) in enumerate(schedule):
        inside = (time >= first + index * cycle) & (time < first + (index + 1) * cycle)
        charge = (gear if high else normal)(held) + offset * cycle
        if previous is not None:
            charge += lag * (previous - charge)
        previous = charge
        current[inside] = charge / window * (gate[inside] > 0)
    return {"time": time, "v(ref_in)": reference, "v(gate)": gate, "i(vout)": current}


def test_pump_levels_run_from_swing_to_swing_through_zero():
    levels = blockparams.pump_levels(0.8)
    assert levels.size == 2 * blockparams.PUMP_LEVELS + 1
    assert levels[0] == pytest.approx(-0.8) and levels[-1] == pytest.approx(0.8)
    assert levels[blockparams.PUMP_LEVELS] == 0.0
    assert np.all(np.diff(levels) > 0)
    assert levels == pytest.approx(-levels[::-1])
    assert levels[blockparams.PUMP_LEVELS + 1] == pytest.approx(0.1)


def test_pump_schedule_holds_each_level_for_the_same_cycles():
    schedule = blockparams.pump_schedule(SWING)
    levels = 2 * blockparams.PUMP_LEVELS + 1
    assert len(schedule) == (2 * levels + 1) * blockparams.PUMP_CYCLES
    for gear in (0, 1):
        measured = [entry[2] for entry in schedule if entry[0] == gear and entry[2] is not None]
        assert sorted(set(measured)) == list(range(levels))
        assert all(measured.count(index) == blockparams.PUMP_CYCLES for index in range(levels))
    # the normal gear climbs, and the gear comes down after its lead-in at the top
    assert [entry[2] for entry in schedule[::blockparams.PUMP_CYCLES]][:levels] == list(range(levels))
    assert schedule[levels * blockparams.PUMP_CYCLES][2] is None


def test_pump_needs_a_swing():
    with pytest.raises(BenchError):
        blockparams.pump_levels(0.0)


def test_pump_table_of_a_linear_pump_in_both_gears():
    figures = blockparams.pump_figures(pump_vectors(linear_charge(1.0e-6), linear_charge(16e-6)), VDD,
                                       SWING)
    assert figures["gm_normal_s"] == pytest.approx(1.0e-6, rel=0.02)
    assert figures["gm_gear_s"] == pytest.approx(16e-6, rel=0.02)
    assert figures["gm_gear_swing_ratio"] == pytest.approx(16, rel=0.02)
    assert figures["pump_window_s"] == pytest.approx(9.4e-9, rel=0.01)
    assert figures["gm_settling_pct"] == pytest.approx(0, abs=0.01)
    levels = blockparams.pump_levels(SWING)
    for index, level in enumerate(levels):
        assert figures[f"pump_held_v_{index}"] == pytest.approx(level)
        assert figures[f"pump_charge_gear_c_{index}"] == pytest.approx(16e-6 * level * 1e-8, abs=1e-18)


def test_pump_table_follows_a_saturating_gear():
    limit = 60e-15
    figures = blockparams.pump_figures(pump_vectors(linear_charge(1.0e-6),
                                                    saturating_charge(25e-6, limit)), VDD, SWING)
    assert figures["pump_charge_gear_c_8"] == pytest.approx(limit * math.tanh(25e-6 * 0.8e-8 / limit),
                                                            rel=0.01)
    assert figures["pump_charge_gear_c_0"] == pytest.approx(-figures["pump_charge_gear_c_8"], rel=0.01)
    assert figures["gm_gear_swing_ratio"] == pytest.approx(limit / 0.8e-8 / 1e-6, rel=0.02)
    # the slope at zero comes from the smallest levels, where the gear is still nearly linear
    assert figures["gm_gear_s"] == pytest.approx(25e-6, rel=0.06)


def test_pump_table_sees_a_level_that_has_not_settled():
    figures = blockparams.pump_figures(pump_vectors(linear_charge(1.0e-6), linear_charge(16e-6),
                                                    lag=0.2), VDD, SWING)
    assert figures["gm_settling_pct"] > 1


def test_pump_offset_is_kept_out_of_gm():
    figures = blockparams.pump_figures(pump_vectors(linear_charge(1.0e-6), linear_charge(16e-6),
                                                    offset=5e-9), VDD, SWING)
    assert figures["gm_normal_s"] == pytest.approx(1.0e-6, rel=0.02)
    assert figures["gm_offset_a"] == pytest.approx(5e-9, rel=0.05)


def test_pump_with_inverted_gm_fails():
    with pytest.raises(BenchError):
        blockparams.pump_figures(pump_vectors(linear_charge(-1.0e-6), linear_charge(16e-6)), VDD,
                                 SWING)


def test_pump_run_cut_short_fails():
    vectors = pump_vectors(linear_charge(1.0e-6), linear_charge(16e-6))
    keep = vectors["time"] < vectors["time"][-1] / 2
    with pytest.raises(BenchError):
        blockparams.pump_figures({name: values[keep] for name, values in vectors.items()}, VDD, SWING)


# DETECTOR OFFSET

def offset_vectors(normal, gear, held_zero=0.5e-12, charge_gain=0.1e-15 / 1e-12,
                   held_gain=13e-3 / 1e-12, lag=0.85e-9, vdd=VDD):
    """Vectors of an offset run whose pump gives charge_gain times the phase past its zero in
    each gear at each level, and whose held sample crosses zero at held_zero."""
    cycles = blockparams.offset_schedule()
    edges = blockparams.offset_edges(cycles, lag)
    time = np.arange(0, edges[-1] + 0.5e-9, 5e-12)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(cycles) - 1)
    since = time - edges[index]
    reference = np.where((since >= 0) & (since < 5e-9) & (time >= edges[0]), vdd, 0.0)
    current = np.zeros_like(time)
    held = np.zeros_like(time)
    for cycle, (high, level, phase, _) in enumerate(cycles):
        inside = index == cycle
        shift = blockparams.OFFSET_PHASES[phase]
        zero = (gear if high else normal)[level]
        current[inside] = charge_gain * (shift - zero) / blockparams.REFERENCE_PERIOD
        held[inside] = held_gain * (shift - held_zero)
    return {"time": time, "v(ref_in)": reference, "v(sp)": 0.9 + held / 2, "v(sn)": 0.9 - held / 2,
            "i(vout)": current}


@pytest.mark.parametrize("normal, gear, move", [
    ([1e-12, 2e-12, 3e-12, 4e-12, 5e-12], [2e-12] * 5, 3e-12),
    ([-2e-12, 0, 1e-12, 0, 1e-12], [2e-12] * 5, -4e-12),
    ([2e-12] * 5, [-2e-12, 0, 1e-12, 0, 1e-12], 4e-12),
])
def test_offset_figures_of_known_zeros(normal, gear, move):
    figures = blockparams.offset_figures(offset_vectors(normal, gear), VDD)
    for index in range(blockparams.OFFSET_LEVELS):
        assert figures[f"detector_offset_normal_s_{index}"] == pytest.approx(normal[index] - 0.5e-12, abs=0.02e-12)
        assert figures[f"detector_offset_gear_s_{index}"] == pytest.approx(gear[index] - 0.5e-12, abs=0.02e-12)
    assert figures["detector_v_0"] == pytest.approx(0.35)
    assert figures["detector_v_4"] == pytest.approx(VDD - 0.35)
    assert figures["detector_gear_move_s"] == pytest.approx(move, abs=0.02e-12)


def test_offset_edges_put_the_tank_s_zero_a_lag_after_each_edge():
    cycles = blockparams.offset_schedule()
    edges = blockparams.offset_edges(cycles, 0.85e-9)
    shifts = np.array([blockparams.OFFSET_PHASES[phase] for _, _, phase, _ in cycles])
    crossing = (edges[:-1] - shifts + 0.85e-9) / PERIOD
    assert crossing == pytest.approx(np.round(crossing), abs=1e-6)
    assert np.diff(edges[:-1] - shifts) == pytest.approx(blockparams.REFERENCE_PERIOD)


def test_sample_lag_from_the_detector_run():
    time = np.arange(0, 60e-9, 5e-12)
    since = (time - blockparams.DETECTOR_FIRST - blockparams.EDGE / 2) % blockparams.REFERENCE_PERIOD
    samp = np.where((since > 0.5e-9) & (since < 0.9e-9), VDD, 0.0)
    lag = blockparams.sample_lag({"time": time, "v(samp)": samp}, VDD, 40e-12)
    assert lag == pytest.approx(0.86e-9, abs=5e-12)


@pytest.mark.parametrize("change", ["missing", "short", "falling"])
def test_offset_figures_of_a_broken_run_fail(change):
    vectors = offset_vectors([1e-12] * 5, [1e-12] * 5)
    if change == "missing":
        del vectors["v(sp)"]
    elif change == "short":
        cut = vectors["time"] < vectors["time"][-1] / 2
        vectors = {name: values[cut] for name, values in vectors.items()}
    else:
        vectors["i(vout)"] = -vectors["i(vout)"]
    with pytest.raises(BenchError):
        blockparams.offset_figures(vectors, VDD)


# PFD

def pfd_rows(dead_zone=450e-12, threshold=60e-12, offset_charge=-10e-15, cleared=True,
             current=20e-6, idle_charge=-3e-18):
    """Cycles of an ideal PFD and pump. UP sinks from the outputs, so its charge reads negative."""
    rows = []
    edges, errors, acquire = blockparams.pfd_schedule()
    for error, mode in zip(errors, acquire):
        overlap = 280e-12 if mode else 0.0
        net = error if mode else math.copysign(max(abs(error) - dead_zone, 0), error)
        up = overlap + max(net, 0)
        dn = overlap + max(-net, 0)
        active = abs(error) > (threshold if mode else dead_zone)
        charge = offset_charge - 0.3e-3 * net if mode else idle_charge - current * net
        long = not mode and abs(error) >= blockparams.PFD_PLATEAU * 1e-12
        rows.append({"acquire": bool(mode), "error": float(error), "up": up, "dn": dn,
                     "charge": charge, "current": -math.copysign(current, error) if long else 0.0,
                     "active": active, "cleared": cleared})
    return rows


def track_row(rows, error):
    return next(entry for entry in rows if not entry["acquire"]
                and abs(entry["error"] - error) < 1e-15)


def test_pfd_dead_zones_and_threshold():
    figures = blockparams.pfd_figures(pfd_rows())
    assert figures["pfd_dead_zone_track_s"] == pytest.approx(450e-12, abs=1e-15)
    assert figures["pfd_dead_zone_track_up_s"] == pytest.approx(450e-12, abs=1e-15)
    assert figures["pfd_dead_zone_track_dn_s"] == pytest.approx(450e-12, abs=1e-15)
    assert figures["pfd_dead_zone_acquire_s"] == pytest.approx(0, abs=1e-15)
    assert figures["pfd_act_threshold_up_s"] == pytest.approx(65e-12, abs=1e-15)
    assert figures["pfd_act_at_zero"] == 0
    assert figures["fll_offset_acquire_s"] == pytest.approx(-10e-15 / 0.3e-3, rel=1e-6)


def test_pfd_track_cycles_follow_the_settled_reference():
    edges, errors, acquire = blockparams.pfd_schedule()
    assert min(edges[~acquire]) >= 1e-6
    assert max(edges[acquire]) < 1e-6
    assert {3000e-12, -3000e-12} <= {round(error, 15) for error in errors[~acquire]}


def test_pfd_worst_dead_zone_in_either_order():
    rows = pfd_rows()
    # 20 ps less DN charge at 800 ps, then 40 ps less UP charge there
    track_row(rows, -800e-12)["charge"] -= 20e-6 * 20e-12
    figures = blockparams.pfd_figures(rows)
    assert figures["pfd_dead_zone_track_dn_s"] == pytest.approx(450e-12, abs=1e-15)
    assert figures["pfd_dead_zone_track_max_s"] == pytest.approx(470e-12, abs=1e-15)
    track_row(rows, 800e-12)["charge"] += 20e-6 * 40e-12
    figures = blockparams.pfd_figures(rows)
    assert figures["pfd_dead_zone_track_up_s"] == pytest.approx(450e-12, abs=1e-15)
    assert figures["pfd_dead_zone_track_max_s"] == pytest.approx(490e-12, abs=1e-15)


def test_pfd_dead_zone_comes_from_the_charge_not_the_width():
    rows = pfd_rows()
    track_row(rows, 800e-12)["up"] += 100e-12
    track_row(rows, 700e-12)["up"] += 100e-12
    figures = blockparams.pfd_figures(rows)
    assert figures["pfd_dead_zone_track_max_s"] == pytest.approx(450e-12, abs=1e-15)
    # the same charge at half the pump's current is twice the width
    for entry in rows:
        entry["current"] /= 2
    figures = blockparams.pfd_figures(rows)
    assert figures["pfd_dead_zone_track_s"] == pytest.approx(800e-12 - 2 * 350e-12, abs=1e-15)


def test_pfd_dead_zone_from_the_widest_error_only():
    figures = blockparams.pfd_figures(pfd_rows(dead_zone=690e-12))
    assert figures["pfd_dead_zone_track_s"] == pytest.approx(690e-12, abs=1e-15)
    assert figures["pfd_dead_zone_track_max_s"] == pytest.approx(690e-12, abs=1e-15)


def test_pfd_dead_zone_wider_than_every_error_fails():
    with pytest.raises(BenchError):
        blockparams.pfd_figures(pfd_rows(dead_zone=850e-12))


def test_pfd_latch_that_never_clears_fails():
    with pytest.raises(BenchError):
        blockparams.pfd_figures(pfd_rows(cleared=False))


def test_pfd_latch_set_below_every_step_fails():
    with pytest.raises(BenchError):
        blockparams.pfd_figures(pfd_rows(threshold=5e-12))


def test_pfd_pump_with_the_wrong_sign_fails():
    rows = pfd_rows()
    for entry in rows:
        entry["charge"] = -entry["charge"]
    with pytest.raises(BenchError):
        blockparams.pfd_figures(rows)


def test_pfd_swapped_track_charge_fails():
    rows = pfd_rows()
    for error in (700e-12, 800e-12):
        up, dn = track_row(rows, error), track_row(rows, -error)
        up["charge"], dn["charge"] = dn["charge"], up["charge"]
    with pytest.raises(BenchError):
        blockparams.pfd_figures(rows)


@pytest.mark.parametrize("current", [0.0, math.nan, 20e-6])
def test_pfd_pump_current_missing_or_wrong_fails(current):
    rows = pfd_rows()
    track_row(rows, 3000e-12)["current"] = current
    with pytest.raises(BenchError):
        blockparams.pfd_figures(rows)


# DIVIDER

def test_chain_delay_adds_the_stages():
    tank = np.arange(0, 40e-9, PERIOD)
    clock = tank + 95e-12
    half = clock[::2] + 80e-12
    quarter = half[::2] + 85e-12
    output = quarter[::8] + 200e-12
    stages = [(quarter, 4 * PERIOD), (half, 2 * PERIOD), (clock, PERIOD), (tank, PERIOD)]
    delay, spread = blockparams.chain_delay(stages, output, 5e-9)
    assert delay == pytest.approx(460e-12, abs=1e-15)
    assert spread == pytest.approx(0, abs=1e-15)


def test_chain_delay_of_a_stage_near_its_period_fails():
    tank = np.arange(0, 40e-9, PERIOD)
    clock = tank + 0.97 * PERIOD
    with pytest.raises(BenchError):
        blockparams.chain_delay([(clock, PERIOD), (tank, PERIOD)], clock + 10e-12, 5e-9)


def test_chain_delay_with_no_output_edge_fails():
    tank = np.arange(0, 40e-9, PERIOD)
    with pytest.raises(BenchError):
        blockparams.chain_delay([(tank, PERIOD)], np.array([1e-9]), 5e-9)


# NETLIST

NETLIST = """* cells
.subckt bias_gen vdd vss en ib_vco ib_buf
+ ib_pump ib_cp vvar0 vvar1
XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias_gen
"""


def test_instance_wires_ports_by_name():
    line = blockparams.bias_line(NETLIST)
    assert line == "Xbias vdd 0 en ib_vco ib_buf ib_pump ib_cp xbias_vvar0 xbias_vvar1 bias_gen"


def test_instance_of_a_missing_cell_fails():
    with pytest.raises(BenchError):
        blockparams.instance(NETLIST, "pfd_dz", "Xpfd", {})


def test_printed_figure_missing_fails():
    with pytest.raises(BenchError):
        blockparams.printed("r_ohm = 28000\n", ["r_ohm", "c1_f"], "filter")


def test_printed_figure_garbled_fails():
    with pytest.raises(BenchError):
        blockparams.printed("r_ohm = 2.8e+0x4\n", ["r_ohm"], "filter")


def test_missing_netlist_fails(tmp_path):
    corner = Corner(str(tmp_path / "header.spice"), str(tmp_path / "none.spice"), tmp_path, "tt", 1.8, 27)
    with pytest.raises(BenchError):
        blockparams.measure_parameters(corner, tmp_path, tank_dc=0.9)


@pytest.mark.parametrize("tank_dc", [None, 0.0, 1.9])
def test_missing_or_impossible_tank_level_fails(tmp_path, tank_dc):
    (tmp_path / "cells.spice").write_text(CELLS)
    corner = Corner(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), tmp_path, "tt", 1.8, 27)
    with pytest.raises(BenchError):
        blockparams.measure_parameters(corner, tmp_path, tank_dc=tank_dc)


# DETECTOR AND PUMP DECKS

CELLS = NETLIST + """.subckt ref_buf vdd vss ref_in ref_clk samp samp_b gate
.ends ref_buf
.subckt sampler p n samp samp_b sp sn vss
.ends sampler
"""


def corner_at(tmp_path, vdd=1.71):
    return Corner("header.spice", "cells.spice", tmp_path, "ss", vdd, 110)


def test_detector_deck_holds_the_tank_at_its_own_level(tmp_path):
    text, _, _ = blockparams.detector_deck(corner_at(tmp_path), CELLS, 0.8, 0.812)
    assert "Vtank_p tank_p 0 SIN(0.812 0.4 " in text
    assert "Vtank_n tank_n 0 SIN(0.812 -0.4 " in text
    assert ".ic v(sp)=0.812 v(sn)=0.812" in text
    assert "Xbuffer vdd 0 ref_in ref_clk samp samp_b gate ref_buf" in text
    assert "Xsampler p n samp samp_b sp sn 0 sampler" in text


def test_pump_deck_holds_its_inputs_about_the_tank_level(tmp_path):
    text, _, _ = blockparams.pump_deck(corner_at(tmp_path), CELLS, 1.04, 0.8)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Vsp", "Vsn"))}
    positive = [float(value) for value in sources["Vsp"].split("PWL(")[1].rstrip(")").split()[1::2]]
    negative = [float(value) for value in sources["Vsn"].split("PWL(")[1].rstrip(")").split()[1::2]]
    assert max(positive) == pytest.approx(1.04 + 0.4) and min(positive) == pytest.approx(1.04 - 0.4)
    assert min(negative) == pytest.approx(1.04 - 0.4)
    assert positive[0] == pytest.approx(1.04 - 0.4) and negative[0] == pytest.approx(1.04 + 0.4)
    middle = (np.array(positive) + np.array(negative)) / 2
    assert middle == pytest.approx(np.full(middle.size, 1.04))


def hold_vectors(levels, differential=0.2):
    """samp pulses at each reference edge, and hold nodes at a given common mode each cycle."""
    period = blockparams.REFERENCE_PERIOD
    first = blockparams.DETECTOR_FIRST
    time = np.arange(0, first + (len(levels) + 1) * period, 10e-12)
    cycle = np.floor((time - first) / period).astype(int)
    after = (time - first) % period
    samp = np.where((time >= first) & (after >= 0.4e-9) & (after < 0.65e-9), VDD, 0.0)
    common = np.array([levels[min(max(index, 0), len(levels) - 1)] for index in cycle])
    return {"time": time, "v(samp)": samp, "v(sp)": common + differential / 2,
            "v(sn)": common - differential / 2}


def test_held_common_mode_reads_the_mean_of_the_hold_nodes():
    levels = [0.9] * (blockparams.DETECTOR_SETTLE + 4)
    low, high = blockparams.held_common_mode(hold_vectors(levels), VDD)
    assert low == pytest.approx(0.9, abs=1e-6) and high == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_held_common_mode_gives_lowest_and_highest_in_either_order(order):
    settle = [0.9] * blockparams.DETECTOR_SETTLE
    levels = settle + [0.95, 0.80, 1.02][::order]
    low, high = blockparams.held_common_mode(hold_vectors(levels), VDD)
    assert low == pytest.approx(0.80, abs=1e-6) and high == pytest.approx(1.02, abs=1e-6)


def test_held_common_mode_without_samples_fails():
    vectors = hold_vectors([0.9] * (blockparams.DETECTOR_SETTLE + 3))
    vectors["v(samp)"] = np.zeros_like(vectors["time"])
    with pytest.raises(BenchError):
        blockparams.held_common_mode(vectors, VDD)


@pytest.mark.parametrize("capacitance", [0.2e-12, 0.6e-12])
def test_vtune_load_from_impedance(capacitance):
    omega = 2 * math.pi * blockparams.LOAD_HZ
    impedance = 1 / (1 / blockparams.FILTER_HOLD_OHMS + 1j * omega * capacitance)
    figures = blockparams.vtune_load_figures({"z_load_re": impedance.real, "z_load_im": impedance.imag})
    assert figures["vtune_load_f"] == pytest.approx(capacitance, rel=1e-6)


def test_vtune_load_of_an_inductive_node_fails():
    with pytest.raises(BenchError):
        blockparams.vtune_load_figures({"z_load_re": 1e3, "z_load_im": 5e3})


# WIDENED WINDOW

def test_helper_currents_keep_a_collapsed_source():
    figures = blockparams.helper_currents(helper_values(up=-1e-9, dn=11e-6))
    assert figures["fll_up_vtune_gear_a"] == pytest.approx(-16e-9)
    assert figures["fll_dn_c1_normal_a"] == pytest.approx(11e-6)
    assert len(figures) == 8


def test_widened_ratios_against_mid_window_at_each_end():
    middle = blockparams.helper_currents(helper_values())
    ends = {"low": blockparams.helper_currents(helper_values(up=5e-6)),
            "high": blockparams.helper_currents(helper_values(dn=22e-6))}
    ratios = blockparams.widened_ratios(middle, ends)
    assert ratios["fll_up_vtune_normal_a_low"] == pytest.approx(50)
    assert ratios["fll_dn_vtune_gear_a_low"] == pytest.approx(100)
    assert ratios["fll_dn_c1_gear_a_high"] == pytest.approx(200)
    assert ratios["fll_up_c1_normal_a_high"] == pytest.approx(100)


def test_widened_ratios_need_a_value_at_mid_window():
    middle = blockparams.helper_currents(helper_values())
    with pytest.raises(BenchError):
        blockparams.widened_ratios(middle, {"low": {"r_ohm": 28e3}})
    middle["r_ohm"] = 0.0
    with pytest.raises(BenchError):
        blockparams.widened_ratios(middle, {"low": {"r_ohm": 28e3}})


def test_widened_window_must_hold_mid_window():
    corner = type("Corner", (), {"vdd": 1.8, "netlist": "none", "header": "none"})
    for low, high in ((1.0, 1.7), (0.1, 0.8), (-0.1, 1.7), (0.1, 1.9)):
        with pytest.raises(BenchError):
            blockparams.widened_window(corner, "unused", low, high)


# SAMPLE DELAY

def timing_vectors(sample_after, close_after, cycles=None):
    """samp falling and gate closing at fixed times after each reference edge."""
    period = blockparams.REFERENCE_PERIOD
    first = blockparams.DETECTOR_FIRST
    cycles = blockparams.DETECTOR_SETTLE + blockparams.PHASE_STEPS + 1 if cycles is None else cycles
    time = np.arange(0, first + cycles * period, 5e-12)
    after = (time - first) % period
    running = time >= first

    def pulse(start, stop):
        return running * np.clip(np.minimum(after - start, stop - after) / 20e-12 + 0.5, 0, 1)

    samp = VDD * pulse(sample_after - 0.25e-9, sample_after)
    gate = VDD * (1 - pulse(close_after, close_after + 0.7e-9))
    return {"time": time, "v(samp)": samp, "v(gate)": gate}


@pytest.mark.parametrize("zero_phase, lag", [(30e-12, 30e-12), (300e-12, 300e-12 - PERIOD)])
def test_sample_delay_from_the_window_close_less_the_tracking_lag(zero_phase, lag):
    vectors = timing_vectors(0.6e-9, 0.1e-9)
    delay = blockparams.sample_delay(vectors, VDD, zero_phase)
    assert delay == pytest.approx(0.5e-9 - lag, abs=3e-12)


def test_sample_delay_counts_from_the_close_not_the_reference_edge():
    early, late = (blockparams.sample_delay(timing_vectors(0.6e-9, close), VDD, 30e-12)
                   for close in (0.05e-9, 0.2e-9))
    assert early - late == pytest.approx(0.15e-9, abs=3e-12)


def test_sample_delay_without_the_gate_or_its_edges_fails():
    vectors = timing_vectors(0.6e-9, 0.1e-9)
    with pytest.raises(BenchError):
        blockparams.sample_delay({"time": vectors["time"], "v(samp)": vectors["v(samp)"]}, VDD, 30e-12)
    with pytest.raises(BenchError):
        blockparams.sample_delay(dict(vectors, **{"v(gate)": np.full(vectors["time"].size, VDD)}),
                                 VDD, 30e-12)


def test_sample_delay_of_too_few_samples_fails():
    with pytest.raises(BenchError):
        blockparams.sample_delay(timing_vectors(0.6e-9, 0.1e-9, cycles=6), VDD, 30e-12)


# REALIGNMENT

def realigned_edges(offsets, held=()):
    """div32 edges every reference period before each hold, and from each release's first edge."""
    edges = list(held)
    for edge, offset in zip(blockparams.realign_schedule(), offsets):
        edges += [edge - 10e-9 + 0.2e-9, edge + 0.2e-9]
        edges += [edge + 20e-9 + offset, edge + 30e-9 + offset]
    return np.sort(np.array(edges))


def test_realign_offsets_from_the_next_reference_edge():
    offsets = [-150e-12, 40e-12, 120e-12, 260e-12]
    found = blockparams.realign_offsets(realigned_edges(offsets), blockparams.realign_schedule())
    assert found == pytest.approx(offsets, abs=1e-15)


@pytest.mark.parametrize("offsets", [[100e-12, -200e-12, 0, 0], [-200e-12, 100e-12, 0, 0]])
def test_realign_mean_and_spread_in_either_order(offsets):
    references = blockparams.realign_schedule()
    time = np.linspace(0, references[-1] + 25e-9, 400001)
    edges = realigned_edges(offsets)
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + 3e-9)] = VDD
    figures = blockparams.realign_figures({"time": time, "v(div32)": level}, VDD)
    assert figures["realign_offset_s"] == pytest.approx(-25e-12, abs=0.2e-12)
    assert figures["realign_offset_spread_s"] == pytest.approx(300e-12, abs=0.2e-12)


def test_realign_edge_while_held_fails():
    references = blockparams.realign_schedule()
    edges = realigned_edges([0, 0, 0, 0], held=[references[1] + 5e-9])
    with pytest.raises(BenchError):
        blockparams.realign_offsets(edges, references)


def test_realign_with_no_edge_after_the_release_fails():
    references = blockparams.realign_schedule()
    edges = realigned_edges([0, 0, 0, 0])
    with pytest.raises(BenchError):
        blockparams.realign_offsets(edges[edges < references[-1] + 15e-9], references)


def test_realign_edge_a_period_late_fails():
    with pytest.raises(BenchError):
        blockparams.realign_offsets(realigned_edges([0, 0, 10e-9 - 0.1e-9, 0]),
                                    blockparams.realign_schedule())
