import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 1.8
PERIOD = 312.5e-12


def square(time, edges, width=5e-9):
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = VDD
    return level


def table(centres, slope=-130e6, vdd=VDD):
    vtune = np.linspace(0.35, vdd - 0.35, 12)
    freq = np.array([centre + slope * (vtune - vdd / 2) for centre in centres])
    return SimpleNamespace(vtune=vtune, freq=freq, steady=[True] * 8, swing=[0.8] * 8)


# BAND SEARCH

def descending(start, step=10):
    return [start - step * code for code in range(8)]


@pytest.mark.parametrize("counts, band", [
    (descending(552), 4),               # band 4 counts 512 exactly
    ([0, 530, 521, 514, 504, 494, 484, 474], 3),   # 514 is nearer than 504
    ([0, 530, 521, 515, 510, 500, 490, 480], 4),   # 510 is nearer than 515
    ([0, 540, 530, 520, 517, 509, 498, 488], 5),   # 509 is nearer than 517
    ([0, 540, 530, 520, 515, 506, 498, 488], 4),   # 515 is nearer than 506
])
def test_search_picks_the_nearer_of_the_bracketing_pair(counts, band):
    assert loop.search_band(counts) == band


def test_search_ties_go_to_the_lower_code():
    assert loop.search_band([0, 540, 530, 520, 517, 507, 497, 487]) == 4


@pytest.mark.parametrize("counts, band", [
    ([515, 507, 489, 479, 469, 459, 449, 439], 0),   # 515 nearer; 2 * 507 - 489 = 525 is not
    ([518, 508, 504, 494, 484, 474, 464, 454], 1),   # 508 nearer; 2 * 508 - 504 = 512 is not
    ([516, 508, 498, 488, 478, 468, 458, 448], 0),   # a tie goes to code 0
])
def test_search_counts_code_zero(counts, band):
    assert loop.search_band(counts) == band


def test_search_ends_at_the_lowest_band():
    assert loop.search_band(descending(600)) == 7


def test_search_needs_eight_counts():
    with pytest.raises(loop.BenchError):
        loop.search_band([512] * 7)


def test_search_reads_only_the_codes_it_needs():
    counts = [0, 530, 521, 514, 504, 494, 484, 474]
    read = []

    def count(code):
        read.append(code)
        return counts[code]

    assert loop.search_band(count) == 3
    assert sorted(set(read)) == [2, 3, 4]


def test_search_reads_code_zero_only_in_its_bracket():
    read = set()

    def count(code):
        read.add(code)
        return counts[code]

    counts = [515, 507, 497, 487, 477, 467, 457, 447]
    assert loop.search_band(count) == 0
    assert read == {0, 1, 2, 4}

    read.clear()
    counts = [535, 525, 515, 505, 495, 485, 475, 465]
    assert loop.search_band(count) == 2
    assert read == {2, 3, 4}


@pytest.mark.parametrize("frequency, count", [(3.2e9, 512), (3.2e9 - 1, 511), (3.21e9, 513),
                                              (1.6e9, 256)])
def test_count_over_the_search_window(frequency, count):
    assert loop.search_count(frequency) == count


def test_count_of_a_garbled_frequency_fails():
    for frequency in (float("nan"), 0.0, -3.2e9):
        with pytest.raises(loop.BenchError):
            loop.search_count(frequency)


# PRESET FROM THE TABLE

@pytest.mark.parametrize("target, expected", [(3.2e9, 0.9), (3.213e9, 0.8), (3.187e9, 1.0)])
def test_vtune_for_a_frequency(target, expected):
    assert loop.vtune_for(table([3.2e9] * 8), 2, target, VDD) == pytest.approx(expected, abs=1e-6)


def test_vtune_outside_the_window_fails():
    with pytest.raises(loop.BenchError):
        loop.vtune_for(table([3.2e9] * 8), 2, 3.3e9, VDD)


# TRIM POINTS

