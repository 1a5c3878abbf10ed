import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from spice import BenchError  # noqa: E402

KVCO = -116e6
VTUNE = np.linspace(0.35, 1.45, 12)
BAND_STEP = 1.02


def linear_table():
    return np.array([3.2e9 * BAND_STEP ** (4 - band) + KVCO * (VTUNE - 0.9) for band in range(8)])


def loop_parameters(**changes):
    params = {"vdd_v": 1.8, "slope_v_per_s": 14.7e9, "gm_normal_s": 1.0e-6, "gm_gear_s": 16e-6,
              "window_s": 9.38e-9, "window_start_s": 0.62e-9, "r_ohm": 28e3, "c1_f": 23e-12, "c2_f": 0.47e-12,
              "gear_r_factor": 4.0, "dz_track_up_s": 475e-12, "dz_track_dn_s": 475e-12}
    params.update(changes)
    params.update(model.table_parameters(VTUNE, linear_table()))
    return params


def second_order(frequencies, natural, damping):
    s = 2j * np.pi * frequencies
    omega = 2 * np.pi * natural
    return omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)


# MODEL AGAINST THE CLOSED FORM OF THE SAME SAMPLED LOOP

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model")
    return workdir, model.compile_model(workdir)


def test_model_follows_the_sampled_loop(compiled):
    workdir, vvp = compiled
    params = loop_parameters()
    path = workdir / "loop.params"
    model.write_parameters(path, params, "test parameter set of tests/test_model.py")
    _, _, bandwidth, peaking = model.response_case(vvp, path, workdir, 4, 0.9, 3.2e9)
    expected = model.sampled_loop_response(params, KVCO, model.FREQUENCIES)
    expected_bandwidth, expected_peaking = model.bandwidth_peaking(model.FREQUENCIES, expected)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)


@pytest.mark.parametrize("name", ["slope_v_per_s", "gm_normal_s", "r_ohm", "c1_f", "c2_f", "kvco"])
def test_a_factor_of_two_in_any_gain_is_seen(name):
    params = loop_parameters()
    base = model.bandwidth_peaking(model.FREQUENCIES,
                                   model.sampled_loop_response(params, KVCO, model.FREQUENCIES))
    kvco = KVCO
    if name == "kvco":
        kvco *= 2
    else:
        params[name] *= 2
    changed = model.bandwidth_peaking(model.FREQUENCIES,
                                      model.sampled_loop_response(params, kvco, model.FREQUENCIES))
    assert abs(changed[0] / base[0] - 1) > 0.05 or abs(changed[1] - base[1]) > 0.3


def test_gear_moves_the_loop_up():
    params = loop_parameters()
    normal = model.bandwidth_peaking(model.FREQUENCIES,
                                     model.sampled_loop_response(params, KVCO, model.FREQUENCIES))
    geared = model.bandwidth_peaking(model.FREQUENCIES, model.sampled_loop_response(
        params, KVCO, model.FREQUENCIES, gear=True))
    assert geared[0] / normal[0] == pytest.approx(4, rel=0.3)


def test_phase_step_starts_at_its_error_and_decays(compiled, tmp_path):
    instants, phase = model.phase_step(loop_parameters(), 4, 0.9, 40e-12, 60, tmp_path)
    assert instants[0] == 0
    assert np.diff(instants) == pytest.approx(10e-9, rel=1e-6)
    assert phase[0] == pytest.approx(40e-12, abs=0.01e-12)
    assert abs(phase[-1]) < 5e-12
    assert phase[3] < phase[0]


def test_phase_step_with_negative_error(compiled, tmp_path):
    _, phase = model.phase_step(loop_parameters(), 4, 0.9, -40e-12, 20, tmp_path)
    assert phase[0] == pytest.approx(-40e-12, abs=0.01e-12)
    assert phase[3] > phase[0]


@pytest.mark.parametrize("step", [40e-12, 20e-12])
def test_reference_step_from_lock_gives_the_step_response(compiled, tmp_path, step):
    params = loop_parameters()
    instants, stepped = model.phase_step(params, 4, 0.9, 0.0, 21, tmp_path / "stepped",
                                         step_s=step)
    _, started = model.phase_step(params, 4, 0.9, step, 20, tmp_path / "started")
    assert stepped[0] == pytest.approx(0, abs=0.01e-12)
    assert instants[1] - instants[0] == pytest.approx(10e-9 + step, abs=1e-15)
    assert np.diff(instants[1:]) == pytest.approx(10e-9, rel=1e-6)
    assert stepped[1:] == pytest.approx(started, abs=0.02e-12)


def test_an_earlier_reference_edge_is_refused(tmp_path):
    with pytest.raises(BenchError):
        model.phase_step(loop_parameters(), 4, 0.9, 0.0, 21, tmp_path, step_s=-40e-12)


def tail_after(params, start, c1_offset, cycles):
    """Error of the sampled loop's own recurrence, from the state at the first sample."""
    transition, _ = model.loop_transition(params, KVCO)
    state = np.array([0.0, c1_offset, start, 0.0])
    errors = []
    for _ in range(cycles):
        errors.append(state[2])
        state = transition @ state
    return np.array(errors)


@pytest.mark.parametrize("start", [55e-12, -40e-12])
def test_quiet_c1_leaves_the_slow_mode_out(start):
    params = loop_parameters()
    offset = model.quiet_c1_offset(params, KVCO, start)
    plain = tail_after(params, start, 0.0, 80)
    quiet = tail_after(params, start, offset, 80)
    assert abs(plain[-1]) > 0.01 * abs(start)
    assert abs(quiet[-1]) < 0.0005 * abs(start)
    # the opposite offset doubles the slow mode
    assert abs(tail_after(params, start, -offset, 80)[-1]) > 1.5 * abs(plain[-1])
    assert model.quiet_c1_offset(params, KVCO, 2 * start) == pytest.approx(2 * offset)


