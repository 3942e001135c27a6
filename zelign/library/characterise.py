import concurrent.futures
import dataclasses
import json
import math
import time
from pathlib import Path

import numpy as np

from zelign import kit, spice, structures
from zelign.kit import cells
from zelign.library import liberty, waveforms

DECK = Path(__file__).resolve().parents[2] / "decks" / "arc.sp"
EDGES = ("rise", "fall")

# GRID AND BOUNDS
SLEW_RANGE = (5e-12, 1.5e-9)
LOAD_RANGE = (0.5e-15, 600e-15)
SLEW_POINTS = 7
LOAD_POINTS = 7
DIGITS = 4
ROUNDS = 6
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
# Mid points are held to 0.7 of the sign-off bound. Its coarser time step moved grid values by up to
# 0.11 of the bound against ours in a comparison run, and ours were within 0.04 of a run with a tenth of the step.
MARGIN = 0.7
# A failing mid point splits each axis whose curvature estimate is within this share of the larger one
SHARE = 0.8

# STRUCTURE RANGE
LAYERS = ("met1", "met2", "met3")
LONGEST_UM = 2000
RAMPS = (100e-12, 300e-12)

# TRANSIENT
LEAD = 20e-12
SETTLE_SECONDS = 200e-12
# Stop time grows with the load as through 40 kOhm, above the weakest output stage of the six drivers
SETTLE_OHMS = 40e3
# The transient runs on past its stop time by this share of its settling time, so that the output reaches its 98 %
# level. The latest crossing at tt needed 0.37. Time step and charge window stay those of the stop time, which holds
# the arc and internal-node tables within 4e-5 of their values without the run-on
RUN_ON_SHARE = 0.75
STEPS = 1000
LARGEST_STEPS = 400
SETTLED_SHARE = 0.1
CAPACITANCE_SLEW = 50e-12

# SECOND CAPACITANCE RUN
CAPACITANCE_DECK = DECK.parent / "capacitance.sp"
CAPACITANCE_BOUND = 0.05
CHECK_SLEW = 150e-12
CHECK_LOAD = 20e-15
CHECK_OHMS = 2e3
CHECK_STEPS = 2000


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Thresholds:
    facts: dict

    def share(self, name, edge):
        return self.facts[f"{name}_threshold_pct_{edge}"] / 100.0

    def ramp(self, slew, edge):
        return structures.full_ramp(slew, self.facts[f"slew_lower_threshold_pct_{edge}"],
                         self.facts[f"slew_upper_threshold_pct_{edge}"], self.facts["slew_derate_from_library"])


@dataclasses.dataclass(frozen=True)
class Point:
    arc: cells.Arc
    edge: str
    slew: float
    load: float

    @property
    def key(self):
        return (self.arc.name, self.edge, float(f"{self.slew:.9g}"), float(f"{self.load:.9g}"))


# GRID

def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def geometric(low, high, count):
    return [rounded(value) for value in np.geomspace(low, high, count)]


def centers(index):
    return [(index[at] + index[at + 1]) / 2 for at in range(len(index) - 1)]


def bound(measured):
    return max(BOUND_SHARE * abs(measured), BOUND_SECONDS)


# DECK

def _block(template, begin, end):
    head, rest = template.split(begin + "\n", 1)
    block, tail = rest.split(end + "\n", 1)
    return head, block, tail


def _cell_fields(driver, netlist, text, header, vdd):
    """Deck fields of the cell instance and its supplies, or CharacteriseError for a port that is no pin."""
    names = cells.ports(text, driver.name)
    signals = set(driver.inputs) | {driver.output}
    strangers = [port for port in names if port not in signals and port not in cells.SUPPLIES]
    if strangers:
        raise CharacteriseError(f"{driver.name} has ports that are no pin and no supply: {', '.join(strangers)}")
    supplies = [f"v{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else level:g}"
                for port, level in cells.SUPPLIES.items() if port in names]
    return {"cell": driver.name, "header": header.rstrip("\n"), "netlist": Path(netlist).resolve(),
            "ports": " ".join(port.lower() for port in names), "supplies": "\n".join(supplies),
            "output": driver.output.lower()}


