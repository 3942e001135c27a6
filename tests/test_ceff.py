import numpy as np
import pytest

from zelign.estimate import ceff


class Linear:
    """Table of delay = d0 + k load and value independent of slew."""

    def __init__(self, d0, k):
        self.d0, self.k = d0, k

    def at(self, slew, load):
        return self.d0 + self.k * load, False


def test_lumped_load_gives_its_own_capacitance():
    wave = ceff.waveform(Linear(20e-12, 2e3), Linear(30e-12, 4e3), 60e-12, (50e-15, 0.0, 0.0), 1.8, False,
                         lambda slew: slew / 0.6)
    assert wave.ceff1 == pytest.approx(50e-15, rel=1e-6)
    assert wave.ceff2 == pytest.approx(50e-15, rel=1e-6)
    assert wave.middle == pytest.approx(20e-12 + 2e3 * 50e-15)
    assert (wave.initial, wave.final) == (1.8, 0.0)


def test_shielded_far_capacitance_is_partly_hidden_from_the_first_half():
    pi = (10e-15, 2000.0, 100e-15)
    wave = ceff.waveform(Linear(20e-12, 2e3), Linear(30e-12, 4e3), 60e-12, pi, 1.8, True, lambda slew: slew / 0.6)

    # Hand calculation of the first half: a ramp of duration T delivers C1 V/2 + C2 k (t - tau (1 - exp(-t/tau)))
    duration = (30e-12 + 4e3 * wave.ceff1) / 0.6
    tau, upto = 2000.0 * 100e-15, duration / 2
    import math
    charge = 10e-15 * 0.9 + 100e-15 * (1.8 / duration) * (upto - tau * (1 - math.exp(-upto / tau)))
    assert wave.ceff1 == pytest.approx(charge / 0.9, rel=1e-3)
    assert 10e-15 < wave.ceff1 < wave.ceff2 < 110e-15


def test_waveform_passes_the_middle_at_half_swing():
    wave = ceff.waveform(Linear(20e-12, 2e3), Linear(30e-12, 4e3), 60e-12, (10e-15, 1000.0, 50e-15), 1.8, True,
                         lambda slew: slew / 0.6)
    assert wave.at(wave.middle) == pytest.approx(0.9)
    assert wave.at(wave.start - 1e-12) == 0.0
    assert wave.at(wave.end + 1e-12) == pytest.approx(1.8)


def test_unrealisable_load_fails():
    with pytest.raises(ceff.CeffError):
        ceff.waveform(Linear(20e-12, 2e3), Linear(30e-12, 4e3), 60e-12, (0.0, 100.0, 0.0), 1.8, True,
                      lambda slew: slew / 0.6)


def test_table_giving_a_negative_slew_fails():
    with pytest.raises(ceff.CeffError):
        ceff.waveform(Linear(20e-12, 2e3), Linear(-30e-12, 0.0), 60e-12, (10e-15, 100.0, 10e-15), 1.8, True,
                      lambda slew: slew / 0.6)


# SHAPED WAVEFORMS

LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
DELAY, SLEW = Linear(20e-12, 2e3), Linear(30e-12, 4e3)


def straight(load):
    """Level times of a straight ramp whose 20-80 % time is the slew table's value at the load."""
    duration = SLEW.at(0.0, load)[0] / 0.6
    return [(level - 0.5) * duration for level in LEVELS], False


def test_straight_shape_gives_the_ramps_effective_capacitances():
    pi = (10e-15, 2000.0, 100e-15)
    ramp = ceff.waveform(DELAY, SLEW, 60e-12, pi, 1.8, True, lambda slew: slew / 0.6)
    shaped = ceff.shaped(DELAY, straight, 60e-12, pi, 1.8, True, LEVELS)

    # Two ways to the same charge: the closed form of a full ramp and the segment sum of its level points
    assert shaped.ceff1 == pytest.approx(ramp.ceff1, rel=1e-3)
    assert shaped.ceff2 == pytest.approx(ramp.ceff2, rel=1e-3)
    assert shaped.middle == pytest.approx(ramp.middle)
    assert shaped.start == pytest.approx(ramp.start, rel=1e-3)
    assert shaped.end == pytest.approx(ramp.end, rel=1e-3)
    assert shaped.at(ramp.middle - 10e-12) == pytest.approx(ramp.at(ramp.middle - 10e-12), abs=1e-3)


def test_shape_charge_of_a_ramp_by_hand():
    import math
    tau, duration, upto = 2000.0 * 100e-15, 120e-12, 70e-12
    expected = 10e-15 * upto / duration + 100e-15 / duration * (upto - tau * (1 - math.exp(-upto / tau)))
    found = ceff.shape_charge([0.0, 30e-12, duration], [0.0, 0.25, 1.0], 10e-15, 2000.0, 100e-15, upto)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ohms", [1e3, -1e3], ids=["slower with load", "faster with load"])
def test_points_below_half_come_from_ceff1_and_above_from_ceff2(ohms):
    def shape(load):
        duration = 100e-12 + ohms * (load - 50e-15)
        return [(level - 0.5) * duration * (1.3 if level > 0.5 else 1.0) for level in LEVELS], False

    shaped = ceff.shaped(DELAY, shape, 60e-12, (10e-15, 2000.0, 100e-15), 1.8, False, LEVELS)
    assert abs(shaped.ceff1 - shaped.ceff2) > 0.1 * shaped.ceff2
    times, volts = shaped.breakpoints()
    first, _ = shape(shaped.ceff1)
    second, _ = shape(shaped.ceff2)
    assert list(times[1:7]) == pytest.approx([shaped.middle + one for one in first[:6]], abs=1e-16)
    assert list(times[8:-1]) == pytest.approx([shaped.middle + one for one in second[7:]], abs=1e-16)
    assert list((1.8 - volts[1:-1]) / 1.8) == pytest.approx(LEVELS)
    assert (volts[0], volts[-1]) == (1.8, 0.0)


@pytest.mark.parametrize("garble", [lambda times: times[:-1], lambda times: times[:3] + [float("nan")] + times[4:],
                                    lambda times: times[:3] + [times[5]] + times[4:]],
                         ids=["a level missing", "not a number", "out of order"])
def test_a_garbled_shape_fails_with_a_message(garble):
    def shape(load):
        times, outside = straight(load)
        return garble(times), outside

    with pytest.raises(ceff.CeffError, match="output shape"):
        ceff.shaped(DELAY, shape, 60e-12, (10e-15, 2000.0, 100e-15), 1.8, True, LEVELS)


def test_a_shape_measured_from_another_threshold_crosses_it_at_the_table_delay():
    # Level times after the 40 % crossing, as a library with a 40 % output threshold measures its delay
    def shape(load):
        times, outside = straight(load)
        return [time - times[LEVELS.index(0.4)] for time in times], outside

    shaped = ceff.shaped(DELAY, shape, 60e-12, (10e-15, 2000.0, 100e-15), 1.8, True, LEVELS)
    times, volts = shaped.breakpoints()
    delay, _ = DELAY.at(60e-12, shaped.ceff1)
    assert np.interp(0.4 * 1.8, volts, times) == pytest.approx(delay, abs=1e-16)
    assert shaped.middle > delay