def test_quiet_c1_settles_the_model_run_too(compiled, tmp_path):
    params = loop_parameters()
    offset = model.quiet_c1_offset(params, KVCO, 40e-12)
    _, plain = model.phase_step(params, 4, 0.9, 40e-12, 80, tmp_path / "plain")
    _, quiet = model.phase_step(params, 4, 0.9, 40e-12, 80, tmp_path / "quiet", c1=0.9 + offset)
    assert abs(quiet[60] - quiet[-1]) < 0.2 * abs(plain[60] - plain[-1])


def test_quiet_c1_needs_the_loop_parameters():
    params = loop_parameters()
    del params["c1_f"]
    with pytest.raises(KeyError):
        model.quiet_c1_offset(params, KVCO, 40e-12)
    with pytest.raises(BenchError):
        model.quiet_c1_offset(loop_parameters(window_start_s=20e-9), KVCO, 40e-12)


def test_vvar_drift_gives_a_slow_tail(compiled, tmp_path):
    plain = model.phase_step(loop_parameters(), 4, 0.9, 40e-12, 150, tmp_path / "plain")[1]
    drifting = model.phase_step(loop_parameters(vvar_start_v=5e-3, vvar_tau_s=1e-6), 4, 0.9,
                                40e-12, 150, tmp_path / "drift")[1]
    gap = drifting - plain
    assert np.max(np.abs(gap[60:])) > 1e-12


def test_model_run_fails_on_a_missing_table(compiled, tmp_path):
    _, vvp = compiled
    params = loop_parameters()
    del params["freq_hz_3_5"]
    model.write_parameters(tmp_path / "bad.params", params, "test")
    with pytest.raises(BenchError):
        model.run_model(vvp, tmp_path / "bad.params", tmp_path, "bad", 1e-6)


def test_model_run_fails_on_an_unknown_parameter(compiled, tmp_path):
    _, vvp = compiled
    params = loop_parameters(gm_nromal_s=1e-6)
    model.write_parameters(tmp_path / "bad.params", params, "test")
    with pytest.raises(BenchError):
        model.run_model(vvp, tmp_path / "bad.params", tmp_path, "bad", 1e-6)


def test_forced_band_relocks_after_a_step(compiled, tmp_path):
    _, vvp = compiled
    params = loop_parameters()
    path = tmp_path / "relock.params"
    model.write_parameters(path, params, "test parameter set of tests/test_model.py")
    freq = linear_table()
    frequency = 3.2e9 * BAND_STEP ** -1 + 15e6
    result = model.relock_case(vvp, path, tmp_path, VTUNE, freq, 1.8, 5, frequency, -0.01, 0.0)
    assert result["searches"] == 0
    assert 0 < result["step"] < 5e-6
    trace = model.parse_trace(next(tmp_path.glob("relock_b5_*.trace")))[0]
    after = trace[trace[:, 0] > model.RELOCK_STEP_AT]
    assert np.all(trace[-100:, 5] == 5)
    # the step moves vtune up by the band's 1% over |Kvco|, and the bound covers every sample
    settled = 0.9 + (frequency - 3.2e9 * BAND_STEP ** -1) / KVCO
    assert after[-1, 2] - settled == pytest.approx(0.032e9 / model.lock_point_transform(frequency)[0]
                                                   / -KVCO, rel=0.02)
    assert result["overshoot"] >= max(after[:, 2].max() - 1.45, 0.35 - after[:, 2].min()) - 1e-6


def pump_table(gm_normal=1.0e-6, gm_gear=16e-6, scale=1.0):
    levels = np.linspace(-0.8, 0.8, 9)
    params = {f"pump_held_v_{index}": held for index, held in enumerate(levels)}
    for gear, gm in ((0, gm_normal), (1, gm_gear)):
        params.update({f"pump_charge_c_{gear}_{index}": scale * gm * held * 1e-8
                       for index, held in enumerate(levels)})
    return params


HELPER_DEFAULTS = {"cp_prop_up_a": 10e-6, "cp_prop_dn_a": 10e-6, "cp_int_up_a": 10e-6,
                   "cp_int_dn_a": 10e-6, "cp_prop_up_gear_a": 160e-6, "cp_prop_dn_gear_a": 160e-6,
                   "cp_int_up_gear_a": 160e-6, "cp_int_dn_gear_a": 160e-6}


def helper_table(scales=None):
    """fll_cp's table at the model's own constant currents, scaled by output where given."""
    levels = np.linspace(0, 1.8, 37)
    params = {f"cp_v_{index}": level for index, level in enumerate(levels)}
    for name, current in HELPER_DEFAULTS.items():
        scale = (scales or {}).get(name, 1.0)
        params.update({f"{name}_{index}": scale * current for index in range(levels.size)})
    return params


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_the_pump_table_sets_the_loop_gain(compiled, tmp_path, scale):
    workdir, vvp = compiled
    params = loop_parameters(**pump_table(scale=scale))
    path = tmp_path / "table.params"
    model.write_parameters(path, params, "test parameter set of tests/test_model.py")
    _, _, bandwidth, peaking = model.response_case(vvp, path, tmp_path, 4, 0.9, 3.2e9)
    expected = model.sampled_loop_response(dict(params, gm_normal_s=scale * 1e-6), KVCO,
                                           model.FREQUENCIES)
    expected_bandwidth, expected_peaking = model.bandwidth_peaking(model.FREQUENCIES, expected)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)


@pytest.mark.parametrize("change", ["pump_charge_c_1_3", "cp_int_dn_gear_a_5", "cp_v_7",
                                    "pump_held_v_4", "detector_offset_s_0_2", "detector_v_4"])
