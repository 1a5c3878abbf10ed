import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmeas  # noqa: E402
from rawfile import write_raw  # noqa: E402

PERIOD = 312.5e-12
REFERENCE = 10e-9


def tank(time, lead):
    return np.sin(2 * np.pi * (time + lead) / PERIOD)


# KNOWN SIGNALS

def test_crossings_of_a_sine():
    time = np.linspace(0, 4 * PERIOD, 4001)
    rising = loopmeas.crossings(time, np.sin(2 * np.pi * time / PERIOD - 0.3), 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) * PERIOD
    assert rising == pytest.approx(expected, abs=0.01e-12)


def test_falling_edges_are_half_a_period_away():
    time = np.linspace(0, 4 * PERIOD, 4001)
    signal = np.sin(2 * np.pi * time / PERIOD)
    rising = loopmeas.crossings(time, signal, 0.0, rising=True)
    falling = loopmeas.crossings(time, signal, 0.0, rising=False)
    assert falling[0] - rising[0] == pytest.approx(-PERIOD / 2, abs=0.01e-12)


def test_early_oscillator_reads_positive():
    time = np.arange(0, 20 * REFERENCE, 1e-12)
    crossings = loopmeas.crossings(time, tank(time, 40e-12), 0.0)
    instants = REFERENCE * np.arange(1, 19) + 3e-12
    phase = loopmeas.sampling_phase(crossings, instants, PERIOD)
    assert phase == pytest.approx(np.full(18, 43e-12), abs=0.05e-12)


def test_late_oscillator_reads_negative():
    time = np.arange(0, 20 * REFERENCE, 1e-12)
    crossings = loopmeas.crossings(time, tank(time, -70e-12), 0.0)
    instants = REFERENCE * np.arange(1, 19)
    phase = loopmeas.sampling_phase(crossings, instants, PERIOD)
    assert phase == pytest.approx(np.full(18, -70e-12), abs=0.05e-12)


def test_slips_are_unwrapped():
    crossings = np.arange(-2, 400) * PERIOD
    leads = np.linspace(0, 1.5 * PERIOD, 100)
    instants = np.arange(1, 101) * 3.0 * PERIOD + leads
    phase = loopmeas.sampling_phase(crossings, instants, PERIOD)
    assert phase == pytest.approx(leads, abs=1e-15)


def test_lock_figures_of_a_decay():
    phase = 60e-12 * np.exp(-np.arange(100) / 10.0)
    lock_error, start_error = loopmeas.lock_figures(phase)
    assert start_error == pytest.approx(60e-12 - phase[-1])
    assert lock_error == pytest.approx(phase[70] - phase[-1])


@pytest.mark.parametrize("outliers", [(7e-12, -3e-12), (-7e-12, 3e-12), (3e-12, -7e-12), (-3e-12, 7e-12)])
def test_lock_error_picks_the_larger_deviation_in_either_order(outliers):
    phase = np.zeros(60)
    phase[40], phase[50] = outliers
    lock_error, _ = loopmeas.lock_figures(phase)
    assert lock_error == pytest.approx(7e-12)


def test_only_the_last_cycles_count():
    phase = np.zeros(60)
    phase[29] = 9e-12
    phase[30] = 2e-12
    lock_error, start_error = loopmeas.lock_figures(phase)
    assert lock_error == pytest.approx(2e-12)
    assert start_error == 0


@pytest.mark.parametrize("slope", [0.1e-12, -0.05e-12])
def test_drift_of_a_ramp(slope):
    instants = REFERENCE * np.arange(100)
    phase = 5e-12 + slope * np.arange(100)
    assert loopmeas.drift(instants, phase, 30) == pytest.approx(abs(slope) * 29, rel=1e-6)


def test_drift_sees_only_the_window():
    instants = REFERENCE * np.arange(100)
    phase = np.where(np.arange(100) < 70, 50e-12 - 1e-12 * np.arange(100), -20e-12)
    assert loopmeas.drift(instants, phase, 30) == pytest.approx(0, abs=1e-18)
    assert loopmeas.drift(instants, phase, 31) > 0.1e-12