def _levels(driver, arc, rising, ramp, vdd):
    """alter lines that ramp the arc's pin and hold every other input at its side level."""
    lines = []
    for pin in driver.inputs:
        if pin == arc.pin:
            start, finish = (0.0, vdd) if rising else (vdd, 0.0)
            shape = f"0 {start:g} {LEAD:.9g} {start:g} {LEAD + ramp:.9g} {finish:g}"
        else:
            level = vdd * dict(arc.side)[pin]
            shape = f"0 {level:g} 1 {level:g}"
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {shape} ]")
    return "\n".join(lines)


def moving(text, driver):
    """{arc name: {internal node: its level once the pin has risen}} for the output-stage nodes that move."""
    return {arc.name: cells.risen_levels(text, driver, arc) for arc in cells.arcs(driver)}


def _shape(identity, output, edge, vdd):
    """Measures of the output's crossing of each waveform level, from its starting rail."""
    lines = []
    for number, share in enumerate(waveforms.LEVELS):
        volts = share * vdd if edge == "rise" else (1 - share) * vdd
        lines += [f"meas tran {identity}_level_{number} when v({output})={volts:.9g} cross=last",
                  f'echo "{identity}.level.{number} = $&{identity}_level_{number}"']
    return "\n".join(lines)


def deck(driver, netlist, header, points, thresholds, vdd, nodes=None):
    """One session over every point: the deck text and the id of each point.

    nodes maps an arc's name to the internal nodes measured at its points, each with its level once the pin
    has risen.
    """
    nodes = nodes or {}
    head, block, tail = _block(DECK.read_text(), "* BEGIN POINT", "* END POINT")
    text = Path(netlist).read_text()
    fields = _cell_fields(driver, netlist, text, header, vdd)
    wanted = {node for arc_nodes in nodes.values() for node in arc_nodes}
    if wanted:
        if unknown := sorted(wanted - cells.nets(text, driver)):
            raise CharacteriseError(f"the netlist of {driver.name} has no net {', '.join(unknown)}")
    if wanted and any(thresholds.share(name, "rise") != thresholds.share(name, "fall")
                     for name in ("input", "slew_lower", "slew_upper")):
        raise CharacteriseError("internal nodes are measured with one set of thresholds, but the library's "
                                "rise and fall thresholds differ")
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in driver.inputs]
    lines = [head % (fields | {"sources": "\n".join(sources)})]

    ids = {}
    for number, point in enumerate(points):
        ids[point.key] = identity = f"p{number}"
        arc, edge = point.arc, point.edge
        rising = arc.input_edge(edge) == "rise"
        ramp = thresholds.ramp(point.slew, arc.input_edge(edge))
        settle = SETTLE_SECONDS + SETTLE_OHMS * point.load
        stop = LEAD + ramp + settle
        internal = []
        for node in nodes.get(arc.name, {}):
            name, probe = f"{identity}_{node}", f"v(xcell.{node})"
            internal += [f"meas tran {name}_mid when {probe}={thresholds.share('input', 'rise') * vdd:.9g} cross=last",
                         f"meas tran {name}_lower when {probe}={thresholds.share('slew_lower', 'rise') * vdd:.9g} cross=last",
                         f"meas tran {name}_upper when {probe}={thresholds.share('slew_upper', 'rise') * vdd:.9g} cross=last",
                         f"let {name}_end = {probe}[length({probe}) - 1]",
                         f"let {name}_delay = {name}_mid - {identity}_in",
                         f"let {name}_slew = abs({name}_upper - {name}_lower)",
                         f'echo "{identity}.{node}.delay = $&{name}_delay"',
                         f'echo "{identity}.{node}.slew = $&{name}_slew"',
                         f'echo "{identity}.{node}.end = $&{name}_end"']
        lines.append(block % {
            "label": f"{arc.name} {edge} slew {point.slew:.6g} load {point.load:.6g}", "id": identity,
            "levels": _levels(driver, arc, rising, ramp, vdd), "load": f"{point.load:.9g}", "pin": arc.pin.lower(),
            "output": driver.output.lower(), "step": f"{stop / STEPS:.6g}", "stop": f"{stop:.9g}",
            "run_on": f"{stop + RUN_ON_SHARE * settle:.9g}", "largest": f"{stop / LARGEST_STEPS:.6g}",
            "input_volts": f"{thresholds.share('input', arc.input_edge(edge)) * vdd:.9g}",
            "output_volts": f"{thresholds.share('output', edge) * vdd:.9g}",
            "lower_volts": f"{thresholds.share('slew_lower', edge) * vdd:.9g}",
            "upper_volts": f"{thresholds.share('slew_upper', edge) * vdd:.9g}",
            "shape": _shape(identity, driver.output.lower(), edge, vdd), "internal": "\n".join(internal)})
    lines.append(tail)
    return "".join(lines), ids


