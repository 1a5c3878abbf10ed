import re
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmeas  # noqa: E402
import spice  # noqa: E402
import vco_start  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

F0 = 3.2e9
STEP = 6.25e-12


def _time(stop):
    return np.arange(0, stop, STEP)


def _oscillator(time, amplitude, phase, enable_at=10e-9):
    """Vectors of a bench run with the given differential envelope and phase."""
    vdiff = amplitude * np.sin(phase)
    return {
        "time": time,
        "v(en)": np.where(time < enable_at, 0.0, 1.8),
        "v(p)": 0.9 + vdiff / 2,
        "v(n)": 0.9 - vdiff / 2,
        "i(vdd)": np.full(time.size, -1.6e-3),
        "v(b0)": np.zeros(time.size),
        "v(b1)": np.zeros(time.size),
        "v(b2)": np.full(time.size, 1.8),
    }


def _write_raw(path, vectors):
    names = list(vectors)
    points = vectors[names[0]].size
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


# ENVELOPE

def test_amplitude_of_a_steady_sine():
    time = _time(20e-9)
    _, amplitude = vco_start.cycle_amplitude(time, 0.8 * np.sin(2 * np.pi * F0 * time + 0.3))
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_amplitude_ignores_a_dc_offset():
    time = _time(20e-9)
    _, amplitude = vco_start.cycle_amplitude(time, 0.05 + 0.8 * np.sin(2 * np.pi * F0 * time + 0.3))
    assert amplitude == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("depth", [0.01, 0.03, 0.3])
def test_ripple_of_an_am_sine(depth):
    time = _time(100e-9)
    envelope = 0.8 * (1 + depth * np.sin(2 * np.pi * 20e6 * time))
    _, amplitude = vco_start.cycle_amplitude(time, envelope * np.sin(2 * np.pi * F0 * time))
    mean, ripple = vco_start.ripple_percent(amplitude)
    assert mean == pytest.approx(0.8, rel=0.01)
    assert ripple == pytest.approx(100 * depth, rel=0.05)


def test_ripple_is_the_same_whichever_end_is_high():
    rising = vco_start.ripple_percent([0.78, 0.80, 0.82])
    falling = vco_start.ripple_percent([0.82, 0.80, 0.78])
    assert rising == pytest.approx(falling)
    assert rising[1] == pytest.approx(2.5)


def test_ripple_of_too_few_points_fails():
    with pytest.raises(MeasureError):
        vco_start.ripple_percent([0.8])
    with pytest.raises(MeasureError):
        vco_start.ripple_percent([0.8, np.nan])


def test_a_flat_signal_has_no_envelope():
    time = _time(20e-9)
    with pytest.raises(MeasureError):
        vco_start.cycle_amplitude(time, np.full(time.size, 0.1))


# FREQUENCY

@pytest.mark.parametrize("deviation", [0.1e6, 1e6, 12e6])
def test_wander_of_an_fm_sine(deviation):
    time = _time(100e-9)
    modulation = 10e6
    phase = 2 * np.pi * F0 * time + deviation / modulation * np.sin(2 * np.pi * modulation * time)
    rising = loopmeas.crossings(time, np.sin(phase), 0.0)
    mean, wander = vco_start.frequency_wander(rising)
    assert mean == pytest.approx(F0, rel=1e-4)
    assert wander == pytest.approx(deviation, rel=0.05)


def test_wander_of_a_steady_sine_is_small():
    time = _time(100e-9)
    rising = loopmeas.crossings(time, np.sin(2 * np.pi * F0 * time + 1.0), 0.0)
    assert vco_start.frequency_wander(rising)[1] < 5e3


def test_wander_needs_enough_edges():
    with pytest.raises(MeasureError):
        vco_start.frequency_wander(np.arange(10) / F0)


# FIGURES OF A RUN

