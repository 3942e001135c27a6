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
