import numpy as np
import pytest

from zelign.estimate import alignment


def curve(peak, height=100e-12, base=300e-12, width=250e-12):
    """Delay-change curve that rises to a cusp at `peak` and falls after it."""
    def delay(shift):
        distance = abs(shift - peak)
        return base + height * max(0.0, 1 - distance / width) ** 2 * (1 if shift <= peak else 0.5)
    return delay


def test_slow_case_finds_the_peak_to_a_picosecond():
    found = alignment.search(curve(180e-12), lower=0.0, width=200e-12, worst="slow")
    assert found.alignment == pytest.approx(180e-12, abs=1.5e-12)
    assert found.delay == pytest.approx(400e-12, abs=1e-12)


def test_fast_case_finds_the_valley():
    def delay(shift):
        return 300e-12 - 80e-12 * np.exp(-((shift - 90e-12) / 60e-12) ** 2)
    found = alignment.search(delay, lower=0.0, width=100e-12, worst="fast")
    assert found.alignment == pytest.approx(90e-12, abs=1.5e-12)
    assert found.delay == pytest.approx(220e-12, abs=0.1e-12)


@pytest.mark.parametrize("first, second", [(120e-12, 260e-12), (260e-12, 120e-12)])
def test_the_higher_of_two_peaks_wins_in_either_order(first, second):
    def delay(shift):
        return max(curve(first, height=60e-12)(shift), curve(second, height=90e-12)(shift))
    found = alignment.search(delay, lower=0.0, width=200e-12, worst="slow")
    assert found.alignment == pytest.approx(second, abs=1.5e-12)


def test_bracket_is_widened_for_a_late_peak():
    found = alignment.search(curve(700e-12), lower=0.0, width=200e-12, worst="slow")
    assert found.widenings >= 1
    assert found.alignment == pytest.approx(700e-12, abs=1.5e-12)


def test_peak_beyond_every_widening_fails():
    with pytest.raises(alignment.AlignmentError):
        alignment.search(lambda shift: shift, lower=0.0, width=100e-12, worst="slow")


def test_peak_at_the_lower_end_fails():
    with pytest.raises(alignment.AlignmentError):
        alignment.search(lambda shift: -shift, lower=0.0, width=100e-12, worst="slow")


def test_a_delay_that_is_not_a_number_fails():
    with pytest.raises(alignment.AlignmentError):
        alignment.search(lambda shift: float("nan"), lower=0.0, width=100e-12, worst="slow")


def test_unknown_case_fails():
    with pytest.raises(alignment.AlignmentError):
        alignment.search(curve(100e-12), lower=0.0, width=100e-12, worst="typical")


@pytest.mark.parametrize("worst, sense", [("slow", 1.0), ("fast", -1.0)])
def test_extreme_just_before_a_cliff_onto_a_flat_curve(worst, sense):
    """Near end of inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps: the late crossing grows with
    alignment until the noise no longer pulls the line back through vdd/2, then the delay falls to
    the quiet one. Rounding noise on the flat part once steered the slope bisection past the cliff."""
    def delay(shift):
        if shift <= 430e-12:
            return 290e-12 + sense * (440e-12 + 0.2 * (shift - 430e-12))
        return 290e-12 + 1e-21 * np.sin(shift * 1e15)
    found = alignment.search(delay, lower=-475e-12, width=660e-12, worst=worst)
    assert found.alignment == pytest.approx(430e-12, abs=1.5e-12)
    assert found.delay == pytest.approx(290e-12 + sense * 440e-12, abs=0.5e-12)


# STEPS WITH AGREEMENT

PS = 1e-12


def walk(delay, lower, width, worst, agreement=None):
    """Run `steps` on a delay curve; the arrays of alignments it asked for and its Extreme."""
    asked, steps = [], alignment.steps(lower, width, worst, agreement)
    try:
        alignments = next(steps)
        while True:
            asked.append(alignments)
            alignments = steps.send([delay(one) for one in alignments])
    except StopIteration as stop:
        return asked, stop.value


def tent(peak, worst, left=0.4, right=0.4, height=100 * PS, base=300 * PS):
    """Peak (slow) or valley (fast) with straight sides of the given slopes."""
    sense = 1.0 if worst == "slow" else -1.0

    def delay(shift):
        slope = left if shift <= peak else right
        return base + sense * (height - slope * abs(shift - peak))
    return delay


@pytest.mark.parametrize("peak, widenings", [(500 * PS, 1), (700 * PS, 2)])
def test_widening_adds_samples_at_the_bracket_spacing(peak, widenings):
    asked, found = walk(tent(peak, "slow", left=0.1), 0.0, 200 * PS, "slow", (0.01 * PS, 0.0))
    assert found.widenings == widenings
    assert asked[0] == pytest.approx(np.arange(9) * 50 * PS)
    for number in range(1, widenings + 1):
        assert asked[number] == pytest.approx((400 + 200 * (number - 1) + 50 * np.arange(1, 5)) * PS)

    # Earlier samples are kept, never asked again
    joined = np.concatenate(asked)
    assert len(np.unique(joined)) == joined.size == found.evaluations
    assert found.alignment == pytest.approx(peak, abs=1.5 * PS)


def test_widening_adds_whole_steps_for_an_awkward_width():
    width = 1e-10 / 3
    asked, found = walk(tent(2.6 * width, "slow", left=0.1), 0.0, width, "slow", (0.01 * PS, 0.0))
    assert found.widenings == 1 and len(asked[1]) == 4
    assert np.diff(np.concatenate(asked[:2])) == pytest.approx(np.full(12, width / 4))