def _settled(value, rail, vdd, what):
    if abs(value - rail) > SETTLED_SHARE * vdd:
        raise spice.SpiceError(f"{what} ends at {value:.4g} V, not within {SETTLED_SHARE:.0%} of the {rail:g} V rail")


def measurements(text, points, ids, vdd, nodes=None):
    """{point key: {delay, slew, charge, shape, nodes}} from a session log; SpiceError for any value missing or wrong.

    shape is the time of each waveform level after the output's crossing of the delay threshold.
    """
    nodes = nodes or {}
    found = spice.values(text)
    results = {}
    for point in points:
        identity = ids[point.key]
        got = {name: spice.value(found, f"{identity}.{name}") for name in ("delay", "slew", "end", "charge", "out")}
        levels = [spice.value(found, f"{identity}.level.{number}") for number in range(len(waveforms.LEVELS))]
        inner = {node: {name: spice.value(found, f"{identity}.{node}.{name}") for name in ("delay", "slew", "end")}
                 for node in nodes.get(point.arc.name, {})}
        if not all(math.isfinite(value) for value in [*got.values(), *levels]
                   + [v for one in inner.values() for v in one.values()]):
            raise spice.SpiceError(f"point {identity} has a value that is not a number")
        what = f"point {identity} ({point.arc.name} {point.edge})"
        _settled(got["end"], vdd if point.edge == "rise" else 0.0, vdd, what)
        if got["slew"] <= 0:
            raise spice.SpiceError(f"point {identity} has a slew of {got['slew']:.4g} s")
        shape = [time - got["out"] for time in levels]
        if any(later <= earlier for earlier, later in zip(shape, shape[1:])):
            raise spice.SpiceError(f"{what}: the output crosses its waveform levels at {shape} s from its delay "
                                   "threshold crossing, not in the order of the levels")
        rising = point.arc.input_edge(point.edge) == "rise"
        for node, values in inner.items():
            level = nodes[point.arc.name][node] if rising else 1 - nodes[point.arc.name][node]
            _settled(values["end"], vdd * level, vdd, f"{what} node {node}")
            if values["slew"] <= 0:
                raise spice.SpiceError(f"{what} node {node} has a slew of {values['slew']:.4g} s")
        results[point.key] = {"delay": got["delay"], "slew": got["slew"], "charge": abs(got["charge"]), "shape": shape,
                              "nodes": {node: {name: values[name] for name in ("delay", "slew")}
                                        for node, values in inner.items()}}
    return results


def session(text, folder, name, cache):
    """The log of a deck from the cache, or from an ngspice session that fills it, and whether it ran."""
    key = spice.cache_key(text, Path(folder))
    stored = cache.get(key) if cache else None
    if stored is not None:
        return stored["log"], False
    log = spice.run(text, folder, name)
    if cache:
        cache.put(key, {"log": log})
    return log, True


def simulate(driver, netlist, header, points, thresholds, vdd, folder, name, cache, nodes=None):
    text, ids = deck(driver, netlist, header, points, thresholds, vdd, nodes)
    return measurements(session(text, folder, name, cache)[0], points, ids, vdd, nodes)


# SECOND CAPACITANCE RUN

