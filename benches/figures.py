"""Figures that an ngspice deck prints as 'name = number' lines."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def parse_figures(text, names):
    """Return the last value printed under each name. A missing or non-numeric figure fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise FigureError(f"no figure {name} was printed")
        if not re.fullmatch(NUMBER, found[-1]):
            raise FigureError(f"figure {name} is '{found[-1]}', not a number")
        values[name] = float(found[-1])
    return values
