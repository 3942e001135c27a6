import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from zelign import kit, spef
from zelign.kit import Line

SEGMENTS = 10
DRIVER_CELL = "sky130_fd_sc_hd__inv_2"


class InterconnectError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    length_um: float
    segments: int
    r_segment_ohm: float
    cg_segment_f: float
    cc_segment_f: float
    line: Line

    @property
    def resistance_ohm(self):
        return self.segments * self.r_segment_ohm

    @property
    def ground_capacitance_f(self):
        return self.segments * self.cg_segment_f

    @property
    def coupling_capacitance_f(self):
        return self.segments * self.cc_segment_f

    def node_capacitances(self):
        """Ground and coupling capacitance at nodes 0..segments of one line (pi segments)."""
        ground = [self.cg_segment_f] * (self.segments + 1)
        coupling = [self.cc_segment_f] * (self.segments + 1)
        for end in (0, self.segments):
            ground[end] /= 2
            coupling[end] /= 2
        return ground, coupling


def build_pair(length_um, line, segments=SEGMENTS):
    if not length_um > 0:
        raise InterconnectError(f"length {length_um!r} um is not positive")
    if not isinstance(segments, int) or segments < 1:
        raise InterconnectError(f"segments = {segments!r} is not a positive count")
    segment_um = length_um / segments
    return Pair(length_um=length_um, segments=segments, r_segment_ohm=line.r_ohm_per_um * segment_um,
                cg_segment_f=line.cg_f_per_um * segment_um, cc_segment_f=line.cc_f_per_um * segment_um, line=line)


def structure_pair(structure, rc):
    """The coupled pair of a structure, from the kit's line data of its layer and RC corner."""
    return build_pair(structure.length_um, kit.line_data(structure.layer, rc, spacing_um=structure.spacing_um))


# NGSPICE SUBCIRCUIT

def spice_subckt(pair, name):
    """Subcircuit NAME vn vf an af of the coupled pair: victim near, victim far, aggressor near, aggressor far."""
    last = pair.segments
    ends = {("v", 0): "vn", ("v", last): "vf", ("a", 0): "an", ("a", last): "af"}

    def node(line, k):
        return ends.get((line, k), f"{line}{k}")

    ground, coupling = pair.node_capacitances()
    lines = [f"* {pair.line.layer} pair, {pair.length_um:g} um, {pair.segments} segments",
             f".subckt {name} vn vf an af"]
    for line in ("v", "a"):
        for k in range(1, last + 1):
            lines.append(f"R{line}{k} {node(line, k - 1)} {node(line, k)} {pair.r_segment_ohm:.6e}")
        for k in range(last + 1):
            lines.append(f"C{line}{k} {node(line, k)} 0 {ground[k]:.6e}")
    for k in range(last + 1):
        lines.append(f"CC{k} {node('v', k)} {node('a', k)} {coupling[k]:.6e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# SPEF

def _number(value):
    return f"{value:.12g}"


def _nodes(pair, net, driver, load):
    """Node names of one line: the driver pin, net:1 to net:9, the load pin."""
    last = pair.segments
    return [f"{driver[0]}:{driver[1]}"] + [f"{net}:{k}" for k in range(1, last)] + [f"{load[0]}:{load[1]}"]


def _net_section(pair, net, own, other, cell):
    femto = 1e15
    ground, coupling = pair.node_capacitances()
    total = (pair.ground_capacitance_f + pair.coupling_capacitance_f) * femto
    lines = [f"*D_NET {net} {_number(total)}", "*CONN",
             f"*I {own[0]} O" + (f" *D {cell}" if cell else ""), f"*I {own[-1]} I", "*CAP"]
    count = 0
    for k, node in enumerate(own):
        count += 1
        lines.append(f"{count} {node} {_number(ground[k] * femto)}")
    for k, node in enumerate(own):
        count += 1
        lines.append(f"{count} {node} {other[k]} {_number(coupling[k] * femto)}")
    lines.append("*RES")
    for k in range(1, len(own)):
        lines.append(f"{k} {own[k - 1]} {own[k]} {_number(pair.r_segment_ohm)}")
    lines.append("*END")
    return lines


def spef_text(pair, design, victim_net="victim", aggressor_net="aggressor", victim_driver=("uv", "Y"),
              victim_load=("rv", "A"), aggressor_driver=("ua", "Y"), aggressor_load=("ra", "A"),
              victim_cell=DRIVER_CELL, aggressor_cell=DRIVER_CELL):
    """IEEE 1481 SPEF of the pair: one *D_NET per line, node 0 the driver pin and the last node the load pin."""
    victim = _nodes(pair, victim_net, victim_driver, victim_load)
    aggressor = _nodes(pair, aggressor_net, aggressor_driver, aggressor_load)
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "0"', '*VENDOR "Zelign"',
             '*PROGRAM "zelign.kit.interconnect"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    lines += _net_section(pair, victim_net, victim, aggressor, victim_cell)
    lines.append("")
    lines += _net_section(pair, aggressor_net, aggressor, victim, aggressor_cell)
    return "\n".join(lines) + "\n"


def openrcx_check(layer_name, rc, length_um, folder=None):
    """Extract a pair of parallel wires with openroad and the OpenRCX rules, and hold the line builder to it."""
    if shutil.which("openroad") is None:
        raise kit.KitError("openroad is not on PATH")
    repository = Path(__file__).resolve().parents[2]
    folder = Path(folder) if folder else repository / "build" / "kit" / f"openrcx_{layer_name}_{rc}_{length_um:g}um"
    folder.mkdir(parents=True, exist_ok=True)
    lef, rules = kit.technology_lef(rc), kit.openrcx_rules(rc)
    (folder / "pair.def").write_text(kit.pair_def(kit.layer(layer_name, rc, lef), length_um))
    extracted = folder / "pair.spef"
    extracted.unlink(missing_ok=True)
    environment = {**os.environ, "ZELIGN_LEF": str(lef), "ZELIGN_DEF": str(folder / "pair.def"),
                   "ZELIGN_RULES": str(rules), "ZELIGN_SPEF": str(extracted)}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(repository / "tcl" / "openrcx_pair.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "openroad.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[?(ERROR|WARNING)", done.stdout + done.stderr, re.M) \
            or not extracted.exists():
        raise kit.KitError(f"openroad extraction failed; see {folder / 'openroad.log'}")

    network = spef.read(extracted)
    pair = build_pair(length_um, kit.line_data(layer_name, rc, rules_path=rules, lef_path=lef))
    builder = {"resistance_ohm": pair.resistance_ohm, "ground_capacitance_f": pair.ground_capacitance_f,
               "coupling_capacitance_f": pair.coupling_capacitance_f}
    found = {}
    for net in ("victim", "aggressor"):
        found[net] = {"resistance_ohm": network.total_resistance(net),
                      "ground_capacitance_f": network.ground_capacitance(net),
                      "coupling_capacitance_f": network.coupling_capacitance(net, "aggressor" if net == "victim"
                                                                             else "victim")}
    errors = {net: kit.compare(builder, found[net]) for net in found}
    return {"builder": builder, "openrcx": found, "relative_error": errors}
