# ----------------------------------------------------------------------------
#  bisect.py    count-limited search for a constraint value
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class SearchError(RuntimeError):
    pass


@dataclass
class Found:
    value: float        # least value known to work
    failing: float      # greatest value known to fail
    runs: int


def search(works, start, width, steps, moves, floor=None):
    """Least value for which works(value) holds, to width / 2**steps.

    works must hold above some boundary and fail below it. The bracket
    [start - width/2, start + width/2] is moved by whole widths, at most
    moves times, until its upper end works and its lower end fails, then
    halved steps times. floor, where given, is a value that can't work
    (a pulse width of zero); the bracket never reaches below it."""
    if not width > 0 or steps < 0 or moves < 0:
        raise SearchError(f"bad search of width {width}, {steps} steps and {moves} moves")
    runs = 0

    def trial(value):
        nonlocal runs
        runs += 1
        return bool(works(value))

    low, high = start - width / 2, start + width / 2
    if floor is not None and low < floor:
        low, high = floor, floor + width

    # upper end must work
    left = moves
    while not trial(high):
        if left == 0:
            raise SearchError(f"never works up to {high:.6g} after {moves} moves of {width:.6g}")
        left -= 1
        low, high = high, high + width

    # lower end must fail, unless it is the floor
    left = moves
    while not (floor is not None and low <= floor) and trial(low):
        if left == 0:
            raise SearchError(f"never fails down to {low:.6g} after {moves} moves of {width:.6g}")
        left -= 1
        low, high = low - width, low
        if floor is not None and low < floor:
            low = floor

    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return Found(high, low, runs)