def test_model_run_fails_on_a_garbled_pump_table(compiled, tmp_path, change):
    _, vvp = compiled
    params = loop_parameters(**pump_table(), **helper_table(), **detector_table(1e-12, 0.0))
    if change.startswith(("cp_v", "pump_held", "detector_v")):
        params[change] = params[change.replace("_7", "_6").replace("_4", "_3")]
    else:
        del params[change]
    model.write_parameters(tmp_path / "bad.params", params, "test")
    with pytest.raises(BenchError):
        model.run_model(vvp, tmp_path / "bad.params", tmp_path, "bad", 1e-6)


def relock_with(vvp, tmp_path, name, extra):
    folder = tmp_path / name
    folder.mkdir()
    path = folder / "relock.params"
    model.write_parameters(path, loop_parameters(**extra), "test parameter set of tests/test_model.py")
    frequency = 3.2e9 * BAND_STEP ** -1 + 15e6
    result = model.relock_case(vvp, path, folder, VTUNE, linear_table(), 1.8, 5, frequency, -0.01,
                               0.0)
    return result, model.parse_trace(next(folder.glob("relock_b5_*.trace")))[0]


def test_helper_table_at_the_model_s_currents_relocks_alike(compiled, tmp_path):
    _, vvp = compiled
    plain, plain_trace = relock_with(vvp, tmp_path, "plain", {})
    table, table_trace = relock_with(vvp, tmp_path, "table", helper_table())
    assert table["step"] == pytest.approx(plain["step"])
    assert table_trace[:, 2] == pytest.approx(plain_trace[:, 2], abs=1e-6)
    weak, weak_trace = relock_with(vvp, tmp_path, "weak",
                                   helper_table({"cp_prop_dn_gear_a": 0.5, "cp_prop_up_gear_a": 0.5}))
    assert np.max(np.abs(weak_trace[:200, 2] - plain_trace[:200, 2])) > 1e-3
    # the acquisition bounds cover every sample taken in the gear, before and after the step
    for result, trace in ((plain, plain_trace), (weak, weak_trace)):
        gear = (trace[:, 9] > 0.5) & (trace[:, 7] < 0.5)
        assert result["range"]["vtune"][0] <= trace[gear, 2].min() + 1e-6
        assert result["range"]["vtune"][1] >= trace[gear, 2].max() - 1e-6
        assert result["range"]["c1"][1] >= trace[gear, 3].max() - 1e-6


@pytest.mark.parametrize("realign, offset", [(1, -120e-12), (1, 200e-12), (0, 200e-12)])
def test_divider_meets_the_reference_after_the_realign_pulse(compiled, tmp_path, realign, offset):
    _, vvp = compiled
    path = tmp_path / "realign.params"
    model.write_parameters(path, loop_parameters(), "test parameter set of tests/test_model.py")
    frequency = 3.2e9 * BAND_STEP ** -1
    scale, shift = model.lock_point_transform(frequency)
    overrides = {"force_band": 5, "freq_scale": scale, "freq_offset_hz": shift, "realign": realign,
                 "realign_offset_s": offset, "ref_step_time_s": model.RELOCK_STEP_AT,
                 "ref_step": -0.01}
    trace = model.run_model(vvp, path, tmp_path, "realign", model.RELOCK_STEP_AT + 2e-6, overrides)
    pairs = trace.pairs[trace.pairs[:, 0] > model.RELOCK_STEP_AT]
    first = pairs[pairs[:, 2] > 0.5][0]
    if realign:
        assert abs(first[1] - offset) <= model.VCO_PERIOD / 2 + 1e-12
    else:
        assert abs(first[1]) > 400e-12


# CLOSED-LOOP RESPONSE

def test_response_of_a_first_order_loop():
    pole = 0.8
    error = 1e-12 * pole ** np.arange(400)
    frequencies = np.array([1e5, 1e6, 1e7])
    response = model.closed_loop_response(error, 1e-12, frequencies)
    z = np.exp(2j * np.pi * frequencies / 100e6)
    expected = (1 - pole) / (z - pole)
    assert response == pytest.approx(expected, rel=1e-6)


def test_response_sign_follows_the_step():
    error = 1e-12 * 0.8 ** np.arange(400)
    assert abs(model.closed_loop_response(-error, -1e-12, [40e6])[0]) < 0.2
    assert abs(model.closed_loop_response(-error, 1e-12, [40e6])[0]) > 1.5


@pytest.mark.parametrize("record", [np.zeros(5), np.full(400, np.nan), np.full(400, 0.5e-12)])
def test_response_refuses_bad_records(record):
    with pytest.raises(BenchError):
        model.closed_loop_response(record, 1e-12, [1e6])


def test_bandwidth_of_a_first_order_response():
    frequencies = np.logspace(4, 8, 2000)
    bandwidth, peaking = model.bandwidth_peaking(frequencies, 1 / (1 + 1j * frequencies / 3e6))
    assert bandwidth == pytest.approx(3e6, rel=0.002)
    assert peaking == pytest.approx(0, abs=0.01)


def test_bandwidth_and_peaking_of_a_resonant_response():
    frequencies = np.logspace(4, 8, 4000)
    damping = 0.3
    bandwidth, peaking = model.bandwidth_peaking(frequencies, second_order(frequencies, 2e6, damping))
    expected = 2e6 * np.sqrt(1 - 2 * damping ** 2 + np.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.002)
    assert peaking == pytest.approx(-20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2)), abs=0.01)


@pytest.mark.parametrize("frequencies, response", [
    (np.array([1e4, 1e5]), np.array([1.0, 0.5, 0.1])),
    (np.array([1e6, 1e5, 1e4]), np.array([1.0, 0.9, 0.5])),
    (np.array([1e4, 1e5, 1e6]), np.array([0.5, 0.4, 0.3])),
    (np.array([1e4, 1e5, 1e6]), np.array([1.0, 0.9, 0.8])),
    (np.array([1e4, 1e5, 1e6]), np.array([1.0, np.nan, 0.1])),
])
def test_bandwidth_refuses_bad_responses(frequencies, response):
    with pytest.raises(BenchError):
        model.bandwidth_peaking(frequencies, response)