def test_figures_of_a_settled_run():
    time = _time(300e-9)
    envelope = 0.8 * np.clip((time - 10e-9) / 100e-9, 0, 1)
    vectors = _oscillator(time, envelope, 2 * np.pi * F0 * time)
    values, settled = vco_start.figures(vectors)
    assert settled
    assert values["startup_ns"] == pytest.approx(90, abs=1)
    assert values["swing_vpk"] == pytest.approx(0.8, rel=0.01)
    assert values["swing_ripple_pct"] < 0.2
    assert values["freq_ghz"] == pytest.approx(3.2, rel=1e-4)
    assert values["tank_dc_v"] == pytest.approx(0.9, rel=1e-3)
    assert values["core_ma"] == pytest.approx(1.6, rel=1e-3)


def test_a_squegging_run_has_not_settled():
    time = _time(300e-9)
    envelope = 0.8 * (1 + 0.4 * np.sin(2 * np.pi * 20e6 * time)) * (time > 10e-9)
    values, settled = vco_start.figures(_oscillator(time, envelope, 2 * np.pi * F0 * time))
    assert not settled
    assert values["swing_ripple_pct"] == pytest.approx(40, rel=0.05)


def test_a_run_still_starting_in_its_window_has_not_settled():
    time = _time(300e-9)
    envelope = 0.8 * np.clip((time - 10e-9) / 270e-9, 0, 1)
    _, settled = vco_start.figures(_oscillator(time, envelope, 2 * np.pi * F0 * time))
    assert not settled


def test_a_dead_oscillator_fails():
    time = _time(300e-9)
    vectors = _oscillator(time, np.full(time.size, 0.01), 2 * np.pi * F0 * time)
    with pytest.raises(MeasureError):
        vco_start.figures(vectors)


def test_a_run_shorter_than_its_window_fails():
    time = _time(80e-9)
    with pytest.raises(MeasureError):
        vco_start.figures(_oscillator(time, np.full(time.size, 0.8), 2 * np.pi * F0 * time))


def test_figures_from_a_raw_file(tmp_path):
    time = _time(300e-9)
    vectors = _oscillator(time, np.full(time.size, 0.8) * (time > 10e-9), 2 * np.pi * F0 * time)
    path = tmp_path / "run.raw"
    _write_raw(path, vectors)
    values, settled = vco_start.figures(loopmeas.read_raw(path, vco_start.SAVED))
    assert settled
    assert values["swing_vpk"] == pytest.approx(0.8, rel=1e-3)


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: test\nNo. Points: 10\nBinary:\n" + struct.pack("<3d", 1, 2, 3))
    with pytest.raises(MeasureError):
        loopmeas.read_raw(path, vco_start.SAVED)
    with pytest.raises(MeasureError):
        loopmeas.read_raw(tmp_path / "missing.raw", vco_start.SAVED)


# DECKS

HEADER = """* tt
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.temp 27
.param vdd=1.8
"""


def test_skewed_header_moves_only_the_transistors():
    text = vco_start.skewed_header(HEADER, "sf")
    assert "parameters_fet_sf.spice" in text
    assert "corners/sf.spice" in text and "corners/sf/specialized_cells" in text
    assert "parameters_res_nom.spice" in text and ".temp 27" in text
    assert "_tt" not in text


def test_skewed_header_of_another_corner_fails():
    with pytest.raises(spice.BenchError):
        vco_start.skewed_header(HEADER.replace("_tt", "_ss"), "fs")


def test_deck_takes_the_corner_header_and_cells():
    text = vco_start.deck_for(vco_start.DECK.read_text(), "h.spice", "cells.spice", "/run/x.raw")
    lines = text.splitlines()
    assert lines[1:3] == [".include h.spice", ".include cells.spice"]
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)
    assert sum(line.startswith(".include") for line in lines) == 2
    assert "/run/x.raw" in text and vco_start.RAW_NAME not in text


def test_deck_without_a_library_line_fails():
    with pytest.raises(spice.BenchError):
        vco_start.deck_for("title\n.include x\nwrite vco_startup.raw\n", "h", "c", "r")


# BENCH

def test_bench_without_a_signoff_corner_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert vco_start.main([]) == 1


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert vco_start.main([]) == 1


