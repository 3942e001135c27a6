import dataclasses
import itertools
import re
from pathlib import Path

from zelign.structures import KIT_PREFIX

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}


class CellError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Driver:
    name: str
    inputs: tuple
    output: str
    function: str

    @property
    def short(self):
        return self.name.removeprefix(KIT_PREFIX)

    def evaluate(self, levels):
        return evaluate(self.function, levels)


# Functions follow the cells' logic, written in Liberty syntax with the kit's pin names
DRIVERS = {driver.name: driver for driver in (
    Driver(KIT_PREFIX + "inv_2", ("A",), "Y", "!A"),
    Driver(KIT_PREFIX + "buf_8", ("A",), "X", "A"),
    Driver(KIT_PREFIX + "nand3_2", ("A", "B", "C"), "Y", "!(A&B&C)"),
    Driver(KIT_PREFIX + "a21oi_2", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)"),
    Driver(KIT_PREFIX + "mux2i_1", ("A0", "A1", "S"), "Y", "!((A0&!S)|(A1&S))"),
    Driver(KIT_PREFIX + "xor2_1", ("A", "B"), "X", "(A^B)"),
)}


def driver(name):
    full = name if name.startswith(KIT_PREFIX) else KIT_PREFIX + name
    if full not in DRIVERS:
        raise CellError(f"no driver {name!r}; the drivers are {', '.join(DRIVERS)}")
    return DRIVERS[full]


