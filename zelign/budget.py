import concurrent.futures
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from zelign import reference, spice
from zelign.estimate import estimator, methods, response, steps
from zelign.kit import interconnect
from zelign.report import misses
from zelign.report.misses import NODES, OURS

DECKS = Path(__file__).resolve().parent.parent / "decks"
WAVES = DECKS / "budget_waves.sp"
LINK = DECKS / "budget_link.sp"
DRIVERS = DECKS / "budget_drivers.sp"

# Links of the chain after the reference, and the part that each step of the chain changes
LINKS = ("sources", "two_piece", "reduced")
CHAIN = ("reference", *LINKS, OURS)
TITLES = {"reference": "reference", "sources": "link 1", "two_piece": "link 2", "reduced": "link 3", OURS: "ours",
          "paper": "paper"}
STEPS = {"sources": "drivers", "two_piece": "waveforms", "reduced": "network", OURS: "search and update"}
NOT_MEASURED = "not measured"

# PWL tolerances of the sources, in volts and in the natural logarithm of the resistance
VOLT_TOLERANCE = 0.2e-3
LOG_TOLERANCE = 1e-3

# ngspice's pwl carries its end segments on, so each list ends in a flat segment this long
FLAT_S = 10.0

# Shift of a driver that does not move within a transient
NEVER_S = 1.0

# Room after the reference's own stop time, for a link whose crossing comes later
EXTRA_STOP_S = 1e-9

# A source counts as moving once it leaves its first value by this share of its swing
MOVE_SHARE = 1e-6


class BudgetError(RuntimeError):
    pass


# SOURCES

@dataclasses.dataclass(frozen=True)
class Source:
    """A driver as the estimator models it: volts behind ohms, both against the time from its input's 50 % point."""
    times: np.ndarray
    volts: np.ndarray
    ohms: np.ndarray

    def first_move(self):
        """Time at which the volts or the ohms first leave their first values."""
        swing = max(np.ptp(self.volts), 1e-3)
        moving = (np.abs(self.volts - self.volts[0]) > MOVE_SHARE * swing) | (
            np.abs(np.log(self.ohms / self.ohms[0])) > MOVE_SHARE)
        return self.times[int(np.argmax(moving))] if moving.any() else np.inf


def source(times, wave, current, ohms):
    """The source that gives `wave` at its driving point where it drives `current` through `ohms`."""
    times, wave, current, ohms = (np.asarray(values, dtype=float) for values in (times, wave, current, ohms))
    if not (times.ndim == 1 and times.shape == wave.shape == current.shape == ohms.shape and times.size >= 2):
        raise BudgetError("a source needs equal lists of at least two times, volts, currents and resistances")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(current)) and np.all(np.isfinite(ohms))):
        raise BudgetError("a source's volts, currents or resistances are not finite")
    if np.any(ohms <= 0) or np.any(np.diff(times) <= 0):
        raise BudgetError("a source's resistance is not positive or its times do not increase")
    return Source(times, wave + ohms * current, ohms)


def compact(times, values, tolerance):
    """Breakpoints of a PWL that stays within tolerance of every sample, by Ramer-Douglas-Peucker."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BudgetError("a waveform needs equal lists of at least two times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise BudgetError("a waveform's times or values are not finite, or its times do not increase")
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (times[inner] - times[first]) / (
            times[last] - times[first])
        off = np.abs(values[inner] - line)
        worst = int(np.argmax(off))
        if off[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return times[keep], values[keep]


def pwl_text(times, values):
    """Arguments of a B-source pwl after its first, flat for FLAT_S beyond both ends, four pairs a line."""
    times = np.concatenate([[times[0] - FLAT_S], times, [times[-1] + FLAT_S]])
    values = np.concatenate([[values[0]], values, [values[-1]]])
    pairs = [f"{time:.12e}, {value:.10e}" for time, value in zip(times, values)]
    return "\n".join("+ " + ", ".join(pairs[start:start + 4]) + ("," if start + 4 < len(pairs) else "")
                     for start in range(0, len(pairs), 4))


def source_fields(role, found):
    """Deck fields of a driver's volts and its resistance in kOhm."""
    times, volts = compact(found.times, found.volts, VOLT_TOLERANCE)
    ohm_times, log_ohms = compact(found.times, np.log(found.ohms), LOG_TOLERANCE)
    return {f"{role.upper()}_SOURCE": pwl_text(times, volts),
            f"{role.upper()}_RESISTANCE": pwl_text(ohm_times, np.exp(log_ohms) / 1e3)}