def test_trim_table_runs_through_the_points_in_either_order():
    for points in ([(0.9, 3.21e9), (1.05, 3.192e9)], [(1.05, 3.192e9), (0.9, 3.21e9)]):
        trim = loop.TrimTable(points, VDD)
        assert trim.frequency(0.9) == pytest.approx(3.21e9)
        assert trim.frequency(1.05) == pytest.approx(3.192e9)
        assert trim.kvco(0.95) == pytest.approx(-120e6)
        assert loop.vtune_for(trim, 3, 3.2e9, VDD) == pytest.approx(0.9 + 10e6 / 120e6)
        assert trim.vtune[0] == 0.0 and trim.vtune[-1] == VDD
        # beyond the points the nearest pair's slope runs on
        assert trim.frequency(0.0) == pytest.approx(3.21e9 + 0.9 * 120e6)
        assert trim.freq.shape == (8, trim.vtune.size)


def test_trim_table_keeps_a_bend_between_points():
    trim = loop.TrimTable([(0.8, 3.22e9), (0.9, 3.21e9), (1.0, 3.198e9)], VDD)
    assert trim.kvco(0.85) == pytest.approx(-100e6)
    assert trim.kvco(0.95) == pytest.approx(-120e6)


def test_trim_table_needs_two_distinct_points():
    for points in ([(0.9, 3.2e9)], [(0.9, 3.2e9), (0.9, 3.21e9)], [(0.9, 3.2e9), (1.0, float("nan"))]):
        with pytest.raises(loop.BenchError):
            loop.TrimTable(points, VDD)


# STAND-IN PHASE

@pytest.mark.parametrize("lead", [40e-12, -70e-12])
def test_stand_in_phase_sign(lead):
    instants = 10e-9 * np.arange(1, 6) + 0.6e-9
    start = lead * 3.2e9 - 3.2e9 * instants[0]
    cycles = np.zeros(5)
    phase = loop.standin_phase(instants, cycles, start)
    assert phase == pytest.approx(np.full(5, lead), abs=1e-15)


def test_stand_in_phase_follows_the_integrated_cycles():
    instants = 10e-9 * np.arange(1, 21)
    cycles = -0.01 * np.arange(20)      # 3.125 ps later at every sample
    phase = loop.standin_phase(instants, cycles, 0.1)
    assert np.diff(phase) == pytest.approx(np.full(19, -3.125e-12), abs=1e-16)
    assert phase[0] == pytest.approx(0.1 * PERIOD, abs=1e-16)


def test_stand_in_phase_unwraps_slips():
    instants = 10e-9 * np.arange(1, 101)
    cycles = -np.linspace(0, 1.5, 100)
    phase = loop.standin_phase(instants, cycles, 0.0)
    assert phase[-1] == pytest.approx(-1.5 * PERIOD, abs=1e-15)


def test_stand_in_phase_needs_equal_vectors():
    with pytest.raises(loop.BenchError):
        loop.standin_phase(np.arange(3) * 1e-8, np.zeros(2), 0.0)


# EDGES AND COUNTS

@pytest.mark.parametrize("frequency", [3.0e9, 3.3e9])
def test_frequency_on_another_harmonic_is_counted(frequency):
    instants = 60e-9 + 10e-9 * np.arange(6)
    crossings = np.arange(55e-9, 115e-9, 1 / frequency)
    counted = loop.oscillator_frequency(instants, np.zeros(6), crossings)
    assert counted == pytest.approx(frequency, rel=1e-3)


@pytest.mark.parametrize("drift, expected", [(3.2e-12, 3.2e9 + 1.024e6), (-1.6e-12, 3.2e9 - 0.512e6)])
def test_frequency_from_phase_drift(drift, expected):
    instants = 60e-9 + 10e-9 * np.arange(6)
    phase = 20e-12 + drift * np.arange(6)
    crossings = np.arange(55e-9, 115e-9, 1 / expected)
    assert loop.oscillator_frequency(instants, phase, crossings) == pytest.approx(expected, rel=1e-9)


def test_frequency_needs_a_running_oscillator():
    with pytest.raises(loop.BenchError):
        loop.oscillator_frequency(10e-9 * np.arange(6), np.zeros(6), np.array([1e-12]))


