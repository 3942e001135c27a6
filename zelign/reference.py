import json
import re
import time
from pathlib import Path

from zelign import spice
from zelign.kit import cells
from zelign.kit import interconnect

TEMPLATE = Path(__file__).resolve().parent.parent / "decks" / "xtalk_sweep.sp"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
OUTPUTS = ("Y", "X")

# Sweep counts: 2 + POINTS + 2 x 2 x DEPTH transients a session
POINTS = 30
DEPTH = 9
RESOLUTION = 1e-12

# Transient settings
STEP = 1e-12
MAX_STEP = 5e-12
LEAD = 100e-12
TAIL = 200e-12
QUIET_STOP = 20e-9

# Edges of the victim transition and of the noise pulse, as fractions of the swing and of the glitch height. A
# large glitch moves the transition's edge further out (see the deck's transition levels)
EDGE_FRACTION = 0.1
NOISE_FRACTION = 0.1

class SweepError(RuntimeError):
    pass


def input_edge(cell, pin, side, line_edge):
    """Edge at a driver's switching pin that gives line_edge at its output, at the side state given."""
    if line_edge not in ("rise", "fall"):
        raise SweepError(f"edge {line_edge!r} is neither rise nor fall")
    try:
        return cells.arc_of(cells.driver(cell), pin, side).input_edge(line_edge)
    except cells.CellError as error:
        raise SweepError(str(error)) from None


def crossing(case):
    """Which 50 % crossing of a node counts: the last one in the slow case, the first in the fast case."""
    return {"slow": "LAST", "fast": "1"}[case]


def extreme(delays, case):
    """Index of the worst delay, first of equals: the greatest in the slow case, the least in the fast case."""
    if not len(delays):
        raise SweepError("no delays to pick from")
    sense = {"slow": 1.0, "fast": -1.0}[case]
    best = 0
    for index, delay in enumerate(delays):
        if sense * delay > sense * delays[best]:
            best = index
    return best


# DECK

def ports(path, cell):
    """Port order of a cell from the .subckt line of its netlist, or None where the file lacks it."""
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(path).read_text(errors="replace"),
                      re.M | re.I)
    return found.group(1).split() if found else None


def header_vdd(header_path):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", Path(header_path).read_text(), re.M | re.I)
    if not found:
        raise SweepError(f"{header_path} sets no .param vdd")
    return float(found.group(1))


def netlists(names, netlist_paths):
    paths = list(netlist_paths.values()) if isinstance(netlist_paths, dict) else list(netlist_paths)
    for path in paths:
        if not Path(path).exists():
            raise SweepError(f"netlist {path} does not exist")
    found = {}
    for cell in names:
        for path in paths:
            order = ports(path, cell)
            if order:
                found[cell] = (Path(path).resolve(), order)
                break
        else:
            raise SweepError(f"no netlist defines {cell}")
    return found


def instance(name, cell, order, inputs, output):
    nodes = []
    for port in order:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in OUTPUTS:
            nodes.append(output)
        elif port in inputs:
            nodes.append(inputs[port])
        else:
            raise SweepError(f"{cell} port {port} has no connection in the structure")
    return f"X{name} {' '.join(nodes)} {cell}"


