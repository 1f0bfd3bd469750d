import numpy as np


class TableError(Exception):
    pass


def check_axis(axis, name):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise TableError(f"{name} needs at least two points")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def bilinear(index_1, index_2, values, x, y) -> float:
    index_1 = check_axis(index_1, "index_1")
    index_2 = check_axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"table of shape {values.shape} does not match its indices ({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise TableError(f"point ({x}, {y}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, index_1.size - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float(
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )


def allowed_error(reference: float, error_pct: float, error_ps: float) -> float:
    return max(abs(reference) * error_pct / 100, error_ps / 1000)