@pytest.mark.parametrize("lag", [90e-12, -230e-12])
def test_divider_offset_sign(lag):
    references = 10e-9 * np.arange(1, 6)
    assert loop.edge_offset(references, references + lag) == pytest.approx(lag, abs=1e-15)


def test_divider_offset_without_edges_fails():
    with pytest.raises(loop.BenchError):
        loop.edge_offset(np.array([]), np.array([1e-8]))


@pytest.mark.parametrize("frequency, count", [(3.2e9, 32), (3.3e9, 33), (3.1e9, 31)])
def test_cycles_between_samples(frequency, count):
    crossings = np.arange(0, 100e-9, 1 / frequency) + 7e-12
    instants = 5e-9 + 10e-9 * np.arange(8)
    assert loop.cycles_between(crossings, instants).tolist() == [count] * 7


# SETTLING AND CORRECTION

def test_ramping_record_is_not_settled():
    instants = 10e-9 * np.arange(80)
    phase = -16e-12 * np.exp(-instants / 1e-6)
    with pytest.raises(loop.BenchError):
        loop.require_settled(loop.settled_figures(instants, phase)[2], "run")


def test_settled_record_passes():
    instants = 10e-9 * np.arange(150)
    phase = 60e-12 * np.exp(-instants / 0.1e-6) + 20e-12
    lock_error, start_error, drift = loop.settled_figures(instants, phase)
    loop.require_settled(drift, "run")
    assert start_error == pytest.approx(60e-12, rel=1e-3)
    assert lock_error < 0.1e-12


# NETLIST AND STATE

def test_stand_ins_take_the_block_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    blocks = [".subckt vco_core vdd vss en p n ib_vco\nM1 p n\n.ends vco_core",
              ".subckt vco_bank p n vtune b0 b1 b2 vvar0 vvar1 vss\nX1 p n\n.ends vco_bank",
              ".subckt coil p n vss\nL1 p n 2n\n.ends coil",
              ".subckt clk_buf vdd vss p n clk_out clk_div ib_buf\nX2 p\n.ends clk_buf",
              ".subckt div_tspc vdd vss clk q\nX3 q\n.ends div_tspc",
              ".subckt div8 vdd vss clk div32\nX4 q\n.ends div8",
              ".subckt sampler p n samp samp_b sp sn vss\nX5 p sp samp vss sw\n.ends sampler"]
    netlist.write_text("\n".join(blocks) + "\n")
    text = loop.settling_cells(tmp_path, netlist).read_text()
    assert "X5 p sp samp vss sw" in text
    assert "X2 p" in text                      # clk_buf stays on transistors
    assert "L1 p n 2n" not in text
    assert ".subckt vco_bank p n vtune b0 b1 b2 vvar0 vvar1 vss" in text
    assert text.count(".subckt vco_bank") == 1


def test_stand_in_for_a_block_that_lost_a_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    names = {"vco_core": "vdd vss en p n ib_vco", "vco_bank": "p n b0 vss", "coil": "p n vss",
             "clk_buf": "vdd vss p n clk_out clk_div ib_buf", "div_tspc": "vdd vss clk q",
             "div8": "vdd vss clk div32"}
    netlist.write_text("".join(f".subckt {n} {p}\n.ends {n}\n" for n, p in names.items()))
    with pytest.raises(loop.BenchError):
        loop.settling_cells(tmp_path, netlist)


def test_missing_block_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler p n samp samp_b sp sn vss\n.ends sampler\n")
    with pytest.raises(loop.BenchError):
        loop.settling_cells(tmp_path, netlist)


def test_clock_state_frees_driven_and_reloaded_nodes():
    settled = {"p": 1.3, "n": 0.6, "vtune": 0.9, "en": 1.8, "b2": 1.8, "ib_pump": 0.6, "sp": 0.7,
               "xcore.gz": 0.7, "xbank.s0p": 0.0, "xbank.s2p": 0.3}
    state = loop.clock_state(settled)
    assert state["p"] == 1.3 and state["xcore.gz"] == 0.7
    assert state["xbank.s0p"] == 0.0 and state["xbank.s2p"] == 0.3
    for free in ("vtune", "en", "b2", "ib_pump", "sp"):
        assert free not in state


