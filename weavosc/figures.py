"""Read the figures that ngspice prints as `name = number` lines."""

import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A figure that was asked for is missing or is not a finite number."""


def parse_figures(text):
    """Return {name: float} for every `name = number` line of `text`.

    A line whose right side is not a number (for example an echo of a vector
    that a failed measurement never made, `$&freq_mhz`) is kept as a string so
    that `require` can report it.  The last line of a name wins.
    """
    figs = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        name, value = m.group(1).lower(), m.group(2)
        try:
            figs[name] = float(value)
        except ValueError:
            figs[name] = value
    return figs


def require(figs, names):
    """Return [figs[n] for n in names]; raise FigureError if one is missing or not finite."""
    out = []
    for n in names:
        if n not in figs:
            raise FigureError(f"figure '{n}' was not printed")
        v = figs[n]
        if not isinstance(v, float) or not math.isfinite(v):
            raise FigureError(f"figure '{n}' is not a finite number: {v!r}")
        out.append(v)
    return out