def test_worst_bandwidth_in_both_orders():
    assert model.worst_bandwidth([2.2e6, 3.1e6, 3.9e6], 3e6) == 3.9e6
    assert model.worst_bandwidth([3.9e6, 3.1e6, 2.2e6], 3e6) == 3.9e6
    assert model.worst_bandwidth([2.0e6, 3.1e6, 3.8e6], 3e6) == 2.0e6
    assert model.worst_bandwidth([3.8e6, 3.1e6, 2.0e6], 3e6) == 2.0e6
    with pytest.raises(BenchError):
        model.worst_bandwidth([], 3e6)


# LOCK POINTS

def test_lock_points_span_the_choice_region():
    freq = linear_table()
    points = model.lock_points(VTUNE, freq, 3, 1.8)
    low, high, _ = model.tune.choice_regions(VTUNE, freq, 1.8)
    assert [frequency for _, frequency in points] == pytest.approx(np.linspace(low[3], high[3], 5))
    for vtune, frequency in points:
        assert 3.2e9 * BAND_STEP + KVCO * (vtune - 0.9) == pytest.approx(frequency, rel=1e-12)
    mid = 3.2e9 * BAND_STEP
    assert high[3] - mid > (mid * BAND_STEP - mid) / 2


def test_lock_points_of_a_rising_band():
    freq = linear_table()[:, ::-1]
    points = model.lock_points(VTUNE, freq, 5, 1.8)
    assert len(points) == 5
    assert points[0][0] < points[-1][0]
    for vtune, frequency in points:
        assert np.interp(vtune, VTUNE, freq[5]) == pytest.approx(frequency, rel=1e-12)


def test_lock_points_refuse_a_band_that_does_not_tune_monotonically():
    freq = linear_table()
    freq[2, 4] = freq[2, 6]
    with pytest.raises(BenchError):
        model.lock_points(VTUNE, freq, 2, 1.8)


# RELOCK CASES

@pytest.mark.parametrize("step", [0.01, -0.01])
def test_step_end_and_its_start_agree(step):
    start = model.start_for_end(3.25e9, step)
    assert model.step_end(start, step) == pytest.approx(3.25e9, rel=1e-12)
    scale, _ = model.lock_point_transform(start)
    assert (3.25e9 - start) * scale == pytest.approx(step * model.VCO_HZ, rel=1e-9)


def test_relock_cases_hold_the_region_edges_and_the_window_ends():
    freq = linear_table()
    low, high, _ = model.tune.choice_regions(VTUNE, freq, 1.8)
    chosen = [band for band in range(8) if low[band] <= model.VCO_HZ <= high[band]]
    assert chosen == [4]
    cases, left_out = model.relock_cases(VTUNE, freq, 1.8)
    span_low, span_high = freq[4].min(), freq[4].max()
    for step in (0.01, -0.01):
        starts = [frequency for band, frequency, case_step in cases if case_step == step]
        ends = [model.step_end(frequency, step) for frequency in starts]
        assert all(span_low - 1 <= end <= span_high + 1 for end in ends)
        edge = span_high if step > 0 else span_low
        assert min(abs(end - edge) for end in ends) < 1.0
    every = [(low[4] + share * (high[4] - low[4]), step) for share in model.RELOCK_POINTS
             for step in (0.01, -0.01)]
    assert {0.0, 1.0} <= set(model.RELOCK_POINTS)
    judged = [(frequency, step) for _, frequency, step in cases]
    outside = [case for case in every if not any(case[1] == step and abs(case[0] - frequency) < 1
                                                 for frequency, step in judged)]
    assert len(outside) == left_out > 0
    for frequency, step in outside:
        assert not span_low <= model.step_end(frequency, step) <= span_high


def test_relock_cases_need_a_band_that_holds_the_target():
    freq = linear_table() * 1.2
    with pytest.raises(BenchError):
        model.relock_cases(VTUNE, freq, 1.8)


def test_overshoot_takes_the_further_side():
    assert model.overshoot({"vtune_high_after_step": 1.55, "vtune_low_after_step": 0.5},
                           1.8) == pytest.approx(0.1)
    assert model.overshoot({"vtune_high_after_step": 1.2, "vtune_low_after_step": 0.15},
                           1.8) == pytest.approx(0.2)
    assert model.overshoot({"vtune_high_after_step": 1.2, "vtune_low_after_step": 0.6},
                           1.8) == pytest.approx(-0.25)
    with pytest.raises(BenchError):
        model.overshoot({"vtune_high_after_step": 1.2}, 1.8)


# SETTLING

def test_settling_time_of_an_exponential():
    instants = np.arange(3000) * 10e-9
    error = 7e-12 + 100e-12 * np.exp(-instants / 1e-6)
    expected = 1e-6 * np.log(100 / 5)
    assert model.settling_time(instants, error, 0.0) == pytest.approx(expected, abs=10e-9)
    assert model.settling_time(instants, -error, 0.0) == pytest.approx(expected, abs=10e-9)


def test_settling_time_counts_from_the_start():
    instants = np.arange(3000) * 10e-9
    error = np.where(instants < 5e-6, 0.0, 100e-12 * np.exp(-(instants - 5e-6) / 1e-6))
    assert model.settling_time(instants, error, 5e-6) == pytest.approx(1e-6 * np.log(20), abs=10e-9)


def test_settling_refuses_a_ramp():
    instants = np.arange(3000) * 10e-9
    with pytest.raises(BenchError):
        model.settling_time(instants, 3e-6 * instants, 0.0)