def test_settle_deck_starts_in_the_band_at_the_vtune(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil p n vss\nLcoil p mid 2.0n\nRcoil mid n 4.0\n.ends coil\n")
    corner = SimpleNamespace(header="header.spice", netlist=str(netlist), vdd=1.8)
    startup = {"p": 1.3, "n": 0.6, "xbank.s0p": 0.3, "xbank.s0n": 0.31, "xbank.s1p": 0.3,
               "xbank.s1n": 0.31, "xbank.s2p": 0.3, "xbank.s2n": 0.31, "coil:lcoil": 1.7e-3}
    deck = loop.settle_deck(corner, tmp_path / "settle.raw", 3, 1.1, startup)
    assert "Vtune vtune 0 1.1" in deck and "Vb0 b0 0 1.8" in deck and "Vb2 b2 0 0" in deck
    assert ".ic v(xbank.s1p)=0" in deck and ".ic v(xbank.s2p)=0.3" in deck
    assert " uic" in deck and "ic=1.7" in (tmp_path / "settle.cells.spice").read_text()


def test_top_state_names_nodes_as_in_the_analog_top():
    state = loop.top_state({"p": 1.3, "xdiv32.q": 1.8, "div32": 0.0, "ref_clk": 0.0,
                            "vtune": 0.9, "c1": 0.91, "pump_en": 0.0, "coil:lcoil": 1.7e-3})
    assert state == {"xpll.p": 1.3, "xpll.xdiv32.q": 1.8, "div32": 0.0, "ref_clk": 0.0,
                     "vtune": 0.9, "xpll.c1": 0.91, "coil:lcoil": 1.7e-3}


def test_completion_deck_holds_the_pins_without_uic():
    text = ("title\n.include h\nV1 a 0 1\n.ic v(old)=1\n.options klu\n.control\n"
            "tran 1p 10n uic\n.endc\n.end\n")
    deck = loop.completion_deck(text, {"p": 1.25, "xcore.gz": 0.7}, "state.raw")
    assert ".ic v(p)=1.25" in deck and ".ic v(xcore.gz)=0.7" in deck
    assert "v(old)" not in deck and "uic" not in deck and "10n" not in deck
    assert "write state.raw all" in deck and deck.count(".control") == 1
    assert deck.count(".options") == 1


def test_tank_nodes_are_left_free_in_the_operating_point():
    assert loop.tank_node("p") and loop.tank_node("xpll.n") and loop.tank_node("xpll.xcoil.a")
    assert not loop.tank_node("xpll.xcore.gz") and not loop.tank_node("pump_en")


def _trim(divider_phase, end=49e-9, duty=0.5):
    """A trim's tank, reference clock and divider, its reference edges at 10 to 40 ns."""
    time = np.arange(0, end, 2e-12)
    phase = 2 * np.pi * 3.2e9 * time
    reference = square(time, 10e-9 + 10e-9 * np.arange(4), width=5e-9)
    dividers = divider_phase + 10e-9 * np.arange(-1, 6)
    return {"time": time, "v(xpll.p)": 0.9 + 0.4 * np.cos(phase),
            "v(xpll.n)": 0.9 - 0.4 * np.cos(phase), "v(ref_clk)": reference,
            "v(div32)": square(time, dividers, width=10e-9 * duty)}


def test_tank_peaks_fall_on_the_cosine_peaks():
    vectors = _trim(3e-9)
    peaks = loop.tank_peaks(vectors)
    cycles = vectors["time"][peaks] * 3.2e9
    assert np.allclose((cycles + 0.5) % 1 - 0.5, 0, atol=0.01)
    assert peaks.size == pytest.approx(49e-9 * 3.2e9, abs=2)


@pytest.mark.parametrize("divider_phase", [3e-9, 6.2e-9, 8.7e-9, 9.9e-9])
def test_lock_moment_starts_low_before_the_next_divider_edge(divider_phase):
    vectors = _trim(divider_phase)
    index, following = loop.lock_moment(vectors, VDD, 3.2e9)
    moment = vectors["time"][index]
    gap = following - moment
    assert loop.DIVIDER_GAP[0] <= gap <= loop.DIVIDER_GAP[1]
    assert vectors["v(div32)"][index] < VDD / 2
    # after the last reference edge and its sample, on a tank peak
    assert moment > 40e-9 + loop.SAMPLE_SETTLE
    assert (moment * 3.2e9 + 0.5) % 1 - 0.5 == pytest.approx(0, abs=0.01)
    assert (following - divider_phase + 5e-9) % 10e-9 == pytest.approx(5e-9, abs=2e-12)


def test_lock_moment_takes_the_latest_fitting_peak():
    vectors = _trim(9.9e-9)
    index, following = loop.lock_moment(vectors, VDD, 3.2e9)
    # the divider's next edge is at 49.9 ns, beyond the run, and 45.4 ns is the earliest fit
    assert following == pytest.approx(49.9e-9, abs=2e-12)
    assert vectors["time"][index] > 47e-9


def test_lock_moment_without_a_fitting_peak_fails():
    with pytest.raises(loop.BenchError):
        loop.lock_moment(_trim(0.0, end=44e-9), VDD, 3.2e9)
    vectors = _trim(3e-9)
    vectors["v(div32)"] = np.zeros_like(vectors["time"])
    with pytest.raises(loop.BenchError):
        loop.lock_moment(vectors, VDD, 3.2e9)


def test_lock_edge_puts_the_sample_on_the_lock_point_and_meets_the_divider():
    period = 1 / 3.2e9
    zero = 0.05e-9 + period * np.arange(200)
    figures = {"lock_point": 40e-12, "sample_delay": 0.6e-9, "reference_delay": 0.2e-9}
    moment, divider = 25e-9, 27.43e-9
    edge = loop.lock_edge(zero, divider, 3.2e9, moment, figures)
    assert edge >= loop.EDGE_LEAD
    sample = moment + edge + figures["sample_delay"]
    assert (sample - zero[0]) % period == pytest.approx(40e-12, abs=0.1e-12)
    clock = moment + edge + figures["reference_delay"]
    assert abs(clock - divider) <= period / 2 + 1e-15


def test_lock_edge_needs_a_crossing_and_a_divider_edge_after_the_moment():
    period = 1 / 3.2e9
    zero = 0.05e-9 + period * np.arange(200)
    figures = {"lock_point": 40e-12, "sample_delay": 0.6e-9, "reference_delay": 0.2e-9}
    with pytest.raises(loop.BenchError):
        loop.lock_edge(zero, 24e-9, 3.2e9, 25e-9, figures)
    with pytest.raises(loop.BenchError):
        loop.lock_edge(zero[:5], 27e-9, 3.2e9, 25e-9, figures)
    # a divider edge too soon after the moment for any reference edge
    with pytest.raises(loop.BenchError):
        loop.lock_edge(zero, 25.1e-9, 3.2e9, 25e-9, figures)


# REFERENCE STEP

def test_reference_edges_step_from_the_given_cycle():
    edges = loop.reference_edges(3e-9, 6, 3, 55e-12)
    assert np.allclose(np.diff(edges), [10e-9, 10e-9, 10.055e-9, 10e-9, 10e-9], rtol=0, atol=1e-18)
    assert edges[0] == pytest.approx(3e-9)
    back = loop.reference_edges(3e-9, 6, 3, -30e-12)
    assert back[3] - back[2] == pytest.approx(9.97e-9, abs=1e-18)


@pytest.mark.parametrize("first, count, cycle, step", [(0.0, 6, 3, 1e-12), (3e-9, 6, 7, 1e-12),
                                                      (3e-9, 0, 0, 1e-12), (3e-9, 6, 3, 5e-9)])
def test_garbled_reference_edges_fail(first, count, cycle, step):
    with pytest.raises(loop.BenchError):
        loop.reference_edges(first, count, cycle, step)


def test_reference_source_rises_at_each_edge():
    edges = loop.reference_edges(3e-9, 4, 2, 30e-12)
    text = loop.pulse_points(edges, loop.REFERENCE_RISE, loop.REFERENCE_HIGH, VDD)
    values = [float(field) for field in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    time = np.linspace(0, 40e-9, 400001)
    wave = np.interp(time, times, levels)
    rising = time[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert np.allclose(rising, edges + loop.REFERENCE_RISE / 2, atol=2e-13)
    falling = time[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    assert np.allclose(falling - rising, loop.REFERENCE_RISE + loop.REFERENCE_HIGH, atol=2e-13)


def test_overlapping_pulses_fail():
    with pytest.raises(loop.BenchError):
        loop.pulse_points(np.array([1e-9, 3e-9]), 100e-12, 4.9e-9, VDD)


def test_deck_arms_both_pumps_from_the_operating_point(tmp_path):
    corner = SimpleNamespace(header="header.spice", vdd=VDD)
    text = loop.deck(corner, "cells.spice", 3, 40e-9, np.array([3e-9, 13e-9]), armed=True)
    assert f"Vpump pump_en 0 {VDD}" in text and f"Vhelper fll_en 0 {VDD}" in text
    assert "Vreference reference 0 PWL(" in text
    text = loop.deck(corner, "cells.spice", 3, 40e-9)
    assert "Vpump pump_en 0 0" in text and "Vreference reference 0 0" in text


# STARTING STATE IN LOCK

def test_whole_deck_state_frees_the_pumps_and_holds_lock():
    trim = {"xpll.p": 1.3, "xpll.xpump.s1": 0.2, "xpll.xcp.dump_t": 0.9, "xpll.xref.x1": 1.8,
            "xpll.samp": 0.0, "xpll.gate": 1.8, "ref_clk": 0.0, "xpll.sp": 0.5, "xpll.sn": 1.2,
            "vtune": 0.95, "xpll.c1": 0.95, "xpll.xfilter.r1": 0.95, "div32": 0.0,
            "coil:lcoil": 1.7e-3}
    state = loop.whole_deck_state(trim, {"xpll.sp": 0.91, "xpll.sn": 0.93})
    assert state["xpll.sp"] == 0.91 and state["xpll.sn"] == 0.93
    assert state["xpll.p"] == 1.3 and state["vtune"] == 0.95 and state["xpll.xfilter.r1"] == 0.95
    assert state["xpll.xpfd.up_raw"] == 0 and state["xpll.xpfd.dn_raw"] == 0
    assert state["coil:lcoil"] == 1.7e-3
    for free in ("xpll.xpump.s1", "xpll.xcp.dump_t", "xpll.xref.x1", "xpll.samp", "xpll.gate",
                 "ref_clk"):
        assert free not in state
    with pytest.raises(loop.BenchError):
        loop.whole_deck_state(trim, {"xpll.sp": 0.91})


def test_held_level_in_lock_is_the_last_hold():
    time = np.arange(0, 30e-9, 10e-12)
    instants = np.array([5.45e-9, 15.45e-9, 25.45e-9])
    held = np.where(time < instants[1], 0.5, 0.7)
    vectors = {"time": time, "v(xpll.sp)": held, "v(xpll.sn)": 1.6 - held}
    levels = loop.held_in_lock(vectors, instants)
    assert levels["xpll.sp"] == pytest.approx(0.7) and levels["xpll.sn"] == pytest.approx(0.9)
    with pytest.raises(loop.BenchError):
        loop.held_in_lock(vectors, instants[:1])


def test_level_before_takes_whole_tank_cycles():
    time = np.arange(0, 10e-9, 1e-12)
    ripple = 0.9 + 0.017 * np.sin(2 * np.pi * 3.2e9 * time)
    vectors = {"time": time, "v(vtune)": ripple}
    zero = np.arange(0, 10e-9, 1 / 3.2e9)
    assert loop.level_before(vectors, "v(vtune)", 8e-9, zero=zero) == pytest.approx(0.9, abs=1e-5)
    assert abs(loop.level_before(vectors, "v(vtune)", 8.1e-9) - 0.9) > 1e-4
    with pytest.raises(loop.BenchError):
        loop.level_before(vectors, "v(vtune)", 8e-9, span=0.2e-9, zero=zero)


def test_helper_pulses_fail_the_run():
    time = np.arange(0, 50e-9, 10e-12)
    quiet = {"time": time, "v(xpll.up)": np.zeros_like(time), "v(xpll.dn)": np.zeros_like(time)}
    loop.require_quiet_helper(quiet, VDD, 1e-9, 49e-9, "settling run")
    for name in ("v(xpll.up)", "v(xpll.dn)"):
        pulsed = dict(quiet)
        pulsed[name] = square(time, [20e-9], width=0.3e-9)
        assert loop.helper_pulses(pulsed, VDD, 1e-9, 49e-9) == 1
        with pytest.raises(loop.BenchError):
            loop.require_quiet_helper(pulsed, VDD, 1e-9, 49e-9, "settling run")


def _creeping_trim(change):
    time = np.arange(0, loop.TRIM_EDGE + 40e-9, 1 / 3.2e9 / 50)
    swing = 0.8 * (1 + change * (time - loop.TRIM_EDGE) / 10e-9)
    return {"time": time, "v(xpll.p)": 0.9 + swing / 2 * np.sin(2 * np.pi * 3.2e9 * time),
            "v(xpll.n)": 0.9 - swing / 2 * np.sin(2 * np.pi * 3.2e9 * time)}


@pytest.mark.parametrize("change, fails", [(0.0, False), (0.5e-4, False), (-0.5e-4, False),
                                           (4e-4, True), (-4e-4, True)])
def test_a_hold_whose_swing_still_moves_fails(change, fails):
    trend = loop.swing_trend_before(_creeping_trim(change), loop.TRIM_EDGE + 35e-9)
    assert trend == pytest.approx(change, abs=1e-5)
    if fails:
        with pytest.raises(loop.BenchError):
            loop.require_steady_swing(trend)
    else:
        loop.require_steady_swing(trend)


def test_swing_trend_reads_only_the_periods_before_the_last_edge():
    vectors = _creeping_trim(0.0)
    late = vectors["time"] > loop.TRIM_EDGE + 35e-9
    for name, sign in (("v(xpll.p)", 1), ("v(xpll.n)", -1)):
        vectors[name] = np.where(late, 0.9 + sign * 0.3 * np.sin(2 * np.pi * 3.2e9 * vectors["time"]),
                                 vectors[name])
    assert abs(loop.swing_trend_before(vectors, loop.TRIM_EDGE + 35e-9)) < 1e-5


def test_model_record_refuses_an_error_beyond_the_track_limit(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.model_record({}, 3, 200e-12, 0.9, 0.9, 30e-12, 40, tmp_path)
    with pytest.raises(loop.BenchError):
        loop.model_record({}, 3, 130e-12, 0.9, 0.9, 30e-12, 40, tmp_path)


def test_tank_swing_reads_the_peak_after_the_first_reference_edge():
    time = np.arange(0, loop.TRIM_EDGE + 20e-9, 5e-12)
    amplitude = np.where(time > loop.TRIM_EDGE, 0.8, 1.6)
    vectors = {"time": time, "v(xpll.p)": 0.9 + amplitude / 2 * np.sin(2 * np.pi * 3.2e9 * time),
               "v(xpll.n)": 0.9 - amplitude / 2 * np.sin(2 * np.pi * 3.2e9 * time)}
    assert loop.tank_swing(vectors) == pytest.approx(0.8, rel=1e-3)


def test_tank_swing_without_a_tank_after_the_edge_fails():
    time = np.linspace(0, loop.TRIM_EDGE * 0.5, 10)
    vectors = {"time": time, "v(xpll.p)": np.ones(10), "v(xpll.n)": np.zeros(10)}
    with pytest.raises(loop.BenchError):
        loop.tank_swing(vectors)