def test_drift_of_a_slow_tail():
    instants = REFERENCE * np.arange(80)
    phase = -8e-12 * np.exp(-instants / 1e-6)
    expected = 8e-12 / 1e-6 * np.exp(-0.645e-6 / 1e-6) * 0.29e-6
    assert loopmeas.drift(instants, phase, 30) == pytest.approx(expected, rel=0.02)


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = -np.where(time < 0.5e-6, 10e-3, 5e-3)
    assert loopmeas.average_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(9e-3)
    assert loopmeas.average_power(time, current, 1.8, 0.0, 0.4e-6) == pytest.approx(18e-3)


# MISSING OR GARBLED INPUT

def test_too_few_cycles_fail():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.lock_figures(np.zeros(30))


def test_drift_needs_the_window():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.drift(REFERENCE * np.arange(20), np.zeros(20), 30)


def test_drift_of_unequal_vectors_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.drift(REFERENCE * np.arange(40), np.zeros(39), 30)


def test_drift_of_a_garbled_phase_fails():
    phase = np.zeros(40)
    phase[35] = np.inf
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.drift(REFERENCE * np.arange(40), phase, 30)


def test_not_finite_phase_fails():
    phase = np.zeros(50)
    phase[45] = np.nan
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.lock_figures(phase)


def test_instant_beyond_the_waveform_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.sampling_phase(np.arange(10) * PERIOD, [20 * PERIOD], PERIOD)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.average_power(time, -np.ones(11), 1.8, 0.5e-6, 2e-6)


def test_raw_reader_round_trip(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2])
    write_raw(tmp_path / "run.raw", ["time", "v(xpll.p)"], table)
    vectors = loopmeas.read_raw(tmp_path / "run.raw", ["time", "v(xpll.p)"])
    assert vectors["v(xpll.p)"] == pytest.approx([0, 2, 4, 6, 8])


def test_raw_reader_missing_vector_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time"], np.zeros((3, 1)))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(tmp_path / "run.raw", ["time", "v(xpll.p)"])


def test_raw_reader_cut_short_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(x)"], np.zeros((4, 2)))
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-20])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(tmp_path / "run.raw", ["time"])


def test_raw_reader_missing_file_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(tmp_path / "none.raw", ["time"])


