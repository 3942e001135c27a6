import dataclasses

import numpy as np

from zelign import structures
from zelign.estimate import alignment, ceff, driver, reduction, response
from zelign.kit import cells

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
    """Everything the estimator reads for one structure, already loaded. internal holds the internal-node
    tables of each cell whose drive moves an internal node, and waveforms the output waveform tables of
    each cell of the structure's drives."""
    structure: structures.Structure
    network: object
    library: object
    victim: driver.Drive
    aggressor: driver.Drive
    models: dict
    vdd: float
    thresholds: dict
    internal: dict
    waveforms: dict = dataclasses.field(default_factory=dict)


def ramp(full, rising, vdd, middle=0.0):
    """Saturated ramp centred on its 50 % point at time middle."""
    times = np.array([middle - full / 2, middle + full / 2])
    values = np.array([0.0, vdd]) if rising else np.array([vdd, 0.0])
    return lambda t: np.interp(t, times, values)


def input_edge(drive, line_edge):
    """Edge at a drive's switching pin that gives line_edge at its output."""
    if drive.sense == "positive_unate":
        return line_edge
    return "fall" if line_edge == "rise" else "rise"


def gate_waves(inputs, drive, full, line_edge, load):
    """Volts of the moving gates of a drive against time, a row each, time zero at the pin's 50 % crossing,
    and whether a table was read outside its grid.

    The pin gets its input ramp. An internal node gets a ramp whose 50 % time and slew come from the
    internal-node tables at the input's slew and the load given (design review R5).
    """
    input_rising = input_edge(drive, line_edge) == "rise"
    input_slew, _ = slews(inputs, "rise" if input_rising else "fall")
    waves, extrapolated = [], False
    for net, risen in zip(drive.moving, drive.risen):
        if net == drive.pin:
            waves.append(ramp(full, input_rising, inputs.vdd))
            continue
        if drive.cell not in inputs.internal:
            raise EstimateError(f"{drive.cell} moves its internal node {net}, and no internal-node tables are given")
        try:
            (middle, outside_middle), (slew, outside_slew) = (
                inputs.internal[drive.cell].table(drive.arc, line_edge, net.lower(), kind).at(input_slew(full), load)
                for kind in ("delay", "slew"))
        except ValueError as error:
            raise EstimateError(f"internal-node tables of {drive.cell}: {error}") from None
        if not (middle > 0 and slew > 0):
            raise EstimateError(f"the internal-node tables give {net} of {drive.cell} a 50 % time of {middle:g} s "
                                f"and a slew of {slew:g} s")
        rising = (risen == 1) == input_rising
        _, ramp_of_slew = slews(inputs, "rise" if rising else "fall")
        waves.append(ramp(ramp_of_slew(slew), rising, inputs.vdd, middle))
        extrapolated |= outside_middle or outside_slew
    return (lambda t: np.array([wave(t) for wave in waves])), extrapolated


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


def driving_point(inputs, drive, line_edge, ramp, G, C, driven, held, r_held):
    """Driving-point waveform of one driver (Section 4.2), shaped by its output waveform tables (C11).

    The load is the pi model of the driving point with the other line held to ground by its
    driver's holding resistance. With switch factor 1 (the other line grounded) the quiet delays of
    the CI structures came out 11 to 17 % slow against the reference, because the held line moves
    with the victim through its driver's resistance.
    """
    G_held = G.copy()
    G_held[held, held] += 1.0 / r_held
    y1, y2, y3 = reduction.driving_point_moments(G_held, C, driven, 3)
    pi = reduction.pi_model(y1, y2, y3)
    return shaped(inputs, drive, line_edge, ramp, pi), pi


def timing(inputs, drive):
    """The Liberty timing group of a drive's arc: the one whose when allows its side state."""
    output = cells.driver(drive.cell).output
    try:
        found = inputs.library.cells[drive.cell].timing(output, drive.pin, drive.sense)
    except (KeyError, ValueError) as error:
        raise EstimateError(f"the library has no timing group for {drive.cell} {drive.arc}: {error}") from None
    if found.when != drive.when:
        raise EstimateError(f"the library's {drive.cell} group from {drive.pin} holds when {found.when!r}, the arc "
                            f"{drive.arc} needs {drive.when!r}")
    return found