def capacitance_deck(driver, netlist, header, arcs, thresholds, vdd):
    """One session that drives each pin through a resistor in every side state that moves the output, both edges;
    the deck text and the id of each (arc, input edge)."""
    head, block, tail = _block(CAPACITANCE_DECK.read_text(), "* BEGIN POINT", "* END POINT")
    text = Path(netlist).read_text()
    fields = _cell_fields(driver, netlist, text, header, vdd)
    sources = [f"v{pin.lower()} {pin.lower()}_source 0 pwl(0 0 1 0)" for pin in driver.inputs]
    resistors = [f"r{pin.lower()} {pin.lower()}_source {pin.lower()} {CHECK_OHMS:g}" for pin in driver.inputs]
    lines = [head % (fields | {"sources": "\n".join(sources), "resistors": "\n".join(resistors),
                               "load": f"{CHECK_LOAD:.9g}"})]
    ids = {}
    for arc in arcs:
        for edge in EDGES:
            ids[arc, edge] = identity = f"c{len(ids)}"
            ramp = thresholds.ramp(CHECK_SLEW, edge)
            stop = LEAD + ramp + SETTLE_SECONDS + SETTLE_OHMS * CHECK_LOAD
            lines.append(block % {"label": f"{arc.name} input {edge}", "id": identity,
                                  "levels": _levels(driver, arc, edge == "rise", ramp, vdd),
                                  "source": f"{arc.pin.lower()}_source", "pin": arc.pin.lower(),
                                  "ohms": f"{CHECK_OHMS:g}", "step": f"{stop / CHECK_STEPS:.6g}",
                                  "stop": f"{stop:.9g}", "largest": f"{stop / LARGEST_STEPS:.6g}"})
    lines.append(tail)
    return "".join(lines), ids


def second_capacitance(driver, netlist, header, thresholds, vdd, folder, cache):
    """{pin: {input edge: farads}} from the resistor-driven session, each the mean over the pin's side states,
    with its transient count and whether it ran."""
    arcs = cells.arcs(driver)
    text, ids = capacitance_deck(driver, netlist, header, arcs, thresholds, vdd)
    log, ran = session(text, folder, "capacitance", cache)
    found = spice.values(log)
    charges = {pin: {edge: [] for edge in EDGES} for pin in driver.inputs}
    for (arc, edge), identity in ids.items():
        charge, end = (spice.value(found, f"{identity}.{kind}") for kind in ("charge", "end"))
        if not (math.isfinite(charge) and math.isfinite(end)):
            raise spice.SpiceError(f"capacitance point {identity} has a value that is not a number")
        _settled(end, vdd if edge == "rise" else 0.0, vdd, f"capacitance point {identity} ({arc.name} input {edge}) pin")
        charges[arc.pin][edge].append(abs(charge))
    return {pin: {edge: float(np.mean(values)) / vdd for edge, values in by_edge.items()}
            for pin, by_edge in charges.items()}, len(ids), ran


def capacitance_check(library, second):
    """[(pin, input edge, library farads, second-run farads, relative difference)] and the misses past the bound."""
    rows, misses = [], []
    for pin, by_edge in library.items():
        for edge, value in by_edge.items():
            if pin not in second or edge not in second[pin]:
                raise CharacteriseError(f"the second capacitance run has no {edge} figure for pin {pin}")
            other = second[pin][edge]
            difference = (value - other) / other
            rows.append((pin, edge, value, other, difference))
            if abs(difference) > CAPACITANCE_BOUND:
                misses.append(f"pin {pin} {edge}_capacitance {value * 1e15:.4g} fF against {other * 1e15:.4g} fF "
                              f"in the second run ({difference:+.1%}, bound {CAPACITANCE_BOUND:.0%})")
    return rows, misses


# TABLES AND MID POINTS

def table(measured, arc, edge, kind, slews, loads):
    values = [[measured[Point(arc, edge, slew, load).key][kind] for load in loads] for slew in slews]
    return liberty.Table(slews, loads, values)


def slowest(measured, group_arcs, edge, slew, load):
    """The point's values of the side state with the longest delay."""
    states = [measured[Point(arc, edge, slew, load).key] for arc in group_arcs]
    return max(states, key=lambda state: state["delay"])