@pytest.mark.parametrize("instants, error", [
    (np.arange(50) * 10e-9, np.zeros(50)),
    (np.arange(200) * 10e-9, np.zeros(199)),
    (np.arange(200)[::-1] * 10e-9, np.zeros(200)),
])
def test_settling_refuses_garbled_records(instants, error):
    with pytest.raises(BenchError):
        model.settling_time(instants, error, 0.0)


# TRACES

def trace_of(rows, pairs=()):
    samples = np.zeros((len(rows), 15))
    for index, row in enumerate(rows):
        samples[index, :len(row)] = row
    figures = {"vtune_high_after_step": 1.0, "vtune_low_after_step": 0.8, "tuning_clamps": 0}
    for span, (low, high) in (("before_step", (0.7, 1.1)), ("after_step", (0.2, 1.6))):
        for node in ("vtune", "c1"):
            figures[f"acquisition_{node}_low_{span}"] = low
            figures[f"acquisition_{node}_high_{span}"] = high
    return model.Trace(samples, np.array(pairs, dtype=float).reshape(-1, 3), figures)


def flags(time, preset=0, acquire=0, pump=0):
    return [time, 0, 0.9, 0.9, 3.2e9, 4, 1, preset, acquire, 0, pump]


def test_searches_are_counted_after_the_step():
    rows = [flags(t, preset=p) for t, p in [(1, 0), (2, 1), (3, 0), (4, 1), (5, 0), (6, 1), (7, 0)]]
    trace = trace_of(rows)
    assert model.searches_after(trace, 0) == 3
    assert model.searches_after(trace, 3.5) == 2
    assert model.searches_after(trace, 6.5) == 0


def test_handover_spacing_skips_acquire_and_disturbed_stretches():
    rows = [flags(1, acquire=1), flags(2, pump=1), flags(5, acquire=1), flags(6, pump=1)]
    pairs = [(1.5, 400e-12, 1), (2.5, -150e-12, 0), (3.5, 120e-12, 0), (4.5, 900e-12, 0),
             (6.5, 90e-12, 0)]
    trace = trace_of(rows, pairs)
    assert model.handover_spacing(trace) == pytest.approx(900e-12)
    assert model.handover_spacing(trace, (4.0,)) == pytest.approx(150e-12)


def test_handover_spacing_needs_a_handover():
    with pytest.raises(BenchError):
        model.handover_spacing(trace_of([flags(1, acquire=1), flags(2, acquire=1)]))


@pytest.mark.parametrize("before, after", [(150e-12, 480e-12), (480e-12, 150e-12)])
def test_handover_spacing_stops_at_the_end(before, after):
    rows = [flags(1, acquire=1), flags(2, pump=1), flags(5, acquire=1), flags(6, pump=1)]
    pairs = [(2.5, -before, 0), (3.5, 90e-12, 0), (6.5, -after, 0), (7.5, 60e-12, 0)]
    trace = trace_of(rows, pairs)
    assert model.handover_spacing(trace, (5.0,)) == pytest.approx(max(before, after))
    assert model.handover_spacing(trace, (5.0,), 5.0) == pytest.approx(before)
    assert model.handover_spacing(trace, (5.0,), 3.0) == pytest.approx(before)
    with pytest.raises(BenchError):
        model.handover_spacing(trace, (5.0,), 1.5)


def slipping_step_trace(band):
    """Reset to lock, a -1% step at 35 us, then a hand-over at 41.45 us whose divider walks
    out to 500 ps. Before the step the largest spacing in track is 150 ps."""
    rows = []
    for time in np.arange(0.05e-6, 45e-6, 0.1e-6):
        acquire = time < 17.45e-6 or 35.05e-6 < time < 41.45e-6
        locked = 22.6e-6 < time < 35.05e-6 or time > 42e-6
        rows.append([time, 0, 0.9, 0.9, 3.2e9, band, 1, 0, int(acquire), 0, int(not acquire), 1, 0,
                     int(locked), 0])
    pairs = [(17.6e-6, 150e-12, 0), (36e-6, -9000e-12, 1), (41.7e-6, -500e-12, 0)]
    return trace_of(rows, pairs)


@pytest.mark.parametrize("band, need", [(4, 500e-12), (0, 150e-12)])
def test_step_outside_the_band_counts_only_the_reset(monkeypatch, tmp_path, band, need):
    monkeypatch.setattr(model, "run_model", lambda *args: slipping_step_trace(band))
    result = model.step_case(None, None, tmp_path, linear_table(), 0.0, -0.01, 1.8)
    assert result["inside"] == (band == 4)
    assert result["need"] == pytest.approx(need)
    # a step that leaves the band rails vtune by design, so only its reset's acquisition counts
    assert result["range"]["vtune"] == ((0.2, 1.6) if band == 4 else (0.7, 1.1))


def test_trace_parser_refuses_garbled_lines(tmp_path):
    good = "S " + " ".join(["1e-9", "0", "0.9", "0.9", "3.2e9"] + ["0"] * 10)
    (tmp_path / "good.trace").write_text(good + "\nP 1e-9 3e-12 0\n")
    samples, pairs = model.parse_trace(tmp_path / "good.trace")
    assert samples.shape == (1, 15) and pairs.shape == (1, 3)
    for text in (good[:-2], good + "\nP 1e-9 x 0", "", good.replace("0.9", "nan", 1)):
        (tmp_path / "bad.trace").write_text(text)
        with pytest.raises(BenchError):
            model.parse_trace(tmp_path / "bad.trace")
    with pytest.raises(BenchError):
        model.parse_trace(tmp_path / "missing.trace")


