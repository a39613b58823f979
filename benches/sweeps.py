"""DC sweeps as ngspice's wrdata writes them: columns, zero crossings and slopes."""

from pathlib import Path

import numpy as np

from setup import BenchError

GAIN_SPAN = 0.01


def read_columns(path, count):
    """Columns of a wrdata file with a single scale and a header line."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no data file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled data file {path}: {error}") from error
    if data.shape[1] != count or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values, expected {count} columns")
    return [data[:, k] for k in range(count)]


def zero_crossing(x, y):
    """x where y crosses zero, interpolated; exactly one crossing must lie in the sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise BenchError("sweep is empty or its columns differ in length")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise BenchError("sweep holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise BenchError("sweep does not rise monotonically")
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    index = index[(y[index] != 0) | (y[index + 1] != 0)]
    if index.size == 0:
        raise BenchError(f"no zero crossing between {x[0]:.4f} and {x[-1]:.4f} V")
    if index.size > 1 and np.ptp(x[index]) > 2 * (x[1] - x[0]):
        raise BenchError(f"{index.size} zero crossings between {x[0]:.4f} and {x[-1]:.4f} V")
    k = index[0]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope_at(x, y, point, span=GAIN_SPAN):
    """Least-squares slope of y over point +- span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x - point) <= span + 1e-12
    if inside.sum() < 3:
        raise BenchError(f"too few points around {point:.4f} V for a slope")
    return float(np.polyfit(x[inside], y[inside], 1)[0])
