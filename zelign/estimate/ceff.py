import dataclasses
import math

import numpy as np

ITERATIONS = 30


class CeffError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class TwoPiece:
    """Driving-point waveform: slope k1 from t0 to t50, then slope k2 until the final rail."""
    start: float
    middle: float
    end: float
    initial: float
    final: float
    ceff1: float
    ceff2: float
    extrapolated: bool

    def breakpoints(self):
        half = (self.initial + self.final) / 2
        return np.array([self.start, self.middle, self.end]), np.array([self.initial, half, self.final])

    def at(self, times):
        return np.interp(times, *self.breakpoints())

    def slope(self, times):
        times = np.asarray(times, float)
        (start, middle, end), (initial, half, final) = self.breakpoints()
        first = (half - initial) / (middle - start)
        second = (final - half) / (end - middle)
        return np.where((times >= start) & (times < middle), first, np.where((times >= middle) & (times < end), second, 0.0))


def _ramp_charge(c_near, r, c_far, swing, duration, upto):
    """Charge that a full ramp of `duration` delivers into a pi load from its start until `upto`."""
    slope = swing / duration
    tau = r * c_far
    if tau <= 0:
        return (c_near + c_far) * slope * upto
    return c_near * slope * upto + c_far * slope * (upto - tau * (1 - math.exp(-upto / tau)))


def waveform(delay_table, slew_table, input_slew, pi, vdd, rising, ramp_of_slew, extra_load=0.0):
    """Two-piece driving-point waveform, time zero at the input's 50 % crossing.

    delay_table and slew_table give (value, extrapolated) from .at(slew, load). Ceff1 matches the
    charge of the first half of the swing and Ceff2 that of the second half (Arunachalam, Dartu and
    Pileggi, as used in Section 4.2 of "An Efficient Algorithm for Calculating the Worst-case Delay
    due to Crosstalk").
    """
    c_near, r, c_far = pi
    c_near += extra_load
    total = c_near + c_far
    if total <= 0 or r < 0:
        raise CeffError(f"pi load {pi} is not realisable")
    half = vdd / 2
    extrapolated = False

    def table(load):
        nonlocal extrapolated
        delay, outside_delay = delay_table.at(input_slew, load)
        slew, outside_slew = slew_table.at(input_slew, load)
        extrapolated |= outside_delay or outside_slew
        if not (delay > 0 and slew > 0):
            raise CeffError(f"table gives delay {delay} and slew {slew} at load {load}")
        return delay, ramp_of_slew(slew)

    def settle(charge, which):
        ceff = total
        for _ in range(ITERATIONS):
            _, duration = table(ceff)
            updated = charge(duration) / half
            if abs(updated - ceff) <= 1e-4 * total:
                return updated
            ceff = updated
        raise CeffError(f"Ceff of the {which} half did not settle")

    ceff1 = settle(lambda duration: _ramp_charge(c_near, r, c_far, vdd, duration, duration / 2), "first")
    ceff2 = settle(lambda duration: _ramp_charge(c_near, r, c_far, vdd, duration, duration)
                   - _ramp_charge(c_near, r, c_far, vdd, duration, duration / 2), "second")
    middle, first = table(ceff1)
    _, second = table(ceff2)

    initial, final = (0.0, vdd) if rising else (vdd, 0.0)
    return TwoPiece(middle - first / 2, middle, middle + second / 2, initial, final, ceff1, ceff2, extrapolated)