def drivers_text(sources, victim_half, aggressor_half=NEVER_S):
    """Both drivers' sources and resistances, the victim's input 50 % point at victim_half and the aggressor's
    at aggressor_half."""
    fields = {**source_fields("victim", sources[0]), **source_fields("aggressor", sources[1]),
              "VICTIM_HALF": f"{victim_half:.12e}", "AGGRESSOR_HALF": f"{aggressor_half:.12e}",
              "NODESET": " ".join(f"v({role}_source)={found.volts[0]:.10e} "
                                  f"v({role}_resistance)={found.ohms[0] / 1e3:.10e}"
                                  for role, found in zip(("victim", "aggressor"), sources))}
    return spice.fill(DRIVERS, fields)


def driver_line(role, node):
    """A driver's resistance from its source node to the network node."""
    return (f"B{role}_driver_{node} {role}_source {node} I = (v({role}_source) - v({node})) / "
            f"(1e3 * v({role}_resistance))")


def holding_line(role, node):
    """A driver's resistance from the network node to ground, for a port that a reduced circuit holds."""
    return f"B{role}_holding_{node} {node} 0 I = v({node}) / (1e3 * v({role}_resistance))"


def line_current(G, C, driven, held, r_held, times, wave):
    """Current into the lines at the driven port forced to `wave`, the other port held by r_held, as the
    estimator takes it on its port models."""
    system = response.network_system(G, C, [(driven, steps.TINY_OHM)], {held: r_held})
    at_port = response.response(system, [(times, wave)], times)[driven]
    return (np.asarray(wave) - at_port) / steps.TINY_OHM


# NETWORKS

def lines_network(pair, victim_pin, aggressor_pin):
    """The ten-segment lines of the reference with the receivers' pin capacitances, driven by both sources."""
    return "\n".join([interconnect.spice_subckt(pair, "coupled_pair").rstrip("\n"),
                      "Xpair vn vf an af coupled_pair",
                      driver_line("victim", "vn"), driver_line("aggressor", "an"),
                      f"Cvictim_pin vf 0 {victim_pin:.9e}", f"Caggressor_pin af 0 {aggressor_pin:.9e}"])


# Node of a reduced circuit that each output of a model names
OUTPUT_NODES = {"driven_port": "port", "driven_node": "driven", "held_node": "held", "held_port": "term"}
HELD_BY = {"victim": "aggressor", "aggressor": "victim"}


def model_lines(prefix, model):
    """One reduced circuit of step 4, driven by its role's source and held by the other driver's resistance."""
    role = model.role
    return [driver_line(role, f"{prefix}_port"),
            f"R{prefix}_driven {prefix}_port {prefix}_driven {model.r_driven:.12e}",
            f"C{prefix}_driven {prefix}_driven 0 {model.c_driven:.12e}",
            f"C{prefix}_coupling {prefix}_driven {prefix}_held {model.c_coupling:.12e}",
            f"C{prefix}_held {prefix}_held 0 {model.c_held:.12e}",
            f"R{prefix}_held {prefix}_held {prefix}_term {model.r_held:.12e}",
            holding_line(HELD_BY[role], f"{prefix}_term")]


def reduced_network(nodes):
    """The victim and aggressor circuits of each node X, their outputs summed by Equation 6 at vn and vf."""
    lines = []
    for node, name in zip(nodes, ("vn", "vf")):
        parts = []
        for role, model in (("victim", node.victim_model), ("aggressor", node.aggressor_model)):
            prefix = f"{node.name}_{role}"
            lines += [f"* {role} circuit of the {node.name} end", *model_lines(prefix, model)]
            parts.append(f"v({prefix}_{OUTPUT_NODES[model.output]})")
        lines.append(f"B{node.name}_sum {name} 0 V = {' + '.join(parts)}")
    return "\n".join(lines)


