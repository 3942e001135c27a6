import dataclasses
import time

import numpy as np

from zelign import alignment, ceff, driver, reduction, response, structures

ITERATIONS = 10
AGREEMENT_S = 0.1e-12
AGREEMENT_SHARE = 1e-3
SAMPLES = 600
EDGE_SHARE = 0.1
NOISE_SHARE = 0.1
SETTLE_SHARE = 0.01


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

def _edge_sign(edge):
    return 1.0 if edge == "rise" else -1.0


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


def _decoupled(G, C, nodes, factor):
    """One line alone, its coupling capacitance taken to ground times `factor`."""
    inside = np.ix_(nodes, nodes)
    others = [node for node in range(G.shape[0]) if node not in nodes]
    coupling = -C[np.ix_(nodes, others)].sum(axis=1)
    C_line = C[inside].copy()
    C_line[np.diag_indices(len(nodes))] += (factor - 1.0) * coupling
    return G[inside].copy(), C_line


def _driving_point(inputs, cell, pin, line_edge, ramp, G, C, nodes, driven, factor=1.0):
    """Two-piece driving-point waveform of one driver into its decoupled line (Section 4.2)."""
    G_line, C_line = _decoupled(G, C, nodes, factor)
    local = nodes.index(driven)
    y1, y2, y3 = reduction.driving_point_moments(G_line, C_line, local, 3)
    pi = reduction.pi_model(y1, y2, y3)
    timing = inputs.library.cells[cell].timing("Y", pin)
    delay = timing.tables[f"cell_{line_edge}"]
    slew = timing.tables[f"{line_edge}_transition"]
    input_slew, _ = _slews(inputs, _input_edge(inputs, cell.replace(structures.KIT_PREFIX, ""), line_edge))
    _, ramp_of_slew = _slews(inputs, line_edge)
    return ceff.waveform(delay, slew, input_slew(ramp), pi, inputs.vdd, line_edge == "rise", ramp_of_slew), pi


def _region_b(wave):
    """Times at which the driving-point waveform passes 20 % and 80 % of its swing."""
    times, values = wave.breakpoints()
    shares = (values - wave.initial) / (wave.final - wave.initial)
    return float(np.interp(0.2, shares, times)), float(np.interp(0.8, shares, times))


# ESTIMATE

def estimate(inputs):
    began = time.perf_counter()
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

    # Step 2: noise-free driving-point waveforms
    victim_wave, victim_pi = _driving_point(inputs, structure.cell("victim"), structure.victim_pin, victim_edge,
                                            structure.victim_ramp_ps * 1e-12, G, C, victim_nodes, v)
    aggressor_wave, _ = _driving_point(inputs, structure.cell("aggressor"), structure.aggressor_pin,
                                       aggressor_edge, structure.aggressor_ramp_ps * 1e-12, G, C,
                                       aggressor_nodes, a)

    # Step 3: driver resistances
    levels = dict(structure.side)
    victim_input = _ramp(structure.victim_ramp_ps * 1e-12,
                         _input_edge(inputs, structure.victim, victim_edge) == "rise", vdd)
    region = _region_b(victim_wave)
    resistance = driver.output_resistance(inputs.victim_devices, inputs.models, vdd, structure.victim_pin, levels,
                                          victim_input, victim_wave.at, region)
    aggressor_input = _ramp(structure.aggressor_ramp_ps * 1e-12,
                            _input_edge(inputs, structure.aggressor, aggressor_edge) == "rise", vdd)
    aggressor_region = _region_b(aggressor_wave)
    aggressor_resistance = driver.output_resistance(inputs.aggressor_devices, inputs.models, vdd,
                                                    structure.aggressor_pin, {}, aggressor_input,
                                                    aggressor_wave.at, aggressor_region)
    r_aggressor = float(aggressor_resistance.at(sum(aggressor_region) / 2))

    threshold = inputs.thresholds[f"output_threshold_pct_{victim_edge}"] / 100 * vdd
    result = {"structure": structure.name, "status": "ok", "reason": None,
              "one_stage": one_stage._asdict(), "r_aggressor": r_aggressor,
              "extrapolated": victim_wave.extrapolated or aggressor_wave.extrapolated,
              "ceff": {"victim": [victim_wave.ceff1, victim_wave.ceff2],
                       "aggressor": [aggressor_wave.ceff1, aggressor_wave.ceff2]},
              "victim_pi": list(victim_pi),
              "quiet": {}, "worst": {}, "alignment": {}, "iterations": {}, "glitch": {},
              "resistance": {}}
    try:
        for name, node in (("near", v), ("far", far)):
            found = _node(inputs, G, C, v, a, node, victim_wave, aggressor_wave, resistance, r_aggressor,
                          victim_input, region, threshold, levels)
            for key in ("quiet", "worst", "alignment", "iterations", "glitch", "resistance"):
                result[key][name] = found[key]
    except (EstimateError, alignment.AlignmentError, driver.DriverError, reduction.ReductionError,
            response.ResponseError) as error:
        result.update(status="failed", reason=str(error), quiet={}, worst={}, alignment={})
    result["seconds"] = time.perf_counter() - began
    return result


