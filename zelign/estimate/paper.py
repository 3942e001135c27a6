import dataclasses

import numpy as np

from zelign.estimate import alignment, ceff, driver, reduction, response, steps
from zelign.estimate.steps import EstimateError

STEPS_PER_EDGE = 200
TAIL_SHARE = 0.01
TAIL_CONSTANTS = 10


# STEP 2

def _grounded(G, C, nodes):
    """One line alone with its coupling capacitance to ground, the other line's nodes shorted to ground.

    The coupling capacitors already sit on the diagonal of C, so dropping the other line's rows and
    columns leaves each of them as a grounded capacitor of full value (switch factor 1).
    """
    inside = np.ix_(nodes, nodes)
    return G[inside].copy(), C[inside].copy()


def _load(G, C, nodes, driven):
    """Pi model of a line at its driving point, with switch factor 1."""
    G_line, C_line = _grounded(G, C, nodes)
    y1, y2, y3 = reduction.driving_point_moments(G_line, C_line, nodes.index(driven), 3)
    return reduction.pi_model(y1, y2, y3)


def _driving_point(inputs, drive, line_edge, ramp, G, C, nodes, driven):
    """Two-piece noise-free driving-point waveform of one driver (Section 4.2)."""
    pi = _load(G, C, nodes, driven)
    return steps.two_piece(inputs, drive, line_edge, ramp, pi), pi


# STEP 5

def _superposed(victim_part, aggressor_model, aggressor_wave, shift, r_victim, times):
    """V_X = V_XV + V_XA (Equation 6) with the victim port of the aggressor model held by r_victim.

    The aggressor model is driven by the change of its waveform, so V_XA starts at zero and V_X at
    the victim's initial level.
    """
    aggressor_times, aggressor_values = aggressor_wave.breakpoints()
    change = (aggressor_times + shift, aggressor_values - aggressor_values[0])
    return victim_part + response.model_response(aggressor_model, r_victim, [change], times)


def _slowest(model, r_term):
    """Slowest time constant of a reduced model with its held port terminated by r_term."""
    system = model.system(r_term)
    return 1.0 / float(np.min(np.linalg.eigvals(np.linalg.solve(system.C, system.G)).real))


def _axis(first, last, step, refine=1):
    """Times from one step before `first` to one step after `last`, `step` apart at most, with every
    interval divided into refine."""
    count = int(np.ceil((last - first) / step)) + 3
    return np.linspace(first - step, last + step, refine * (count - 1) + 1)


def _pulse(model, aggressor_wave, r_victim, share=steps.NOISE_SHARE):
    """Peak of the noise of alignment zero at X, and the time it falls under `share` of that peak."""
    times, _ = aggressor_wave.breakpoints()
    axis = _axis(times[0], times[-1] + TAIL_CONSTANTS * _slowest(model, r_victim),
                 (times[-1] - times[0]) / STEPS_PER_EDGE)
    pulse = np.abs(_superposed(0.0, model, aggressor_wave, 0.0, r_victim, axis))
    peak = int(np.argmax(pulse))
    if not pulse[peak] > 0:
        raise EstimateError("the aggressor gives no noise at X")
    after = np.flatnonzero(pulse[peak:] < share * pulse[peak])
    if after.size == 0:
        raise EstimateError("the noise pulse does not end within the time axis")
    return float(pulse[peak]), float(axis[peak + after[0]])


# STEP 6

def _composite_region(times, wave, initial, final):
    """Region B of the composite driving point, from its first 20 % to its last 80 % crossing.

    The noise can take the composite across either level more than once, and the region then spans
    all of its transition.
    """
    shares = (wave - initial) / (final - initial)
    return response.crossing(times, shares, 0.2, "first"), response.crossing(times, shares, 0.8, "last")


def _settle(resistance, search, update):
    """Steps 3 to 5 repeated with R_D from the composite victim driving point until two worst delays agree."""
    previous = None
    for count in range(1, steps.ITERATIONS + 1):
        found = search(resistance)
        if previous is not None and abs(found.delay - previous) <= max(steps.AGREEMENT_S,
                                                                       steps.AGREEMENT_SHARE * abs(previous)):
            return found, resistance, count
        if count == steps.ITERATIONS:
            break
        previous = found.delay
        resistance = update(resistance, found)
    raise EstimateError(f"the worst delay did not settle within {steps.ITERATIONS} passes of steps 3 to 5")