# DECKS

def stop_time(reference_result, victim_half):
    """End of each link transient: the reference session's own end and EXTRA_STOP_S more."""
    transition, noise = reference_result["transition"], reference_result["noise"]
    high = reference_result["window"][1]
    latest = max(max(transition[node][1] for node in NODES), max(high + noise[node][1] for node in NODES))
    return victim_half + latest + reference.TAIL + EXTRA_STOP_S


def victim_half(structure, window_low, sources):
    """Time of the victim input's 50 % point in a link deck: late enough that both sources are still at
    their first values at time zero for every alignment of the window, with the reference's lead."""
    victim, aggressor = sources
    return max(reference.LEAD + structure.victim_ramp_ps * 1e-12 / 2,
               reference.LEAD + structure.aggressor_ramp_ps * 1e-12 / 2 - window_low,
               reference.LEAD - victim.first_move(), reference.LEAD - aggressor.first_move() - window_low)


def link_deck(structure, link, base, sources, network, window, stop=None, reference_result=None):
    """Deck of one link: both drivers as sources, the network given, and the reference's sweep over its window.

    base holds the reference deck's fields of the structure. Give stop, or the reference result to take it from.
    """
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise BudgetError(f"the window {low:g} to {high:g} s is not an interval")
    half = victim_half(structure, low, sources)
    end = stop if stop is not None else stop_time(reference_result, half)
    fields = {name: base[name] for name in ("STRUCTURE", "VDD", "VICTIM_FROM", "VICTIM_TO", "VICTIM_RAMP", "SENSE",
                                            "CROSS", "POINTS", "DEPTH", "RESOLUTION", "STEP", "MAX_STEP")}
    fields.update({"LINK": TITLES[link], "DRIVERS": drivers_text(sources, half).rstrip("\n"), "NETWORK": network,
                   "VICTIM_HALF": f"{half:.12e}", "VICTIM_START": f"{half - structure.victim_ramp_ps * 1e-12 / 2:.12e}",
                   "WINDOW_LOW": f"{low:.12e}", "WINDOW_HIGH": f"{high:.12e}", "STOP": f"{end:.6e}"})
    return spice.fill(LINK, fields)


# RESULTS

def _one(found, name):
    got = found.get(name)
    if not got or len(got) != 1:
        raise BudgetError(f"the link log holds {len(got or [])} values for {name}, expected one")
    return got[0]


def parse_link(text, case):
    """Delays of one link from its log: the quiet victim and the extreme of the sweep at each node, or
    status "not measured" where the coarse extreme lies at a window edge. BudgetError for a log that is
    missing a value or holds a count other than the sweep's."""
    if not text.strip():
        raise BudgetError("the link log is empty")
    found = spice.values(text)
    points, depth = reference.POINTS, reference.DEPTH
    quiet = {node: _one(found, f"quiet_{node}") for node in NODES}
    alignments, near, far = (found.get(f"sweep_{name}", []) for name in ("alignment", "near", "far"))
    transients = int(_one(found, "transients"))
    if not (len(alignments) == len(near) == len(far)) or len(alignments) + 1 != transients:
        raise BudgetError(f"the link log holds {len(alignments)} alignments, {len(near)} near and {len(far)} far "
                          f"delays for {transients} transients")
    edges = [node for node in NODES if _one(found, f"{node}_edge")]
    if len(alignments) < points:
        raise BudgetError(f"the link log holds {len(alignments)} sweep points, expected at least {points}")
    if edges:
        return {"status": NOT_MEASURED, "reason": f"extreme at a window edge at the {' and '.join(edges)} end",
                "quiet": quiet}
    if len(alignments) != points + 4 * depth:
        raise BudgetError(f"the link log holds {len(alignments)} sweep points, expected {points + 4 * depth}")
    worst, at = {}, {}
    for node, delays in (("near", near), ("far", far)):
        index = reference.extreme(delays, case)
        coarse = reference.extreme(delays[:points], case)
        if coarse != int(_one(found, f"{node}_index")):
            raise BudgetError(f"the link picked coarse point {int(_one(found, f'{node}_index'))} at the {node} end, "
                              f"its values give {coarse}")
        worst[node], at[node] = delays[index], alignments[index]
    return {"status": "ok", "reason": None, "quiet": quiet, "worst": worst, "alignment": at,
            "sweep": [list(point) for point in zip(alignments, near, far)]}


