import dataclasses
import re
from pathlib import Path

import numpy as np

CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
HEADER_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                   "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpefError(ValueError):
    pass


@dataclasses.dataclass
class Network:
    nodes: list
    conductance: np.ndarray
    capacitance: np.ndarray
    nets: dict
    drivers: dict
    loads: dict
    resistors: list
    couplings: dict

    def index(self, name):
        try:
            return self.nodes.index(name)
        except ValueError:
            raise SpefError(f"no node {name!r}") from None

    def total_resistance(self, net):
        members = set(self.nets[net])
        return sum(ohms for first, second, ohms in self.resistors if first in members)

    def ground_capacitance(self, net):
        """Capacitance of the net's nodes to ground, without coupling."""
        rows = self.nets[net]
        return float(self.capacitance[rows].sum())

    def coupling_capacitance(self, net, other):
        return float(-self.capacitance[np.ix_(self.nets[net], self.nets[other])].sum())


# UNIT SCALES

def coupling_farads(value, c_unit):
    """Coupling capacitor value in F, from a *CAP value in units of *C_UNIT."""
    return value * c_unit


def ground_farads(value, c_unit):
    return value * c_unit


def _unit(words, table, line_number, keyword):
    if len(words) != 3 or not NUMBER.fullmatch(words[1]) or words[2].upper() not in table:
        raise SpefError(f"line {line_number}: '{' '.join(words)}' is not {keyword} with a number and one of "
                        f"{', '.join(table)}")
    return float(words[1]) * table[words[2].upper()]


def _value(word, line_number):
    if not NUMBER.fullmatch(word):
        raise SpefError(f"line {line_number}: {word!r} is not a number")
    return float(word)


# READER

