import dataclasses
import time

import numpy as np

from zelign import alignment, ceff, driver, reduction, response, structures

ITERATIONS = 10
AGREEMENT_S = 0.1e-12
AGREEMENT_SHARE = 1e-3
SAMPLES = 300
EDGE_SHARE = 0.1
NOISE_SHARE = 0.1
SETTLE_SHARE = 0.01

TINY_OHM = 1e-3
SETTLE_V = 1e-3
UPDATE_STRIDE = 4

METHODS = ("zelign", "paper")


class EstimateError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Inputs:
    """Everything the estimator reads for one structure, already loaded."""
    structure: structures.Structure
    network: object
    library: object
    victim_devices: list
    aggressor_devices: list
    models: dict
    vdd: float
    thresholds: dict
    inverting: dict


# SHARED PIECES

def _ramp(full, rising, vdd):
    """Saturated input ramp centred on its 50 % point at time zero."""
    times = np.array([-full / 2, full / 2])
    values = np.array([0.0, vdd]) if rising else np.array([vdd, 0.0])
    return lambda t: np.interp(t, times, values)


def _input_edge(inputs, cell, line_edge):
    if inputs.inverting[cell]:
        return "fall" if line_edge == "rise" else "rise"
    return line_edge


def _slews(inputs, edge):
    thresholds = inputs.thresholds
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
    derate = thresholds["slew_derate_from_library"]
    return (lambda ramp: structures.liberty_slew(ramp, lower, upper, derate),
            lambda slew: structures.full_ramp(slew, lower, upper, derate))


def _split(network):
    """Victim and aggressor node indices, their driving points and far ends."""
    for net in ("victim", "aggressor"):
        if net not in network.nets or net not in network.drivers or not network.loads.get(net):
            raise EstimateError(f"the SPEF has no driven and loaded net {net}")
    return {net: (network.nets[net], network.drivers[net], network.loads[net][0]) for net in ("victim", "aggressor")}


def _pin_capacitance(inputs, edge):
    pin = inputs.library.cells[inputs.structure.cell("receiver")].pins["A"]
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    value = value if value is not None else pin.capacitance
    if value is None:
        raise EstimateError("the receiver pin A has no capacitance in the library")
    return value


def _driving_point(inputs, cell, pin, line_edge, ramp, G, C, driven, held, r_held):
    """Two-piece driving-point waveform of one driver (Section 4.2).

    The load is the pi model of the driving point with the other line held to ground by its
    driver's holding resistance. With switch factor 1 (the other line grounded) the quiet delays of
    the CI structures came out 11 to 17 % slow against the reference, because the held line moves
    with the victim through its driver's resistance.
    """
    G_held = G.copy()
    G_held[held, held] += 1.0 / r_held
    y1, y2, y3 = reduction.driving_point_moments(G_held, C, driven, 3)
    pi = reduction.pi_model(y1, y2, y3)
    return two_piece(inputs, cell, pin, line_edge, ramp, pi), pi


def two_piece(inputs, cell, pin, line_edge, ramp, pi):
    """Two-piece driving-point waveform of a cell's arc into a pi load, from the Liberty tables."""
    timing = inputs.library.cells[cell].timing("Y", pin)
    delay = timing.tables[f"cell_{line_edge}"]
    slew = timing.tables[f"{line_edge}_transition"]
    input_slew, _ = _slews(inputs, _input_edge(inputs, cell.replace(structures.KIT_PREFIX, ""), line_edge))
    _, ramp_of_slew = _slews(inputs, line_edge)
    return ceff.waveform(delay, slew, input_slew(ramp), pi, inputs.vdd, line_edge == "rise", ramp_of_slew)


def _holding(inputs, devices, cell, pin, levels, line_edge, settled):
    """Resistance of a driver held at the start (settled = False) or the end of its output edge."""
    rising = line_edge == "rise"
    input_rising = _input_edge(inputs, cell, line_edge) == "rise"
    output = inputs.vdd if rising == settled else 0.0
    gate = inputs.vdd if input_rising == settled else 0.0
    return driver.holding_resistance(devices, inputs.models, inputs.vdd, pin, levels, gate, output)


