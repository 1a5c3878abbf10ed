#!/usr/bin/env python3
"""Benches of demsspll that signoff runs, one module each beside this file."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BENCHES = ("loop", "vco_start", "model", "filter", "logic", "deadzone")


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        print(f"usage: characterise.py {{{'|'.join(BENCHES)}}} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(sys.argv[1])
    return module.main(sys.argv[2:])


if __name__ == "__main__":
    sys.exit(main())