def rails(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def deck(structure, pair, header_path, netlist_paths, vdd):
    """ngspice deck of the whole reference session of one structure."""
    return spice.fill(TEMPLATE, fields(structure, pair, header_path, netlist_paths, vdd))


def fields(structure, pair, header_path, netlist_paths, vdd):
    """Fields of the reference deck template of a structure, which the decks of the same circuit share."""
    if structure.case not in ("slow", "fast"):
        raise SweepError(f"case {structure.case!r} is neither slow nor fast")
    if abs(header_vdd(header_path) - vdd) > 1e-9:
        raise SweepError(f"{header_path} sets vdd to {header_vdd(header_path):g}, the deck is for {vdd:g}")
    victim, aggressor, receiver = (structure.cell(role) for role in ("victim", "aggressor", "receiver"))
    included = netlists(dict.fromkeys((victim, aggressor, receiver)), netlist_paths)

    # Input rails
    victim_from, victim_to = rails(input_edge(structure.victim, structure.victim_pin, structure.side,
                                              structure.victim_edge), vdd)
    aggressor_from, aggressor_to = rails(input_edge(structure.aggressor, structure.aggressor_pin, (),
                                                    structure.aggressor_edge), vdd)
    side = {pin: "vpwr" if level else "0" for pin, level in structure.side}

    # Held rails of the glitch run: the final input rail in the slow case, the starting one in the fast case
    hold = victim_to if structure.case == "slow" else victim_from
    line_from, line_to = rails(structure.victim_edge, vdd)
    held = line_to if structure.case == "slow" else line_from

    return {
        "STRUCTURE": structure.name,
        "HEADER": str(Path(header_path).resolve()),
        "NETLISTS": "\n".join(f".include {path}" for path in dict.fromkeys(path for path, _ in included.values())),
        "PAIR": interconnect.spice_subckt(pair, "coupled_pair").rstrip("\n"),
        "VICTIM": instance("victim", victim, included[victim][1], {structure.victim_pin: "vin", **side}, "vn"),
        "AGGRESSOR": instance("aggressor", aggressor, included[aggressor][1], {structure.aggressor_pin: "ain"}, "an"),
        "VICTIM_RECEIVER": instance("victim_receiver", receiver, included[receiver][1], {"A": "vf"}, "victim_out"),
        "AGGRESSOR_RECEIVER": instance("aggressor_receiver", receiver, included[receiver][1], {"A": "af"},
                                        "aggressor_out"),
        "VDD": f"{vdd:g}",
        "VICTIM_FROM": f"{victim_from:g}",
        "VICTIM_TO": f"{victim_to:g}",
        "VICTIM_HOLD": f"{hold:g}",
        "VICTIM_RAMP": f"{structure.victim_ramp_ps * 1e-12:.6e}",
        "AGGRESSOR_FROM": f"{aggressor_from:g}",
        "AGGRESSOR_TO": f"{aggressor_to:g}",
        "AGGRESSOR_RAMP": f"{structure.aggressor_ramp_ps * 1e-12:.6e}",
        "HELD_LEVEL": f"{held:g}",
        "LINE_FROM": f"{line_from:g}",
        "LINE_TO": f"{line_to:g}",
        "EDGE_FRACTION": f"{EDGE_FRACTION:g}",
        "NOISE_FRACTION": f"{NOISE_FRACTION:g}",
        "CROSS": crossing(structure.case),
        "SENSE": "1" if structure.case == "slow" else "-1",
        "POINTS": str(POINTS),
        "DEPTH": str(DEPTH),
        "RESOLUTION": f"{RESOLUTION:g}",
        "STEP": f"{STEP:g}",
        "MAX_STEP": f"{MAX_STEP:g}",
        "LEAD": f"{LEAD:g}",
        "TAIL": f"{TAIL:g}",
        "QUIET_STOP": f"{QUIET_STOP:g}",
    }


# RESULTS

def _one(found, name):
    got = found.get(name)
    if not got:
        raise SweepError(f"the log has no value for {name}")
    if len(got) != 1:
        raise SweepError(f"the log has {len(got)} values for {name}, expected one")
    return got[0]


def _nodes(found, name):
    return {"near": _one(found, f"{name}_near"), "far": _one(found, f"{name}_far")}


def parse(text, structure):
    """Figures of one session log; SweepError or SpiceError where the log is incomplete or reports a failure."""
    if bad := spice.FAILURES.search(text):
        raise spice.SpiceError(f"ngspice reported '{bad.group(0).strip()}'")
    found = spice.values(text)
    result = {"structure": structure.name, "case": structure.case, "transients": int(_one(found, "transients"))}
    glitch = _nodes(found, "glitch")
    result["glitch"] = glitch
    result["glitch_extreme"] = _nodes(found, "extreme")
    result["held_level"] = _one(found, "held")
    failure = max(glitch.values()) >= _one(found, "vdd") / 2
    if failure != bool(_one(found, "noise_failure")):
        raise SweepError(f"the session's noise failure flag {_one(found, 'noise_failure'):g} does not match "
                         f"glitch heights {glitch['near']:g} V and {glitch['far']:g} V")
    if failure:
        heights = ", ".join(f"{node} {height:.3f} V" for node, height in glitch.items())
        return {**result, "status": "noise_failure", "reason": f"quiet-victim glitch reaches vdd/2 ({heights})"}

    result["quiet"] = _nodes(found, "quiet")
    result["transition"] = {node: [_one(found, f"{node}_start"), _one(found, f"{node}_end")]
                            for node in ("near", "far")}
    result["transition_shares"] = {node: [_one(found, f"{node}_start_share"), _one(found, f"{node}_end_share")]
                                   for node in ("near", "far")}
    result["noise"] = {node: [_one(found, f"noise_{node}_start"), _one(found, f"noise_{node}_end")]
                       for node in ("near", "far")}
    result["window"] = [_one(found, "window_low"), _one(found, "window_high")]

    alignments, near, far = (found.get(f"sweep_{name}", []) for name in ("alignment", "near", "far"))
    if not (len(alignments) == len(near) == len(far)) or len(alignments) < POINTS:
        raise SweepError(f"the log holds {len(alignments)} sweep alignments, {len(near)} near and {len(far)} far "
                         f"delays, expected at least {POINTS} of each")
    result["coarse"] = [list(point) for point in zip(alignments[:POINTS], near[:POINTS], far[:POINTS])]

    # Window edges, checked again here from the printed coarse pass
    edges = []
    for node, delays in (("near", near), ("far", far)):
        index = extreme(delays[:POINTS], structure.case)
        if index != int(_one(found, f"{node}_index")):
            raise SweepError(f"the session picked coarse point {int(_one(found, f'{node}_index'))} at the {node} "
                             f"end, the log's values give {index}")
        if index in (0, POINTS - 1) or _one(found, f"{node}_edge"):
            edges.append(node)
    if edges:
        return {**result, "status": "failed", "reason": f"extreme at a window edge at the {' and '.join(edges)} end"}
    expected = 2 + POINTS + 4 * DEPTH
    if len(alignments) != POINTS + 4 * DEPTH or result["transients"] != expected:
        raise SweepError(f"the session ran {result['transients']} transients with {len(alignments)} sweep points, "
                         f"expected {expected}")

    result["worst"], result["alignment"], result["bracket"] = {}, {}, {}
    for node, delays in (("near", near), ("far", far)):
        index = extreme(delays, structure.case)
        result["worst"][node] = delays[index]
        result["alignment"][node] = alignments[index]
        result["bracket"][node] = [_one(found, f"{node}_low"), _one(found, f"{node}_high")]
    return {**result, "status": "ok", "reason": None}


def run(structure, corner, build, header_path, netlist_paths, cache):
    """Reference result of a structure, from the cache or from one ngspice session."""
    build = Path(build)
    vdd = header_vdd(header_path)
    pair = interconnect.structure_pair(structure, corner.rc)
    text = deck(structure, pair, header_path, netlist_paths, vdd)
    folder = build / "runs" / "reference" / corner.name / structure.name
    key = spice.cache_key(text, folder)
    result = cache.get(key)
    if result is None:
        result = _session(structure, text, folder)
        if result.pop("cacheable"):
            cache.put(key, result)
    target = build / corner.name / "reference" / f"{structure.name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1, sort_keys=True))
    return result


def _session(structure, text, folder):
    log = folder / "xtalk_sweep.log"
    began = time.monotonic()
    try:
        output = spice.run(text, folder, "xtalk_sweep")
    except spice.SpiceError as error:
        return {"structure": structure.name, "status": "failed", "reason": str(error), "log": str(log),
                "seconds": time.monotonic() - began, "cacheable": spice.printed(log)}
    seconds = time.monotonic() - began
    try:
        result = parse(output, structure)
    except (SweepError, spice.SpiceError) as error:
        return {"structure": structure.name, "status": "failed", "reason": str(error), "log": str(log),
                "seconds": seconds, "cacheable": True}
    if result["status"] == "failed":
        result = {key: result[key] for key in ("structure", "status", "reason", "transients")}
    return {**result, "log": str(log), "seconds": seconds, "cacheable": True}