# ESTIMATE

@dataclasses.dataclass(frozen=True)
class Context:
    inputs: steps.Inputs
    G: np.ndarray
    C: np.ndarray
    v: int
    a: int
    victim_wave: ceff.TwoPiece
    aggressor_wave: ceff.TwoPiece
    victim_input: object
    resistance: driver.Resistance
    span: tuple
    threshold: float
    r_held: float
    refine: int


def structure(inputs, refine=1):
    structure = inputs.structure
    victim_edge, aggressor_edge = structure.victim_edge, structure.aggressor_edge
    vdd = inputs.vdd

    # Step 1: one-stage reduction
    loaded = steps.loaded_network(inputs)
    G, C, v, a, far, one_stage = loaded.G, loaded.C, loaded.v, loaded.a, loaded.far, loaded.one_stage
    victim_nodes, aggressor_nodes = loaded.victim_nodes, loaded.aggressor_nodes

    # Step 2: noise-free driving-point waveforms, switch factor 1
    victim_ramp, aggressor_ramp = structure.victim_ramp_ps * 1e-12, structure.aggressor_ramp_ps * 1e-12
    victim_wave, victim_pi = _driving_point(inputs, inputs.victim, victim_edge, victim_ramp, G, C, victim_nodes, v)
    aggressor_wave, aggressor_pi = _driving_point(inputs, inputs.aggressor, aggressor_edge, aggressor_ramp, G, C,
                                                  aggressor_nodes, a)

    # Step 3: R_D(T_X) along the noise-free victim waveform
    victim = inputs.victim
    resistance, victim_input, outside = steps.resistance_along(inputs, victim, victim_wave, victim_ramp, victim_edge)
    span = steps.span(victim_wave, victim_ramp)

    # Held victim for the glitch
    r_victim = {rail: steps.holding(inputs, victim, victim_edge, rail == "end") for rail in ("start", "end")}
    r_held = r_victim["end" if structure.case == "slow" else "start"]

    threshold = inputs.thresholds[f"output_threshold_pct_{victim_edge}"] / 100 * vdd
    result = {"structure": structure.name, "status": "ok", "reason": None,
              "one_stage": one_stage._asdict(), "r_victim_held": r_victim,
              "extrapolated": victim_wave.extrapolated or aggressor_wave.extrapolated or outside,
              "ceff": {"victim": [victim_wave.ceff1, victim_wave.ceff2],
                       "aggressor": [aggressor_wave.ceff1, aggressor_wave.ceff2]},
              "victim_pi": list(victim_pi), "aggressor_pi": list(aggressor_pi),
              "quiet": {}, "worst": {}, "alignment": {}, "iterations": {}, "glitch": {}, "resistance": {}}

    # Quiet-victim glitch at the rail the case holds, at both nodes before either search
    nodes = (("near", v), ("far", far))
    result["glitch"] = {name: _pulse(reduction.aggressor_model(G, C, v, a, node), aggressor_wave, r_held)[0]
                        for name, node in nodes}
    if failure := steps.noise_failure(result, result["glitch"], vdd):
        return failure

    context = Context(inputs, G, C, v, a, victim_wave, aggressor_wave, victim_input, resistance, span, threshold,
                      r_held, refine)
    for name, node in nodes:
        found = _node(context, node)
        for key in ("quiet", "worst", "alignment", "iterations", "resistance"):
            result[key][name] = found[key]
    return result


