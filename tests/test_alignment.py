import numpy as np
import pytest

from zelign import alignment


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
