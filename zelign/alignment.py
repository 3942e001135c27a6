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


def search(delay, lower, width, worst):
    """Alignment of the peak (worst = "slow") or the valley ("fast") of a delay-change curve.

    Follows Section 4.5 of "An Efficient Algorithm for Calculating the Worst-case Delay due to
    Crosstalk": the bracket runs from `lower` to lower + 2 width and is widened by `width` until the
    extreme of its samples lies inside it and the curve does not rise at its upper end. A binary
    search then halves the interval around the best sample, comparing delays and never slopes.
    A delay-change curve can end in a cliff, where the last crossing falls back to the first one,
    and a slope taken there over a picosecond is zero or rounding noise.
    """
    if worst not in ("slow", "fast"):
        raise AlignmentError(f"no search for case {worst!r}")
    if not width > 0:
        raise AlignmentError(f"bracket width {width} is not positive")
    sense = 1.0 if worst == "slow" else -1.0
    count = 0

    def score(alignment):
        nonlocal count
        count += 1
        value = delay(alignment)
        if not np.isfinite(value):
            raise AlignmentError(f"delay at alignment {alignment * 1e12:.1f} ps is not finite")
        return sense * value

    # Bracket
    upper = lower + 2 * width
    for widened in range(WIDENINGS + 1):
        grid = np.linspace(lower, upper, BRACKET_POINTS)
        scores = np.array([score(point) for point in grid])
        best = int(np.argmax(scores))
        if 0 < best < BRACKET_POINTS - 1 and scores[-1] <= scores[-2]:
            break
        if widened == WIDENINGS:
            raise AlignmentError(f"the extreme lies at a bracket end ({grid[best] * 1e12:.1f} ps) after "
                                 f"{WIDENINGS} widenings")
        upper += width

    # Binary search around the best sample, ties kept at the best
    low, middle, high = grid[best - 1], grid[best], grid[best + 1]
    value = scores[best]
    for _ in range(BISECTIONS):
        if high - low <= RESOLUTION:
            break
        left, right = (low + middle) / 2, (middle + high) / 2
        left_value, right_value = score(left), score(right)
        if left_value > value and left_value >= right_value:
            low, middle, high, value = low, left, middle, left_value
        elif right_value > value:
            low, middle, high, value = middle, right, high, right_value
        else:
            low, high = left, right
    return Extreme(float(middle), float(sense * value), count, widened)
