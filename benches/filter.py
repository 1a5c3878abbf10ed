#!/usr/bin/env python3
"""Loop filter elements at a signoff corner, from its admittance at vtune."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


def figures(elements):
    """Filter figures from its fitted resistor and capacitors.

    The pole sits above the zero by 1 + C1/C2, which with the varactor gates' load on C2 sets
    the closed-loop peaking.
    """
    try:
        resistance, c1, c2 = (float(elements[key]) for key in ("r_ohm", "c1_f", "c2_f"))
        gear = float(elements["gear_r_factor"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the filter figures lack {error}") from error
    if not all(math.isfinite(value) and value > 0 for value in (resistance, c1, c2, gear)):
        raise BenchError(f"the filter elements are not positive: {elements}")
    return {
        "r_kohm": resistance / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "cap_ratio": c1 / c2,
        "zero_khz": 1 / (2 * math.pi * resistance * c1) / 1e3,
        "gear_r_factor": gear,
    }


def main(argv=()):
    try:
        corner = spice.signoff_corner()
        cells = Path(corner.netlist).read_text()
        text, names = blockparams.filter_deck(corner, cells)
        output = spice.run(corner.workdir, "filter", text)
        values = figures(blockparams.filter_figures(blockparams.printed(output, names, "filter")))
    except (BenchError, OSError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