def _span(wave, ramp):
    return min(wave.start, -ramp / 2) - ramp, max(wave.end, ramp / 2) + (wave.end - wave.start)


def _region_b(wave):
    """Times at which the driving-point waveform passes 20 % and 80 % of its swing."""
    times, values = wave.breakpoints()
    shares = (values - wave.initial) / (wave.final - wave.initial)
    return float(np.interp(0.2, shares, times)), float(np.interp(0.8, shares, times))


# ESTIMATE

FAILURES = (EstimateError, alignment.AlignmentError, ceff.CeffError, driver.DriverError, reduction.ReductionError,
            response.ResponseError)


def estimate(inputs, method="zelign"):
    """Result of one structure; a step that fails leaves it without a figure, with the reason.

    method "zelign" is the estimator with the departures of the design notes, "paper" the method as
    Section 4 of "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk"
    states it.
    """
    if method not in METHODS:
        raise EstimateError(f"no estimator method {method!r}")
    began = time.perf_counter()
    try:
        if method == "paper":
            # Imported here since the paper method builds on this module
            from zelign import paper
            result = paper.structure(inputs)
        else:
            result = _structure(inputs)
    except FAILURES as error:
        result = {"structure": inputs.structure.name, "status": "failed", "reason": str(error)}
    result["method"] = method
    result["seconds"] = time.perf_counter() - began
    return result


def _structure(inputs):
    structure = inputs.structure
    network = inputs.network
    G, C = network.conductance.copy(), network.capacitance.copy()
    parts = _split(network)
    victim_nodes, v, far = parts["victim"]
    aggressor_nodes, a, aggressor_far = parts["aggressor"]
    victim_edge, aggressor_edge = structure.victim_edge, structure.aggressor_edge
    C[far, far] += _pin_capacitance(inputs, victim_edge)
    C[aggressor_far, aggressor_far] += _pin_capacitance(inputs, aggressor_edge)
    vdd = inputs.vdd

    # Step 1: one-stage reduction
    Y1, Y2 = reduction.admittance_moments(G, C, [v, a], 2)
    one_stage = reduction.one_stage(Y1, Y2)

    # Step 3 at the rails: holding resistances
    levels = dict(structure.side)
    r_aggressor = _holding(inputs, inputs.aggressor_devices, structure.aggressor, structure.aggressor_pin, {},
                           aggressor_edge, False)
    r_victim = _holding(inputs, inputs.victim_devices, structure.victim, structure.victim_pin, levels, victim_edge,
                        False)
    r_victim_final = _holding(inputs, inputs.victim_devices, structure.victim, structure.victim_pin, levels,
                              victim_edge, True)

    # Step 2: noise-free driving-point waveforms
    victim_ramp, aggressor_ramp = structure.victim_ramp_ps * 1e-12, structure.aggressor_ramp_ps * 1e-12
    victim_wave, victim_pi = _driving_point(inputs, structure.cell("victim"), structure.victim_pin, victim_edge,
                                            victim_ramp, G, C, v, a, r_aggressor)
    aggressor_wave, _ = _driving_point(inputs, structure.cell("aggressor"), structure.aggressor_pin,
                                       aggressor_edge, aggressor_ramp, G, C, a, v, r_victim)

    # Step 3: R_D(T_X) of both drivers along their noise-free waveforms
    victim_input = _ramp(victim_ramp, _input_edge(inputs, structure.victim, victim_edge) == "rise", vdd)
    region = _region_b(victim_wave)
    span = _span(victim_wave, victim_ramp)
    resistance = driver.output_resistance(inputs.victim_devices, inputs.models, vdd, structure.victim_pin, levels,
                                          victim_input, victim_wave.at, region, span)
    aggressor_input = _ramp(aggressor_ramp, _input_edge(inputs, structure.aggressor, aggressor_edge) == "rise", vdd)
    aggressor_resistance = driver.output_resistance(inputs.aggressor_devices, inputs.models, vdd,
                                                    structure.aggressor_pin, {}, aggressor_input, aggressor_wave.at,
                                                    _region_b(aggressor_wave), _span(aggressor_wave, aggressor_ramp))

    threshold = inputs.thresholds[f"output_threshold_pct_{victim_edge}"] / 100 * vdd
    result = {"structure": structure.name, "status": "ok", "reason": None,
              "one_stage": one_stage._asdict(), "r_aggressor_held": r_aggressor,
              "r_victim_held": {"start": r_victim, "end": r_victim_final},
              "extrapolated": victim_wave.extrapolated or aggressor_wave.extrapolated,
              "ceff": {"victim": [victim_wave.ceff1, victim_wave.ceff2],
                       "aggressor": [aggressor_wave.ceff1, aggressor_wave.ceff2]},
              "victim_pi": list(victim_pi),
              "quiet": {}, "worst": {}, "alignment": {}, "iterations": {}, "passes": {}, "glitch": {},
              "resistance": {}}
    context = Context(inputs, G, C, v, a, victim_wave, aggressor_wave, resistance, aggressor_resistance, r_aggressor,
                      r_victim, victim_input, aggressor_input, region, span, threshold, levels,
                      r_victim_final if structure.case == "slow" else r_victim)
    for name, node in (("near", v), ("far", far)):
        found = _node(context, node)
        for key in ("quiet", "worst", "alignment", "iterations", "passes", "glitch", "resistance"):
            result[key][name] = found[key]
    return result


