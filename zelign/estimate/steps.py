import dataclasses

import numpy as np

from zelign import structures
from zelign.estimate import alignment, ceff, driver, reduction, response

ITERATIONS = 10
AGREEMENT_S = 0.1e-12
AGREEMENT_SHARE = 1e-3
EDGE_SHARE = 0.1
NOISE_SHARE = 0.1
SETTLE_SHARE = 0.01
TINY_OHM = 1e-3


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


def ramp(full, rising, vdd):
    """Saturated input ramp centred on its 50 % point at time zero."""
    times = np.array([-full / 2, full / 2])
    values = np.array([0.0, vdd]) if rising else np.array([vdd, 0.0])
    return lambda t: np.interp(t, times, values)


def input_edge(inputs, cell, line_edge):
    if inputs.inverting[cell]:
        return "fall" if line_edge == "rise" else "rise"
    return line_edge


def slews(inputs, edge):
    thresholds = inputs.thresholds
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
    derate = thresholds["slew_derate_from_library"]
    return (lambda ramp: structures.liberty_slew(ramp, lower, upper, derate),
            lambda slew: structures.full_ramp(slew, lower, upper, derate))


def split(network):
    """Victim and aggressor node indices, their driving points and far ends."""
    for net in ("victim", "aggressor"):
        if net not in network.nets or net not in network.drivers or not network.loads.get(net):
            raise EstimateError(f"the SPEF has no driven and loaded net {net}")
    return {net: (network.nets[net], network.drivers[net], network.loads[net][0]) for net in ("victim", "aggressor")}


@dataclasses.dataclass(frozen=True)
class LoadedNetwork:
    """The structure's matrices with the receiver pin at each far end, the node indices of both nets, and
    the one-stage circuit of step 1."""
    G: np.ndarray
    C: np.ndarray
    victim_nodes: list
    v: int
    far: int
    aggressor_nodes: list
    a: int
    aggressor_far: int
    one_stage: reduction.OneStage


def loaded_network(inputs):
    """Step 1 of a structure, and the matrices that the later steps read."""
    parts = split(inputs.network)
    G, C = inputs.network.conductance.copy(), inputs.network.capacitance.copy()
    victim_nodes, v, far = parts["victim"]
    aggressor_nodes, a, aggressor_far = parts["aggressor"]
    C[far, far] += pin_capacitance(inputs, inputs.structure.victim_edge)
    C[aggressor_far, aggressor_far] += pin_capacitance(inputs, inputs.structure.aggressor_edge)
    Y1, Y2 = reduction.admittance_moments(G, C, [v, a], 2)
    return LoadedNetwork(G, C, victim_nodes, v, far, aggressor_nodes, a, aggressor_far, reduction.one_stage(Y1, Y2))


def pin_capacitance(inputs, edge):
    pin = inputs.library.cells[inputs.structure.cell("receiver")].pins["A"]
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    value = value if value is not None else pin.capacitance
    if value is None:
        raise EstimateError("the receiver pin A has no capacitance in the library")
    return value


def driving_point(inputs, cell, pin, line_edge, ramp, G, C, driven, held, r_held):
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
    input_slew, _ = slews(inputs, input_edge(inputs, cell.replace(structures.KIT_PREFIX, ""), line_edge))
    _, ramp_of_slew = slews(inputs, line_edge)
    return ceff.waveform(delay, slew, input_slew(ramp), pi, inputs.vdd, line_edge == "rise", ramp_of_slew)


def holding(inputs, devices, cell, pin, levels, line_edge, settled):
    """Resistance of a driver held at the start (settled = False) or the end of its output edge."""
    rising = line_edge == "rise"
    input_rising = input_edge(inputs, cell, line_edge) == "rise"
    output = inputs.vdd if rising == settled else 0.0
    gate = inputs.vdd if input_rising == settled else 0.0
    return driver.holding_resistance(devices, inputs.models, inputs.vdd, pin, levels, gate, output)


def span(wave, ramp):
    return min(wave.start, -ramp / 2) - ramp, max(wave.end, ramp / 2) + (wave.end - wave.start)


def region_b(wave):
    """Times at which the driving-point waveform passes 20 % and 80 % of its swing."""
    times, values = wave.breakpoints()
    shares = (values - wave.initial) / (wave.final - wave.initial)
    return float(np.interp(0.2, shares, times)), float(np.interp(0.8, shares, times))


FAILURES = (EstimateError, alignment.AlignmentError, ceff.CeffError, driver.DriverError, reduction.ReductionError,
            response.ResponseError)
