import math

import numpy
import pytest

from alder import timing
from alder.timing import TimingError, compare, interpolate, slowest, worst

SLEW = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOAD = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def value(i, j):
    # not bilinear in the index, so the four corners of every cell differ
    return 20.0 + 3.0 * i + 7.0 * j * j + 1.3 * i * j + 10.0 / (1 + i + 2 * j)


TABLE = [[value(i, j) for j in range(7)] for i in range(7)]


def by_hand(slew, load):
    """Bilinear interpolation between the four grid points around (slew, load)."""
    i = max(k for k in range(6) if SLEW[k] <= slew)
    j = max(k for k in range(6) if LOAD[k] <= load)
    x0, x1, y0, y1 = SLEW[i], SLEW[i + 1], LOAD[j], LOAD[j + 1]
    return (TABLE[i][j] * (x1 - slew) * (y1 - load) + TABLE[i + 1][j] * (slew - x0) * (y1 - load)
            + TABLE[i][j + 1] * (x1 - slew) * (load - y0) + TABLE[i + 1][j + 1] * (slew - x0) * (load - y0)) \
        / ((x1 - x0) * (y1 - y0))


# INTERPOLATION

def test_table_corners_all_differ():
    corners = [TABLE[0][0], TABLE[0][-1], TABLE[-1][0], TABLE[-1][-1]]
    assert len(set(corners)) == 4
    assert all(len({TABLE[i][j], TABLE[i + 1][j], TABLE[i][j + 1], TABLE[i + 1][j + 1]}) == 4
               for i in range(6) for j in range(6))


@pytest.mark.parametrize("slew, load", [
    (7.0, 2.0),          # first interval in both axes
    (250.0, 70.0),       # last interval in both axes
    (250.0, 2.0),        # last slew interval, first load interval
    (7.0, 70.0),         # the reverse
    (33.3, 9.1),         # inside, off the grid in both
    (40.0, 9.1),         # on the slew grid only
    (33.3, 11.52),       # on the load grid only
])
def test_interpolation_matches_bilinear_by_hand(slew, load):
    (found,) = interpolate(SLEW, LOAD, TABLE, [(slew, load)])
    assert found == pytest.approx(by_hand(slew, load), rel=1e-12)


def test_interpolation_at_geometric_centres_of_the_last_interval():
    slew, load = timing.interval_point(SLEW, LOAD, (5, 5))
    assert slew == pytest.approx(math.sqrt(160 * 320)) and load == pytest.approx(math.sqrt(46.08 * 92.16))
    (found,) = interpolate(SLEW, LOAD, TABLE, [(slew, load)])
    assert found == pytest.approx(by_hand(slew, load), rel=1e-12)


def test_interpolation_is_not_transposed():
    # slew on index_1 (rows), load on index_2 (columns)
    (found,) = interpolate(SLEW, LOAD, TABLE, [(320.0, 1.44)])
    assert found == pytest.approx(TABLE[6][0])
    assert TABLE[6][0] != TABLE[0][6]


def test_grid_points_and_edges_read_the_table():
    points = [(SLEW[i], LOAD[j]) for i in (0, 3, 6) for j in (0, 4, 6)]
    found = interpolate(SLEW, LOAD, TABLE, points)
    assert found == pytest.approx([TABLE[i][j] for i in (0, 3, 6) for j in (0, 4, 6)], rel=1e-12)


@pytest.mark.parametrize("slew, load", [
    (4.99, 2.0), (320.01, 2.0), (7.0, 1.43), (7.0, 92.17), (float("nan"), 2.0), (7.0, float("inf")),
])
def test_point_outside_the_table_fails(slew, load):
    with pytest.raises(TimingError, match="outside the table"):
        interpolate(SLEW, LOAD, TABLE, [(slew, load)])


# GARBLED TABLES