def group_tables(measured, group, edge, slews, loads):
    chosen = [[slowest(measured, group.arcs, edge, slew, load) for load in loads] for slew in slews]
    return {kind: liberty.Table(slews, loads, [[state[kind] for state in row] for row in chosen])
            for kind in ("delay", "slew")}


def _curvature(values, index, at):
    """Estimated error of linear interpolation at the middle of interval `at`, from a parabola through three points."""
    found = 0.0
    for first in (at - 1, at):
        if first < 0 or first + 3 > len(index):
            continue
        xs, ys = index[first:first + 3], values[first:first + 3]
        middle = (index[at] + index[at + 1]) / 2
        parabola = np.polyval(np.polyfit(xs, ys, 2), middle)
        line = np.interp(middle, index[at:at + 2], values[at:at + 2])
        found = max(found, abs(parabola - line))
    return found


def mid_point_errors(driver, measured, slews, loads):
    """[(ratio to the sign-off bound, error in s, where)] at every cell centre of every table."""
    errors = []
    tables = []
    for arc in cells.arcs(driver):
        for edge in EDGES:
            tables.append((f"{arc.name}/{edge}", edge, [arc]))
    for group in cells.timing_groups(driver):
        if len(group.arcs) > 1:
            tables.append((f"{group.pin}~{group.sense[:3]}/slowest", None, group))
    for label, edge, source in tables:
        for table_edge in ([edge] if edge else EDGES):
            if isinstance(source, cells.TimingGroup):
                found = group_tables(measured, source, table_edge, slews, loads)
                arcs = source.arcs
            else:
                found = {kind: table(measured, source[0], table_edge, kind, slews, loads) for kind in ("delay", "slew")}
                arcs = source
            for i, slew in enumerate(centers(slews)):
                for j, load in enumerate(centers(loads)):
                    state = max((measured[Point(arc, table_edge, slew, load).key] for arc in arcs),
                                key=lambda one: one["delay"])
                    for kind in ("delay", "slew"):
                        error = found[kind].at(slew, load).value - state[kind]
                        errors.append((abs(error) / bound(state[kind]), error,
                                       {"table": label if edge else f"{label}/{table_edge}", "kind": kind,
                                        "interval": (i, j), "slew": slew, "load": load,
                                        "measured": state[kind], "edge": table_edge, "arcs": [arc.name for arc in arcs]}))
    return errors


def splits(driver, measured, slews, loads, errors):
    """Slew and load intervals to split, for every mid point past the margin."""
    slew_cuts, load_cuts = set(), set()
    for ratio, _, where in errors:
        if ratio <= MARGIN:
            continue
        i, j = where["interval"]
        arc = next(one for one in cells.arcs(driver) if one.name == where["arcs"][0])
        values = table(measured, arc, where["edge"], where["kind"], slews, loads).values
        along_slew = max(_curvature(values[:, column], slews, i) for column in (j, j + 1))
        along_load = max(_curvature(values[row, :], loads, j) for row in (i, i + 1))
        largest = max(along_slew, along_load)
        if largest == 0 or along_slew >= SHARE * largest:
            slew_cuts.add(i)
        if largest == 0 or along_load >= SHARE * largest:
            load_cuts.add(j)
    return slew_cuts, load_cuts


def split(index, cuts):
    grown = list(index)
    for at in cuts:
        grown.append(rounded(math.sqrt(index[at] * index[at + 1])))
    return sorted(set(grown))


# ONE CELL

