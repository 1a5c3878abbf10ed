import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tune  # noqa: E402
from rawfile import write_raw  # noqa: E402
from spice import BenchError  # noqa: E402


def tank(frequency, amplitude, stop=20e-9, step=6.25e-12, modulation=0.0, chirp=0.0):
    time = np.arange(0, stop, step)
    envelope = amplitude * (1 + modulation * np.sin(2 * np.pi * 100e6 * time))
    phase = 2 * np.pi * (frequency * time + chirp * time ** 2 / 2)
    return time, envelope * np.sin(phase)


def linear_table(centres, kvco=-100e6, vdd=1.8, points=12):
    vtune = np.linspace(0.35, vdd - 0.35, points)
    freq = np.array([centre + kvco * (vtune - vdd / 2) for centre in centres])
    return tune.TuneTable(vtune, freq, [True] * len(centres), [0.8] * len(centres))


# WINDOWS

def test_window_gives_known_frequency_and_swing():
    time, vdiff = tank(3.2e9, 0.8)
    frequency, swing, steady = tune.window_figures(time, vdiff, 2e-9, 12e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-5)
    assert swing == pytest.approx(0.8, rel=2e-3)
    assert steady


def test_window_sees_another_frequency():
    time, vdiff = tank(3.0e9, 0.4)
    frequency, swing, _ = tune.window_figures(time, vdiff, 2e-9, 12e-9)
    assert frequency == pytest.approx(3.0e9, rel=1e-5)
    assert swing == pytest.approx(0.4, rel=2e-3)


def test_wandering_swing_is_not_steady():
    time, vdiff = tank(3.2e9, 0.8, modulation=0.05)
    assert not tune.window_figures(time, vdiff, 2e-9, 12e-9)[2]


def test_settling_after_a_step_within_tolerance_is_steady():
    time, vdiff = tank(3.2e9, 0.8, chirp=-2e6 / 10e-9)
    assert tune.window_figures(time, vdiff, 2e-9, 12e-9)[2]


def test_small_wander_within_tolerance_is_steady():
    time, vdiff = tank(3.2e9, 0.8, modulation=0.025)
    assert tune.window_figures(time, vdiff, 2e-9, 12e-9)[2]


def test_start_up_tail_is_held_to_two_percent():
    time, vdiff = tank(3.2e9, 0.8, stop=60e-9, modulation=0.025)
    assert not tune.tail_steady(time, vdiff, 60e-9)[0]


def test_drifting_frequency_is_not_steady():
    # 8 MHz over 10 ns, as a ringing amplitude loop gives, far beyond the 2 MHz allowed
    time, vdiff = tank(3.2e9, 0.8, chirp=8e6 / 10e-9)
    assert not tune.window_figures(time, vdiff, 2e-9, 12e-9)[2]


def test_dead_tank_fails():
    time = np.arange(0, 20e-9, 6.25e-12)
    with pytest.raises(BenchError):
        tune.window_figures(time, np.full(time.size, 1e-3), 2e-9, 12e-9)


def test_small_swing_is_not_steady():
    time, vdiff = tank(3.2e9, 0.1)
    assert not tune.window_figures(time, vdiff, 2e-9, 12e-9)[2]


# COVERAGE AND OVERLAP

def test_coverage_takes_lowest_and_highest():
    freq = np.array([[3.30e9, 3.40e9], [3.10e9, 3.20e9]])
    assert tune.coverage(freq) == (3.10e9, 3.40e9)


def test_overlap_is_shared_over_the_narrower_band_in_both_orders():
    wide = [3.05e9, 3.25e9]
    narrow = [3.00e9, 3.10e9]
    assert tune.overlaps(np.array([wide, narrow]))[0] == pytest.approx(50.0)
    assert tune.overlaps(np.array([narrow, wide]))[0] == pytest.approx(50.0)


def test_overlap_takes_every_pair():
    freq = np.array([[3.20e9, 3.30e9], [3.15e9, 3.25e9], [3.14e9, 3.16e9]])
    assert tune.overlaps(freq) == pytest.approx([50.0, 50.0])


def test_bands_that_do_not_touch_give_negative_overlap():
    freq = np.array([[3.20e9, 3.30e9], [3.00e9, 3.10e9]])
    assert tune.overlaps(freq)[0] == pytest.approx(-100.0)


