import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blockparams  # noqa: E402
import sampler  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = blockparams.VCO_PERIOD
REFERENCE = blockparams.REFERENCE_PERIOD
TANK = 1.237e-12
OMEGA = 2 * math.pi / PERIOD


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any picosecond or femtofarad
    return pytest.approx(expected, rel=rel, abs=abs)


# TANK

def test_coil_inductance_is_read_from_the_netlist():
    cells = ".subckt vco_bank p n\n.ends\n* Coil\n.subckt coil p n vss\nLcoil p mid 2.0n\n" \
            "Rcoil mid n 4.0\nCend_p p vss 40f\n.ends coil\n"
    assert sampler.coil_inductance(cells) == approx(2e-9)
    assert sampler.tank_capacitance(2e-9) == approx(1.2368e-12, rel=1e-3)


@pytest.mark.parametrize("cells", [".subckt vco_bank p n\nL1 p n 2n\n.ends\n",
                                   ".subckt coil p n vss\nRcoil p n 4.0\n.ends coil\n",
                                   ".subckt coil p n vss\nLcoil p n two\n.ends coil\n"])
def test_a_missing_or_garbled_coil_fails(cells):
    with pytest.raises(BenchError):
        sampler.coil_inductance(cells)


def test_kvco_of_a_linear_cv():
    levels = np.arange(0.35, 1.46, 0.02)
    capacitance = 0.9e-12 + 0.1e-12 * levels
    kvco = sampler.kvco_curve(levels, capacitance, TANK)
    assert kvco == approx(np.full(levels.size, -1.6e9 * 0.1e-12 / TANK), rel=1e-9)
    assert kvco[0] == approx(-129.3e6, rel=1e-3)


def test_a_cv_with_no_capacitance_fails():
    with pytest.raises(BenchError):
        sampler.kvco_curve([0.4, 0.5, 0.6], [1e-12, 0.0, 1e-12], TANK)


# SPUR TERMS

def test_a_known_ripple_gives_a_known_spur():
    time = np.linspace(0, 3 * REFERENCE, 30001)
    current = 2e-9 * np.cos(2 * np.pi * time / REFERENCE + 0.3) + 5e-9
    amplitude = sampler.fundamental(time, current, REFERENCE, 2 * REFERENCE)
    assert abs(amplitude) == approx(2e-9, rel=1e-4)
    # 2 nA into 1 kohm is 2 uV, 200 Hz at 100 MHz/V, 2 urad peak at 100 MHz
    phase = sampler.ripple_phase(amplitude, complex(0, -1e3), -100e6)
    assert phase == approx(2e-6, rel=1e-4)
    assert sampler.spur_dbc(phase) == approx(-120.0, abs=0.01)


def test_a_known_kick_pattern_gives_a_known_phase_modulation():
    time = np.arange(0, 4 * REFERENCE, PERIOD / 200)
    theta = OMEGA * time
    kick = 1e-3 * np.cos(theta) * (1 + np.cos(2 * np.pi * time / REFERENCE))
    rate = sampler.phase_rate(kick, -kick, theta, TANK, swing=0.8)
    centre, averaged = sampler.cycle_average(time, rate)
    amplitude = sampler.fundamental(centre, averaged, REFERENCE, 2 * REFERENCE)
    # cos^2 averages to a half, so the rate is 1 mA (1 + cos) / (2 C V)
    expected_rate = 1e-3 / (2 * TANK * 0.8)
    assert abs(amplitude) == approx(expected_rate, rel=2e-3)
    assert sampler.peak_phase(amplitude) == approx(expected_rate / (2 * np.pi * 1e8), rel=2e-3)


def test_a_capacitive_load_slows_the_tank_by_its_share_of_the_capacitance():
    time = np.arange(0, 2 * REFERENCE, PERIOD / 200)
    theta = OMEGA * time
    load = 10e-15                                       # on each side
    into_p = -load * 0.4 * OMEGA * np.cos(theta)        # the load draws C dv/dt from p
    rate = sampler.phase_rate(into_p, -into_p, theta, TANK, swing=0.8)
    centre, averaged = sampler.cycle_average(time, rate)
    # two 10 fF loads in series add 5 fF across a 1.237 pF tank
    assert np.mean(averaged) == approx(-OMEGA * 5e-15 / (2 * TANK), rel=1e-3)


def test_a_spur_of_no_deviation_fails():
    with pytest.raises(BenchError):
        sampler.spur_dbc(0.0)