def test_parameter_files_round_trip(tmp_path):
    params = loop_parameters()
    model.write_parameters(tmp_path / "p.params", params, "test")
    assert model.read_parameters(tmp_path / "p.params") == pytest.approx(params)
    vtune, freq = model.table_of(params)
    assert freq == pytest.approx(linear_table())
    (tmp_path / "bad.params").write_text("# test\nr_ohm 28k\n")
    with pytest.raises(BenchError):
        model.read_parameters(tmp_path / "bad.params")


HELPER_LEVELS = np.linspace(0, 1.8, 37)


def helper_blocks(fade=0.3):
    """fll_cp's table of an ideal pump whose sinks fade below fade and sources above 1.8 - fade,
    and whose gear outputs are 16 times the unit ones."""
    blocks = {f"fll_cp_v_{index}": level for index, level in enumerate(HELPER_LEVELS)}
    for key in model.HELPER_TABLE[1]:
        scale = 16e-6 if "gear" in key else 1e-6
        if key.startswith("fll_up"):
            shape = np.clip(HELPER_LEVELS / fade, 0, 1)
        else:
            shape = np.clip((1.8 - HELPER_LEVELS) / fade, 0, 1)
        blocks.update({f"{key}_{index}": scale * value for index, value in enumerate(shape)})
    return blocks


def pump_blocks(gm_normal=1e-6, gm_gear=16e-6, levels=np.linspace(-0.8, 0.8, 9)):
    blocks = {}
    for index, held in enumerate(levels):
        blocks[f"pump_held_v_{index}"] = held
        blocks[f"pump_charge_normal_c_{index}"] = gm_normal * held * 1e-8
        blocks[f"pump_charge_gear_c_{index}"] = gm_gear * held * 1e-8
    return blocks


DETECTOR_LEVELS = np.linspace(0.35, 1.45, 5)


def detector_blocks(normal=(-2e-12, 3e-12), gear=(1e-12, 1e-12)):
    """The detector's offsets, straight lines from the first value to the second over the window."""
    blocks = {}
    for index, level in enumerate(DETECTOR_LEVELS):
        share = index / (DETECTOR_LEVELS.size - 1)
        blocks[f"detector_v_{index}"] = level
        blocks[f"detector_offset_normal_s_{index}"] = normal[0] + share * (normal[1] - normal[0])
        blocks[f"detector_offset_gear_s_{index}"] = gear[0] + share * (gear[1] - gear[0])
    return blocks


def complete_blocks():
    blocks = {key: 1.0 for key in model.BLOCK_KEYS.values()}
    blocks.update(vtune_load_f=0.25, pump_window_s=9.2e-9, sample_delay_s=0.47e-9)
    blocks.update(pump_blocks())
    blocks.update(helper_blocks())
    blocks.update(detector_blocks())
    return blocks


def test_both_tables_reach_the_model_under_its_names():
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, complete_blocks(), 1.8)
    assert params["pump_held_v_8"] == pytest.approx(0.8)
    assert params["pump_charge_c_1_0"] == pytest.approx(-16e-6 * 0.8e-8)
    assert params["pump_charge_c_0_8"] == pytest.approx(1e-6 * 0.8e-8)
    assert params["cp_v_36"] == pytest.approx(1.8)
    assert params["cp_prop_dn_gear_a_36"] == pytest.approx(0.0)
    assert params["cp_int_up_a_0"] == pytest.approx(0.0)
    assert params["cp_int_up_a_18"] == pytest.approx(1e-6)
    levels, columns = model.helper_table_of(params)
    assert levels == pytest.approx(HELPER_LEVELS)
    assert set(columns) == set(model.HELPER_TABLE[1].values())


def test_the_detector_table_reaches_the_model_under_its_names():
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, complete_blocks(), 1.8)
    assert params["detector_v_4"] == pytest.approx(1.45)
    assert params["detector_offset_s_0_0"] == pytest.approx(-2e-12)
    assert params["detector_offset_s_0_4"] == pytest.approx(3e-12)
    assert params["detector_offset_s_1_2"] == pytest.approx(1e-12)


@pytest.mark.parametrize("vtune, gear, offset", [
    (0.35, 0, -2e-12), (0.9, 0, 0.5e-12), (1.45, 0, 3e-12), (0.1, 0, -2e-12), (1.7, 0, 3e-12),
    (0.9, 1, 1e-12),
])
def test_detector_offset_follows_vtune_and_the_gear(vtune, gear, offset):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, complete_blocks(), 1.8)
    assert model.detector_offset(params, vtune, gear) == pytest.approx(offset, abs=1e-16)


def test_detector_offset_is_zero_without_its_table():
    assert model.detector_offset(loop_parameters(), 0.9) == 0.0


def test_track_only_leaves_the_detector_offset_out():
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, complete_blocks(), 1.8, track_only=True)
    assert not any(name.startswith("detector_") for name in params)


def detector_table(normal, gear):
    params = {}
    for index, level in enumerate(DETECTOR_LEVELS):
        params[f"detector_v_{index}"] = level
        params[f"detector_offset_s_0_{index}"] = normal
        params[f"detector_offset_s_1_{index}"] = gear
    return params


@pytest.mark.parametrize("gear, offset", [(0, 6e-12), (1, -4e-12)])
def test_the_model_locks_at_the_detector_s_offset_in_each_gear(compiled, tmp_path, gear, offset):
    params = loop_parameters(manual_gear=gear, **detector_table(6e-12, -4e-12))
    _, phase = model.phase_step(params, 4, 0.9, 0.0, 400, tmp_path)
    assert phase[-1] == pytest.approx(offset, abs=0.2e-12)
    assert phase[0] == pytest.approx(0.0, abs=0.01e-12)