def test_garbled_table_fails():
    with pytest.raises(BenchError):
        tune.overlaps(np.array([[3.2e9, np.nan], [3.1e9, 3.2e9]]))
    with pytest.raises(BenchError):
        tune.coverage(np.array([3.2e9, 3.1e9]))


def test_table_of_wrong_shape_fails():
    with pytest.raises(BenchError):
        tune.TuneTable([0.35, 1.45], np.ones((7, 2)), [True] * 7, [0.8] * 7)


# KVCO

def test_slope_of_a_parabola_is_exact():
    vtune = np.linspace(0.35, 1.45, 12)
    freq = 3.2e9 - 100e6 * (vtune - 0.9) + 40e6 * (vtune - 0.9) ** 2
    assert tune.slope(vtune, freq, 0.6) == pytest.approx(-100e6 - 24e6, rel=1e-6)
    assert tune.slope(vtune, freq, 1.2) == pytest.approx(-100e6 + 24e6, rel=1e-6)


def test_crossing_in_both_directions():
    vtune = np.array([0.4, 0.8, 1.2])
    assert tune.crossing_vtune(vtune, [3.3e9, 3.2e9, 3.1e9], 3.15e9) == pytest.approx(1.0)
    assert tune.crossing_vtune(vtune, [3.1e9, 3.2e9, 3.3e9], 3.15e9) == pytest.approx(0.6)
    assert tune.crossing_vtune(vtune, [3.1e9, 3.2e9, 3.3e9], 3.4e9) is None


def test_lock_point_picks_band_closest_at_mid_window():
    centres = [3.2e9 * np.exp(-0.0205 * (band - 3.3)) for band in range(8)]
    table = linear_table(centres)
    band, vtune, kvco = tune.lock_point(table, 1.8)
    assert band == 3
    assert vtune == pytest.approx(0.9 + (centres[3] - 3.2e9) / 100e6, abs=1e-9)
    assert kvco == pytest.approx(-100e6, rel=1e-6)


# CHOICE REGION

def shift(position, count_error=1.0):
    """Distance in the table that count_error counts make at a lock point at position."""
    return count_error * tune.COUNT_HZ * (position / tune.VCO_HZ) ** 3


def wide_table(centres, kvco=-400e6):
    """Bands that reach far past their neighbours, so no region is clipped on its inner sides."""
    table = linear_table(centres, kvco)
    return table.vtune, table.freq


def test_region_reaches_one_count_past_each_mid_point():
    centres = [3.2e9 + 70e6 * (3 - band) for band in range(8)]
    vtune, freq = wide_table(centres)
    low, high, beyond = tune.choice_regions(vtune, freq, 1.8)
    for band in range(1, 7):
        upper = (centres[band - 1] + centres[band]) / 2
        lower = (centres[band] + centres[band + 1]) / 2
        assert high[band] - upper == pytest.approx(shift(high[band]), rel=1e-6)
        assert lower - low[band] == pytest.approx(shift(low[band]), rel=1e-6)
        assert 5.0e6 < high[band] - upper < 7.5e6
    assert np.all(beyond == 0)
    exact_low, exact_high, _ = tune.choice_regions(vtune, freq, 1.8, count_error=0.0)
    assert exact_high[3] == pytest.approx(3.235e9) and exact_low[3] == pytest.approx(3.165e9)


def test_region_follows_unequal_steps_in_both_orders():
    for above, below in ((40e6, 60e6), (60e6, 40e6)):
        centres = [3.2e9 + above + 70e6 * (2 - band) for band in range(3)] + [3.2e9]
        centres += [3.2e9 - below - 70e6 * (band - 4) for band in range(4, 8)]
        vtune, freq = wide_table(centres)
        low, high, _ = tune.choice_regions(vtune, freq, 1.8, count_error=0.0)
        assert high[3] - 3.2e9 == pytest.approx(above / 2)
        assert 3.2e9 - low[3] == pytest.approx(below / 2)
        low, high, _ = tune.choice_regions(vtune, freq, 1.8)
        assert high[3] - 3.2e9 == pytest.approx(above / 2 + shift(high[3]), rel=1e-6)
        assert 3.2e9 - low[3] == pytest.approx(below / 2 + shift(low[3]), rel=1e-6)