# BAND CHANGE

def _bits(time, first, changes):
    """Bit vectors of a bank code that starts at first and changes with 100 ps edges."""
    vectors = {}
    for weight, name in enumerate(vco_start.BITS):
        level = np.full(time.size, 1.8 * ((first >> weight) & 1))
        for edge, code in changes:
            ramp = np.clip((time - edge) / 100e-12, 0, 1)
            level = level * (1 - ramp) + 1.8 * ((code >> weight) & 1) * ramp
        vectors[name] = level
    return vectors


def _band_step(time, edge, swing=(0.8, 0.8), frequency=(F0, F0), decay=5e-9, overshoot=0.0):
    """A sine whose swing and frequency move at the edge and then settle exponentially."""
    after = np.clip(time - edge, 0, None)
    tail = np.exp(-after / decay) * (time >= edge)
    envelope = np.where(time < edge, swing[0], swing[1] * (1 + overshoot * tail))
    instant = np.where(time < edge, frequency[0],
                       frequency[1] + (frequency[0] - frequency[1]) * tail)
    phase = 2 * np.pi * np.cumsum(instant) * STEP
    return envelope * np.sin(phase)


def test_band_changes_are_decoded_with_their_direction():
    time = _time(200e-9)
    vectors = {"time": time, "v(en)": np.full(time.size, 1.8)}
    vectors |= _bits(time, 4, [(50e-9, 0), (120e-9, 7)])
    changes = vco_start.band_changes(vectors)
    assert [(before, after) for _, before, after in changes] == [(4, 0), (0, 7)]
    assert changes[0][0] == pytest.approx(50e-9, abs=0.1e-9)
    assert changes[1][0] == pytest.approx(120e-9, abs=0.1e-9)
    assert [vco_start.direction(b, a) for _, b, a in changes] == ["up", "down"]


def test_band_changes_need_every_bit():
    time = _time(50e-9)
    vectors = {"time": time, "v(en)": np.full(time.size, 1.8)}
    vectors |= _bits(time, 4, [])
    vectors["v(b1)"] = vectors["v(b1)"][:-5]
    with pytest.raises(MeasureError):
        vco_start.band_changes(vectors)


