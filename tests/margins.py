# =============================================================================
# margins.py  Headroom floors and window ripple of simulated figures
# =============================================================================
import math
from pathlib import Path

import numpy as np


class MarginError(ValueError):
    pass


def short_of(figures, names, floor):
    """{name: value} of every named figure below floor."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MarginError(f"no figure {', '.join(missing)} among {', '.join(sorted(figures)) or 'none'}")
    values = {name: figures[name] for name in names}
    bad = [name for name, value in values.items() if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise MarginError(f"figure {', '.join(bad)} is not a finite number")
    return {name: value for name, value in values.items() if value < floor}


def ripple(path, names, start, stop, least_points=100):
    """{name: peak-to-peak} of each named column of a wrdata table over start to stop."""
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MarginError(f"{path}: cannot read the waveform ({error})") from None
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise MarginError(f"{path} has no column {', '.join(missing)}")
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise MarginError(f"{path}: a row is short or holds a value that is not finite")
    time = values[:, 0]
    if len(time) == 0 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MarginError(f"{path} does not span {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < least_points:
        raise MarginError(f"{path} holds {inside.sum()} points from {start:g} to {stop:g} s, "
                          f"fewer than {least_points}")
    found = {}
    for name in names:
        column = values[inside, header.index(name)]
        found[name] = float(column.max() - column.min())
    return found


def over(figures, limits):
    """{name: value} of every figure above its limit; a limit without its figure fails."""
    missing = [name for name in limits if name not in figures]
    if missing:
        raise MarginError(f"no figure {', '.join(missing)}")
    return {name: figures[name] for name, limit in limits.items() if not figures[name] <= limit}
