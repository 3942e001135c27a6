import dataclasses
import math

import numpy as np

ITERATIONS = 30

# Share of the swing at which a shaped edge's axis ends are taken
EDGE_SHARE = 0.1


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


@dataclasses.dataclass(frozen=True)
class Shaped:
    """Driving-point waveform through the level crossings of a characterised output: the shape at Ceff1 up
    to the 50 % point and at Ceff2 after it, with the rails reached where its end segments reach them."""
    times: tuple
    shares: tuple
    initial: float
    final: float
    ceff1: float
    ceff2: float
    extrapolated: bool

    @property
    def start(self):
        return self._edge()[0]

    @property
    def middle(self):
        return float(np.interp(0.5, self.shares, self.times))

    @property
    def end(self):
        return self._edge()[1]

    def _edge(self):
        """Where the lines through the 10 % and the 50 % point and through the 50 % and the 90 % point
        reach the rails, which size the time axes as a two-piece waveform's ends do. The tail from 95 % to
        the rail of a shape at a large load is several times the edge, and axes sized by it were too
        coarse over the edge."""
        low, middle, high = np.interp([EDGE_SHARE, 0.5, 1 - EDGE_SHARE], self.shares, self.times)
        stretch = 0.5 / (0.5 - EDGE_SHARE)
        return float(middle - stretch * (middle - low)), float(middle + stretch * (high - middle))

    def breakpoints(self):
        return np.array(self.times), self.initial + (self.final - self.initial) * np.array(self.shares)

    def at(self, times):
        return np.interp(times, *self.breakpoints())


def _ramp_charge(c_near, r, c_far, swing, duration, upto):
    """Charge that a full ramp of `duration` delivers into a pi load from its start until `upto`."""
    slope = swing / duration
    tau = r * c_far
    if tau <= 0:
        return (c_near + c_far) * slope * upto
    return c_near * slope * upto + c_far * slope * (upto - tau * (1 - math.exp(-upto / tau)))


def shape_charge(times, shares, c_near, r, c_far, upto):
    """Charge a volt of swing that a piecewise-linear share of the swing, rising from 0 at times[0],
    delivers into a pi load until `upto`. Each segment's far-end voltage is the exact response of the
    first-order RC to a straight input."""
    times, shares = np.asarray(times, float), np.asarray(shares, float)
    tau = r * c_far
    reached = float(np.interp(upto, times, shares))
    if tau <= 0:
        return (c_near + c_far) * reached
    far = 0.0
    for first, last, low, high in zip(times[:-1], times[1:], shares[:-1], shares[1:]):
        if first >= upto:
            break
        stop = min(last, upto)
        slope = (high - low) / (last - first)
        at_stop = low + slope * (stop - first)
        far = at_stop - slope * tau + (far - low + slope * tau) * math.exp(-(stop - first) / tau)
    if upto > times[-1]:
        far = reached + (far - reached) * math.exp(-(upto - times[-1]) / tau)
    return c_near * reached + c_far * far


def rails(levels, times):
    """Level shares and times with the rails added where the end segments, carried on, reach them."""
    levels, times = np.asarray(levels, float), np.asarray(times, float)
    start = times[0] - levels[0] * (times[1] - times[0]) / (levels[1] - levels[0])
    end = times[-1] + (1 - levels[-1]) * (times[-1] - times[-2]) / (levels[-1] - levels[-2])
    return np.concatenate([[start], times, [end]]), np.concatenate([[0.0], levels, [1.0]])


def shaped(delay_table, shape, input_slew, pi, vdd, rising, levels):
    """Driving-point waveform from characterised output shapes, time zero at the input's 50 % crossing.

    shape(load) gives the times of `levels` after the output's crossing of the threshold that the delay
    table is measured at, and whether it was read outside its grid. As in `waveform`, Ceff1 matches the
    charge of the first half of the swing and Ceff2 that of the second, here each with the shape of its
    own load. The shape at Ceff1 stands at the table's delay at Ceff1 and gives the points up to 50 %.
    The shape at Ceff2 gives the later points, moved to meet it at 50 %.
    """
    c_near, r, c_far = pi
    total = c_near + c_far
    if total <= 0 or r < 0:
        raise CeffError(f"pi load {pi} is not realisable")
    levels = np.asarray(levels, float)
    if not (levels.ndim == 1 and levels.size >= 3 and np.all(np.diff(levels) > 0) and levels[0] > 0
            and levels[-1] < 1 and np.any(levels < 0.5) and np.any(levels > 0.5)):
        raise CeffError(f"the shape levels {list(levels)} do not rise inside the swing on both sides of 50 %")
    extrapolated = False

    def read(load):
        nonlocal extrapolated
        times, outside = shape(load)
        times = np.asarray(times, float)
        if times.shape != levels.shape or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise CeffError(f"the output shape at load {load:g} F gives times {list(times)} for levels "
                            f"{list(levels)}, not one rising finite time for each level")
        extrapolated |= outside
        return rails(levels, times)

    def settle(charge, which):
        ceff = total
        for _ in range(ITERATIONS):
            updated = charge(*read(ceff)) / 0.5
            if abs(updated - ceff) <= 1e-4 * total:
                return updated
            ceff = updated
        raise CeffError(f"Ceff of the {which} half did not settle")

    def middle_of(times, shares):
        return float(np.interp(0.5, shares, times))

    ceff1 = settle(lambda times, shares: shape_charge(times, shares, c_near, r, c_far, middle_of(times, shares)),
                   "first")
    ceff2 = settle(lambda times, shares: shape_charge(times, shares, c_near, r, c_far, times[-1])
                   - shape_charge(times, shares, c_near, r, c_far, middle_of(times, shares)), "second")
    delay, outside = delay_table.at(input_slew, ceff1)
    if not delay > 0:
        raise CeffError(f"table gives delay {delay} at load {ceff1}")
    extrapolated |= outside
    first_times, first_shares = read(ceff1)
    second_times, second_shares = read(ceff2)
    early = first_shares < 0.5
    late = second_shares > 0.5
    join = middle_of(first_times, first_shares)
    times = np.concatenate([first_times[early], [join],
                            second_times[late] - middle_of(second_times, second_shares) + join]) + delay
    shares = np.concatenate([first_shares[early], [0.5], second_shares[late]])
    initial, final = (0.0, vdd) if rising else (vdd, 0.0)
    return Shaped(tuple(times), tuple(shares), initial, final, ceff1, ceff2, extrapolated)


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