def test_end_bands_reach_as_far_as_the_coverage_rows_allow():
    centres = [3.2e9 + 70e6 * (3 - band) for band in range(8)]
    vtune, freq = wide_table(centres)
    low, high, _ = tune.choice_regions(vtune, freq, 1.8)
    top = freq[0].max()
    bottom = freq[7].min()
    assert (tune.VCO_HZ / high[0]) ** 3 * (top - high[0]) == pytest.approx(80e6, rel=1e-6)
    assert (tune.VCO_HZ / low[7]) ** 3 * (low[7] - bottom) == pytest.approx(80e6, rel=1e-6)
    assert low[0] == pytest.approx((centres[0] + centres[1]) / 2 - shift(low[0]), rel=1e-9)
    assert high[7] == pytest.approx((centres[6] + centres[7]) / 2 + shift(high[7]), rel=1e-9)


def test_an_end_band_that_barely_covers_shrinks_to_its_boundary():
    centres = [3.2e9 + 70e6 * (3 - band) for band in range(8)]
    table = linear_table(centres, kvco=-90e6)
    low, high, _ = tune.choice_regions(table.vtune, table.freq, 1.8)
    assert low[0] == pytest.approx(high[0])
    assert low[0] == pytest.approx((centres[0] + centres[1]) / 2 - shift(low[0]), rel=1e-9)


def test_region_is_clipped_to_the_window_and_says_by_how_much():
    centres = [3.2e9 + 70e6 * (3 - band) for band in range(8)]
    table = linear_table(centres, kvco=-40e6)
    low, high, beyond = tune.choice_regions(table.vtune, table.freq, 1.8)
    assert high[3] == pytest.approx(table.freq[3].max())
    assert low[3] == pytest.approx(table.freq[3].min())
    search_end = high[3] + beyond[3]
    assert search_end - 3.235e9 == pytest.approx(shift(search_end), rel=1e-6)


def test_region_refuses_bands_out_of_order_or_a_garbled_table():
    centres = [3.2e9 + 70e6 * (3 - band) for band in range(8)]
    vtune, freq = wide_table(centres)
    with pytest.raises(BenchError):
        tune.choice_regions(vtune, freq[::-1], 1.8)
    with pytest.raises(BenchError):
        tune.choice_regions(vtune, freq[:7], 1.8)
    freq[2, 3] = np.nan
    with pytest.raises(BenchError):
        tune.choice_regions(vtune, freq, 1.8)


def test_lock_ranges_sample_the_choice_region():
    centres = [3.2e9 + 70e6 * (3.3 - band) for band in range(8)]
    table = linear_table(centres, kvco=-400e6)
    low, high, _ = tune.choice_regions(table.vtune, table.freq, 1.8)
    rows = tune.lock_ranges(table, 1.8)
    for band in range(8):
        frequencies = [row[2] for row in rows if row[0] == band]
        assert min(frequencies) == pytest.approx(low[band])
        assert max(frequencies) == pytest.approx(high[band])
    assert sorted({row[0] for row in rows if row[5]}) == [3]


def test_lock_swing_reads_the_lock_band_at_its_vtune():
    centres = [3.2e9 * np.exp(-0.0205 * (band - 3.3)) for band in range(8)]
    plain = linear_table(centres)
    # swing falls 0.1 V over the window in every band, and band 3 sits 0.2 V above the rest
    swing = np.array([0.9 - 0.1 * (plain.vtune - 0.35) / 1.1 + (0.2 if band == 3 else 0.0)
                      for band in range(8)])
    table = tune.TuneTable(plain.vtune, plain.freq, plain.steady, swing.mean(axis=1), swing)
    _, vtune, _ = tune.lock_point(table, 1.8)
    assert tune.lock_swing(table, 1.8) == pytest.approx(1.1 - 0.1 * (vtune - 0.35) / 1.1,
                                                         rel=1e-9)
    reversed_table = tune.TuneTable(plain.vtune[::-1], plain.freq[:, ::-1], plain.steady,
                                    swing.mean(axis=1), swing[:, ::-1])
    assert tune.lock_swing(reversed_table, 1.8) == pytest.approx(tune.lock_swing(table, 1.8))