@dataclasses.dataclass(frozen=True)
class Context:
    inputs: Inputs
    G: np.ndarray
    C: np.ndarray
    v: int
    a: int
    victim_wave: ceff.TwoPiece
    aggressor_wave: ceff.TwoPiece
    resistance: driver.Resistance
    aggressor_resistance: driver.Resistance
    r_aggressor: float
    r_victim: float
    victim_input: object
    aggressor_input: object
    region: tuple
    span: tuple
    threshold: float
    levels: dict
    r_held: float


def _port_current(model, values, r_other, times):
    """Current into the line at a driving point forced to `values`, the other line held by r_other."""
    tiny = np.full(times.size, TINY_OHM)
    forced = response.varying(model, (times, values), tiny, np.full(times.size, r_other), times)
    return (forced.driven_port - forced.driven_node) / (model.r_driven + TINY_OHM)


def _with_tail(context, model, times, wave, resistance, devices, pin, levels, input_wave, ramp, r_other):
    """Noise-free driving point of one driver, with the driver's own tail.

    Up to the 50 % point of the driving point, and while the input still moves, it is the two-piece
    waveform of step 2. After that the driver is a resistance to its final rail, at the
    large-signal value of its own output, found by count-limited passes. A straight second piece
    misses the long tail that a resistive line gives the driving point.
    """
    inputs = context.inputs
    late = times >= max(wave.middle, ramp / 2)
    output = wave.at(times)
    if not late.any():
        return output
    early = output + resistance.at(times) * _port_current(model, output, r_other, times)
    held = np.full(times.size, r_other)
    for _ in range(ITERATIONS):
        drive = resistance.at(times)
        drive[late] = driver.rail_resistance(devices, inputs.models, inputs.vdd, pin, levels, input_wave,
                                             output[late], times[late], wave.final, resistance)
        source = np.where(late, wave.final, early)
        moved = response.varying(model, (times, source), drive, held, times).driven_port
        if np.max(np.abs(moved - output)) < driver.NOISE_FLOOR_V:
            return moved
        output = moved
    raise EstimateError(f"the noise-free driving point did not settle within {ITERATIONS} passes")