# STATIC ERROR

def test_sine_fit_recovers_amplitude_delay_and_pedestal():
    phases = np.arange(8) * PERIOD / 8 + 7e-12
    held = 0.77 * np.sin(OMEGA * (phases - 21e-12)) + 0.004
    amplitude, delay, pedestal, residual = sampler.sine_fit(phases, held)
    assert amplitude == approx(0.77, rel=1e-6)
    assert delay == approx(21e-12, abs=1e-15)
    assert pedestal == approx(0.004, abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("offset_amps, sign", [(0.5e-9, -1), (-0.5e-9, 1)])
def test_a_known_offset_current_gives_a_known_phase_error(offset_amps, sign):
    gm = 0.8e-6
    held = np.array([-0.06, 0.06])
    charge = (gm * held + offset_amps) * REFERENCE
    level, gain = sampler.zero_charge_level(held, charge)
    assert level == approx(-offset_amps / gm, rel=1e-9)
    assert gain == approx(gm * REFERENCE, rel=1e-9)
    # a pump that sources at zero input must lock where the held sample is negative, early
    error = sampler.static_error(level, 0.77, 0.0)
    assert error == approx(sign * math.asin(0.625e-3 / 0.77) / OMEGA, rel=1e-9)
    assert sign * error == approx(0.0404e-12, rel=2e-3)


def test_the_pedestal_moves_the_lock_point_the_other_way():
    assert sampler.static_error(0.0, 0.77, 0.016) == approx(-sampler.static_error(0.016, 0.77, 0.0))
    assert sampler.static_error(0.0, 0.77, 0.016) < 0


def test_a_pump_that_sinks_for_a_positive_sample_fails():
    with pytest.raises(BenchError):
        sampler.zero_charge_level([-0.06, 0.06], [1e-15, -1e-15])


@pytest.mark.parametrize("first, second, expected", [(2e-12, -5e-12, (1, -5e-12)),
                                                     (-5e-12, 2e-12, (0, -5e-12)),
                                                     (4e-12, 3e-12, (0, 4e-12))])
def test_the_worse_end_is_picked_in_either_order(first, second, expected):
    assert sampler.worse(first, second) == expected


# WHOLE ANALYSIS ON SYNTHETIC RECORDS

def records(offsets):
    """Sweep and dwell records of a sampler and pump with a given offset current at each end."""
    rows = []
    for step in range(sampler.PHASE_STEPS):
        phase = step * PERIOD / sampler.PHASE_STEPS + 3e-12
        rows.append({"kind": "sweep", "end": 0, "value": step, "phase": phase,
                     "held": 0.77 * math.sin(OMEGA * (phase - 20e-12)),
                     "rate_amplitude": complex(2e5, 1e5)})
    for end, offset in enumerate(offsets):
        for level in (0.058, -0.058):
            rows.append({"kind": "dwell", "end": end, "value": 1 if level > 0 else -1,
                         "phase": 0.0, "held": level,
                         "charge": (0.8e-6 * level + offset) * REFERENCE,
                         "current_amplitude": complex(1e-9, 0)})
    return rows


@pytest.mark.parametrize("offsets", [(0.4e-9, -1.2e-9), (-1.2e-9, 0.4e-9)])
def test_analysis_takes_the_worse_end(offsets):
    figures = sampler.analyse(records(offsets), [complex(0, -2e3)] * 2, 150e6)
    errors = [math.asin(-offset / 0.8e-6 / 0.77) / OMEGA * 1e12 for offset in offsets]
    assert figures["static_error_ps"] == approx(max(abs(value) for value in errors), rel=1e-6)
    assert figures["error_low_ps"] == approx(errors[0], rel=1e-6)
    assert figures["error_high_ps"] == approx(errors[1], rel=1e-6)
    assert figures["sample_delay_ps"] == approx(20.0, abs=1e-6)
    ripple = 1e-9 * 2e3 * 150e6 / 1e8
    load = abs(complex(2e5, 1e5)) / (2 * math.pi * 1e8)
    assert figures["spur_dbc"] == approx(20 * math.log10((ripple + load) / 2), abs=1e-9)
    assert figures["spur_load_dbc"] == approx(20 * math.log10(load / 2), abs=1e-9)


def test_interpolation_between_the_bracketing_cycles_wraps_the_period():
    phases = np.arange(8) * PERIOD / 8
    values = [complex(index, 0) for index in range(8)]
    assert sampler.interpolate_cycle(phases, values, PERIOD / 16) == approx(0.5)
    # between the last phase and the first one of the next period
    assert sampler.interpolate_cycle(phases, values, PERIOD * 15 / 16) == approx(3.5)


# BROKEN INPUTS

def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        sampler.read_run(tmp_path / "sampler.raw", ["v(p)"], 1e-9)


def test_a_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "sampler.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n"
                    b"Binary:\n" + b"\x00" * 12)
    with pytest.raises(BenchError):
        sampler.read_run(raw, ["v(p)"], 1e-9)