@pytest.mark.parametrize("decay", [3e-9, 6e-9])
def test_settle_of_a_swing_overshoot(decay):
    time = _time(150e-9)
    vdiff = _band_step(time, 20e-9, swing=(0.8, 0.8), decay=decay, overshoot=0.5)
    settle, swing, frequency = vco_start.band_settle(time, vdiff, 20e-9, time[-1])
    # 50% down to 2% takes ln(25) decays
    assert settle == pytest.approx(decay * np.log(25), abs=0.5e-9)
    assert swing == pytest.approx(0.8, rel=1e-3)
    assert frequency == pytest.approx(F0, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_of_a_frequency_step_either_way(sign):
    time = _time(150e-9)
    final = F0 + sign * 100e6
    vdiff = _band_step(time, 20e-9, frequency=(F0, final), decay=4e-9)
    settle, _, frequency = vco_start.band_settle(time, vdiff, 20e-9, time[-1])
    # 100 MHz down to 0.2 MHz takes ln(500) decays, judged at the middle of 16-cycle windows
    assert settle == pytest.approx(4e-9 * np.log(500), abs=2e-9)
    assert frequency == pytest.approx(final, abs=20e3)


def test_settle_is_read_from_the_edge():
    time = _time(150e-9)
    vdiff = _band_step(time, 20e-9, decay=5e-9, overshoot=0.5)
    early = vco_start.band_settle(time, vdiff, 10e-9, time[-1])[0]
    assert early == pytest.approx(vco_start.band_settle(time, vdiff, 20e-9, time[-1])[0] + 10e-9,
                                  abs=0.5e-9)


def test_a_steady_band_settles_at_once():
    time = _time(100e-9)
    vdiff = _band_step(time, 20e-9)
    assert vco_start.band_settle(time, vdiff, 20e-9, time[-1])[0] < 0.5e-9


def test_settle_needs_its_final_window():
    time = _time(100e-9)
    vdiff = _band_step(time, 20e-9, decay=5e-9, overshoot=0.5)
    with pytest.raises(MeasureError):
        vco_start.band_settle(time, vdiff, 80e-9, time[-1])
    with pytest.raises(MeasureError):
        vco_start.band_settle(time, vdiff, 20e-9, 120e-9)
    with pytest.raises(MeasureError):
        vco_start.band_settle(time, np.zeros(time.size), 20e-9, time[-1])


def test_run_figures_of_a_band_change_run():
    time = _time(400e-9)
    envelope = 0.8 * np.clip((time - 10e-9) / 50e-9, 0, 1)
    vectors = _oscillator(time, envelope, 2 * np.pi * F0 * time)
    vdiff = _band_step(time, 200e-9, swing=(0.8, 0.8), decay=5e-9, overshoot=0.5)
    down = _band_step(time, 300e-9, swing=(0.8, 0.8), decay=2e-9, overshoot=-0.5)
    vdiff = np.where(time < 300e-9, vdiff, down) * (time > 10e-9) * envelope / 0.8
    vectors["v(p)"] = 0.9 + vdiff / 2
    vectors["v(n)"] = 0.9 - vdiff / 2
    vectors |= _bits(time, 4, [(200e-9, 0), (300e-9, 7)])
    values, settled = vco_start.run_figures(vectors)
    assert settled
    assert values["swing_vpk"] == pytest.approx(0.8, rel=1e-3)
    assert values["band_settle_up_ns"] == pytest.approx(5 * np.log(25), abs=0.5)
    assert values["band_settle_down_ns"] == pytest.approx(2 * np.log(25), abs=0.5)


def test_steady_window_ends_before_the_bit_ramp():
    time = _time(400e-9)
    vectors = _oscillator(time, np.full(time.size, 0.8) * (time > 10e-9), 2 * np.pi * F0 * time)
    vectors |= _bits(time, 4, [(200e-9, 0), (300e-9, 7)])
    # a phase kick where the ramp of the first change starts, 50 ps before its code flips
    phase = 2 * np.pi * F0 * time + 0.05 * (time >= 200e-9)
    vdiff = 0.8 * (time > 10e-9) * np.sin(phase)
    vectors["v(p)"], vectors["v(n)"] = 0.9 + vdiff / 2, 0.9 - vdiff / 2
    values, _ = vco_start.run_figures(vectors)
    assert values["freq_wander_mhz"] < 0.01


def test_two_changes_the_same_way_fail():
    time = _time(300e-9)
    vectors = _oscillator(time, np.full(time.size, 0.8) * (time > 10e-9), 2 * np.pi * F0 * time)
    vectors |= _bits(time, 7, [(150e-9, 4), (220e-9, 0)])
    with pytest.raises(MeasureError):
        vco_start.run_figures(vectors)


def _band_change_run(time):
    """A run that starts, holds band 4, steps up to band 0 at 200 ns and down to band 7 at 300 ns."""
    envelope = 0.8 * np.clip((time - 10e-9) / 50e-9, 0, 1)
    vectors = _oscillator(time, envelope, 2 * np.pi * F0 * time)
    up = _band_step(time, 200e-9, decay=4e-9, overshoot=0.5)
    down = _band_step(time, 300e-9, decay=2e-9, overshoot=-0.5)
    vdiff = np.where(time < 300e-9, up, down) * envelope / 0.8
    vectors["v(p)"] = 0.9 + vdiff / 2
    vectors["v(n)"] = 0.9 - vdiff / 2
    vectors |= _bits(time, 4, [(200e-9, 0), (300e-9, 7)])
    return vectors


def _printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_figures_of_finished_runs(tmp_path, capsys):
    path = tmp_path / "vco_startup.raw"
    _write_raw(path, _band_change_run(_time(400e-9)))
    assert vco_start.main(["--raw", str(path)]) == 0
    printed = _printed(capsys.readouterr().out)
    assert printed["band_settle_up_ns"] == pytest.approx(4 * np.log(25), abs=0.5)
    assert printed["band_settle_down_ns"] == pytest.approx(2 * np.log(25), abs=0.5)
    assert printed["swing_vpk"] == pytest.approx(0.8, rel=1e-3)


def test_a_missing_or_garbled_finished_run_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: test\nNo. Points: 10\nBinary:\n" + struct.pack("<3d", 1, 2, 3))
    assert vco_start.main(["--raw", str(garbled)]) == 1
    assert vco_start.main(["--raw", str(tmp_path / "missing.raw")]) == 1


# BLOCK DECK

def _pwl_code(text, at):
    """Bank code of the block deck at a time, from the PWL sources of its three bits."""
    code = 0
    for weight in range(3):
        match = re.search(rf"^Vb{weight} b{weight} 0 pwl\(([^)]*)\)", text, re.M)
        assert match, f"Vb{weight} is not a PWL source"
        words = match.group(1).replace("{vdd}", "1.8").split()
        points = [(_number(t), _number(v)) for t, v in zip(words[::2], words[1::2])]
        times, levels = zip(*points)
        code += int(np.interp(at, times, levels) > 0.9) << weight
    return code


def _number(word):
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_block_deck_changes_band_after_its_steady_window():
    text = vco_start.DECK.read_text()
    window = [_number(value) for value in re.findall(r"to=(\S+)", text)]
    assert window and len(set(window)) == 1
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)[:-1]) * 1e-9
    times = np.arange(0, stop, 1e-9)
    codes = [_pwl_code(text, at) for at in times]
    changes = [(times[k + 1], codes[k], codes[k + 1]) for k in range(len(codes) - 1)
               if codes[k + 1] != codes[k]]
    assert [(before, after) for _, before, after in changes] == [(4, 0), (0, 7)]
    assert changes[0][0] >= window[0]
    # each change keeps the final window and at least the settling limit after it
    ends = [changes[1][0], stop]
    for (edge, _, _), end in zip(changes, ends):
        assert end - edge >= vco_start.FINAL_WINDOW + 60e-9
    for name in vco_start.SAVED[1:]:
        assert name in text.split("write vco_startup.raw")[1].splitlines()[0].lower()