def two_piece(inputs, drive, line_edge, ramp, pi):
    """Two-piece driving-point waveform of a drive's arc into a pi load, from the Liberty tables."""
    tables = timing(inputs, drive).tables
    input_slew, _ = slews(inputs, input_edge(drive, line_edge))
    _, ramp_of_slew = slews(inputs, line_edge)
    return ceff.waveform(tables[f"cell_{line_edge}"], tables[f"{line_edge}_transition"], input_slew(ramp), pi,
                         inputs.vdd, line_edge == "rise", ramp_of_slew)


def shaped(inputs, drive, line_edge, ramp, pi):
    """Driving-point waveform of a drive's arc into a pi load, shaped by its output waveform tables (C11)."""
    tables = timing(inputs, drive).tables
    if drive.cell not in inputs.waveforms:
        raise EstimateError(f"no output waveform tables are given for {drive.cell}")
    found = inputs.waveforms[drive.cell]
    input_slew, _ = slews(inputs, input_edge(drive, line_edge))
    slew = input_slew(ramp)

    def shape(load):
        try:
            return found.shape(drive.arc, line_edge, slew, load)
        except ValueError as error:
            raise EstimateError(f"output waveform tables of {drive.cell}: {error}") from None

    return ceff.shaped(tables[f"cell_{line_edge}"], shape, slew, pi, inputs.vdd, line_edge == "rise", found.levels)


def holding(inputs, drive, line_edge, settled):
    """Resistance of a driver held at the start (settled = False) or the end of its output edge."""
    rising = line_edge == "rise"
    input_rising = input_edge(drive, line_edge) == "rise"
    output = inputs.vdd if rising == settled else 0.0
    gates = tuple(inputs.vdd * level for level in drive.gate_levels(1 if input_rising == settled else 0))
    return driver.holding_resistance(drive.devices, inputs.models, inputs.vdd, drive.moving, drive.levels, gates,
                                     output)


def noise_failure(result, glitches, vdd):
    """result as a functional noise failure where the quiet-victim glitch reaches VDD/2 at either node,
    else None."""
    if set(glitches) != {"near", "far"} or not all(np.isfinite(height) and height >= 0 for height in glitches.values()):
        raise EstimateError(f"the quiet-victim glitch {glitches} is not a height at both nodes")
    if max(glitches.values()) < vdd / 2:
        return None
    heights = ", ".join(f"{node} {height:.3f} V" for node, height in glitches.items())
    kept = {key: value for key, value in result.items() if not (isinstance(value, dict) and not value)}
    return {**kept, "status": "noise_failure", "reason": f"quiet-victim glitch reaches vdd/2 ({heights})",
            "glitch": dict(glitches)}


def resistance_along(inputs, drive, wave, ramp, line_edge):
    """R_D(T_X) of a driver along its noise-free waveform (step 3), the volts of its moving gates against
    time, and whether an internal-node table was read outside its grid. The internal nodes' ramps are read
    at the driver's first effective capacitance."""
    gates, outside = gate_waves(inputs, drive, ramp, line_edge, wave.ceff1)
    found = driver.output_resistance(drive.devices, inputs.models, inputs.vdd, drive.moving, drive.levels, gates,
                                     wave.at, region_b(wave), span(wave, ramp))
    return found, gates, outside


def span(wave, ramp):
    return min(wave.start, -ramp / 2) - ramp, max(wave.end, ramp / 2) + (wave.end - wave.start)


def region_b(wave):
    """Times at which the driving-point waveform passes 20 % and 80 % of its swing."""
    times, values = wave.breakpoints()
    shares = (values - wave.initial) / (wave.final - wave.initial)
    return float(np.interp(0.2, shares, times)), float(np.interp(0.8, shares, times))


FAILURES = (EstimateError, alignment.AlignmentError, ceff.CeffError, driver.DriverError, reduction.ReductionError,
            response.ResponseError)