@pytest.mark.parametrize("tail, widened", [(0.0, 0), (1e-3 * PS, 1)])
def test_widening_just_past_a_flat_upper_end(tail, widened):
    def delay(shift):
        return tent(150 * PS, "slow")(min(shift, 350 * PS)) + (tail if shift > 380 * PS else 0.0)
    _, found = walk(delay, 0.0, 200 * PS, "slow", (1 * PS, 0.0))
    assert found.widenings == widened
    assert found.alignment == pytest.approx(150 * PS, abs=1.5 * PS)


@pytest.mark.parametrize("peak, fails", [(1150 * PS, False), (1250 * PS, True)])
def test_widening_just_past_the_last_one(peak, fails):
    delay = tent(peak, "slow", left=0.05)
    if fails:
        with pytest.raises(alignment.AlignmentError, match="after 4 widenings"):
            walk(delay, 0.0, 200 * PS, "slow", (1 * PS, 0.0))
    else:
        assert walk(delay, 0.0, 200 * PS, "slow", (1 * PS, 0.0))[1].widenings == alignment.WIDENINGS


# The first pair of halving lies 25 ps either side of the best sample at 150 ps, 10 ps below it
@pytest.mark.parametrize("worst, best", [("slow", 400 * PS), ("fast", 200 * PS)])
@pytest.mark.parametrize("unit", ["seconds", "share"])
@pytest.mark.parametrize("margin, evaluations", [(1.001, 9 + 2), (0.999, 9 + 4)])
def test_halving_stops_once_both_samples_agree(worst, best, unit, margin, evaluations):
    within = 10 * PS * margin
    agreement = (within, 0.0) if unit == "seconds" else (0.0, within / best)
    asked, found = walk(tent(150 * PS, worst), 0.0, 200 * PS, worst, agreement)
    assert found.evaluations == evaluations
    assert asked[1] == pytest.approx([125 * PS, 175 * PS])
    assert (found.alignment, found.delay) == pytest.approx((150 * PS, best))


@pytest.mark.parametrize("left, right", [(0.4, 0.2), (0.2, 0.4)])
@pytest.mark.parametrize("within, evaluations", [(11 * PS, 9 + 2), (7 * PS, 9 + 4)])
def test_halving_needs_both_samples_to_agree(left, right, within, evaluations):
    _, found = walk(tent(150 * PS, "slow", left, right), 0.0, 200 * PS, "slow", (within, 0.0))
    assert found.evaluations == evaluations


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_search_without_agreement_halves_down_to_the_resolution(worst):
    delay = tent(150 * PS, worst)
    _, settled = walk(delay, 0.0, 200 * PS, worst, (1.0, 1.0))
    assert settled.evaluations == 9 + 2

    # 100 ps halved seven times is under a picosecond
    found = alignment.search(delay, 0.0, 200 * PS, worst)
    assert alignment.RESOLUTION == 1 * PS and 100 * PS / 2**7 < alignment.RESOLUTION < 100 * PS / 2**6
    assert found.evaluations == 9 + 2 * 7
    assert found.alignment == pytest.approx(150 * PS, abs=alignment.RESOLUTION)


@pytest.mark.parametrize("count", [8, 10])
def test_delays_of_the_wrong_length_fail(count):
    steps = alignment.steps(0.0, 200 * PS, "slow", (1 * PS, 0.0))
    grid = next(steps)
    with pytest.raises(alignment.AlignmentError, match=f"{count} delays given for 9 alignments"):
        steps.send(np.full(count, 300 * PS))

    steps = alignment.steps(0.0, 200 * PS, "slow", (1 * PS, 0.0))
    next(steps)
    pair = steps.send([tent(150 * PS, "slow")(one) for one in grid])
    assert len(pair) == 2
    with pytest.raises(alignment.AlignmentError, match="3 delays given for 2 alignments"):
        steps.send(np.full(3, 300 * PS))


@pytest.mark.parametrize("agreement", [(np.nan, 1e-3), (1e-13, -1e-3), 1e-13, (1e-13, 1e-3, 0.0)])
def test_an_agreement_that_is_not_a_pair_of_seconds_and_share_fails(agreement):
    with pytest.raises(alignment.AlignmentError, match="agreement"):
        next(alignment.steps(0.0, 1e-10, "slow", agreement))


def test_wider_widening_reaches_a_peak_past_four_widths():
    # Two widths and four widenings of 100 ps end at 600 ps, four widenings of 250 ps at 1200 ps
    with pytest.raises(alignment.AlignmentError, match="bracket end"):
        alignment.search(curve(900e-12), lower=0.0, width=100e-12, worst="slow")
    found = alignment.search(curve(900e-12), lower=0.0, width=100e-12, worst="slow", widening=250e-12)
    assert found.alignment == pytest.approx(900e-12, abs=1.5e-12)


def test_widening_keeps_the_spacing_of_its_bracket():
    walk = alignment.steps(0.0, 100e-12, "slow", agreement=(0.1e-12, 1e-3), widening=250e-12)
    grid = next(walk)
    added = walk.send([300e-12 + shift for shift in grid])
    assert np.diff(added) == pytest.approx(np.full(added.size - 1, grid[1] - grid[0]))
    assert added[-1] - grid[-1] == pytest.approx(250e-12)


@pytest.mark.parametrize("widening", [0.0, -100e-12])
def test_widening_that_is_not_positive_fails(widening):
    with pytest.raises(alignment.AlignmentError, match="widening"):
        alignment.search(curve(100e-12), lower=0.0, width=100e-12, worst="slow", widening=widening)