def run_link(text, folder, case, cache):
    """A link's figures through the cache. A deck that ngspice fails on gives "not measured" with its reason."""
    key = spice.cache_key(text, folder)
    found = cache.get(key)
    if found is not None:
        return found
    try:
        log = spice.run(text, folder, "link")
    except spice.SpiceError as error:
        found = {"status": NOT_MEASURED, "reason": f"the deck failed, {error}"}
        if spice.printed(Path(folder, "link.log")):
            cache.put(key, found)
        return found
    found = parse_link(log, case)
    cache.put(key, found)
    return found


def read_wave(path):
    """Times and volts of a wrdata file of one vector."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} does not exist")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BudgetError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BudgetError(f"{path} holds no table of finite times and volts")
    times, volts = table[:, 0], table[:, 1]
    keep = np.concatenate([[True], np.diff(times) > 0])
    return times[keep], volts[keep]


def noise_free(structure, base, folder, cache):
    """Driving-point waveforms of the victim and the aggressor switching alone in the reference circuit,
    against the time from each input's 50 % point, through the cache."""
    text = spice.fill(WAVES, base)
    key = spice.cache_key(text, folder)
    found = cache.get(key)
    if found is not None:
        return found
    try:
        spice.run(text, folder, "waves")
    except spice.SpiceError as error:
        found = {"status": NOT_MEASURED, "reason": f"the noise-free deck failed, {error}"}
        if spice.printed(Path(folder, "waves.log")):
            cache.put(key, found)
        return found
    found = {"status": "ok"}
    for role, ramp in (("victim", structure.victim_ramp_ps), ("aggressor", structure.aggressor_ramp_ps)):
        times, volts = read_wave(Path(folder) / f"{role}_alone.txt")
        times, volts = compact(times - reference.LEAD - ramp * 1e-12 / 2, volts, VOLT_TOLERANCE / 4)
        found[role] = [times.tolist(), volts.tolist()]
    cache.put(key, found)
    return found


# CHAIN

def sources(context, nodes, link, waves=None):
    """Both drivers' sources of a link: the noise-free waveforms of the reference (link 1) or of the
    estimator (links 2 and 3), each given the current that it drives into the link's own network."""
    node = nodes[0]
    axes = {"victim": node.master, "aggressor": node.aggressor_axis}
    found = []
    for role, driven, held, r_held, resistance in (
            ("victim", context.v, context.a, context.r_aggressor, context.resistance),
            ("aggressor", context.a, context.v, context.r_victim, context.aggressor_resistance)):
        times = axes[role]
        wave = getattr(node, f"{role}_quiet")
        if link == "sources":
            given_times, given = (np.asarray(part) for part in waves[role])
            times = np.union1d(times, given_times)
            wave = np.interp(times, given_times, given)
        if link == "reduced":
            current = getattr(node, f"{role}_current")
        else:
            current = line_current(context.G, context.C, driven, held, r_held, times, wave)
        found.append(source(times, wave, current, resistance.at(times)))
    return found


def figures(result):
    """Status and worst delays of a reference or estimate result, as the budget keeps them."""
    if result.get("status") == "ok":
        return {"status": "ok", "worst": {node: float(result["worst"][node]) for node in NODES}}
    return {"status": NOT_MEASURED, "reason": " ".join(str(result.get("reason") or "no reason given").split())}


