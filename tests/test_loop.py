import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 1.8


def square(time, edges, width=5e-9):
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = VDD
    return level


@pytest.mark.parametrize("drift, expected", [(3.2e-12, 3.2e9 + 1.024e6), (-1.6e-12, 3.2e9 - 0.512e6)])
def test_frequency_from_phase_drift(drift, expected):
    instants = 60e-9 + 10e-9 * np.arange(6)
    phase = 20e-12 + drift * np.arange(6)
    crossings = np.arange(55e-9, 115e-9, 1 / expected)
    assert loop.oscillator_frequency(instants, phase, crossings) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency", [3.0e9, 3.3e9])
def test_frequency_on_another_harmonic_is_counted(frequency):
    instants = 60e-9 + 10e-9 * np.arange(6)
    crossings = np.arange(55e-9, 115e-9, 1 / frequency)
    counted = loop.oscillator_frequency(instants, np.zeros(6), crossings)
    assert counted == pytest.approx(frequency, rel=1e-3)


def test_frequency_needs_three_samples():
    with pytest.raises(loop.BenchError):
        loop.oscillator_frequency(np.array([0.0, 1e-8]), np.zeros(2), np.arange(0, 2e-8, 3e-10))


def test_frequency_needs_a_running_oscillator():
    with pytest.raises(loop.BenchError):
        loop.oscillator_frequency(10e-9 * np.arange(6), np.zeros(6), np.array([1e-12]))


@pytest.mark.parametrize("lag", [90e-12, -230e-12])
def test_divider_offset_sign(lag):
    time = np.arange(0, 60e-9, 1e-12)
    references = 10e-9 * np.arange(1, 6)
    vectors = {"time": time, "v(ref_clk)": square(time, references),
               "v(div32)": square(time, references + lag)}
    offset = loop.helper_offset(vectors, VDD, after=5e-9)
    assert offset == pytest.approx(lag, abs=2e-12)


def test_divider_offset_of_the_first_edge_only():
    time = np.arange(0, 60e-9, 1e-12)
    references = 10e-9 * np.arange(1, 6)
    dividers = references + np.array([50e-12, 400e-12, 400e-12, 400e-12, 400e-12])
    vectors = {"time": time, "v(ref_clk)": square(time, references), "v(div32)": square(time, dividers)}
    assert loop.helper_offset(vectors, VDD, 5e-9, edges=1) == pytest.approx(50e-12, abs=2e-12)
    assert loop.helper_offset(vectors, VDD, 5e-9) == pytest.approx(400e-12, abs=2e-12)


def test_divider_offset_without_reference_fails():
    time = np.arange(0, 30e-9, 1e-12)
    vectors = {"time": time, "v(ref_clk)": np.zeros_like(time), "v(div32)": square(time, [10e-9])}
    with pytest.raises(loop.BenchError):
        loop.helper_offset(vectors, VDD, after=0.0)


def test_stand_in_replaces_only_the_named_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil p n vss\nL1 p n 2n\n.ends coil\n"
                       ".subckt sampler p n samp sp sn vss\nX1 p sp samp vss sw\n.ends sampler\n")
    text = loop.cells(tmp_path, netlist, ["sampler"]).read_text()
    assert "L1 p n 2n" in text
    assert "X1 p sp samp vss sw" not in text
    assert text.count(".subckt sampler") == 1


def test_unknown_stand_in_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    with pytest.raises(loop.BenchError):
        loop.cells(tmp_path, netlist, ["nosuchblock"])
