import pytest

from alder import cells, decks

PS = 1e-12
T_END = 2e-6


def _longest(kind_name):
    kind = cells.KINDS[kind_name]
    return max((kind.sequence(state).vectors for state in kind.states()), key=len)


def _picoseconds(points):
    return [round(t / PS, 6) for t in points]


def _boundaries(vectors):
    return [round(index * decks.STEP_S / PS, 6) for index in range(1, len(vectors))]


# EDGES SCHEME

@pytest.mark.parametrize("kind_name", ["DFFHQNx2", "SDFHx1", "DFFASRHQNx1", "ICGx3"])
def test_edges_grid_is_dense_about_every_vector_boundary_and_nowhere_else(kind_name):
    vectors = _longest(kind_name)
    timing = decks.Timing(T_END, scheme="edges")
    points = _picoseconds(decks.grid_points(vectors, timing))
    windows = sorted(round(t / PS, 6) for pair in timing.windows for t in pair)
    boundaries = _boundaries(vectors)
    assert len(boundaries) == len(vectors) - 1 >= 3
    for edge in boundaries:
        inside = [t for t in points if edge - 10 <= t <= edge + 160]
        assert inside == [round(edge - 10 + 5 * k, 6) for k in range(35)]
    # between the dense spans: time 0 and the window edges alone
    covered = [t for t in points if any(edge - 10 <= t <= edge + 160 for edge in boundaries)]
    assert sorted(set(points) - set(covered)) == [0.0] + windows


def test_edges_retry_halves_the_spacing_inside_the_same_spans():
    vectors = _longest("DFFHQNx2")
    edge = _boundaries(vectors)[0]
    for retry, spacing in ((1, 2.5), (2, 1.25)):
        timing = decks.Timing(T_END, retry, scheme="edges")
        points = _picoseconds(decks.grid_points(vectors, timing))
        inside = [t for t in points if edge - 10 <= t <= edge + 160]
        assert inside == [round(edge - 10 + spacing * k, 6) for k in range(int(170 / spacing) + 1)]
        assert not [t for t in points if edge + 160 < t < edge + 490]
        assert timing.tmax == decks.Timing(T_END, scheme="edges").tmax


def test_edges_hold_step_is_five_nanoseconds_and_never_past_a_twenty_fifth_of_a_window():
    # W/25 = T/200 reaches 5 ns at T = 1 us
    assert decks.Timing(1.01e-6, scheme="edges").tmax == pytest.approx(5e-9)
    assert decks.Timing(0.99e-6, scheme="edges").tmax == pytest.approx(4.95e-9)
    assert decks.Timing(T_END, scheme="edges").tmax == pytest.approx(5e-9)
    assert decks.Timing(64e-6, 2, scheme="edges").tmax == pytest.approx(5e-9)


# WRITES SCHEME

def test_writes_grid_runs_through_the_whole_write_phase():
    vectors = _longest("DFFHQNx2")
    timing = decks.Timing(T_END, scheme="writes")
    points = _picoseconds(decks.grid_points(vectors, timing))
    writes_end = (len(vectors) - 1) * 500 + 20 + 150
    expected = [round(5.0 * k, 6) for k in range(int(writes_end / 5) + 1)]
    expected += sorted(round(t / PS, 6) for pair in timing.windows for t in pair)
    assert points == expected


def test_writes_hold_step_is_one_nanosecond_and_never_past_a_twenty_fifth_of_a_window():
    assert decks.Timing(201e-9, scheme="writes").tmax == pytest.approx(1e-9)
    assert decks.Timing(199e-9, scheme="writes").tmax == pytest.approx(0.995e-9)
    assert decks.Timing(64e-6, 2, scheme="writes").tmax == pytest.approx(1e-9)
    assert decks.Timing(T_END, 2, scheme="writes").dense == pytest.approx(1.25e-12)


def test_scheme_in_use_and_an_unknown_scheme():
    assert decks.Timing(T_END).scheme == decks.SCHEME
    with pytest.raises(ValueError, match="unknown hold scheme"):
        decks.Timing(T_END, scheme="holds")