def test_raw_reader_text_file_fails(tmp_path):
    (tmp_path / "run.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_raw(tmp_path / "run.raw", ["time"])


# TRANSISTOR RUN

RESIDUAL_DRIFT = 1.5e6 / 3.2e9 * REFERENCE      # 4.69 ps a cycle from a 1.5 MHz residual


def test_one_divider_edge_in_each_dead_zone():
    reference = 60e-9 + REFERENCE * np.arange(10)
    divider = reference + np.linspace(-80e-12, 40e-12, 10)
    inside, outside = loopmeas.divider_edges_in_dead_zone(reference, divider, 300e-12, REFERENCE)
    assert inside.tolist() == [1] * 10 and outside.tolist() == [0] * 10


def test_divider_edge_outside_the_dead_zone_or_a_slip_is_seen():
    reference = 60e-9 + REFERENCE * np.arange(6)
    late = reference + 20e-12
    late[3] += 400e-12
    inside, outside = loopmeas.divider_edges_in_dead_zone(reference, late, 300e-12, REFERENCE)
    assert inside.tolist() == [1, 1, 1, 0, 1, 1] and outside.tolist() == [0, 0, 0, 1, 0, 0]
    # an extra edge from a divider that runs one VCO cycle short
    extra = np.sort(np.append(reference, reference[2] + 4e-9))
    inside, outside = loopmeas.divider_edges_in_dead_zone(reference, extra, 300e-12, REFERENCE)
    assert outside.tolist() == [0, 0, 1, 0, 0, 0]
    # a missing edge
    inside, _ = loopmeas.divider_edges_in_dead_zone(reference, np.delete(reference, 4), 300e-12,
                                                    REFERENCE)
    assert inside.tolist() == [1, 1, 1, 1, 0, 1]


def test_divider_count_of_garbled_edges_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.divider_edges_in_dead_zone([], [1e-9], 300e-12, REFERENCE)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.divider_edges_in_dead_zone([1e-9], [np.nan], 300e-12, REFERENCE)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.divider_edges_in_dead_zone([1e-9], [1e-9], 6e-9, REFERENCE)


@pytest.mark.parametrize("drift", [RESIDUAL_DRIFT, -RESIDUAL_DRIFT, 0.3e-12])
def test_free_drift_of_an_open_loop_record(drift):
    phase = 12e-12 + drift * np.arange(4)
    assert loopmeas.free_drift(phase) == pytest.approx(drift, rel=1e-9, abs=1e-18)


def test_free_drift_needs_three_samples():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.free_drift([1e-12, 2e-12])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.free_drift([1e-12, np.nan, 2e-12])


def model_record(start, drift, cycles=10, pull=0.12):
    """A loop that takes a share of the error out each cycle, on top of the free drift."""
    error = [start]
    for _ in range(cycles - 1):
        error.append(error[-1] * (1 - pull) + drift)
    return np.array(error)


@pytest.mark.parametrize("drift", [RESIDUAL_DRIFT, -RESIDUAL_DRIFT])
def test_open_loop_record_with_a_residual_fails(drift):
    # with the residual towards lock the open record falls from 30 ps, as a weak loop's would
    start = 30e-12 if drift < 0 else -30e-12
    model = model_record(start, drift)
    open_loop = start + drift * np.arange(10)
    assert abs(open_loop[-1]) < abs(open_loop[0])
    assert loopmeas.correction(open_loop, drift) == pytest.approx(0.0, abs=1e-18)
    assert not loopmeas.corrects_like_model(open_loop, model, drift, 9)


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_a_loop_like_the_model_passes(start):
    model = model_record(start, RESIDUAL_DRIFT)
    transistor = model_record(start, RESIDUAL_DRIFT, pull=0.08)
    assert loopmeas.corrects_like_model(transistor, model, RESIDUAL_DRIFT, 9)
    # a third of the model's pull is under half its correction
    weak = model_record(start, RESIDUAL_DRIFT, pull=0.03)
    assert not loopmeas.corrects_like_model(weak, model, RESIDUAL_DRIFT, 9)


def test_a_correction_of_the_wrong_sign_fails():
    model = model_record(30e-12, 0.0)
    wrong = model_record(30e-12, 0.0, pull=-0.1)
    assert loopmeas.correction(wrong, 0.0) > 0 > loopmeas.correction(model, 0.0)
    assert not loopmeas.corrects_like_model(wrong, model, 0.0, 9)


def test_correction_of_garbled_records_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction([30e-12], 0.0)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction([30e-12, np.nan, 20e-12], 0.0)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.corrects_like_model([30e-12, 20e-12], [30e-12, 30e-12], 0.0, 1)


def test_correction_ratio_of_known_records():
    model = np.array([30e-12, 20e-12, 14e-12])
    transistor = np.array([30e-12, 25e-12, 22e-12])
    # beyond a drift of -1 ps a cycle: the model took 14 ps, the transistors 6 ps
    assert loopmeas.correction_ratio(transistor, model, -1e-12, 2) == pytest.approx(6 / 14)
    assert loopmeas.correction_ratio(model, transistor, -1e-12, 2) == pytest.approx(14 / 6)
    assert loopmeas.correction_ratio(-transistor, model, 1e-12, 2) < 0


def test_one_simulation_at_a_time_on_two_cores():
    import spice
    assert spice.simulations_at_once(2) == 1 and spice.simulations_at_once(1) == 1
    assert spice.simulations_at_once(8) == 2 and spice.simulations_at_once(3) == 2


# TRAPEZOIDAL LAG

def test_lag_of_fixed_steps_has_known_value():
    steps = {50: 1 / 3.2e9 / 50, 25: 1 / 3.2e9 / 25}
    lags = {count: loopmeas.trapezoid_lag(np.arange(0, 30e-9, step), 0, 30e-9, 3.2e9)
            for count, step in steps.items()}
    # (2 pi / N)^2 / 12 for N steps a cycle
    assert lags[50] == pytest.approx((2 * np.pi / 50) ** 2 / 12, rel=0.01)
    assert lags[25] == pytest.approx((2 * np.pi / 25) ** 2 / 12, rel=0.02)
    assert lags[25] / lags[50] == pytest.approx(4, rel=0.02)


def test_lag_weights_steps_by_length():
    fine = np.arange(0, 10e-9, 6.25e-12)
    coarse = 10e-9 + np.arange(0, 30e-9, 12.5e-12)
    time = np.concatenate([fine, coarse])
    mixed = loopmeas.trapezoid_lag(time, 0, time[-1], 3.2e9)
    fine_lag = loopmeas.trapezoid_lag(fine, 0, fine[-1], 3.2e9)
    coarse_lag = loopmeas.trapezoid_lag(coarse, coarse[0], coarse[-1], 3.2e9)
    assert mixed == pytest.approx(0.25 * fine_lag + 0.75 * coarse_lag, rel=0.01)
    assert loopmeas.trapezoid_lag(time, 10e-9, time[-1], 3.2e9) == pytest.approx(coarse_lag, rel=1e-3)


def test_frequency_moves_up_to_finer_steps_and_back():
    fine_step, coarse_step = 1 / 3.2e9 / 50, 1 / 3.2e9 / 25
    fine_lag = loopmeas.trapezoid_lag(np.arange(0, 30e-9, fine_step), 0, 30e-9, 3.2e9)
    coarse_lag = loopmeas.trapezoid_lag(np.arange(0, 30e-9, coarse_step), 0, 30e-9, 3.2e9)
    read = 3.2e9 * (1 - coarse_lag)
    fine = loopmeas.moved_to_step(read, coarse_lag, fine_step)
    # 16.8 MHz slow at 25 steps a cycle and 4.2 MHz at 50
    assert read == pytest.approx(3.2e9 - 16.6e6, abs=0.3e6)
    assert fine == pytest.approx(3.2e9 * (1 - fine_lag), rel=1e-6)
    assert fine - read == pytest.approx(12.5e6, abs=0.3e6)
    assert loopmeas.moved_to_step(fine, fine_lag, coarse_step) == pytest.approx(read, rel=1e-6)


def test_lag_fails_on_garbled_input():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.trapezoid_lag(np.array([0.0, 1e-12]), 0, 1e-12, 3.2e9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.trapezoid_lag(np.array([0.0, np.nan, 2e-12, 3e-12]), 0, 3e-12, 3.2e9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.trapezoid_lag(np.arange(0, 1e-9, 1e-12), 0, 1e-9, 0.0)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.moved_to_step(3.2e9, 1.5, 6.25e-12)


# SWING TREND AND PULSES

def _growing_tank(change_per_period, periods=4):
    time = np.arange(-1e-9, periods * REFERENCE + 1e-9, PERIOD / 50)
    swing = 0.8 * (1 + change_per_period * time / REFERENCE)
    return time, swing * np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("change", [0.0, 2e-3, -5e-4])
def test_swing_trend_of_a_known_ramp(change):
    time, differential = _growing_tank(change)
    trend = loopmeas.swing_trend(time, differential, 0.0, 4, REFERENCE)
    assert trend == pytest.approx(change, abs=2e-5)


def test_swing_trend_ignores_a_kick_that_repeats_every_period():
    time, differential = _growing_tank(0.0)
    kicked = differential * (1 + 0.05 * ((time % REFERENCE) < 1e-9))
    assert abs(loopmeas.swing_trend(time, kicked, 0.0, 4, REFERENCE)) < 2e-5


def test_swing_trend_needs_periods_inside_a_running_tank():
    time, differential = _growing_tank(0.0)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.swing_trend(time, differential, 0.0, 1, REFERENCE)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.swing_trend(time, differential, 0.0, 6, REFERENCE)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.swing_trend(time, np.where(time < 2 * REFERENCE, differential, 0.0), 0.0, 4,
                             REFERENCE)


def test_pulses_of_a_known_train():
    time = np.arange(0, 100e-9, 10e-12)
    signal = 1.8 * ((time % 20e-9) < 0.5e-9)
    assert loopmeas.pulses(time, signal, 0.9, 1e-9, 99e-9) == 4
    assert loopmeas.pulses(time, signal, 0.9, 0.2e-9, 99e-9) == 5
    assert loopmeas.pulses(time, np.zeros_like(time), 0.9, 1e-9, 99e-9) == 0
    assert loopmeas.pulses(time, 1.8 - signal, 0.9, 1e-9, 99e-9) == 5


def test_pulses_of_garbled_input_fail():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pulses(time, np.zeros(5), 0.9, 1e-9, 99e-9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pulses(time, np.zeros_like(time), 0.9, 1e-9, 200e-9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pulses(time, np.full_like(time, np.nan), 0.9, 1e-9, 99e-9)