def characterise_cell(corner, build, name, facts):
    """Tables, capacitance and mid-point errors of one cell, from one session a refinement round."""
    started = time.monotonic()
    driver = cells.driver(name)
    build = Path(build)
    netlist = cells.netlist_path(build, driver.name)
    if not netlist.exists():
        raise CharacteriseError(f"{netlist} does not exist; run signoff extract for {driver.name}")
    vdd, temperature = facts["nom_voltage"], facts["nom_temperature"]
    header = kit.header(corner, vdd, temperature)
    thresholds = Thresholds(facts)
    nodes = moving(netlist.read_text(), driver)
    arcs = cells.arcs(driver)
    folder = build / corner.name / "characterise" / driver.name
    cache = spice.Cache(build / "cache" / "characterise")

    slews = geometric(*SLEW_RANGE, SLEW_POINTS)
    loads = geometric(*LOAD_RANGE, LOAD_POINTS)
    capacitance_points = [Point(arc, edge, CAPACITANCE_SLEW, loads[0]) for arc in arcs for edge in EDGES]
    measured, transients, ran, rounds = {}, 0, 0, 0
    for rounds in range(1, ROUNDS + 1):
        wanted = [Point(arc, edge, slew, load) for arc in arcs for edge in EDGES
                  for slew in slews + centers(slews) for load in loads + centers(loads)
                  if (slew in slews) == (load in loads)]
        if rounds == 1:
            wanted += capacitance_points
        wanted = [point for point in dict((point.key, point) for point in wanted).values() if point.key not in measured]
        text, ids = deck(driver, netlist, header, wanted, thresholds, vdd, nodes)
        log, fresh = session(text, folder, f"round{rounds}", cache)
        measured |= measurements(log, wanted, ids, vdd, nodes)
        transients += len(wanted)
        ran += len(wanted) if fresh else 0
        errors = mid_point_errors(driver, measured, slews, loads)
        slew_cuts, load_cuts = splits(driver, measured, slews, loads, errors)
        if not (slew_cuts or load_cuts) or rounds == ROUNDS:
            break
        slews, loads = split(slews, slew_cuts), split(loads, load_cuts)

    second, count, fresh = second_capacitance(driver, netlist, header, thresholds, vdd, folder, cache)
    transients += count
    ran += count if fresh else 0

    worst = max(errors, key=lambda error: error[0])
    return {"driver": driver, "nodes": nodes, "slews": slews, "loads": loads, "measured": measured,
            "errors": errors, "worst": worst, "transients": transients, "ran": ran, "rounds": rounds,
            "capacitance_points": capacitance_points, "second_capacitance": second,
            "seconds": time.monotonic() - started}


# OUTPUT FILES

def _capacitance(result, vdd):
    found = {}
    for pin in result["driver"].inputs:
        charges = {edge: [] for edge in EDGES}
        for point in result["capacitance_points"]:
            if point.arc.pin == pin:
                charges[point.arc.input_edge(point.edge)].append(result["measured"][point.key]["charge"])
        if not all(charges.values()):
            raise CharacteriseError(f"{result['driver'].name} pin {pin} moves the output in no side state")
        found[pin] = {edge: float(np.mean(values)) / vdd for edge, values in charges.items()}
    return found


def _arcs_data(result, corner, thresholds, capacitance, check):
    driver, slews, loads, measured = result["driver"], result["slews"], result["loads"], result["measured"]
    ratio, error, where = result["worst"]
    return {
        "cell": driver.name, "corner": corner.name, "units": {"time": "s", "capacitance": "F"},
        "thresholds": {key: value for key, value in thresholds.facts.items() if "threshold" in key or "derate" in key},
        "function": driver.function, "output": driver.output,
        "index_1_slew": slews, "index_2_load": loads,
        "capacitance": capacitance,
        "capacitance_check": {"bound": CAPACITANCE_BOUND, "slew": CHECK_SLEW, "load": CHECK_LOAD, "ohms": CHECK_OHMS,
                              "pins": [{"pin": pin, "edge": edge, "library": value, "second_run": other,
                                        "difference": difference} for pin, edge, value, other, difference in check]},
        "arcs": [{"name": arc.name, "pin": arc.pin, "side": dict(arc.side), "sense": arc.sense,
                  "tables": {edge: {kind: table(measured, arc, edge, kind, slews, loads).values.tolist()
                                    for kind in ("delay", "slew")} for edge in EDGES}}
                 for arc in cells.arcs(driver)],
        "grid": {"rounds": result["rounds"], "transients": result["transients"], "ran": result["ran"],
                 "seconds": result["seconds"],
                 "worst_mid_point": {"ratio_to_bound": ratio, "error_s": error, **where,
                                     "interval": list(where["interval"])}},
    }


