import numpy as np

from . import IscorrError


class TableError(IscorrError):
    """A table that cannot be interpolated or thinned."""


def _axis(x, name):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"the {name} column is not numeric") from None
    if x.ndim != 1:
        raise TableError(f"the {name} column must be one-dimensional")
    if x.size < 2:
        raise TableError(f"the {name} column needs at least 2 points, it has {x.size}")
    if np.isnan(x).any():
        raise TableError(f"the {name} column holds NaN")
    if not np.isfinite(x).all():
        raise TableError(f"the {name} column holds inf")
    bad = np.flatnonzero(np.diff(x) <= 0)
    if bad.size:
        raise TableError(f"the {name} column is not strictly increasing at point {bad[0] + 1} ({x[bad[0] + 1]:g})")
    return x


def _values(y, size, name):
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"the {name} column is not numeric") from None
    if y.ndim not in (1, 2) or y.shape[0] != size:
        raise TableError(f"the {name} column has shape {y.shape}, the axis has {size} points")
    if np.isnan(y).any():
        raise TableError(f"the {name} column holds NaN")
    if not np.isfinite(y).all():
        raise TableError(f"the {name} column holds inf")
    return y


def interpolate(x, y, at):
    """Linear, with y one column or one column per corner, and never beyond the table ends."""
    x = _axis(x, "x")
    y = _values(y, x.size, "y")
    try:
        at = np.asarray(at, dtype=float)
    except (TypeError, ValueError):
        raise TableError("the interpolation points are not numeric") from None
    outside = ~((at >= x[0]) & (at <= x[-1]))
    if outside.any():
        point = at.flat[int(np.argmax(outside.ravel()))]
        raise TableError(f"{point:g} lies outside the table, which spans {x[0]:g} to {x[-1]:g}")
    if y.ndim == 1:
        found = np.interp(at, x, y)
        return float(found) if found.ndim == 0 else found
    return np.stack([np.interp(at, x, column) for column in y.T], axis=-1)


def _errors(x, columns, scales, chosen):
    return np.max([np.abs(np.interp(x, x[chosen], column[chosen]) - column) / scale
                   for column, scale in zip(columns, scales)], axis=0)


def _place(x, columns, scales, max_points, tolerance, keep):
    if max_points < 2:
        raise TableError(f"a table needs at least 2 points, max_points is {max_points}")
    if not tolerance > 0:
        raise TableError(f"the tolerance must be positive, got {tolerance:g}")
    chosen = sorted({0, x.size - 1, *keep})
    if len(chosen) > max_points:
        raise TableError(f"the end and required points number {len(chosen)}, more than max_points {max_points}")

    # greedy insertion, refitting the split interval only
    error = _errors(x, columns, scales, chosen)
    while len(chosen) < max_points:
        worst = int(np.argmax(error))
        if error[worst] <= tolerance:
            break
        position = np.searchsorted(chosen, worst)
        chosen.insert(position, worst)
        left, right = chosen[position - 1], chosen[position + 1]
        part = slice(left, right + 1)
        error[part] = _errors(x[part], [column[part] for column in columns], scales,
                              [0, worst - left, right - left])
    return np.array(chosen, dtype=int), float(error.max())


def _columns(x, columns, name):
    if isinstance(columns, np.ndarray) and columns.ndim == 1:
        columns = [columns]
    if not len(columns):
        raise TableError(f"no {name} column to place points for")
    found = []
    for number, column in enumerate(columns):
        column = _values(column, x.size, f"{name} {number}")
        if column.ndim != 1:
            raise TableError(f"the {name} {number} column must be one-dimensional")
        found.append(column)
    return found


def place_iv(v, currents, max_points, tolerance=0.002, must=()):
    """Indices of the grid v to keep in an I-V table, and the worst error as a fraction of each column's largest |I|."""
    v = _axis(v, "voltage")
    currents = _columns(v, currents, "current")
    scales = [float(np.abs(column).max()) or 1.0 for column in currents]
    keep = []
    for voltage in must:
        if not v[0] <= voltage <= v[-1]:
            raise TableError(f"the required voltage {voltage:g} V lies outside the grid {v[0]:g} V to {v[-1]:g} V")
        keep.append(int(np.argmin(np.abs(v - voltage))))
    return _place(v, currents, scales, max_points, tolerance, keep)


def place_vt(t, voltages, max_points=1000, tolerance=0.002):
    """Indices of the time grid t to keep in a V-t table, and the worst error as a fraction of each column's swing."""
    t = _axis(t, "time")
    voltages = _columns(t, voltages, "voltage")
    scales = [float(np.ptp(column)) or 1.0 for column in voltages]
    return _place(t, voltages, scales, max_points, tolerance, ())