def test_lock_swing_needs_a_swing_at_every_point():
    centres = [3.2e9 * np.exp(-0.0205 * (band - 3.3)) for band in range(8)]
    with pytest.raises(BenchError):
        tune.lock_swing(linear_table(centres), 1.8)
    plain = linear_table(centres)
    holes = np.full(plain.freq.shape, 0.8)
    holes[3, 4] = np.nan
    table = tune.TuneTable(plain.vtune, plain.freq, plain.steady, [0.8] * 8, holes)
    with pytest.raises(BenchError):
        tune.lock_swing(table, 1.8)
    with pytest.raises(BenchError):
        tune.TuneTable(plain.vtune, plain.freq, plain.steady, [0.8] * 8, holes[:, :3])


def test_spread_is_half_the_range_over_the_mean():
    assert tune.spread_pct([-90e6, -110e6]) == pytest.approx(10.0)
    assert tune.spread_pct([-110e6, -90e6, -100e6]) == pytest.approx(10.0)


# STAIRCASE AND FILES

def test_staircase_runs_rail_to_rail_through_the_window_ends():
    points = tune.staircase(1.71)
    assert points[0] == 0.0 and points[-1] == pytest.approx(1.71)
    assert np.count_nonzero(np.isclose(points, 0.35)) == 1
    assert np.count_nonzero(np.isclose(points, 1.36)) == 1
    assert points.size == tune.INSIDE_POINTS + 2
    assert np.all(np.diff(points) > 0)


def test_windows_follow_the_settling_time_and_the_steps():
    opens = tune.window_opens(3, settle=30e-9)
    assert opens == pytest.approx([30e-9, 30e-9 + tune.RAMP + tune.MEASURE,
                                   30e-9 + 2 * (tune.RAMP + tune.MEASURE)])