def reference_gap(reference_result):
    """Why no link can be measured against a reference result, or None where it has its figures."""
    status = reference_result.get("status")
    if status == "ok":
        return None
    if status == "noise_failure":
        return "the reference is a noise failure"
    if status == "failed":
        return "the reference failed"
    raise BudgetError(f"the reference status {status!r} is not ok, failed or noise_failure")


def structure_budget(setup, one, build):
    """The chain of one structure: the reference, the three links and both methods' estimates, through the cache."""
    from zelign import flow
    from zelign.kit import cells

    build = Path(build)
    cache = spice.Cache(build / "cache")
    netlists = {cell: cells.netlist_path(build, cell) for cell in flow.cells_of([one])}
    reference_result = reference.run(one, setup.corner, build, setup.header, sorted(set(netlists.values())), cache)
    spef_path = flow.write_spef(setup, one, build / setup.corner.name / "spef" / f"{one.name}.spef")
    found = {"structure": one.name, "victim": one.victim, "case": one.case, "tuning": one.tuning,
             "reference": figures(reference_result)}
    for method in methods.METHODS:
        found[method] = figures(flow.combined_estimate(setup, one, build, spef_path, netlists, method))
    if reason := reference_gap(reference_result):
        return {**found, **{link: {"status": NOT_MEASURED, "reason": reason} for link in LINKS}}

    try:
        inputs = flow.inputs(setup, one, build, spef_path, netlists)
        context, _, far = estimator._setup(inputs, methods.REFINE)
        nodes = estimator._prepare(context, (("near", context.v), ("far", far)))
    except steps.FAILURES as error:
        reason = f"steps 1 to 4 of the estimator failed, {error}"
        return {**found, **{link: {"status": NOT_MEASURED, "reason": reason} for link in LINKS}}

    base = reference.fields(one, interconnect.structure_pair(one, setup.corner.rc), setup.header,
                            sorted(set(netlists.values())), setup.vdd)
    folder = build / "runs" / "budget" / setup.corner.name / one.name
    waves = noise_free(one, base, folder / "waves", cache)
    pins = [steps.pin_capacitance(inputs, edge) for edge in (one.victim_edge, one.aggressor_edge)]
    networks = {"sources": lines_network(interconnect.structure_pair(one, setup.corner.rc), *pins)}
    networks["two_piece"] = networks["sources"]
    networks["reduced"] = reduced_network(nodes)
    for link in LINKS:
        if link == "sources" and waves["status"] != "ok":
            found[link] = {"status": NOT_MEASURED, "reason": waves["reason"]}
            continue
        text = link_deck(one, link, base, sources(context, nodes, link, waves), networks[link],
                         reference_result["window"], reference_result=reference_result)
        found[link] = run_link(text, folder / link, one.case, cache)
    return found


# TABLES

def _delay(entry, node):
    if not isinstance(entry, dict) or entry.get("status") not in ("ok", NOT_MEASURED):
        raise BudgetError(f"a figure of the chain is missing or garbled ({entry!r})")
    if entry["status"] != "ok":
        return None
    value = entry.get("worst", {}).get(node)
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise BudgetError(f"a worst delay at the {node} end is not a number ({value!r})")
    return float(value)


def chain(result, node):
    """Delays of the chain and the paper figure at one node, None where not measured."""
    return {name: _delay(result.get(name), node) for name in (*CHAIN, "paper")}


def structure_table(result):
    """Each node's chain in ps beside the paper figure, with the reason of every link not measured."""
    width = 14
    lines = [f"{result['structure']} ({result['case']}{', tuning' if result.get('tuning') else ''})",
             f"  {'node':<5}" + "".join(f"{TITLES[name]:>{width}}" for name in (*CHAIN, "paper"))]
    for node in NODES:
        delays = chain(result, node)
        lines.append(f"  {node:<5}" + "".join(f"{NOT_MEASURED:>{width}}" if delays[name] is None
                                               else f"{delays[name] * 1e12:{width}.1f}"
                                               for name in (*CHAIN, "paper")))
    for name in (*CHAIN, "paper"):
        if result[name]["status"] != "ok":
            lines.append(f"  {TITLES[name]} not measured: {result[name]['reason']}")
    return "\n".join(lines)