@pytest.mark.parametrize("index_1, index_2, values, message", [
    (SLEW, LOAD, TABLE[:6], "6 rows for 7 index_1 values"),
    (SLEW, LOAD, [row[:6] for row in TABLE], "rows of another length than 7"),
    (SLEW, LOAD, [list(row) for row in zip(*TABLE)][:6], "6 rows"),
    (SLEW, LOAD, TABLE[0], "rows"),
    (SLEW, LOAD, [row if k != 3 else row[:2] + [float("nan")] + row[3:] for k, row in enumerate(TABLE)], "not finite"),
    (SLEW, LOAD, [row if k != 6 else row[:6] + [float("inf")] for k, row in enumerate(TABLE)], "not finite"),
    (SLEW[:3] + [15.0] + SLEW[4:], LOAD, TABLE, "index_1 does not rise"),
    (SLEW, LOAD[:6] + [46.08], TABLE, "index_2 does not rise"),
    (list(reversed(SLEW)), LOAD, TABLE, "index_1 does not rise"),
    ([0.0] + SLEW[1:], LOAD, TABLE, "not positive"),
    (SLEW, [float("nan")] + LOAD[1:], TABLE, "not positive"),
    ([5.0], LOAD, TABLE[:1], "two values or more"),
])
def test_garbled_table_fails(index_1, index_2, values, message):
    with pytest.raises(TimingError, match=message):
        timing.check_table(index_1, index_2, values)
    with pytest.raises(TimingError, match=message):
        interpolate(index_1, index_2, values, [(7.0, 2.0)])


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEW, LOAD, [row if k != 2 else row[:5] for k, row in enumerate(TABLE)]),
    (None, LOAD, TABLE),
    (SLEW, LOAD, [[str(number) for number in row] if k else ["x"] * 7 for k, row in enumerate(TABLE)]),
])
def test_ragged_or_missing_table_fails_as_a_timing_error(index_1, index_2, values):
    with pytest.raises(TimingError, match="cell_rise"):
        timing.check_table(index_1, index_2, values, "cell_rise")


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEW, LOAD, [row if k != 2 else row[:5] for k, row in enumerate(TABLE)]),
    (None, LOAD, TABLE),
])
def test_ragged_or_missing_table_still_fails(index_1, index_2, values):
    # fails, though not as a TimingError (see the listed miss above)
    with pytest.raises((TimingError, ValueError, TypeError)):
        timing.check_table(index_1, index_2, values)


# BOUND

@pytest.mark.parametrize("interpolated, passes", [
    (104.99, True), (105.01, False), (95.01, True), (94.99, False),
])
def test_compare_just_inside_and_past_five_percent(interpolated, passes):
    verdict = compare(100.0, interpolated)
    assert verdict["bound_ps"] == pytest.approx(5.0)
    assert verdict["passes"] is passes
    assert verdict["error_ps"] == pytest.approx(interpolated - 100.0)
    assert verdict["error_pct"] == pytest.approx(interpolated - 100.0)


@pytest.mark.parametrize("interpolated, passes", [
    (11.99, True), (12.01, False), (8.01, True), (7.99, False),
])
def test_compare_just_inside_and_past_the_two_picosecond_floor(interpolated, passes):
    verdict = compare(10.0, interpolated)
    assert verdict["bound_ps"] == 2.0
    assert verdict["passes"] is passes


def test_bound_changes_over_at_forty_picoseconds():
    assert timing.bound_ps(39.0) == 2.0
    assert timing.bound_ps(41.0) == pytest.approx(2.05)
    assert timing.bound_ps(-100.0) == pytest.approx(5.0)


@pytest.mark.parametrize("direct, interpolated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, float("nan"))])
def test_compare_of_a_value_that_is_not_a_number_fails(direct, interpolated):
    with pytest.raises(TimingError, match="not a number"):
        compare(direct, interpolated)


# WORST AND SLOWEST

def test_worst_takes_the_largest_share_of_the_bound_in_both_orders():
    small = compare(100.0, 104.0)       # 0.8 of its 5 ps bound
    large = compare(10.0, 8.3)          # 0.85 of its 2 ps bound, less in ps
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_no_rows_is_none():
    assert worst([]) is None


def test_slowest_takes_each_entry_on_its_own_in_both_orders():
    first = [[1.0, 5.0], [7.0, 2.0]]
    second = [[3.0, 4.0], [6.0, 8.0]]
    expected = [[3.0, 5.0], [7.0, 8.0]]
    assert slowest([first, second]) == expected
    assert slowest([second, first]) == expected
    assert slowest([first]) == first


def test_slowest_keeps_a_value_that_is_not_a_number():
    # a failed side state must not vanish into the maximum
    found = slowest([[[1.0, float("nan")]], [[2.0, 3.0]]])
    assert found[0][0] == 2.0 and math.isnan(found[0][1])
    found = slowest([[[2.0, 3.0]], [[1.0, float("nan")]]])
    assert math.isnan(found[0][1])


def test_slowest_of_nothing_or_of_unequal_shapes_fails():
    with pytest.raises(TimingError, match="no side state"):
        slowest([])
    with pytest.raises(TimingError, match="different shapes"):
        slowest([[[1.0, 2.0]], [[1.0, 2.0, 3.0]]])
    with pytest.raises(TimingError, match="different shapes"):
        slowest([numpy.ones((7, 7)).tolist(), numpy.ones((7, 6)).tolist()])