def _internal_data(result, corner):
    driver, slews, loads, measured = result["driver"], result["slews"], result["loads"], result["measured"]
    data = {"cell": driver.name, "corner": corner.name, "units": {"time": "s", "capacitance": "F"},
            "generator": liberty.GENERATOR, "nodes": sorted({node for arc in result["nodes"].values() for node in arc}),
            "index_1_slew": slews, "index_2_load": loads, "arcs": []}
    if not data["nodes"]:
        data["note"] = (f"no internal node of {driver.name} that drives a gate of its output stage moves in any arc: "
                        "every moving output-stage gate is an input pin, so there are no tables")
    for arc in cells.arcs(driver):
        nodes = result["nodes"][arc.name]
        data["arcs"].append({"name": arc.name, "pin": arc.pin, "side": dict(arc.side), "sense": arc.sense,
                             "risen": nodes, "tables": {edge: {node: {kind: [[
                                 measured[Point(arc, edge, slew, load).key]["nodes"][node][kind] for load in loads]
                                 for slew in slews] for kind in ("delay", "slew")} for node in nodes} for edge in EDGES}})
    return data


def _waveform_data(result, corner):
    driver, slews, loads, measured = result["driver"], result["slews"], result["loads"], result["measured"]
    return {"cell": driver.name, "corner": corner.name, "units": {"time": "s", "capacitance": "F"},
            "generator": liberty.GENERATOR, "levels": list(waveforms.LEVELS),
            "index_1_slew": slews, "index_2_load": loads,
            "arcs": [{"name": arc.name, "pin": arc.pin, "side": dict(arc.side), "sense": arc.sense,
                      "tables": {edge: [[measured[Point(arc, edge, slew, load).key]["shape"] for load in loads]
                                        for slew in slews] for edge in EDGES}}
                     for arc in cells.arcs(driver)]}


def _liberty_cell(result, capacitance, misses):
    driver, slews, loads, measured = result["driver"], result["slews"], result["loads"], result["measured"]
    timings = []
    for group in cells.timing_groups(driver):
        label = f"{driver.name}/{group.pin}~{group.sense[:3]}"
        bad = [error for error in result["errors"] if error[0] > 1
               and (set(error[2]["arcs"]) <= {arc.name for arc in group.arcs})]
        if bad:
            ratio, error, where = max(bad, key=lambda one: one[0])
            misses.append(f"{label}: {where['kind']} {where['table']} off by {error * 1e12:+.3g} ps at slew "
                          f"{where['slew'] * 1e12:.4g} ps, load {where['load'] * 1e15:.4g} fF "
                          f"({ratio:.2f} of the 5 % or 2 ps bound)")
            continue
        tables = {}
        for edge in EDGES:
            found = group_tables(measured, group, edge, slews, loads)
            tables[f"cell_{edge}"] = found["delay"]
            tables[f"{edge}_transition"] = found["slew"]
        timings.append({"related_pin": group.pin, "sense": group.sense, "when": group.when,
                        "sdf_cond": group.sdf_cond, "tables": tables})
    if not timings:
        return None
    return {"name": driver.name, "area": kit.cell_area_um2(driver.name), "template": (f"{driver.short}_grid", slews, loads),
            "inputs": capacitance, "output": driver.output, "function": driver.function, "timings": timings}


def _write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def structure_range(corner, thresholds, capacitance):
    """Largest load and the Liberty slews that a structure puts on a driver, with the layer of that load.

    The load is the longest line with its coupling counted twice, as a victim sees it with the aggressor moving
    against it, plus the largest input capacitance of the six drivers as its receiver.
    """
    lines = {}
    for layer in LAYERS:
        line = kit.line_data(layer, corner.rc)
        lines[layer] = LONGEST_UM * (line.cg_f_per_um + 2 * line.cc_f_per_um)
    layer = max(lines, key=lines.get)
    receiver = max(value for pins in capacitance.values() for by_edge in pins.values() for value in by_edge.values())
    slews = [liberty_slew(ramp, thresholds, edge) for ramp in RAMPS for edge in EDGES]
    return {"load": lines[layer] + receiver, "layer": layer, "line": lines[layer], "receiver": receiver,
            "slews": (min(slews), max(slews))}


