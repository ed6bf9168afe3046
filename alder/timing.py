import math

import numpy as np
from scipy.interpolate import RegularGridInterpolator

# TABLES
# Each measured edge gives one delay and one transition; the output's
# direction names the pair
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# LIMITS
# The specification's bound for an unseen point, whichever is larger
BOUND_FRACTION = 0.05
BOUND_FLOOR_PS = 2.0
# An interval that misses is split at its geometric centre, at most this often an axis
MAX_SPLITS = 2


class TimingError(ValueError):
    pass


# GRID

def check_index(index, name):
    try:
        values = [float(value) for value in index]
    except (TypeError, ValueError):
        raise TimingError(f"{name} is not a list of numbers: {index!r}") from None
    if len(values) < 2:
        raise TimingError(f"{name} needs two values or more, got {values}")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise TimingError(f"{name} holds a value that is not positive: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TimingError(f"{name} does not rise: {values}")
    return values


def check_table(index_1, index_2, values, name="table"):
    index_1, index_2 = check_index(index_1, f"{name} index_1"), check_index(index_2, f"{name} index_2")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TimingError(f"{name}: values are not a table of numbers") from None
    if array.shape != (len(index_1), len(index_2)):
        raise TimingError(f"{name}: {array.shape[0] if array.ndim else 0} rows for {len(index_1)} index_1 values"
                          f" or rows of another length than {len(index_2)}")
    if not np.all(np.isfinite(array)):
        raise TimingError(f"{name}: a value is not finite")
    return index_1, index_2, array


def centre(low, high):
    """Geometric centre of one interval, the grid being near geometric."""
    return math.sqrt(low * high)


def split(index, interval):
    """The index with interval's geometric centre added."""
    index = list(index)
    return index[:interval + 1] + [centre(index[interval], index[interval + 1])] + index[interval + 1:]


# UNSEEN POINTS
# Five intervals a table in CI: the first in both axes, the last in both, the
# last slew interval with the first load interval and the reverse, and the
# middle one. The full run takes every interval.

def ci_intervals(index_1, index_2):
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    chosen = [(0, 0), (last_1, last_2), (last_1, 0), (0, last_2), ((last_1 + 1) // 2, (last_2 + 1) // 2)]
    return list(dict.fromkeys(chosen))


def all_intervals(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def interval_point(index_1, index_2, interval):
    i, j = interval
    return centre(index_1[i], index_1[i + 1]), centre(index_2[j], index_2[j + 1])


# INTERPOLATION
# Linear in both index values between the four grid points, as OpenSTA reads
# an NLDM table; no point outside the index is read

def interpolate(index_1, index_2, values, points, name="table"):
    index_1, index_2, array = check_table(index_1, index_2, values, name)
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    for slew, load in points:
        if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
            raise TimingError(f"{name}: point ({slew:g}, {load:g}) lies outside the table")
    reader = RegularGridInterpolator((index_1, index_2), array, method="linear", bounds_error=True)
    return [float(value) for value in reader(points)]


def bound_ps(direct_ps):
    return max(BOUND_FRACTION * abs(direct_ps), BOUND_FLOOR_PS)


def compare(direct_ps, interpolated_ps):
    if not (math.isfinite(direct_ps) and math.isfinite(interpolated_ps)):
        raise TimingError(f"not a number: direct {direct_ps}, interpolated {interpolated_ps}")
    error = interpolated_ps - direct_ps
    bound = bound_ps(direct_ps)
    return {"direct_ps": direct_ps, "interpolated_ps": interpolated_ps, "error_ps": error,
            "error_pct": 100.0 * error / direct_ps if direct_ps else math.inf,
            "bound_ps": bound, "passes": abs(error) <= bound}


def worst(rows):
    """The row that misses by most against its bound, or None for no rows."""
    if not rows:
        return None
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])


# SIDE STATES
# A table entry is the slowest of the side states that sensitise the arc,
# delay and transition each on its own

def slowest(per_side, name="table"):
    if not per_side:
        raise TimingError(f"{name}: no side state was measured")
    arrays = [np.asarray(values, dtype=float) for values in per_side]
    if any(array.shape != arrays[0].shape for array in arrays):
        raise TimingError(f"{name}: side states give tables of different shapes")
    return np.maximum.reduce(arrays).tolist()
