# ----------------------------------------------------------------------------
#  test_bisect.py    count-limited constraint search
# ----------------------------------------------------------------------------

import pytest

from char.bisect import SearchError, search

WIDTH = 0.128
STEPS = 6
STEP = WIDTH / 2 ** STEPS


def boundary_at(edge):
    calls = []

    def works(value):
        calls.append(value)
        return value >= edge
    return works, calls


# ============================================================================
#  Boundary against the last step
# ============================================================================

@pytest.mark.parametrize("offset", [STEP * 0.01, STEP * 0.99])
def test_boundary_just_inside_the_last_step(offset):
    # the last bracket is [k * STEP, (k + 1) * STEP] from the lower end
    low = 1.0 - WIDTH / 2
    edge = low + 37 * STEP + offset
    works, calls = boundary_at(edge)
    found = search(works, 1.0, WIDTH, STEPS, moves=0)
    assert found.value == pytest.approx(low + 38 * STEP)
    assert found.failing == pytest.approx(low + 37 * STEP)
    assert found.value - STEP <= edge <= found.value
    assert found.runs == 2 + STEPS == len(calls)


def test_boundary_on_a_step_is_taken_as_working():
    low = 1.0 - WIDTH / 2
    edge = low + 37 * STEP
    works, _ = boundary_at(edge)
    found = search(works, 1.0, WIDTH, STEPS, moves=0)
    assert found.value == pytest.approx(edge)


def test_boundary_just_outside_the_bracket_needs_a_move():
    high = 1.0 + WIDTH / 2
    works, _ = boundary_at(high + STEP * 0.5)
    with pytest.raises(SearchError, match="never works"):
        search(works, 1.0, WIDTH, STEPS, moves=0)
    found = search(works, 1.0, WIDTH, STEPS, moves=1)
    assert found.value == pytest.approx(high + STEP)
    assert found.runs == 3 + STEPS


def test_boundary_just_below_the_bracket_needs_a_move():
    low = 1.0 - WIDTH / 2
    works, _ = boundary_at(low - STEP * 0.5)
    with pytest.raises(SearchError, match="never fails"):
        search(works, 1.0, WIDTH, STEPS, moves=0)
    found = search(works, 1.0, WIDTH, STEPS, moves=1)
    assert found.value == pytest.approx(low)
    assert found.failing == pytest.approx(low - STEP)


@pytest.mark.parametrize("edge", [-0.75, 1.9])
def test_neighbour_far_away_is_reached_by_moves(edge):
    works, _ = boundary_at(edge)
    found = search(works, 0.0, WIDTH, STEPS, moves=16)
    assert found.value - STEP <= edge <= found.value


# ============================================================================
#  Runs that never decide
# ============================================================================

def test_never_works_is_an_error():
    with pytest.raises(SearchError, match="never works"):
        search(lambda value: False, 0.0, WIDTH, STEPS, moves=4)


def test_never_fails_is_an_error():
    with pytest.raises(SearchError, match="never fails"):
        search(lambda value: True, 0.0, WIDTH, STEPS, moves=4)


def test_moves_are_counted():
    calls = []

    def never(value):
        calls.append(value)
        return False
    with pytest.raises(SearchError):
        search(never, 0.0, WIDTH, STEPS, moves=3)
    assert len(calls) == 4


def test_a_trial_that_raises_is_not_a_value():
    def broken(value):
        raise RuntimeError("ngspice ended with 1")
    with pytest.raises(RuntimeError):
        search(broken, 0.0, WIDTH, STEPS, moves=2)


@pytest.mark.parametrize("width, steps, moves", [(0.0, 6, 2), (-1.0, 6, 2), (0.1, -1, 2), (0.1, 6, -1)])
def test_bad_search_is_refused(width, steps, moves):
    with pytest.raises(SearchError):
        search(lambda value: value > 0, 0.0, width, steps, moves)


# ============================================================================
#  Pulse widths stop at the floor
# ============================================================================

def test_floor_is_never_tried_and_bounds_the_bracket():
    works, calls = boundary_at(0.0101)
    found = search(works, 0.0, WIDTH, STEPS, moves=4, floor=0.0)
    assert min(calls) > 0.0
    assert found.value - STEP <= 0.0101 <= found.value


def test_width_that_always_works_ends_at_the_floor():
    found = search(lambda value: True, 0.5, WIDTH, STEPS, moves=8, floor=0.0)
    assert found.failing == 0.0
    assert found.value <= STEP