# SKEWED RUNS

def test_start_only_holds_the_band_and_cuts_the_run():
    text = vco_start.start_only(vco_start.DECK.read_text(), 500e-9)
    assert re.search(r"^Vb0 b0 0 0$", text, re.M) and re.search(r"^Vb2 b2 0 \{vdd\}$", text, re.M)
    assert re.search(r"^tran 12.5p 500n 0 12.5p$", text, re.M)
    assert "pwl(0 0 700n" not in text.lower() and "meas " not in text
    assert "write vco_startup.raw" in text and ".endc" in text


def test_start_only_needs_the_band_schedule():
    text = vco_start.DECK.read_text()
    with pytest.raises(MeasureError):
        vco_start.start_only(re.sub(r"^Vb1 .*$", "Vb1 b1 0 0", text, flags=re.M), 500e-9)
    with pytest.raises(MeasureError):
        vco_start.start_only(re.sub(r"^tran .*$", "", text, flags=re.M), 500e-9)
    with pytest.raises(MeasureError):
        vco_start.start_only(re.sub(r"^tran .*$", "tran 6.25p 900n", text, flags=re.M), 500e-9)


def test_moved_earlier_shifts_the_band_changes_and_the_end():
    text = vco_start.moved_earlier(vco_start.DECK.read_text(), 200e-9)
    assert re.search(r"^Vb2 b2 0 pwl\(0 \{vdd\} 500n \{vdd\} 500\.1n 0 600n 0 600\.1n \{vdd\}\)$",
                     text, re.M)
    assert re.search(r"^Vb0 b0 0 pwl\(0 0 600n 0 600\.1n \{vdd\}\)$", text, re.M)
    assert re.search(r"^tran 6.25p 700n 0 6.25p$", text, re.M) and "meas " not in text
    assert vco_start.moved_earlier(vco_start.DECK.read_text(), 0.0) == vco_start.DECK.read_text()