class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.nodes = []
        self.index = {}
        self.owner = {}
        self.names = {}
        self.nets = {}
        self.drivers = {}
        self.loads = {}
        self.ground = {}
        self.couplings = {}
        self.resistors = []
        self.c_unit = None
        self.r_unit = None

    def fail(self, line_number, message):
        raise SpefError(f"{self.path}:{line_number}: {message}")

    def name(self, word):
        """Node or net name with the name map applied."""
        head, colon, tail = word.partition(":")
        if head.startswith("*"):
            if head not in self.names:
                raise SpefError(f"{self.path}: name {head} is not in the *NAME_MAP")
            head = self.names[head]
        return head + colon + tail

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
        return self.index[name]

    def belongs(self, name, net):
        if name in self.index and self.index[name] in self.owner:
            return self.owner[self.index[name]] == net
        return name.startswith(f"{net}:")

    def join(self, net, name, line_number):
        number = self.node(name)
        if self.owner.setdefault(number, net) != net:
            self.fail(line_number, f"node {name} belongs to {self.owner[number]} and {net}")
        if number not in self.nets[net]:
            self.nets[net].append(number)
        return number

    def read(self):
        if not self.path.exists():
            raise SpefError(f"{self.path} does not exist")
        lines = [(number, line.split("//")[0].split()) for number, line in
                 enumerate(self.path.read_text(errors="replace").splitlines(), 1)]
        lines = [(number, words) for number, words in lines if words]
        if not lines or lines[0][1][0] != "*SPEF":
            raise SpefError(f"{self.path} does not begin with *SPEF")
        position = 0
        while position < len(lines):
            number, words = lines[position]
            keyword = words[0].upper()
            if keyword == "*C_UNIT":
                self.c_unit = _unit(words, CAPACITANCE_UNITS, number, "*C_UNIT")
            elif keyword == "*R_UNIT":
                self.r_unit = _unit(words, RESISTANCE_UNITS, number, "*R_UNIT")
            elif keyword == "*NAME_MAP":
                position = self.name_map(lines, position + 1)
                continue
            elif keyword == "*PORTS":
                position = self.ports(lines, position + 1)
                continue
            elif keyword == "*D_NET":
                if self.c_unit is None or self.r_unit is None:
                    self.fail(number, "*D_NET before *C_UNIT and *R_UNIT")
                position = self.net(lines, position)
                continue
            elif keyword not in HEADER_KEYWORDS:
                self.fail(number, f"unexpected {words[0]}")
            position += 1
        if not self.nets:
            raise SpefError(f"{self.path} holds no *D_NET")
        return self.network()

    def name_map(self, lines, position):
        while position < len(lines) and re.fullmatch(r"\*\d+", lines[position][1][0]):
            number, words = lines[position]
            if len(words) != 2:
                self.fail(number, f"'{' '.join(words)}' is not a name map entry")
            self.names[words[0]] = words[1]
            position += 1
        return position

    def ports(self, lines, position):
        while position < len(lines) and not lines[position][1][0].startswith("*"):
            number, words = lines[position]
            if len(words) < 2 or words[1].upper() not in ("I", "O", "B"):
                self.fail(number, f"'{' '.join(words)}' is not a port and direction")
            position += 1
        return position

    def net(self, lines, position):
        number, words = lines[position]
        if len(words) != 3:
            self.fail(number, f"'{' '.join(words)}' is not *D_NET with a net and its total capacitance")
        _value(words[2], number)
        net = self.name(words[1])
        if net in self.nets:
            self.fail(number, f"net {net} is described twice")
        self.nets[net] = []
        self.loads[net] = []
        section = None
        position += 1
        while position < len(lines):
            number, words = lines[position]
            keyword = words[0].upper()
            if keyword == "*END":
                if net not in self.drivers:
                    self.fail(number, f"net {net} has no driver in *CONN")
                return position + 1
            if keyword in ("*CONN", "*CAP", "*RES"):
                section = keyword
            elif keyword == "*D_NET":
                self.fail(number, f"net {net} has no *END")
            elif section == "*CONN":
                self.connection(net, words, number)
            elif section == "*CAP":
                self.capacitor(net, words, number)
            elif section == "*RES":
                self.resistor(net, words, number)
            else:
                self.fail(number, f"unexpected '{' '.join(words)}' in net {net}")
            position += 1
        self.fail(number, f"the file ends inside net {net} (no *END)")

    def connection(self, net, words, number):
        # An instance output and a design input port drive the net
        if words[0] not in ("*I", "*P") or len(words) < 3 or words[2].upper() not in ("I", "O", "B"):
            self.fail(number, f"'{' '.join(words)}' is not a *CONN entry")
        node = self.join(net, self.name(words[1]), number)
        direction = words[2].upper()
        drives = direction == ("O" if words[0] == "*I" else "I")
        if drives:
            if net in self.drivers:
                self.fail(number, f"net {net} has two drivers")
            self.drivers[net] = node
        elif direction != "B":
            self.loads[net].append(node)

    def capacitor(self, net, words, number):
        if len(words) == 3:
            node = self.join(net, self.name(words[1]), number)
            self.ground[node] = self.ground.get(node, 0.0) + ground_farads(_value(words[2], number), self.c_unit)
        elif len(words) == 4:
            # Either node may be the one on this net
            names = [self.name(word) for word in words[1:3]]
            ours = [name for name in names if self.belongs(name, net)]
            if len(ours) != 1:
                self.fail(number, f"coupling capacitor '{' '.join(words)}' does not join net {net} to another")
            first = self.join(net, ours[0], number)
            second = self.node(names[1] if ours[0] == names[0] else names[0])
            key = (net, frozenset((first, second)))
            self.couplings[key] = self.couplings.get(key, 0.0) + coupling_farads(_value(words[3], number),
                                                                                 self.c_unit)
        else:
            self.fail(number, f"'{' '.join(words)}' is not a capacitor")

    def resistor(self, net, words, number):
        if len(words) != 4:
            self.fail(number, f"'{' '.join(words)}' is not a resistor")
        first = self.join(net, self.name(words[1]), number)
        second = self.join(net, self.name(words[2]), number)
        ohms = _value(words[3], number) * self.r_unit
        if ohms <= 0 or first == second:
            self.fail(number, f"resistor '{' '.join(words)}' is not a positive resistance between two nodes")
        self.resistors.append((first, second, ohms))

    def network(self):
        size = len(self.nodes)
        stray = [self.nodes[node] for node in range(size) if node not in self.owner]
        if stray:
            raise SpefError(f"{self.path}: nodes {', '.join(stray)} couple to nets the file does not describe")

        conductance = np.zeros((size, size))
        for first, second, ohms in self.resistors:
            for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1),
                                      (second, first, -1)):
                conductance[row, column] += sign / ohms

        # Count a coupling capacitor once when both nets' sections list it
        pairs = {}
        for (net, pair), farads in self.couplings.items():
            pairs.setdefault(pair, {})[net] = farads
        capacitance = np.zeros((size, size))
        couplings = {}
        for node, farads in self.ground.items():
            capacitance[node, node] += farads
        for pair, listed in pairs.items():
            values = list(listed.values())
            if max(values) - min(values) > 1e-6 * max(abs(value) for value in values):
                names = " and ".join(self.nodes[node] for node in pair)
                raise SpefError(f"{self.path}: the nets list different coupling capacitance between {names}")
            first, second = sorted(pair)
            farads = values[0]
            couplings[self.nodes[first], self.nodes[second]] = farads
            capacitance[first, first] += farads
            capacitance[second, second] += farads
            capacitance[first, second] -= farads
            capacitance[second, first] -= farads

        return Network(nodes=list(self.nodes), conductance=conductance, capacitance=capacitance, nets=self.nets,
                       drivers=self.drivers, loads=self.loads, resistors=self.resistors, couplings=couplings)


def read(path):
    """Network of a SPEF file, in Ohm and F."""
    return _Reader(path).read()