# FUNCTION

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def _tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text):
        if symbol and symbol.isspace():
            continue
        found.append(name or constant or symbol)
    return found


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function with ! & | ^ and parentheses."""
    tokens = _tokens(function)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = single()
        while peek() in ("&", "*"):
            take()
            value &= single()
        return value

    def single():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if take() != ")":
                raise CellError(f"unbalanced parentheses in {function!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise CellError(f"{function!r} names {token}, which has no level")
            return int(bool(levels[token]))
        raise CellError(f"cannot read {function!r} at {token!r}")

    try:
        value = either()
    except IndexError:
        raise CellError(f"{function!r} ends early") from None
    if at != len(tokens):
        raise CellError(f"cannot read {function!r} past {tokens[at]!r}")
    return value


# ARCS

@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def name(self):
        return self.pin + "".join(f"-{pin}{level}" for pin, level in self.side)

    def input_edge(self, output_edge):
        """Edge at the switching pin that gives this edge at the output."""
        if self.sense == "positive_unate":
            return output_edge
        return "rise" if output_edge == "fall" else "fall"


def arcs(driver):
    """Every switching pin and side state that moves the output, with its sense."""
    found = []
    for pin in driver.inputs:
        others = [other for other in driver.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = driver.evaluate(dict(side) | {pin: 0})
            high = driver.evaluate(dict(side) | {pin: 1})
            if low != high:
                found.append(Arc(pin, driver.output, side, "positive_unate" if high else "negative_unate"))
    return found


def arc_of(driver, pin, side=()):
    """The arc of a switching pin at a side state given as {pin: level} or pairs.

    CellError for a pin that the cell lacks, a side state that misses an input or names another, and a
    state at which the pin does not move the output.
    """
    side = dict(side)
    if pin not in driver.inputs:
        raise CellError(f"{driver.name} has no input {pin}, only {', '.join(driver.inputs)}")
    others = [other for other in driver.inputs if other != pin]
    if set(side) != set(others):
        raise CellError(f"{driver.name} pin {pin} needs a side state of {', '.join(others) or 'no pin'}, "
                        f"not {side or 'none'}")
    if any(level not in (0, 1) for level in side.values()):
        raise CellError(f"the side state {side} of {driver.name} holds a level other than 0 or 1")
    state = tuple((other, side[other]) for other in others)
    for found in arcs(driver):
        if found.pin == pin and found.side == state:
            return found
    raise CellError(f"{driver.name} output does not move with {pin} at {side}")


def group_of(driver, found):
    """The timing group that holds an arc."""
    for one in timing_groups(driver):
        if found in one.arcs:
            return one
    raise CellError(f"{driver.name} has no timing group for arc {found.name}")


@dataclasses.dataclass(frozen=True)
class TimingGroup:
    pin: str
    sense: str
    arcs: tuple
    when: str | None
    sdf_cond: str | None


def timing_groups(driver):
    """One group a pin, or one a sense where the pin is not unate, each over its side states."""
    groups = []
    every = arcs(driver)
    for pin in driver.inputs:
        mine = [arc for arc in every if arc.pin == pin]
        senses = sorted({arc.sense for arc in mine}, reverse=True)
        for sense in senses:
            chosen = tuple(arc for arc in mine if arc.sense == sense)
            if len(senses) == 1:
                groups.append(TimingGroup(pin, sense, chosen, None, None))
                continue
            when = " | ".join("&".join(other if level else f"!{other}" for other, level in arc.side) for arc in chosen)
            sdf = " || ".join(" && ".join(f"{other} == 1'b{level}" for other, level in arc.side) for arc in chosen)
            if len(chosen) > 1:
                when = " | ".join(f"({part})" for part in when.split(" | "))
                sdf = " || ".join(f"({part})" for part in sdf.split(" || "))
            groups.append(TimingGroup(pin, sense, chosen, when, sdf))
    return groups


# NETLIST

def netlist_path(build, cell):
    return Path(build) / "extracted" / f"{driver(cell).name}.spice"


def ports(text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CellError(f"the netlist has no .subckt {cell}")
    return found.group(1).split()


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    kind: str


RAILS = {"vpwr": 1, "vgnd": 0}
BODIES = ("vpb", "vnb")


def transistors(text, driver):
    """The MOS devices of a cell's subcircuit, node names in lower case."""
    found = re.search(rf"^\.subckt\s+{re.escape(driver.name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise CellError(f"the netlist has no .subckt {driver.name}")
    devices = []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            continue
        model = words[5].lower()
        if "nfet" in model:
            kind = "n"
        elif "pfet" in model:
            kind = "p"
        else:
            raise CellError(f"{driver.name} device {words[0]} has the model {words[5]}, which is no MOS device")
        drain, gate, source = (word.lower() for word in words[1:4])
        devices.append(Transistor(words[0], drain, gate, source, kind))
    if not devices:
        raise CellError(f"the subcircuit {driver.name} holds no MOS device")
    return devices


def nets(text, driver):
    """Every net on a drain, gate or source of the subcircuit's devices, in lower case."""
    return _terminals(transistors(text, driver))


def _terminals(devices):
    return {net for device in devices for net in (device.drain, device.gate, device.source)}


def output_stage(text, driver):
    """Devices whose channels connect to the output, through other channels but not through a rail."""
    devices = transistors(text, driver)
    reached, stage = {driver.output.lower()}, []
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device in stage or not {device.drain, device.source} & reached:
                continue
            stage.append(device)
            for node in (device.drain, device.source):
                if node not in RAILS and node not in reached:
                    reached.add(node)
                    grown = True
    return stage


def internal_nodes(text, driver):
    """Nets that are no port and drive a gate of the output stage."""
    names = {port.lower() for port in ports(text, driver.name)}
    return sorted({device.gate for device in output_stage(text, driver)} - names)


def node_levels(text, driver, levels):
    """Logic level of every net that conducts to a rail at the given input levels.

    CellError where a net conducts to both rails, or where a gate or the output conducts to neither.
    """
    devices = transistors(text, driver)
    missing = [pin for pin in driver.inputs if pin not in levels]
    if missing:
        raise CellError(f"{driver.name} has no level for {', '.join(missing)}")
    known = dict(RAILS) | {pin.lower(): int(bool(levels[pin])) for pin in driver.inputs}
    # Add both rails even where no channel reaches one, so that a cell without a pull-down floats and says so
    every = _terminals(devices) - set(BODIES) | set(RAILS)

    # Grow the known levels until no conducting channel adds one
    for _ in range(len(every) + 1):
        parent = {net: net for net in every}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for device in devices:
            gate = known.get(device.gate)
            if gate is not None and gate == (1 if device.kind == "n" else 0):
                parent[root(device.drain)] = root(device.source)
        rails = {}
        for rail, level in RAILS.items():
            rails.setdefault(root(rail), set()).add(level)
        found = dict(known)
        for net in every:
            reached = rails.get(root(net), set())
            if len(reached) > 1:
                raise CellError(f"{driver.name} net {net} conducts to both rails at {dict(levels)}")
            if reached:
                found[net] = next(iter(reached))
        if found == known:
            break
        known = found

    # A stack's inner net may float, but no gate and not the output
    needed = {device.gate for device in devices} | {driver.output.lower()}
    floating = sorted(needed - set(known))
    if floating:
        raise CellError(f"{driver.name} nets {', '.join(floating)} conduct to neither rail at {dict(levels)}")
    return known


def moving_nodes(text, driver, arc):
    """Internal nodes of the output stage whose level changes when the arc's pin switches."""
    side = dict(arc.side)
    low = node_levels(text, driver, side | {arc.pin: 0})
    high = node_levels(text, driver, side | {arc.pin: 1})
    return [node for node in internal_nodes(text, driver) if low[node] != high[node]]


def risen_levels(text, driver, arc):
    """{node: its level once the pin has risen} of the internal nodes that move in an arc."""
    risen = node_levels(text, driver, dict(arc.side) | {arc.pin: 1})
    return {node: risen[node] for node in moving_nodes(text, driver, arc)}


def stage_gates(text, driver, arc):
    """Gates of the output stage in an arc: {net: its level once the pin has risen} of those that move, and
    {net: level} of those held, nets in lower case."""
    side = dict(arc.side)
    low = node_levels(text, driver, side | {arc.pin: 0})
    high = node_levels(text, driver, side | {arc.pin: 1})
    gates = sorted({device.gate for device in output_stage(text, driver)})
    return ({net: high[net] for net in gates if low[net] != high[net]},
            {net: low[net] for net in gates if low[net] == high[net]})