def liberty_slew(ramp, thresholds, edge):
    facts = thresholds.facts
    return structures.liberty_slew(ramp, facts[f"slew_lower_threshold_pct_{edge}"],
                                   facts[f"slew_upper_threshold_pct_{edge}"], facts["slew_derate_from_library"])


def spans(span, slews, loads):
    """CharacteriseError unless the grid holds the structures' loads and slews."""
    low, high = span["slews"]
    if span["load"] > loads[-1] or low < slews[0] or high > slews[-1]:
        raise CharacteriseError(
            f"the grid ({slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps, up to {loads[-1] * 1e15:.4g} fF) does not "
            f"hold the structures' slews of {low * 1e12:.4g} to {high * 1e12:.4g} ps and load of "
            f"{span['load'] * 1e15:.4g} fF ({LONGEST_UM} um of {span['layer']})")


def report(result, check):
    """One line of figures for a characterised cell."""
    ratio = result["worst"][0]
    largest = max(check, key=lambda row: abs(row[4]))
    return (f"{result['driver'].name}: {result['rounds']} rounds, {result['transients']} transients "
            f"({result['ran']} run, {result['transients'] - result['ran']} from the cache), "
            f"{result['seconds']:.1f} s, grid {len(result['slews'])} x {len(result['loads'])}, worst mid point "
            f"{ratio:.2f} of bound, pin capacitance within {abs(largest[4]):.2%} of the second run "
            f"(pin {largest[0]} {largest[1]})")


def run(corner, build, cells_wanted, workers=1):
    """Characterise the cells at a corner and write the library, the arc tables, the internal-node tables and the
    output waveform tables.

    Returns a line of figures for each cell, and the arcs and cells left out of the library, each with its
    measured error.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    build = Path(build)
    facts = kit.liberty_facts(corner)
    thresholds = Thresholds(facts)
    names = [cells.driver(name).name for name in cells_wanted]
    if not names:
        raise CharacteriseError("no cells to characterise")

    # Cells with the most arcs start first, so that a short cell fills the last gap of a worker
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(workers, len(names)))) as pool:
        futures = {name: pool.submit(characterise_cell, corner, build, name, facts)
                   for name in sorted(names, key=lambda name: -len(cells.arcs(cells.driver(name))))}
        results = [futures[name].result() for name in names]

    capacitances = {result["driver"].name: _capacitance(result, facts["nom_voltage"]) for result in results}
    span = structure_range(corner, thresholds, capacitances)
    lines = [f"the structures put {span['load'] * 1e15:.4g} fF on a driver at most ({LONGEST_UM} um of "
             f"{span['layer']} with twice its coupling, {span['line'] * 1e15:.4g} fF, and a receiver of "
             f"{span['receiver'] * 1e15:.3g} fF), and Liberty slews of {span['slews'][0] * 1e12:.4g} to "
             f"{span['slews'][1] * 1e12:.4g} ps"]
    misses, library_cells = [], []
    for result in results:
        name = result["driver"].name
        spans(span, result["slews"], result["loads"])
        capacitance = capacitances[name]
        check, wrong = capacitance_check(capacitance, result["second_capacitance"])
        lines.append(report(result, check))
        _write_json(build / corner.name / "arcs" / f"{name}.json",
                    _arcs_data(result, corner, thresholds, capacitance, check))
        _write_json(build / corner.name / "internal" / f"{name}.json", _internal_data(result, corner))
        _write_json(build / corner.name / "waveforms" / f"{name}.json", _waveform_data(result, corner))
        if wrong:
            misses += [f"{name}: {one}" for one in wrong]
            continue
        cell = _liberty_cell(result, capacitance, misses)
        if cell is None:
            misses.append(f"{name}: every arc left out")
        else:
            library_cells.append(cell)
    if not library_cells:
        raise CharacteriseError("every cell missed its bound: " + "; ".join(misses))
    liberty.write(build / "lib" / corner.name / f"zelign_hd_{corner.name}.lib", f"zelign_hd_{corner.name}",
                  facts, library_cells)
    return lines, misses