def worst(results):
    """The structure whose estimate is furthest past its bound at either node, and that ratio, or None."""
    found = None
    for result in results:
        for node in NODES:
            chain(result, node)
        if result["case"] == "slow":
            ratios = misses.errors(result["reference"], result[OURS])
            ratios = ratios and {node: ratio / misses.SLOW_BOUND_PCT for node, ratio in ratios.items()}
        else:
            ratios = misses.fast_ratios(result["reference"], result[OURS])
        if ratios and (found is None or max(ratios.values()) > found[1]):
            found = (result["structure"], max(ratios.values()))
    return found


def shares(results):
    """Share of each step of the chain in the sum of the steps' sizes, over the nodes whose whole chain is
    measured, and the count of those nodes."""
    sizes = {step: 0.0 for step in STEPS}
    counted = 0
    for result in results:
        for node in NODES:
            delays = chain(result, node)
            if any(delays[name] is None for name in CHAIN):
                continue
            counted += 1
            for before, after in zip(CHAIN, CHAIN[1:]):
                sizes[after] += abs(delays[after] - delays[before])
    total = sum(sizes.values())
    if counted == 0 or total == 0:
        return None, counted
    return {step: size / total for step, size in sizes.items()}, counted


def class_lines(results):
    """Per victim class and case: the nodes counted, each step's share, the largest, and the worst structure."""
    lines = [f"{'class':<8} {'case':<4} {'structures':>10} {'nodes':>5}"
             + "".join(f" {STEPS[step]:>17}" for step in STEPS) + f" {'largest':>17}  worst estimate over its bound"]
    groups = {}
    for result in results:
        groups.setdefault((result["victim"], result["case"]), []).append(result)
    for (victim, case), members in sorted(groups.items()):
        found, counted = shares(members)
        line = f"{victim:<8} {case:<4} {len(members):>10} {counted:>5}"
        if found is None:
            line += "".join(f" {NOT_MEASURED:>17}" for _ in STEPS) + f" {NOT_MEASURED:>17}"
        else:
            line += "".join(f" {100 * found[step]:16.1f}%" for step in STEPS)
            line += f" {STEPS[max(STEPS, key=lambda step: (found[step], step))]:>17}"
        picked = worst(members)
        line += f"  {picked[0]} {picked[1]:.2f}" if picked else f"  {NOT_MEASURED}"
        lines.append(line)
    return "\n".join(lines)


def rst_table(results):
    """The chain of every structure and node as an RST list-table, delays in ps."""
    names = (*CHAIN, "paper")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - structure", "     - node", *[f"     - {TITLES[name]}" for name in names]]
    for result in results:
        for node in NODES:
            delays = chain(result, node)
            lines += [f"   * - ``{result['structure']}``" if node == NODES[0] else "   * -", f"     - {node}"]
            lines += [f"     - {NOT_MEASURED}" if delays[name] is None else f"     - {delays[name] * 1e12:.1f}"
                      for name in names]
    return "\n".join(lines) + "\n"


def report(results):
    for result in results:
        for name in (*CHAIN, "paper"):
            if name not in result:
                raise BudgetError(f"the budget of {result.get('structure')} holds no {TITLES[name]} figure")
    parts = [structure_table(result) for result in results]
    parts.append("share of each step of the chain in the sum of their sizes, by victim class and case")
    parts.append(class_lines(results))
    return "\n\n".join(parts)


def run(setup, chosen, build, jobs):
    """The budget of every structure chosen, its report printed and written with the results."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(structure_budget, setup, one, build) for one in chosen]
        results = [future.result() for future in futures]
    text = report(results)
    folder = Path(build) / setup.corner.name / "budget"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    (folder / "summary.txt").write_text(text + "\n")
    (folder / "table.rst").write_text(rst_table(results))
    return text
