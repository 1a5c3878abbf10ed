#!/usr/bin/env python3
"""Benches of demsspll that signoff runs, one module each beside this file."""

import importlib
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BENCHES = ("loop", "vco_start", "model", "filter", "logic", "sampler")


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        print(f"usage: characterise.py {{{'|'.join(BENCHES)}}} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(sys.argv[1])
    try:
        return module.main(sys.argv[2:])
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def cpu_seconds():
    """CPU of this bench, its own and that of every simulation it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


if __name__ == "__main__":
    sys.exit(main())
