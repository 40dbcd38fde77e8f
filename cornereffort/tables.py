# ------------------------------------------------------------------------------
# tables.py    NLDM table lookup with edge extrapolation
# ------------------------------------------------------------------------------
import numpy as np


class TableError(ValueError):
    pass


# ==============================================================================
# Checks
# ==============================================================================
def check_index(index, name="index"):
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a list of numbers") from None
    if index.ndim != 1 or index.size < 2:
        raise TableError(f"{name} needs at least 2 points, has shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds a NaN or infinite value")
    if np.any(np.diff(index) <= 0):
        raise TableError(f"{name} is not strictly increasing")
    return index


def check_table(index_1, index_2, values):
    index_1 = check_index(index_1, "index_1")
    index_2 = check_index(index_2, "index_2")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError("values are not a rectangular table of numbers") from None
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"values have shape {values.shape}, "
                         f"the indexes need {(index_1.size, index_2.size)}")
    if not np.all(np.isfinite(values)):
        raise TableError("values hold a NaN or infinite value")
    return index_1, index_2, values


def _point(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise TableError(f"{name} {value} is not a finite number")
    return value


# ==============================================================================
# Interpolation
# ==============================================================================
def interval(index, x):
    # below and beyond the grid the end intervals are used
    k = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(k, 0), len(index) - 2)


def linear(index, values, x):
    index = check_index(index)
    values = np.asarray(values, dtype=float)
    if values.shape != index.shape or not np.all(np.isfinite(values)):
        raise TableError(f"values of shape {values.shape} do not fit an index of {index.size}")
    x = _point(x, "x")
    k = interval(index, x)
    t = (x - index[k]) / (index[k + 1] - index[k])
    return float(values[k] + t * (values[k + 1] - values[k]))


def lookup(index_1, index_2, values, x, y):
    index_1, index_2, values = check_table(index_1, index_2, values)
    x = _point(x, "x")
    y = _point(y, "y")

    i = interval(index_1, x)
    j = interval(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])

    corner = values[i:i + 2, j:j + 2]
    return float((1 - tx) * (1 - ty) * corner[0, 0] + tx * (1 - ty) * corner[1, 0]
                 + (1 - tx) * ty * corner[0, 1] + tx * ty * corner[1, 1])
