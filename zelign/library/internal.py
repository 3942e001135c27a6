import dataclasses
import json
from pathlib import Path

from zelign.kit import cells
from zelign.library import liberty

KINDS = ("delay", "slew")
EDGES = ("rise", "fall")


class InternalError(ValueError):
    pass


@dataclasses.dataclass
class InternalTables:
    cell: str
    corner: str
    arcs: dict

    def risen(self, arc):
        """{node: level once the pin has risen} of the nodes that move in an arc."""
        return dict(self._arc(arc)["risen"])

    def table(self, arc, edge, node, kind):
        """The 50 % time after the input's (delay) or the slew of a node, by input slew and output load.

        edge is the cell output's edge, as in the arc tables.
        """
        tables = self._arc(arc)["tables"]
        if edge not in tables:
            raise InternalError(f"{self.cell} arc {arc} has no {edge} edge")
        if node not in tables[edge]:
            raise InternalError(f"node {node} of {self.cell} does not move in arc {arc}")
        if kind not in tables[edge][node]:
            raise InternalError(f"{self.cell} arc {arc} node {node} has no {kind} table")
        return tables[edge][node][kind]

    def _arc(self, arc):
        if arc not in self.arcs:
            raise InternalError(f"{self.cell} has no arc {arc} in its internal-node tables")
        return self.arcs[arc]


def _field(data, name, where):
    if not isinstance(data, dict) or name not in data:
        raise InternalError(f"{where} has no field {name}")
    return data[name]


def read(path, netlist=None):
    """Internal-node tables of one cell, every value in SI units.

    With the cell's netlist, each node must be a net of it and move in the arcs where the tables say it does.
    """
    path = Path(path)
    if not path.exists():
        raise InternalError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise InternalError(f"{path} does not read: {error}") from None
    cell = _field(data, "cell", path)
    slews, loads = _field(data, "index_1_slew", path), _field(data, "index_2_load", path)
    arcs = {}
    for arc in _field(data, "arcs", path):
        name = _field(arc, "name", path)
        risen = _field(arc, "risen", f"{path} arc {name}")
        tables = {}
        for edge in EDGES:
            by_node = _field(_field(arc, "tables", f"{path} arc {name}"), edge, f"{path} arc {name}")
            if set(by_node) != set(risen):
                raise InternalError(f"{path} arc {name} {edge} has tables for {sorted(by_node)}, "
                                    f"but its moving nodes are {sorted(risen)}")
            try:
                tables[edge] = {node: {kind: liberty.Table(slews, loads, _field(values, kind, f"{path} arc {name}"))
                                       for kind in KINDS} for node, values in by_node.items()}
            except InternalError:
                raise
            # A ragged or non-numeric table fails in numpy before the table's own shape check
            except (ValueError, TypeError) as error:
                raise InternalError(f"{path} arc {name} {edge}: {error}") from None
        arcs[name] = {"risen": risen, "tables": tables}
    found = InternalTables(cell, _field(data, "corner", path), arcs)
    if netlist is not None:
        _against(found, Path(netlist).read_text())
    return found


def _against(found, text):
    driver = cells.driver(found.cell)
    nets = cells.nets(text, driver)
    for name, arc in found.arcs.items():
        if missing := sorted(set(arc["risen"]) - nets):
            raise InternalError(f"the netlist of {found.cell} has no net {', '.join(missing)}, "
                                f"which the internal-node tables of arc {name} name")
    for arc in cells.arcs(driver):
        if arc.name not in found.arcs:
            raise InternalError(f"the internal-node tables of {found.cell} have no arc {arc.name}")
        expected = cells.risen_levels(text, driver, arc)
        if expected != found.arcs[arc.name]["risen"]:
            raise InternalError(f"{found.cell} arc {arc.name}: the netlist moves {expected}, "
                                f"the tables {found.arcs[arc.name]['risen']}")
