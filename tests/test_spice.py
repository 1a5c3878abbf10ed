import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


def deck(folder, raw, body="R1 a 0 1k"):
    cells = Path(folder) / "cells.spice"
    cells.write_text(f"* The cells of bench {Path(folder).name}\n{body}\n")
    return f"title\n.include {cells}\nV1 a 0 1\n.control\ntran 1p 1n\nwrite {raw} all\n.endc\n"


def signoff_run(tmp_path):
    (tmp_path / ".signoff").touch()
    folders = [tmp_path / "spec" / bench / "tt" for bench in ("model", "loop")]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders


class FakeRuns:
    """Stands in for ngspice: writes the raw file named in the deck and counts the runs."""

    def __init__(self, fail=False):
        self.count = 0
        self.fail = fail

    def __call__(self, workdir, name, text):
        self.count += 1
        if self.fail:
            raise BenchError(f"ngspice failed in {name}")
        raw = next(line.split()[1] for line in text.splitlines() if line.startswith("write "))
        Path(raw).write_text(f"raw of run {self.count}")
        Path(workdir, f"{name}.log").write_text(f"log of run {self.count}")
        return f"log of run {self.count}"


# DECK KEY

def test_key_ignores_raw_path_and_comments_of_included_files(tmp_path):
    first, second = signoff_run(tmp_path)
    one = deck(first, first / "startup4.raw")
    other = deck(second, second / "startup.raw")
    assert spice.deck_key(one, first / "startup4.raw") == spice.deck_key(other, second / "startup.raw")


def test_key_follows_included_cells_and_deck_text(tmp_path):
    first, second = signoff_run(tmp_path)
    base = spice.deck_key(deck(first, first / "a.raw"), first / "a.raw")
    changed_cells = deck(second, second / "a.raw", body="R1 a 0 2k")
    assert spice.deck_key(changed_cells, second / "a.raw") != base
    changed_deck = deck(first, first / "a.raw").replace("V1 a 0 1", "V1 a 0 2")
    assert spice.deck_key(changed_deck, first / "a.raw") != base


def test_key_fails_on_missing_include(tmp_path):
    text = f"title\n.include {tmp_path / 'none.spice'}\n.end\n"
    with pytest.raises(OSError):
        spice.deck_key(text, tmp_path / "a.raw")


# SHARED RUNS

def test_second_bench_takes_the_first_run(tmp_path, monkeypatch):
    runs = FakeRuns()
    monkeypatch.setattr(spice, "run", runs)
    first, second = signoff_run(tmp_path)
    log = spice.shared_run(first, "startup4", deck(first, first / "startup4.raw"), first / "startup4.raw")
    again = spice.shared_run(second, "startup", deck(second, second / "startup.raw"),
                             second / "startup.raw")
    assert runs.count == 1
    assert log == again == "log of run 1"
    assert (second / "startup.raw").read_text() == "raw of run 1"
    assert (second / "startup.spice").exists()


def test_changed_deck_runs_again(tmp_path, monkeypatch):
    runs = FakeRuns()
    monkeypatch.setattr(spice, "run", runs)
    first, second = signoff_run(tmp_path)
    spice.shared_run(first, "a", deck(first, first / "a.raw"), first / "a.raw")
    spice.shared_run(second, "a", deck(second, second / "a.raw", body="R1 a 0 2k"), second / "a.raw")
    assert runs.count == 2
    assert (second / "a.raw").read_text() == "raw of run 2"


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    first, second = signoff_run(tmp_path)
    monkeypatch.setattr(spice, "run", FakeRuns(fail=True))
    with pytest.raises(BenchError):
        spice.shared_run(first, "a", deck(first, first / "a.raw"), first / "a.raw")
    runs = FakeRuns()
    monkeypatch.setattr(spice, "run", runs)
    spice.shared_run(second, "a", deck(second, second / "a.raw"), second / "a.raw")
    assert runs.count == 1


def test_run_without_raw_file_fails(tmp_path, monkeypatch):
    first, _ = signoff_run(tmp_path)
    monkeypatch.setattr(spice, "run", lambda workdir, name, text: "log")
    with pytest.raises(BenchError):
        spice.shared_run(first, "a", deck(first, first / "a.raw"), first / "a.raw")


def test_outside_a_signoff_run_every_deck_runs(tmp_path, monkeypatch):
    runs = FakeRuns()
    monkeypatch.setattr(spice, "run", runs)
    for name in ("a", "b"):
        folder = tmp_path / name
        folder.mkdir()
        spice.shared_run(folder, "a", deck(folder, folder / "a.raw"), folder / "a.raw")
    assert runs.count == 2