def test_a_run_that_stops_early_fails(tmp_path):
    raw = tmp_path / "sampler.raw"
    header = ("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(p)\tvoltage\nBinary:\n")
    body = np.array([0, 0.9, 1e-9, 0.9, 2e-9, 0.9], dtype="<f8").tobytes()
    raw.write_bytes(header.encode() + body)
    assert sampler.read_run(raw, ["v(p)"], 2e-9)["v(p)"][0] == approx(0.9)
    with pytest.raises(BenchError):
        sampler.read_run(raw, ["v(p)"], 5e-9)


@pytest.mark.parametrize("output", ["z_0_re = 184.5\nz_0_im = -2229.6\nz_1_re = 101.1\n",
                                    "z_0_re = 184.5\nz_0_im = -2229.6\nz_1_re = 101.1\nz_1_im = nan\n"])
def test_a_missing_or_garbled_printed_line_fails(output):
    names = ["z_0_re", "z_0_im", "z_1_re", "z_1_im"]
    with pytest.raises(BenchError):
        sampler.filter_impedances(blockparams.printed(output, names, "sampler_ac"))


def test_a_resistive_filter_fails():
    with pytest.raises(BenchError):
        sampler.filter_impedances({"z_0_re": 100.0, "z_0_im": 0.0, "z_1_re": 100.0, "z_1_im": 0.0})


# DECK

CELLS = """.subckt bias_gen vdd vss en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3
.ends
.subckt ref_buf vdd vss ref_in ref_clk samp {buffer_extra}gate
.ends
.subckt sampler p n samp {sampler_extra}sp sn vss
.ends
.subckt gm_pump vdd vss sp sn gate en gear out ib_pump
.ends
"""


@pytest.mark.parametrize("extra", ["", "samp_b "])
def test_the_deck_wires_the_sample_pulse_with_or_without_dummies(extra):
    from spice import Corner
    cells = CELLS.format(buffer_extra=extra, sampler_extra=extra)
    corner = Corner("header.spice", "cells.spice", ".", "tt", 1.8, 27)
    text, saved, stop = sampler.transient_deck(corner, cells)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["Xbuffer"][-1] == "ref_buf" and lines["Xsampler"][-1] == "sampler"
    assert ("samp_b" in lines["Xbuffer"]) == bool(extra)
    assert ("samp_b" in lines["Xsampler"]) == bool(extra)
    assert lines["Xsampler"][1:3] == ["p", "n"]
    assert stop > sampler.edge_times(sampler.schedule())[-1]


def test_every_measured_cycle_is_read_and_has_a_next_edge():
    cycles = sampler.schedule()
    edges = sampler.edge_times(cycles)
    assert edges.size == len(cycles) + 1
    measured = [index for index, cycle in enumerate(cycles) if cycle[3]]
    assert min(measured) >= sampler.SKIPPED
    assert sum(1 for cycle in cycles if cycle[0] == "sweep" and cycle[3]) == sampler.PHASE_STEPS
    # a dwell's measured period is exactly one reference period
    for index in measured:
        if cycles[index][0] == "dwell":
            assert edges[index + 1] - edges[index] == approx(REFERENCE, rel=1e-12)


def test_common_offset_takes_the_hold_farthest_from_the_tank_either_way():
    assert sampler.common_offset((0.88, 0.95), 0.9) == approx(0.05)
    assert sampler.common_offset((0.95, 0.88), 0.9) == approx(0.05)
    assert sampler.common_offset((0.70, 0.93), 0.9) == approx(-0.20)
    assert sampler.common_offset((0.93, 0.70), 0.9) == approx(-0.20)


def test_common_offset_of_no_hold_fails():
    with pytest.raises(ValueError):
        sampler.common_offset((), 0.9)
