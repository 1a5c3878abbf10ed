#!/usr/bin/env python3
"""Start-up of the oscillator at the skewed process corners, from its block bench."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "vco_startup.spice"
LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("sf", "fs")
FIGURES = ("startup_ns", "swing_vpk", "tank_dc_v")


def deck_for(process, netlist):
    """The block bench at another process section, on the cells that signoff gives."""
    text = DECK.read_text()
    if f"{LIBRARY} tt" not in text:
        raise FigureError(f"{DECK} no longer loads the tt section of the kit")
    text = text.replace(f"{LIBRARY} tt", f"{LIBRARY} {process}")
    lines = [line for line in text.splitlines() if not line.startswith(".include ../../circuits/")]
    lines.insert(2, f".include {netlist}")
    return "\n".join(lines) + "\n"


def main(argv=()):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print("SIGNOFF_NETLIST names no netlist", file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "vco_start")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runs = {}
    for process in PROCESSES:
        deck = workdir / f"vco_startup_{process}.spice"
        deck.write_text(deck_for(process, netlist))
        log = open(workdir / f"vco_startup_{process}.log", "w")
        runs[process] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    failed = False
    for process, (run, log) in runs.items():
        code = run.wait()
        log.close()
        text = Path(log.name).read_text(errors="replace")
        try:
            if code != 0:
                raise FigureError(f"ngspice exit {code}")
            values = parse_figures(text, FIGURES)
        except FigureError as error:
            print(f"vco start-up at {process} failed: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"startup_{process}_ns = {values['startup_ns']:.2f}")
        print(f"swing_{process}_vpk = {values['swing_vpk']:.4f}")
        print(f"tank_dc_{process}_v = {values['tank_dc_v']:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