def test_the_pump_s_offset_is_left_out_of_its_table():
    blocks = complete_blocks()
    for index in range(9):
        blocks[f"pump_charge_normal_c_{index}"] += 3e-16
        blocks[f"pump_charge_gear_c_{index}"] -= 5e-16
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, blocks, 1.8)
    assert params["pump_charge_c_0_4"] == pytest.approx(0, abs=1e-24)
    assert params["pump_charge_c_1_4"] == pytest.approx(0, abs=1e-24)
    assert params["pump_charge_c_0_8"] == pytest.approx(1e-6 * 0.8e-8)
    assert params["pump_charge_c_1_0"] == pytest.approx(-16e-6 * 0.8e-8)


def test_a_pump_table_on_one_side_of_zero_fails():
    blocks = complete_blocks()
    for index in range(9):
        blocks[f"pump_held_v_{index}"] += 1.0
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    with pytest.raises(BenchError):
        model.model_parameters(table, blocks, 1.8)


def test_track_only_leaves_fll_cp_s_table_out():
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    blocks = {key: value for key, value in complete_blocks().items() if not key.startswith("fll")}
    params = model.model_parameters(table, blocks, 1.8, track_only=True)
    assert "pump_held_v_0" in params
    assert not any(name.startswith("cp_") for name in params)


@pytest.mark.parametrize("change", ["gap", "fall", "nan", "short", "extra", "detector"])
def test_a_garbled_or_missing_table_fails(change):
    blocks = complete_blocks()
    if change == "detector":
        del blocks["detector_offset_gear_s_3"]
    elif change == "gap":
        del blocks["fll_dn_c1_gear_a_20"]
    elif change == "fall":
        blocks["pump_held_v_3"] = blocks["pump_held_v_2"]
    elif change == "nan":
        blocks["pump_charge_gear_c_4"] = float("nan")
    elif change == "short":
        blocks = {key: value for key, value in blocks.items() if not key.startswith("pump_held_v_")
                  or key == "pump_held_v_0"}
    else:
        blocks["fll_up_vtune_normal_a_37"] = 1e-6
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    with pytest.raises(BenchError):
        model.model_parameters(table, blocks, 1.8)


# FLL_CP'S RANGE

def helper_params(fade=0.3):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    return model.model_parameters(table, dict(complete_blocks(), **helper_blocks(fade)), 1.8)


def test_fll_cp_range_inside_the_full_current_is_whole():
    share, output, _ = model.fll_cp_range(helper_params(), {"vtune": (0.4, 1.4), "c1": (0.5, 1.3)})
    assert share == pytest.approx(100)


@pytest.mark.parametrize("ranges, share, output, level", [
    ({"vtune": (0.15, 1.2), "c1": (0.6, 1.2)}, 50, "up into vtune", 0.15),
    ({"vtune": (0.6, 1.2), "c1": (0.6, 1.71)}, 30, "dn into c1", 1.71),
    ({"vtune": (0.24, 1.62), "c1": (0.6, 1.2)}, 60, "dn into vtune", 1.62),
])
def test_fll_cp_range_finds_the_weakest_output(ranges, share, output, level):
    least, name, where = model.fll_cp_range(helper_params(), ranges)
    assert least == pytest.approx(share, rel=1e-6)
    assert name == output
    assert where == pytest.approx(level)


def test_fll_cp_range_judges_the_gear_against_its_own_mid_window():
    params = helper_params()
    for index in range(37):
        params[f"cp_prop_up_gear_a_{index}"] *= 2
    least, _, _ = model.fll_cp_range(params, {"vtune": (0.15, 1.2), "c1": (0.6, 1.2)})
    assert least == pytest.approx(50)


def test_range_summary_takes_the_least_in_either_order():
    params = helper_params()
    cases = [{"range": {"vtune": (0.2, 1.4), "c1": (0.6, 1.2)}, "label": "low"},
             {"range": {"vtune": (0.5, 1.65), "c1": (0.6, 1.2)}, "label": "high"},
             {"range": {"vtune": (0.5, 1.2), "c1": (0.6, 1.2)}, "label": "inside"}]
    for order in (1, -1):
        figures = model.range_summary(params, cases[::order])
        assert figures["fll_cp_range_least_pct"] == pytest.approx(50)
        assert figures["fll_cp_range_case"] == "high, dn into vtune at 1.650 V"
    with pytest.raises(BenchError):
        model.range_summary(params, [])


def test_fll_cp_range_needs_a_current_at_mid_window():
    params = helper_params()
    params["cp_int_dn_gear_a_18"] = 0.0
    with pytest.raises(BenchError):
        model.fll_cp_range(params, {"vtune": (0.5, 1.2), "c1": (0.6, 1.2)})


def test_acquisition_ranges_before_and_after_the_step():
    figures = trace_of([[0.0] * 15]).figures
    assert model.acquisition_ranges(figures) == {"vtune": (0.2, 1.6), "c1": (0.2, 1.6)}
    assert model.acquisition_ranges(figures, before_only=True)["c1"] == (0.7, 1.1)
    del figures["acquisition_c1_high_after_step"]
    with pytest.raises(BenchError):
        model.acquisition_ranges(figures)
    assert model.acquisition_ranges(figures, before_only=True)["c1"] == (0.7, 1.1)


def test_block_parameters_must_be_complete():
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    blocks = complete_blocks()
    params = model.model_parameters(table, blocks, 1.8)
    assert params["vdd_v"] == 1.8 and params["freq_hz_7_11"] == linear_table()[7, 11]
    assert params["c2_f"] == pytest.approx(1.25)
    for key in ("r_ohm", "vtune_load_f", "sample_delay_s"):
        partial = dict(blocks)
        del partial[key]
        with pytest.raises(BenchError):
            model.model_parameters(table, partial, 1.8)


