import dataclasses

import numpy as np

BRACKET_POINTS = 9
WIDENINGS = 4
RESOLUTION = 1e-12
BISECTIONS = 40


class AlignmentError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Extreme:
    alignment: float
    delay: float
    evaluations: int
    widenings: int


def search(delay, lower, width, worst, widening=None):
    """Alignment of the peak (worst = "slow") or the valley ("fast") of a delay-change curve, one
    alignment at a time, by the rule of `steps` with a fresh bracket at each widening and bisection
    down to RESOLUTION."""
    walk = steps(lower, width, worst, widening=widening)
    try:
        alignments = next(walk)
        while True:
            alignments = walk.send([delay(alignment) for alignment in alignments])
    except StopIteration as stop:
        return stop.value


def steps(lower, width, worst, agreement=None, widening=None):
    """The search as a generator that yields arrays of alignments and is sent their delays.

    Follows Section 4.5 of "An Efficient Algorithm for Calculating the Worst-case Delay due to
    Crosstalk": the bracket runs from `lower` to lower + 2 width and is widened by `widening`, width
    where none is given, until the extreme of its samples lies inside it and the curve does not rise
    at its upper end. A binary
    search then halves the interval around the best sample, comparing delays and never slopes.
    A delay-change curve can end in a cliff, where the last crossing falls back to the first one,
    and a slope taken there over a picosecond is zero or rounding noise.

    Without `agreement` every widening samples a new bracket of BRACKET_POINTS. With agreement =
    (seconds, share), a widening adds samples at the bracket's own spacing and keeps those it has,
    and the halving also stops once both new samples agree with the best one within seconds or
    share of its delay, the agreement to which each delay was settled.
    """
    if worst not in ("slow", "fast"):
        raise AlignmentError(f"no search for case {worst!r}")
    widening = width if widening is None else widening
    if not (width > 0 and widening > 0):
        raise AlignmentError(f"bracket width {width} or widening {widening} is not positive")
    if agreement is not None and (np.shape(agreement) != (2,) or not all(np.isfinite(agreement))
                                  or min(agreement) < 0):
        raise AlignmentError(f"agreement {agreement!r} is not a pair of seconds and share, neither negative")
    sense = 1.0 if worst == "slow" else -1.0
    count = 0

    def scores(alignments, delays):
        nonlocal count
        delays = np.asarray(delays, dtype=float)
        if delays.shape != (len(alignments),):
            raise AlignmentError(f"{delays.size} delays given for {len(alignments)} alignments")
        for alignment, value in zip(alignments, delays):
            if not np.isfinite(value):
                raise AlignmentError(f"delay at alignment {alignment * 1e12:.1f} ps is not finite")
        count += len(alignments)
        return sense * delays

    # Bracket
    upper = lower + 2 * width
    grid = np.linspace(lower, upper, BRACKET_POINTS)
    found = scores(grid, (yield grid))
    spacing = grid[1] - grid[0]
    for widened in range(WIDENINGS + 1):
        best = int(np.argmax(found))
        if 0 < best < grid.size - 1 and found[-1] <= found[-2]:
            break
        if widened == WIDENINGS:
            raise AlignmentError(f"the extreme lies at a bracket end ({grid[best] * 1e12:.1f} ps) after "
                                 f"{WIDENINGS} widenings")
        upper += widening
        if agreement is None:
            grid = np.linspace(lower, upper, BRACKET_POINTS)
            found = scores(grid, (yield grid))
        else:
            added = grid[-1] + spacing * np.arange(1, max(round(widening / spacing), 1) + 1)
            found = np.concatenate([found, scores(added, (yield added))])
            grid = np.concatenate([grid, added])

    # Binary search around the best sample, ties kept at the best
    low, middle, high = grid[best - 1], grid[best], grid[best + 1]
    value = found[best]
    for _ in range(BISECTIONS):
        if high - low <= RESOLUTION:
            break
        pair = np.array([(low + middle) / 2, (middle + high) / 2])
        left_value, right_value = scores(pair, (yield pair))
        left, right = pair
        settled = agreement is not None and max(abs(left_value - value), abs(right_value - value)) <= max(
            agreement[0], agreement[1] * abs(value))
        if left_value > value and left_value >= right_value:
            low, middle, high, value = low, left, middle, left_value
        elif right_value > value:
            low, middle, high, value = middle, right, high, right_value
        else:
            low, high = left, right
        if settled:
            break
    return Extreme(float(middle), float(sense * value), count, widened)