def test_moved_earlier_refuses_a_shift_past_an_event():
    with pytest.raises(MeasureError):
        vco_start.moved_earlier(vco_start.DECK.read_text(), 750e-9)


# BAND RETURN

def _recovery(time, edges, swings, decays, start=0.8):
    """Envelope that settles at start before the first edge, then moves after each edge to the
    dip or peak given by its swing pair and recovers exponentially to the pair's final value."""
    envelope = np.full(time.size, start)
    for edge, (first, final), decay in zip(edges, swings, decays):
        after = time >= edge
        envelope[after] = final + (first - final) * np.exp(-(time[after] - edge) / decay)
    return envelope


def _return_run(time, edges, codes, swings, decays):
    envelope = _recovery(time, edges, swings, decays)
    vectors = _oscillator(time, envelope, 2 * np.pi * F0 * time, enable_at=0.0)
    vectors |= _bits(time, 0, list(zip(edges, codes)))
    return vectors


@pytest.mark.parametrize("decay", [10e-9, 20e-9])
def test_return_of_a_collapsed_swing(decay):
    time = _time(200e-9)
    envelope = _recovery(time, [20e-9], [(0.3, 0.6)], [decay])
    vdiff = envelope * np.sin(2 * np.pi * F0 * time)
    back, swing = vco_start.band_return(time, vdiff, 20e-9, time[-1])
    # 0.3 V short of 0.6 V down to 10% takes ln(5) decays
    assert back == pytest.approx(decay * np.log(5), abs=0.6e-9)
    assert swing == pytest.approx(0.6, rel=1e-3)


def test_return_of_an_overshoot():
    time = _time(200e-9)
    envelope = _recovery(time, [20e-9], [(1.2, 0.8)], [15e-9])
    vdiff = envelope * np.sin(2 * np.pi * F0 * time)
    back, _ = vco_start.band_return(time, vdiff, 20e-9, time[-1])
    # 50% over down to 10% takes ln(5) decays
    assert back == pytest.approx(15e-9 * np.log(5), abs=0.6e-9)


def test_return_within_the_tolerance_at_once():
    time = _time(150e-9)
    envelope = _recovery(time, [20e-9], [(0.76, 0.8)], [20e-9])
    vdiff = envelope * np.sin(2 * np.pi * F0 * time)
    assert vco_start.band_return(time, vdiff, 20e-9, time[-1])[0] == 0.0


def test_return_of_a_dead_or_unsettled_band_fails():
    time = _time(150e-9)
    dead = _recovery(time, [20e-9], [(0.8, 0.0)], [2e-9])
    with pytest.raises(MeasureError):
        vco_start.band_return(time, dead * np.sin(2 * np.pi * F0 * time), 20e-9, time[-1])
    slow = _recovery(time, [20e-9], [(0.3, 0.8)], [200e-9])
    with pytest.raises(MeasureError):
        vco_start.band_return(time, slow * np.sin(2 * np.pi * F0 * time), 20e-9, time[-1])
    garbled = 0.8 * np.sin(2 * np.pi * F0 * time)
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        vco_start.band_return(time, garbled, 20e-9, time[-1])