def _node(inputs, G, C, v, a, node, victim_wave, aggressor_wave, resistance, r_aggressor, victim_input, region,
          threshold, levels):
    structure = inputs.structure
    case = structure.case
    victim_model = reduction.victim_model(G, C, v, a, node)
    aggressor_model = reduction.aggressor_model(G, C, v, a, node)
    near_model = reduction.aggressor_model(G, C, v, a, v)
    victim_source = victim_wave.breakpoints()
    aggressor_times, aggressor_values = aggressor_wave.breakpoints()

    # Time axis over the victim transition at X
    span = victim_wave.end - victim_wave.start
    horizon = np.linspace(victim_wave.start - span, victim_wave.end + 40 * span, 4 * SAMPLES)
    quiet = response.model_response(victim_model, r_aggressor, [victim_source], horizon)
    swing = victim_wave.final - victim_wave.initial
    shares = (quiet - victim_wave.initial) / swing
    settled = horizon[np.flatnonzero(np.abs(1 - shares) > SETTLE_SHARE)[-1]]
    times = np.linspace(victim_wave.start - span, settled + span, SAMPLES)
    quiet = response.model_response(victim_model, r_aggressor, [victim_source], times)
    shares = (quiet - victim_wave.initial) / swing
    quiet_delay = response.crossing(times, quiet, threshold, "first")
    start = response.crossing(times, shares, EDGE_SHARE, "first")
    end = response.crossing(times, shares, 1 - EDGE_SHARE, "first")
    transition = (end - start) / (1 - 2 * EDGE_SHARE)

    def noise(model, r_term, shift, at):
        return response.model_response(model, r_term, [(aggressor_times + shift, aggressor_values)], at)

    # Noise pulse of alignment zero, at the middle of region B
    middle = float(resistance.at(sum(region) / 2))
    wide = np.linspace(aggressor_times[0] - span, aggressor_times[-1] + 40 * span, 4 * SAMPLES)
    pulse = noise(aggressor_model, middle, 0.0, wide)
    peak = int(np.argmax(np.abs(pulse)))
    if abs(pulse[peak]) <= 0:
        raise EstimateError("the aggressor gives no noise at X")
    after = np.flatnonzero(np.abs(pulse[peak:]) < NOISE_SHARE * abs(pulse[peak]))
    if after.size == 0:
        raise EstimateError("the noise pulse does not end within the time axis")
    pulse_end = wide[peak + after[0]]
    at_driver = noise(near_model, middle, 0.0, wide)
    driver_peak = wide[int(np.argmax(np.abs(at_driver)))]
    lower = start - pulse_end
    which = "last" if case == "slow" else "first"

    # Held victim: the quiet-victim glitch at the rail the case holds
    held = resistance.at(region[1] if case == "slow" else region[0])
    glitch = float(np.max(np.abs(noise(aggressor_model, float(held), 0.0, wide))))

    # Steps 3 to 6
    current = resistance
    previous = None
    for iteration in range(1, ITERATIONS + 1):
        def delay(shift, current=current):
            r_term = float(current.at(shift + driver_peak))
            total = quiet + noise(aggressor_model, r_term, shift, times)
            return response.crossing(times, total, threshold, which)

        found = alignment.search(delay, lower, transition, case)
        if previous is not None and abs(found.delay - previous) <= max(AGREEMENT_S, AGREEMENT_SHARE * abs(previous)):
            break
        previous = found.delay

        # Step 6: noise at the driving point joins the victim waveform
        r_worst = float(current.at(found.alignment + driver_peak))
        composite_noise = noise(near_model, r_worst, found.alignment, times)

        def composite(at, composite_noise=composite_noise):
            return victim_wave.at(at) + np.interp(at, times, composite_noise)

        current = driver.output_resistance(inputs.victim_devices, inputs.models, inputs.vdd, structure.victim_pin,
                                           levels, victim_input, composite, region)
    else:
        raise EstimateError(f"the delay did not settle within {ITERATIONS} iterations")

    return {"quiet": quiet_delay, "worst": found.delay, "alignment": found.alignment, "iterations": iteration,
            "glitch": glitch,
            "resistance": {"coefficients": list(current.coefficients), "residual": current.residual,
                           "points": current.points}}