def _node(context, node):
    inputs, structure = context.inputs, context.inputs.structure
    G, C, v, a = context.G, context.C, context.v, context.a
    victim_wave, aggressor_wave = context.victim_wave, context.aggressor_wave
    case = structure.case
    which = "last" if case == "slow" else "first"

    # Step 4: node-specific models
    victim_model = reduction.victim_model(G, C, v, a, node)
    aggressor_model = reduction.aggressor_model(G, C, v, a, node)
    near_aggressor = reduction.aggressor_model(G, C, v, a, v)

    # The aggressor port is an ideal source at a constant level in V_XV, so it is shorted there.
    # The reduced model takes no zero termination, hence TINY_OHM.
    def quiet_at(times):
        return response.model_response(victim_model, steps.TINY_OHM, [victim_wave.breakpoints()], times)

    # Quiet victim at X
    aggressor_times, _ = aggressor_wave.breakpoints()
    coarse = _axis(victim_wave.start, victim_wave.end + TAIL_CONSTANTS * _slowest(victim_model, steps.TINY_OHM),
                   (victim_wave.end - victim_wave.start) / STEPS_PER_EDGE)
    shares = (quiet_at(coarse) - victim_wave.initial) / (victim_wave.final - victim_wave.initial)
    settled = coarse[np.flatnonzero(np.abs(1 - shares) > steps.SETTLE_SHARE)[-1]]
    start = response.crossing(coarse, shares, steps.EDGE_SHARE, "first")
    end = response.crossing(coarse, shares, 1 - steps.EDGE_SHARE, "first")
    transition = (end - start) / (1 - 2 * steps.EDGE_SHARE)
    step = min(transition, aggressor_times[-1] - aggressor_times[0]) / STEPS_PER_EDGE
    quiet_times = _axis(victim_wave.start, settled, step, context.refine)
    quiet = response.crossing(quiet_times, quiet_at(quiet_times), context.threshold, "first")

    # R_D at T_X: the resistance when the aggressor driving point passes its 50 % point
    def r_at(resistance, shift):
        found = float(resistance.at(shift + aggressor_wave.middle))
        if not found > 0:
            raise EstimateError(f"R_D(T_X) is {found:.0f} Ohm at alignment {shift * 1e12:.1f} ps, where the "
                                "quadratic of region B is not positive")
        return found

    def search(resistance):
        # T_lower: the pulse ends where the victim transition at X starts. It comes before the
        # victim's input moves, so R_D is the region A value of the earliest sample.
        region_a = resistance.samples[0][1]
        _, pulse_end = _pulse(aggressor_model, aggressor_wave, region_a)
        lower = start - pulse_end

        # One time axis for every alignment, so that the delay-change curve does not move with the
        # sampling. It runs past the latest alignment by the tail of the longest pulse.
        latest = lower + (2 + alignment.WIDENINGS) * transition + alignment.RESOLUTION
        reached = resistance.at(np.linspace(lower, latest, STEPS_PER_EDGE) + aggressor_wave.middle)
        longest = max(region_a, float(np.max(reached)))
        _, tail = _pulse(aggressor_model, aggressor_wave, longest, TAIL_SHARE)
        times = _axis(min(victim_wave.start, lower + aggressor_times[0]), max(settled, latest + tail), step,
                      context.refine)
        victim_part = quiet_at(times)

        def delay(shift):
            wave = _superposed(victim_part, aggressor_model, aggressor_wave, shift, r_at(resistance, shift), times)
            return response.crossing(times, wave, context.threshold, which)

        return alignment.search(delay, lower, transition, case)

    def update(resistance, found):
        # Step 6: R_WCD holds the victim port of the near-end aggressor model at the worst alignment
        shift = found.alignment
        r_worst = r_at(resistance, shift)
        _, tail = _pulse(near_aggressor, aggressor_wave, r_worst, TAIL_SHARE)
        times = _axis(min(context.span[0], shift + aggressor_times[0]), max(context.span[1], shift + tail), step,
                      context.refine)
        composite = victim_wave.at(times) + _superposed(0.0, near_aggressor, aggressor_wave, shift, r_worst, times)
        region = _composite_region(times, composite, victim_wave.initial, victim_wave.final)

        # Sample a region width either side, so that a composite whose region B starts before the
        # noise-free one still keeps a region A, which T_lower reads
        width = region[1] - region[0]
        window = (min(context.span[0], region[0] - width), max(context.span[1], region[1] + width))
        return driver.output_resistance(inputs.victim.devices, inputs.models, inputs.vdd, inputs.victim.moving,
                                        inputs.victim.levels, context.victim_input,
                                        lambda at: np.interp(at, times, composite), region, window)

    found, resistance, count = _settle(context.resistance, search, update)
    return {"quiet": quiet, "worst": found.delay, "alignment": found.alignment, "iterations": count,
            "resistance": {"coefficients": list(resistance.coefficients), "residual": resistance.residual,
                           "points": resistance.points}}