@pytest.mark.parametrize("decays", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_return_figures_take_the_worst_step_either_order(decays):
    time = _time(400e-9)
    vectors = _return_run(time, [100e-9, 250e-9], [7, 0], [(0.3, 0.6), (1.2, 0.8)], decays)
    values = vco_start.return_figures(vectors)
    slow = max(decays)
    assert values["band_return_ns"] == pytest.approx(slow * np.log(5) * 1e9, abs=0.6)
    assert values["band_return_0_to_7_ns"] == pytest.approx(decays[0] * np.log(5) * 1e9, abs=0.6)
    assert values["band_return_7_to_0_ns"] == pytest.approx(decays[1] * np.log(5) * 1e9, abs=0.6)
    assert values["band_return_from_vpk"] == pytest.approx(0.8, rel=1e-3)


def test_return_figures_need_band_0_settled_first():
    time = _time(400e-9)
    vectors = _return_run(time, [100e-9, 250e-9], [7, 0], [(0.3, 0.6), (1.2, 0.8)],
                          [10e-9, 10e-9])
    vectors |= _bits(time, 4, [(100e-9, 7), (250e-9, 0)])
    with pytest.raises(MeasureError):
        vco_start.return_figures(vectors)
    rising = _return_run(time, [100e-9, 250e-9], [7, 0], [(0.3, 0.6), (1.2, 0.8)],
                         [10e-9, 10e-9])
    vdiff = (rising["v(p)"] - rising["v(n)"]) * np.where(time < 100e-9, time / 100e-9, 1.0)
    rising["v(p)"], rising["v(n)"] = 0.9 + vdiff / 2, 0.9 - vdiff / 2
    with pytest.raises(MeasureError):
        vco_start.return_figures(rising)


def test_return_figures_of_a_garbled_run_fail():
    time = _time(400e-9)
    vectors = _return_run(time, [100e-9, 250e-9], [7, 0], [(0.3, 0.6), (1.2, 0.8)],
                          [10e-9, 10e-9])
    del vectors["v(b2)"]
    with pytest.raises((MeasureError, KeyError)):
        vco_start.return_figures(vectors)


def test_return_figures_from_a_raw_file(tmp_path, capsys):
    path = tmp_path / "vco_band_return.raw"
    _write_raw(path, _return_run(_time(400e-9), [100e-9, 250e-9], [7, 0],
                                 [(0.3, 0.6), (1.2, 0.8)], [10e-9, 20e-9]))
    assert vco_start.main(["--raw", str(path), "--band-return"]) == 0
    printed = _printed(capsys.readouterr().out)
    assert printed["band_return_ns"] == pytest.approx(20 * np.log(5), abs=0.6)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: test\nNo. Points: 10\nBinary:\n" + struct.pack("<3d", 1, 2, 3))
    assert vco_start.main(["--raw", str(garbled), "--band-return"]) == 1


def test_band_return_deck_steps_from_settled_band_0():
    text = vco_start.band_return_deck(vco_start.DECK.read_text())
    stop = vco_start.RETURN_FIRST + len(vco_start.RETURN_CODES) * vco_start.RETURN_SEGMENT
    assert re.search(rf"^tran 12.5p {stop * 1e9:g}n 0 12.5p$", text, re.M)
    edges = [vco_start.RETURN_FIRST + k * vco_start.RETURN_SEGMENT
             for k in range(len(vco_start.RETURN_CODES))]
    assert _pwl_code(text, 1e-9) == 0
    for edge, code in zip(edges, vco_start.RETURN_CODES):
        assert _pwl_code(text, edge - 1e-9) != code
        assert _pwl_code(text, edge + 1e-9) == code
    assert {0, 7} <= set(vco_start.RETURN_CODES) and "meas " not in text
    assert "write vco_startup.raw" in text


def test_band_return_runs_only_at_its_condition():
    def corner(temp, vdd):
        return spice.Corner("header", "netlist", Path("."), "tt", vdd, temp)
    assert vco_start.at_band_return(corner(-40, 1.71))
    assert not vco_start.at_band_return(corner(-40, 1.89))
    assert not vco_start.at_band_return(corner(110, 1.71))
    assert not vco_start.at_band_return(corner(27, 1.8))


def test_band_return_option_runs_it_at_any_condition(monkeypatch):
    calls = []
    typical = spice.Corner("header", "netlist", Path("."), "tt", 1.8, 27)
    monkeypatch.setattr(vco_start.spice, "signoff_corner", lambda: typical)
    monkeypatch.setattr(vco_start, "band_return_run", calls.append)
    monkeypatch.setattr(vco_start, "_runs", lambda corner: pytest.fail("the corner's runs ran"))
    assert vco_start.main(["--band-return"]) == 0
    assert calls == [typical]
