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
    Crosstalk": the bracket runs from `lower` to lower + 2 width, is widened by `width` until the
    curve falls at its upper end, and a bisection on the sign of the slope keeps the half that
    holds the extreme. The bracket is good once the extreme of its samples lies inside it and the
    curve does not rise at its upper end.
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
        if score(upper) - score(upper - RESOLUTION) <= 0 and 0 < best < BRACKET_POINTS - 1:
            break
        if widened == WIDENINGS:
            raise AlignmentError(f"the extreme lies at a bracket end ({grid[best] * 1e12:.1f} ps) after "
                                 f"{WIDENINGS} widenings")
        upper += width

    # Bisection on the slope
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(BISECTIONS):
        if high - low <= RESOLUTION:
            break
        middle = (low + high) / 2
        if score(middle + RESOLUTION / 2) - score(middle - RESOLUTION / 2) > 0:
            low = middle
        else:
            high = middle
    values = [score(point) for point in (low, high)]
    chosen = int(np.argmax(values))
    return Extreme(float((low, high)[chosen]), float(sense * values[chosen]), count, widened)