@pytest.mark.parametrize("delay", [0.47e-9, 0.31e-9])
def test_the_measured_sample_delay_reaches_the_model(delay):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    params = model.model_parameters(table, dict(complete_blocks(), sample_delay_s=delay), 1.8)
    assert params["sample_delay_s"] == delay
    assert params["window_start_s"] == pytest.approx(0.8e-9)


@pytest.mark.parametrize("delay", [float("nan"), 0.0, -20e-12, 0.9e-9])
def test_a_sample_delay_that_is_not_before_the_window_fails(delay):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    with pytest.raises(BenchError):
        model.model_parameters(table, dict(complete_blocks(), sample_delay_s=delay), 1.8)


@pytest.mark.parametrize("ratio", [0.8, 1.25])
def test_the_table_carries_the_trimmed_kvco_at_the_lock_point(ratio):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    lock = (0.9, ratio * 0.95 * KVCO, 0.95 * KVCO)
    params = model.model_parameters(table, complete_blocks(), 1.8, lock=lock)
    vtune, freq = model.table_of(params)
    assert model.kvco_at(vtune, freq, 4, 0.9) == pytest.approx(ratio * KVCO, rel=1e-9)
    assert np.interp(0.9, vtune, freq[4]) == pytest.approx(3.2e9, abs=1.0)
    # every band keeps its frequency at the lock point's vtune and scales its slope alike
    for band in (0, 7):
        assert np.interp(0.9, vtune, freq[band]) == pytest.approx(linear_table()[band][5:7].mean(), rel=1e-6)
        assert model.kvco_at(vtune, freq, band, 0.5) == pytest.approx(ratio * KVCO, rel=1e-9)


@pytest.mark.parametrize("lock", [(0.9, 0.5 * KVCO, KVCO), (0.9, KVCO, 0.5 * KVCO),
                                  (0.9, -KVCO, KVCO), (1.6, KVCO, KVCO)])
def test_a_trimmed_kvco_far_from_the_table_or_off_it_fails(lock):
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    with pytest.raises(BenchError):
        model.model_parameters(table, complete_blocks(), 1.8, lock=lock)


def test_steps_inside_the_band():
    freq = linear_table()
    top, bottom = freq[4].max(), freq[4].min()
    assert model.inside_band(freq, 4, (top + bottom) / 2)
    assert not model.inside_band(freq, 4, top * 1.001)
    assert not model.inside_band(freq, 4, bottom * 0.999)


def step_result(reset, step, searches, need, inside=True, overshoot=0.1, clamps=0, label="case"):
    return {"reset": reset, "step": step, "searches": searches, "need": need, "inside": inside,
            "vtune": 0.9, "overshoot": overshoot, "clamps": clamps, "label": label,
            "range": {"vtune": (0.4, 1.4), "c1": (0.5, 1.3)}}


def test_summary_takes_the_worst_in_either_order():
    responses = [(4, 0.9, 3.0e6, 0.7), (5, 0.8, 3.9e6, 1.1), (6, 0.7, 2.4e6, 0.9)]
    steps = [step_result(18e-6, 0.8e-6, 0, 200e-12, overshoot=0.25, label="slow"),
             step_result(19e-6, 0.7e-6, 1, 260e-12, clamps=3),
             step_result(None, 0.5e-6, 0, 150e-12, overshoot=-0.05),
             step_result(30e-6, 5e-6, 3, 900e-12, inside=False)]
    for order in (1, -1):
        figures = model.summary(responses[::order], steps[::order])
        assert figures["bw_mhz"] == pytest.approx(3.9)
        assert figures["peaking_db"] == pytest.approx(1.1)
        assert figures["settle_reset_us"] == pytest.approx(30)
        assert figures["settle_step_us"] == pytest.approx(0.8)
        assert figures["settle_step_case"] == "slow"
        assert figures["step_searches"] == 1
        assert figures["step_cases_run"] == 4
        assert figures["step_cases"] == 3
        assert figures["step_cases_outside_band"] == 1
        assert figures["overshoot_mv"] == pytest.approx(250)
        assert figures["step_runs_clamped"] == 1
        assert figures["dead_zone_need_ps"] == pytest.approx(900)


def test_summary_needs_a_step_inside_the_band():
    with pytest.raises(BenchError):
        model.summary([(4, 0.9, 3.0e6, 0.7)], [step_result(18e-6, 1e-6, 0, 1e-10, inside=False)])


def test_summary_needs_a_reset_through_the_search():
    with pytest.raises(BenchError):
        model.summary([(4, 0.9, 3.0e6, 0.7)], [step_result(None, 1e-6, 0, 1e-10)])


def test_summary_needs_the_count_of_clamped_tuning():
    with pytest.raises(BenchError):
        model.summary([(4, 0.9, 3.0e6, 0.7)], [step_result(18e-6, 1e-6, 0, 1e-10, clamps=-1)])


@pytest.mark.parametrize("frequency", [3.0e9, 3.4e9])
def test_lock_point_moves_to_target_with_cubic_gain(frequency):
    scale, offset = model.lock_point_transform(frequency)
    assert frequency * scale + offset == pytest.approx(model.VCO_HZ, rel=1e-12)
    assert scale == pytest.approx((model.VCO_HZ / frequency) ** 3, rel=1e-12)
    assert abs(scale - model.VCO_HZ / frequency) > 0.01


def test_lock_point_at_target_is_unchanged():
    scale, offset = model.lock_point_transform(model.VCO_HZ)
    assert scale == pytest.approx(1.0)
    assert offset == pytest.approx(0.0, abs=1e-3)


def test_the_trims_need_this_bench_s_own_start_up_run(tmp_path):
    corner = SimpleNamespace(vdd=1.8, workdir=tmp_path)
    table = SimpleNamespace(vtune=VTUNE, freq=linear_table())
    with pytest.raises(BenchError, match="no start-up run"):
        model.trimmed_lock(corner, tmp_path, table)