def test_vtune_source_holds_the_first_level_and_steps_into_each_window():
    opens = tune.window_opens(3, settle=40e-9)
    source = tune.vtune_source([1.8, 1.45, 0.9], opens)
    values = [float(field) for field in source[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert times[0] == 0.0 and levels[0] == pytest.approx(1.8)
    # each ramp ends as its window opens and starts RAMP before it
    assert times[levels.index(1.45)] == pytest.approx(opens[1])
    assert times[levels.index(1.45) - 1] == pytest.approx(opens[1] - tune.RAMP)
    assert levels[levels.index(1.45) - 1] == pytest.approx(1.8)
    assert times[levels.index(0.9)] == pytest.approx(opens[2])
    assert levels[-1] == pytest.approx(0.9)


def test_vtune_source_needs_a_window_for_every_level():
    with pytest.raises(BenchError):
        tune.vtune_source([1.8, 1.45], tune.window_opens(3))


def test_staircase_runs_from_the_top_down():
    order = tune.sweep(tune.staircase(1.8))
    assert order[0] == pytest.approx(1.8) and order[-1] == 0.0


def test_csv_round_trip(tmp_path):
    points = np.array([0.35, 0.9, 1.45])
    freq = np.outer(np.linspace(3.5e9, 2.9e9, 8), [1.01, 1.0, 0.99])
    swing = np.full(freq.shape, 0.8)
    steady = np.ones(freq.shape, dtype=bool)
    path = tmp_path / "tune_table.csv"
    tune.write_csv(path, "ss", points, freq, swing, steady)
    vtune, read = tune.read_csv(path)["ss"]
    assert vtune == pytest.approx(points)
    assert read == pytest.approx(freq, rel=1e-6)


def test_garbled_or_short_csv_fails(tmp_path):
    path = tmp_path / "tune_table.csv"
    path.write_text("corner,band,vtune_v,freq_ghz,swing_vpk,steady\ntt,0,0.35,three,0.8,1\n")
    with pytest.raises(BenchError):
        tune.read_csv(path)
    path.write_text("corner,band,vtune_v,freq_ghz,swing_vpk,steady\ntt,0,0.35,3.4,0.8,1\n")
    with pytest.raises(BenchError):
        tune.read_csv(path)
    path.write_text("band,freq\n")
    with pytest.raises(BenchError):
        tune.read_csv(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(Exception):
        tune.snapshot(tmp_path / "missing.raw")


def test_settling_grows_with_the_codes_moved():
    times = [tune.settle_time(band) for band in range(8)]
    assert times[4] == pytest.approx(tune.SETTLE_BY_CODES[0])
    assert times[3] == times[5] == pytest.approx(tune.SETTLE_BY_CODES[1])
    assert times[2] == times[6] == pytest.approx(tune.SETTLE_BY_CODES[2])
    assert times[0] == times[1] == times[7] == pytest.approx(tune.FIRST_SETTLE)
    assert times[4] < times[5] < times[6] < times[7]


def test_every_band_starts_from_the_one_start_up_run():
    assert [tune.start_band(band) for band in range(8)] == [4] * 8
    with pytest.raises(BenchError):
        tune.start_band(8)
    with pytest.raises(BenchError):
        tune.start_band(-1)


def test_band_state_clears_switched_on_nodes():
    state = {f"xbank.s{bit}{side}": 0.6 for bit in range(3) for side in "pn"}
    moved = tune.band_state(state, 5)
    assert moved["xbank.s0p"] == 0.0 and moved["xbank.s2n"] == 0.0
    assert moved["xbank.s1p"] == 0.6


def test_steady_start_up_tail_passes():
    time, vdiff = tank(3.2e9, 0.8, stop=60e-9)
    steady, wander, ripple = tune.tail_steady(time, vdiff, 60e-9)
    assert steady
    assert wander < 0.01e6 and ripple < 0.005


def test_slowly_ringing_start_up_tail_fails():
    # 1 MHz of frequency drift over the 40 ns tail, which every window alone would pass
    time, vdiff = tank(3.2e9, 0.8, stop=60e-9, chirp=1e6 / 40e-9)
    steady, wander, _ = tune.tail_steady(time, vdiff, 60e-9)
    assert not steady
    assert wander == pytest.approx(0.75e6, rel=0.1)


def test_report_prints_the_rows_figures(tmp_path, capsys):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from figures import parse_figures

    centres = [3.2e9 * np.exp(-0.0205 * (band - 3.4)) for band in range(8)]
    table = linear_table(centres)
    tune.report(table, 1.8, tmp_path)
    values = parse_figures(capsys.readouterr().out, ("fmin_ghz", "fmax_ghz", "overlap_pct",
                                                     "lock_band", "kvco_lock_mhz_per_v"))
    assert values["fmax_ghz"] == pytest.approx((centres[0] + 55e6) / 1e9, abs=1e-4)
    assert values["fmin_ghz"] == pytest.approx((centres[7] - 55e6) / 1e9, abs=1e-4)
    assert values["lock_band"] == 3
    assert values["kvco_lock_mhz_per_v"] == pytest.approx(-100.0, rel=1e-3)
    span = 110e6
    shared = span - (centres[0] - centres[1])
    assert values["overlap_pct"] == pytest.approx(100 * shared / span, abs=0.5)
    assert (tmp_path / "lock_ranges.csv").is_file()


def test_rows_are_judged_over_the_control_window_alone(tmp_path, capsys):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from figures import parse_figures

    centres = [3.2e9 * np.exp(-0.0205 * (band - 3.4)) for band in range(8)]
    vdd = 1.8
    vtune = tune.staircase(vdd)
    freq = np.array([centre - 100e6 * (vtune - vdd / 2) for centre in centres])
    table = tune.TuneTable(vtune, freq, [True] * 8, [0.8] * 8)
    tune.report(table, vdd, tmp_path)
    values = parse_figures(capsys.readouterr().out, ("fmin_ghz", "fmax_ghz", "overlap_pct"))
    # the window's ends are 0.55 V from mid-window, the rails 0.9 V
    assert values["fmax_ghz"] == pytest.approx((centres[0] + 55e6) / 1e9, abs=1e-4)
    assert values["fmin_ghz"] == pytest.approx((centres[7] - 55e6) / 1e9, abs=1e-4)
    narrow = tune.TuneTable(vtune[[0, -1]], freq[:, [0, -1]], [True] * 8, [0.8] * 8)
    with pytest.raises(BenchError):
        tune.in_window(narrow, vdd)


# VARACTOR FEEDS

def _sections(time, offsets, bias=(0.6, 0.9, 1.2, 1.5)):
    vectors = {"time": time}
    for index, (offset, level) in enumerate(zip(offsets, bias)):
        swing = 0.3 * np.sin(2 * np.pi * 3.2e9 * time)
        vectors[f"v(vvar{index})"] = np.full(time.size, level)
        vectors[f"v(xbank.v{index}p)"] = level + offset + swing
        vectors[f"v(xbank.v{index}n)"] = level + offset - swing
    return vectors


def test_section_offset_is_the_mean_of_the_outer_sections_from_their_biases():
    time = np.arange(0, 10e-9, 1e-12)
    vectors = _sections(time, (-0.040, -0.020, -0.010, -0.030))
    biases = [0.61, 0.9, 1.2, 1.5]
    # the bias line of section 0 sat 10 mV higher before the step
    assert tune.section_offset(vectors, 2e-9, 7e-9, biases) == pytest.approx(-0.040, abs=1e-4)
    assert tune.section_biases(vectors, 2e-9, 7e-9) == pytest.approx([0.6, 0.9, 1.2, 1.5])


def test_section_offset_needs_the_outer_sections():
    time = np.arange(0, 10e-9, 1e-12)
    vectors = _sections(time, (0, 0, 0, 0))
    del vectors["v(xbank.v3n)"]
    with pytest.raises(tune.BenchError):
        tune.section_offset(vectors, 2e-9, 7e-9, [0.6, 0.9, 1.2, 1.5])
    with pytest.raises(tune.BenchError):
        tune.section_offset(_sections(time, (0, 0, 0, 0)), 20e-9, 30e-9, [0.6, 0.9, 1.2, 1.5])
    del vectors["v(vvar2)"]
    with pytest.raises(tune.BenchError):
        tune.section_biases(vectors, 2e-9, 7e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_frequencies_undo_the_lag(order):
    def curve(vtune):
        return 3.3e9 - 110e6 * vtune - 10e6 * vtune ** 2
    levels = np.array([1.8, 1.45, 1.175, 0.9, 0.625, 0.35, 0.0])[::order]
    offsets = np.array([-0.005, -0.020, -0.030, -0.035, -0.040, -0.040, -0.035])[::order]
    read = curve(levels - offsets)
    settled = tune.settled_frequencies(levels, read, offsets)
    # the lag reads several MHz low, the correction leaves under 0.1 MHz
    assert np.max(np.abs(read - curve(levels))) > 4e6
    assert np.max(np.abs(settled - curve(levels))) < 0.1e6


def test_settled_frequencies_need_equal_lengths():
    with pytest.raises(tune.BenchError):
        tune.settled_frequencies([1.0, 0.5], [3.2e9, 3.25e9], [0.0])


def test_settled_frequencies_of_two_points_take_their_line():
    levels = np.array([0.9, 0.7])
    offsets = np.array([-0.01, -0.03])
    read = 3.3e9 - 110e6 * (levels - offsets)
    assert tune.settled_frequencies(levels, read, offsets) == pytest.approx(3.3e9 - 110e6 * levels,
                                                                            abs=1e3)


def test_halves_are_compared_after_their_own_offsets():
    # a recovering feed raises the second half by 2.5 MHz at -110 MHz/V and 23 mV less offset
    assert tune.halves_steady(3.2e9, 3.2025e9, -110e6, -0.050, -0.02727)
    assert not tune.halves_steady(3.2e9, 3.2025e9, -110e6, -0.050, -0.050)
    # the wrong sign of the move doubles the gap
    assert not tune.halves_steady(3.2e9, 3.2025e9, 110e6, -0.050, -0.02727)


def test_effective_slopes_of_a_lagged_line():
    levels = np.array([1.4, 1.0, 0.6])
    offsets = np.array([-0.01, -0.04, -0.05])
    read = 3.3e9 - 120e6 * (levels - offsets)
    assert tune.effective_slopes(levels, read, offsets) == pytest.approx([-120e6] * 3, rel=1e-9)


# TANK LEVEL

@pytest.mark.parametrize("level, skew", [(0.81, 0.0), (1.04, 0.0), (0.96, 0.05)])
def test_tank_level_is_the_mean_of_both_sides(tmp_path, level, skew):
    time, vdiff = tank(3.2e9, 0.8, stop=10e-9)
    # p carries more of the swing than n, and both ride on a second harmonic
    positive = level + skew + (0.5 + skew) * vdiff + 0.03 * np.cos(4 * np.pi * 3.2e9 * time)
    negative = level - skew - (0.5 - skew) * vdiff + 0.03 * np.cos(4 * np.pi * 3.2e9 * time)
    write_raw(tmp_path / "run.raw", ["time", "v(p)", "v(n)"],
              np.column_stack([time, positive, negative]))
    assert tune.tank_level(tmp_path / "run.raw") == pytest.approx(level, abs=2e-3)


def test_tank_level_without_a_cycle_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_raw(tmp_path / "run.raw", ["time", "v(p)", "v(n)"],
              np.column_stack([time, np.full(50, 0.9), np.full(50, 0.9)]))
    with pytest.raises(BenchError):
        tune.tank_level(tmp_path / "run.raw")


def test_tank_level_of_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        tune.tank_level(tmp_path / "missing.raw")


def test_tank_deck_holds_the_sampler_open():
    lines = tune.tank_netlist(1.71, 4, 0.9)
    assert "Vsamp samp 0 0" in lines and "Vsamp_b samp_b 0 1.71" in lines
    assert "Xsampler p n samp samp_b sp sn 0 sampler" in lines


# SUPPLY PUSHING

def run_tank(frequency, stop=20e-9, step=6.25e-12, amplitude=0.8):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_pushing_gives_known_answer():
    low, high = run_tank(3.2e9), run_tank(3.2e9 + 2e6)
    assert tune.pushing(low, high, 10e-9, 0.05) == pytest.approx(40e6, rel=0.02)


def test_pushing_keeps_its_sign():
    low, high = run_tank(3.2e9), run_tank(3.2e9 - 0.5e6)
    assert tune.pushing(low, high, 10e-9, 0.05) == pytest.approx(-10e6, rel=0.05)
    assert tune.pushing(high, low, 10e-9, 0.05) == pytest.approx(10e6, rel=0.05)
    assert tune.pushing(low, high, 10e-9, -0.05) == pytest.approx(10e6, rel=0.05)


def test_pushing_reads_no_change_as_zero():
    low = run_tank(3.1e9)
    assert abs(tune.pushing(low, low, 10e-9, 0.05)) < 0.1e6


def test_pushing_without_a_step_fails():
    low, high = run_tank(3.2e9), run_tank(3.2e9 + 2e6)
    for step in (0.0, float("nan")):
        with pytest.raises(BenchError):
            tune.pushing(low, high, 10e-9, step)


def test_pushing_of_a_garbled_run_fails():
    low = run_tank(3.2e9)
    time, vdiff = run_tank(3.2e9 + 2e6)
    vdiff[1700] = np.nan
    with pytest.raises(BenchError):
        tune.pushing(low, (time, vdiff), 10e-9, 0.05)
    with pytest.raises(BenchError):
        tune.pushing((time[:-1], vdiff), low, 10e-9, 0.05)


def test_pushing_of_a_stopped_tank_fails():
    low = run_tank(3.2e9)
    time, vdiff = run_tank(3.2e9)
    vdiff[time > 9e-9] = 0.0
    with pytest.raises(BenchError):
        tune.pushing(low, (time, vdiff), 10e-9, 0.05)


def test_pushing_of_a_run_too_short_fails():
    low, high = run_tank(3.2e9), run_tank(3.2e9, stop=12e-9)
    with pytest.raises(BenchError):
        tune.pushing(low, high, 10e-9, 0.05)


def test_pushing_while_still_settling_fails():
    low = run_tank(3.2e9)
    time = low[0]
    chirp = 2e6 / 5e-9
    settling = (time, 0.8 * np.sin(2 * np.pi * (3.2e9 * time + chirp * time ** 2 / 2)))
    with pytest.raises(BenchError):
        tune.pushing(low, settling, 10e-9, 0.05)
    with pytest.raises(BenchError):
        tune.pushing(settling, low, 10e-9, 0.05)


def test_pushing_deck_moves_every_supply_of_the_deck():
    lines = tune.tank_netlist(1.8, 3, 0.8, supply="PWL(0 1.8 10n 1.8 10.5n 1.85)")
    assert "Vsupply vdd 0 PWL(0 1.8 10n 1.8 10.5n 1.85)" in lines
    assert "Ven en vdd 0" in lines and "Vsamp_b samp_b vdd 0" in lines
    assert "Vb0 b0 vdd 0" in lines and "Vb1 b1 vdd 0" in lines and "Vb2 b2 0 0" in lines
