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


def internal_nodes(text, driver):
    """Nets that are no port and drive a gate of a device on the output (the output stage)."""
    found = re.search(rf"^\.subckt\s+{re.escape(driver.name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise CellError(f"the netlist has no .subckt {driver.name}")
    names = {port.lower() for port in ports(text, driver.name)}
    output = driver.output.lower()
    nodes = set()
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if output in (drain, source) and gate not in names:
            nodes.add(words[2])
    return sorted(nodes)