def _node(context, node):
    inputs, structure = context.inputs, context.inputs.structure
    G, C, v, a = context.G, context.C, context.v, context.a
    victim_wave, aggressor_wave = context.victim_wave, context.aggressor_wave
    case = structure.case
    victim_model = reduction.victim_model(G, C, v, a, node)
    aggressor_model = reduction.aggressor_model(G, C, v, a, node)
    victim_port = reduction.victim_model(G, C, v, a, v)
    aggressor_port = reduction.victim_model(G, C, a, v, a)

    # Time axis over the victim transition at X
    span = victim_wave.end - victim_wave.start
    horizon = np.linspace(victim_wave.start - span, victim_wave.end + 40 * span, 4 * SAMPLES)
    quiet = response.model_response(victim_model, context.r_aggressor, [victim_wave.breakpoints()], horizon)
    swing = victim_wave.final - victim_wave.initial
    shares = (quiet - victim_wave.initial) / swing
    settled = horizon[np.flatnonzero(np.abs(1 - shares) > SETTLE_SHARE)[-1]]
    times = np.linspace(victim_wave.start - span, settled + span, SAMPLES)
    quiet = response.model_response(victim_model, context.r_aggressor, [victim_wave.breakpoints()], times)
    shares = (quiet - victim_wave.initial) / swing
    quiet_delay = response.crossing(times, quiet, context.threshold, "first")
    start = response.crossing(times, shares, EDGE_SHARE, "first")
    end = response.crossing(times, shares, 1 - EDGE_SHARE, "first")
    transition = (end - start) / (1 - 2 * EDGE_SHARE)

    # Noise pulse of alignment zero with the victim held at its starting rail
    aggressor_times, aggressor_values = aggressor_wave.breakpoints()
    wide = np.linspace(aggressor_times[0] - span, aggressor_times[-1] + 40 * span, 4 * SAMPLES)
    pulse = response.model_response(aggressor_model, context.r_victim, [(aggressor_times, aggressor_values)], wide)
    peak = int(np.argmax(np.abs(pulse)))
    if abs(pulse[peak]) <= 0:
        raise EstimateError("the aggressor gives no noise at X")
    after = np.flatnonzero(np.abs(pulse[peak:]) < NOISE_SHARE * abs(pulse[peak]))
    if after.size == 0:
        raise EstimateError("the noise pulse does not end within the time axis")
    pulse_end = wide[peak + after[0]]
    lower = start - pulse_end
    which = "last" if case == "slow" else "first"

    # Held victim: the quiet-victim glitch at the rail the case holds
    glitch = float(np.max(np.abs(response.model_response(aggressor_model, context.r_held,
                                                         [(aggressor_times, aggressor_values)], wide))))

    # Both drivers as sources behind their time-varying resistances
    latest = lower + (2 + alignment.WIDENINGS + 1) * transition + pulse_end + span
    master = np.linspace(min(times[0], lower + aggressor_times[0] - span), max(times[-1], latest), 6 * SAMPLES)
    victim_quiet = _with_tail(context, victim_port, master, victim_wave, context.resistance, inputs.victim_devices,
                              structure.victim_pin, context.levels, context.victim_input,
                              structure.victim_ramp_ps * 1e-12, context.r_aggressor)
    victim_current = _port_current(victim_port, victim_quiet, context.r_aggressor, master)
    aggressor_axis = np.linspace(aggressor_times[0] - span - (master[-1] - master[0]), aggressor_times[-1] + 40 * span,
                                 8 * SAMPLES)
    aggressor_quiet = _with_tail(context, aggressor_port, aggressor_axis, aggressor_wave,
                                 context.aggressor_resistance, inputs.aggressor_devices, structure.aggressor_pin, {},
                                 context.aggressor_input, structure.aggressor_ramp_ps * 1e-12, context.r_victim)
    aggressor_current = _port_current(aggressor_port, aggressor_quiet, context.r_victim, aggressor_axis)
    near_aggressor = reduction.aggressor_model(G, C, v, a, v)

    def axis_for(shift):
        """Samples of the master axis that the victim edge and the shifted noise need, the same at every
        alignment, so that the quiet part of the curve does not move with the sampling."""
        first = min(times[0], shift + aggressor_times[0] - span)
        last = max(times[-1], shift + pulse_end + span)
        return master[(master >= first) & (master <= last)]

    def parts(shift, axis, r_victim, r_aggressor, model_v, model_a):
        quiet_v = np.interp(axis, master, victim_quiet)
        quiet_a = np.interp(axis - shift, aggressor_axis, aggressor_quiet)
        source_v = quiet_v + r_victim * np.interp(axis, master, victim_current)
        source_a = quiet_a + r_aggressor * np.interp(axis - shift, aggressor_axis, aggressor_current)
        own = response.varying(model_v, (axis, source_v), r_victim, r_aggressor, axis)
        noise = response.varying(model_a, (axis, source_a), r_aggressor, r_victim, axis)
        return own, noise, quiet_v

    passes = []

    def delay(shift):
        """Steps 3 to 5 at one alignment, repeated with each driver's resistance taken along its noisy
        driving point (step 6).

        Each pass moves the resistances towards the new ones on a log scale, by half as much again
        every time the delay turns back, because a full step swings between two values where the
        victim is still moving when the noise arrives.
        """
        axis = axis_for(shift)
        samples = axis[::UPDATE_STRIDE]
        r_victim = context.resistance.at(axis)
        r_aggressor = context.aggressor_resistance.at(axis - shift)
        previous, previous_wave, change, weight = None, None, 0.0, 1.0
        for count in range(1, ITERATIONS + 1):
            own, noise, _ = parts(shift, axis, r_victim, r_aggressor, victim_model, aggressor_model)
            wave = own.at(victim_model.output) + noise.at(aggressor_model.output)
            found = response.crossing(axis, wave, context.threshold, which)
            if previous is not None and (abs(found - previous) <= max(AGREEMENT_S, AGREEMENT_SHARE * abs(previous))
                                         or np.max(np.abs(wave - previous_wave)) < SETTLE_V):
                passes.append(count)
                return found
            if previous is not None:
                if (found - previous) * change < 0:
                    weight *= 0.5
                change = found - previous
            previous, previous_wave = found, wave
            own, noise, quiet_v = parts(shift, axis, r_victim, r_aggressor, victim_port, near_aggressor)
            off_victim = own.driven_port + noise.held_port - quiet_v
            updated = driver.secant_resistance(
                inputs.victim_devices, inputs.models, inputs.vdd, structure.victim_pin, context.levels,
                context.victim_input, lambda at: np.interp(at, axis, quiet_v), off_victim[::UPDATE_STRIDE],
                samples).at(axis)
            r_victim = r_victim ** (1 - weight) * updated ** weight
            quiet_a = np.interp(axis - shift, aggressor_axis, aggressor_quiet)
            off_aggressor = own.held_port + noise.driven_port - quiet_a
            updated = driver.secant_resistance(
                inputs.aggressor_devices, inputs.models, inputs.vdd, structure.aggressor_pin, {},
                lambda at: context.aggressor_input(at - shift), lambda at: np.interp(at, axis, quiet_a),
                off_aggressor[::UPDATE_STRIDE], samples).at(axis)
            r_aggressor = r_aggressor ** (1 - weight) * updated ** weight
        raise EstimateError(f"the delay at alignment {shift * 1e12:.1f} ps did not settle within {ITERATIONS} passes")

    found = alignment.search(delay, lower, transition, case)
    resistance = context.resistance
    return {"quiet": quiet_delay, "worst": found.delay, "alignment": found.alignment, "iterations": max(passes),
            "passes": passes, "glitch": glitch,
            "resistance": {"coefficients": list(resistance.coefficients), "residual": resistance.residual,
                           "points": resistance.points}}
