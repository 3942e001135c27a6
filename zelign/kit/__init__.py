import dataclasses
import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    liberty: str
    rc: str


CORNERS = {
    "tt": Corner("tt", "tt", "tt_025C_1v80", "nom"),
}

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def corner(name):
    if name not in CORNERS:
        raise KitError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def model_library():
    path = root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def header(corner, vdd, temp):
    """Deck header for a corner: the section of the combined model library, the temperature and vdd.

    It is written line for line as the sign-off command writes its own, so that the reference cache
    serves both.
    """
    library = model_library()
    found = re.search(rf"^\.lib\s+{corner.process}\s*$(.*?)^\.endl", library.read_text(), re.M | re.S)
    if not found:
        raise KitError(f"{library} has no section {corner.process}")
    lines = [f"* {corner.process}"]
    for line in found.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {library.parent / include.group(1)}" if include else line)
    lines += [".option seed=1 ", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


# LIBERTY HEADER

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
NUMBERS = ("slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process")
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


def liberty_path(corner):
    path = root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner.liberty}.lib"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def _liberty_header(path):
    from liberty.parser import parse_liberty

    if not Path(path).exists():
        raise KitError(f"{path} does not exist")
    text = Path(path).read_text(errors="replace")
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = (text[:first_cell.start()] if first_cell else text[:text.rfind("}")]) + "\n}\n"
    try:
        return parse_liberty(head)
    except Exception as error:
        raise KitError(f"{path}: the library header does not parse ({error})") from error


def _unit(text, name, path):
    found = re.fullmatch(r"\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not found:
        raise KitError(f"{path}: {name} = {text!r} is not a number and a unit")
    return float(found.group(1)), found.group(2)


def liberty_facts(corner, path=None):
    """Thresholds, units and nominal conditions from the library group of the kit's Liberty.

    Source: sky130_fd_sc_hd Liberty of the corner (for tt: tt_025C_1v80), library group attributes.
    """
    path = Path(path) if path else liberty_path(corner)
    library = _liberty_header(path)
    names = {attribute.name for attribute in library.attributes}
    facts = {}

    for name in THRESHOLDS + NUMBERS:
        if name not in names:
            raise KitError(f"{path}: the library group has no {name}")
        try:
            facts[name] = float(library[name])
        except (TypeError, ValueError) as error:
            raise KitError(f"{path}: {name} = {library[name]!r} is not a number") from error

    for name in THRESHOLDS:
        if not 0 < facts[name] < 100:
            raise KitError(f"{path}: {name} = {facts[name]:g} is not a percentage")
    for edge in ("rise", "fall"):
        if facts[f"slew_lower_threshold_pct_{edge}"] >= facts[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{path}: the lower {edge} slew threshold is not below the upper one")
    if not facts["slew_derate_from_library"] > 0:
        raise KitError(f"{path}: slew_derate_from_library = {facts['slew_derate_from_library']:g} is not positive")

    for name in UNITS:
        if name not in names:
            raise KitError(f"{path}: the library group has no {name}")
        facts[name] = _unit(str(library[name]).strip('"'), name, path)

    load = library["capacitive_load_unit"] if "capacitive_load_unit" in names else None
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{path}: capacitive_load_unit = {load!r} is not (value, unit)")
    facts["capacitive_load_unit"] = (float(load[0]), str(load[1]).strip('"'))

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1 or not conditions[0].args:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(conditions)}")
    facts["operating_conditions"] = str(conditions[0].args[0]).strip('"')
    return facts


# TECHNOLOGY LEF

def technology_lef(rc="nom"):
    path = root() / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__{rc}.tlef"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def cell_lef():
    path = root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def _lef_text(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))


def _lef_number(body, keyword, name, path):
    found = re.search(rf"^\s*{keyword}\s+([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*;", body, re.M)
    if not found:
        raise KitError(f"{path}: LAYER {name} has no {keyword}")
    return float(found.group(1))


def routing_layers(rc="nom", path=None):
    """Routing layer names of the technology LEF, bottom up."""
    path = path or technology_lef(rc)
    text = _lef_text(path)
    return [name for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text, re.M | re.S)
            if re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M)]


def layer(name, rc="nom", path=None):
    """Width, spacing, pitch and RC of a routing layer.

    Source: sky130_fd_sc_hd technology LEF of the RC corner, LAYER section of the layer.
    """
    path = path or technology_lef(rc)
    text = _lef_text(path)
    section = re.search(rf"^LAYER\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\b", text, re.M | re.S)
    if not section:
        raise KitError(f"{path} has no LAYER {name}")
    body = section.group(1)
    if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
        raise KitError(f"{path}: LAYER {name} is not a routing layer")
    picofarads = re.search(r"CAPACITANCE\s+PICOFARADS\s+(\d+)\s*;", text)
    if not picofarads:
        raise KitError(f"{path} gives no CAPACITANCE PICOFARADS unit")
    farads = 1e-12 / float(picofarads.group(1))

    # Minimum spacing from SPACING, or else the first entry of the parallel run length table
    spacing = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)
    if not spacing:
        spacing = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+[\d.\s]+?WIDTH\s+0\s+([\d.]+)", body)
    if not spacing:
        raise KitError(f"{path}: LAYER {name} gives no minimum spacing")

    direction = re.search(r"^\s*DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body, re.M)
    if not direction:
        raise KitError(f"{path}: LAYER {name} has no DIRECTION")
    return {
        "name": name,
        "direction": direction.group(1).lower(),
        "width_um": _lef_number(body, "WIDTH", name, path),
        "spacing_um": float(spacing.group(1)),
        "pitch_um": _lef_number(body, "PITCH", name, path),
        "thickness_um": _lef_number(body, "THICKNESS", name, path),
        "sheet_resistance_ohm_per_square": _lef_number(body, r"RESISTANCE\s+RPERSQ", name, path),
        "area_capacitance_f_per_um2": farads * _lef_number(body, r"CAPACITANCE\s+CPERSQDIST", name, path),
        "edge_capacitance_f_per_um": farads * _lef_number(body, "EDGECAPACITANCE", name, path),
    }


def cell_area_um2(cell, path=None):
    """Cell area from SIZE in the MACRO of the sky130_fd_sc_hd cell LEF."""
    path = path or cell_lef()
    name = cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"
    text = _lef_text(path)
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\b", text, re.M | re.S)
    if not macro:
        raise KitError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"{path}: MACRO {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# OPENRCX RULES

@dataclasses.dataclass(frozen=True)
class Line:
    layer: str
    width_um: float
    spacing_um: float
    r_ohm_per_um: float
    cg_f_per_um: float
    cc_f_per_um: float


def openrcx_rules(rc="nom"):
    # The .calibre rules, not the .spef_extractor ones, which hold no coupling and about half the total capacitance
    path = root() / "libs.tech" / "openlane" / f"rules.openrcx.{KIT}.{rc}.calibre"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def _rules_table(text, metal, table, path):
    found = re.search(rf"^Metal\s+{metal}\s+{table}\s*\n\s*DIST\s+count\s+(\d+)\s+width\s+([\d.]+)\s*\n(.*?)^END DIST",
                      text, re.M | re.S)
    if not found:
        raise KitError(f"{path} has no table 'Metal {metal} {table}'")
    rows = []
    for line in found.group(3).strip().splitlines():
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise KitError(f"{path}: 'Metal {metal} {table}' has a bad row {line!r}") from error
    if len(rows) != int(found.group(1)) or len({len(row) for row in rows}) != 1:
        raise KitError(f"{path}: 'Metal {metal} {table}' does not hold {found.group(1)} even rows")
    return float(found.group(2)), rows


def line_data(layer_name, rc, spacing_um=None, rules_path=None, lef_path=None):
    """Per-um R, ground C and coupling C of a wire of minimum width beside one neighbour at `spacing_um`."""
    lef_path = lef_path or technology_lef(rc)
    rules_path = Path(rules_path) if rules_path else openrcx_rules(rc)
    facts = layer(layer_name, rc, lef_path)
    spacing = facts["spacing_um"] if spacing_um is None else spacing_um
    routing = routing_layers(rc, lef_path)
    # The OpenRCX rules count metals from li1
    metal = routing.index(layer_name) + 1
    if not rules_path.exists():
        raise KitError(f"{rules_path} does not exist")
    text = rules_path.read_text(errors="replace")

    # SkyWater sky130A OpenRCX extraction rules, table OVER 0 of metal 3 for met2. Columns are
    # spacing (um), coupling C, fringe C (pF/um) and resistance (kOhm/um). We take the coupling as
    # it stands and the ground C as the fringe at the spacing plus the fringe of the last, unbounded
    # row, because each fringe value counts one side of the wire: this is how openroad
    # extract_parasitics reads the same file, and openrcx_check holds us to it.
    width, rows = _rules_table(text, metal, "OVER 0", rules_path)
    if abs(width - facts["width_um"]) > 1e-9:
        raise KitError(f"{rules_path}: 'Metal {metal} OVER 0' is for width {width}, the LEF width is {facts['width_um']}")
    near = [row for row in rows if abs(row[0] - spacing) < 1e-9]
    if len(near) != 1:
        raise KitError(f"{rules_path}: 'Metal {metal} OVER 0' has no single row at spacing {spacing} um")
    open_side = rows[-1]
    if open_side[1] != 0:
        raise KitError(f"{rules_path}: the last row of 'Metal {metal} OVER 0' still couples")

    # Resistance from table RESOVER 0, which is twice the OVER column; openroad uses RESOVER
    _, resistances = _rules_table(text, metal, "RESOVER 0", rules_path)
    values = {row[-1] for row in resistances}
    if len(values) != 1:
        raise KitError(f"{rules_path}: 'Metal {metal} RESOVER 0' gives {len(values)} resistances")

    picofarads = 1e-12
    return Line(layer=layer_name, width_um=facts["width_um"], spacing_um=spacing,
                r_ohm_per_um=values.pop() * 1e3,
                cg_f_per_um=(near[0][2] + open_side[2]) * picofarads,
                cc_f_per_um=near[0][1] * picofarads)


# OPENRCX CHECK

RC_LIMIT = 0.02
DEF_UNITS = 1000


def pair_def(facts, length_um, design="pair"):
    """DEF of two parallel wires of minimum width and spacing, each with a pin at either end."""
    width = round(facts["width_um"] * DEF_UNITS)
    pitch = width + round(facts["spacing_um"] * DEF_UNITS)
    length = round(length_um * DEF_UNITS)
    margin = 10 * DEF_UNITS
    name = facts["name"]
    vertical = facts["direction"] == "vertical"

    def point(across, along):
        return (across, along) if vertical else (along, across)

    die = point(2 * margin + pitch, 2 * margin + length)
    pins, nets = [], []
    for net, prefix, across in (("victim", "v", margin), ("aggressor", "a", margin + pitch)):
        near, far = point(across, margin), point(across, margin + length)
        for pin, place, direction in ((f"{prefix}n", near, "INPUT"), (f"{prefix}f", far, "OUTPUT")):
            pins.append(f"- {pin} + NET {net} + DIRECTION {direction} + USE SIGNAL\n"
                        f"  + LAYER {name} ( {-width // 2} {-width // 2} ) ( {width // 2} {width // 2} )"
                        f" + FIXED ( {place[0]} {place[1]} ) N ;")
        nets.append(f"- {net} ( PIN {prefix}n ) ( PIN {prefix}f ) + USE SIGNAL\n"
                    f"  + ROUTED {name} ( {near[0]} {near[1]} ) ( {far[0]} {far[1]} ) ;")
    return "\n".join(["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
                      f"UNITS DISTANCE MICRONS {DEF_UNITS} ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;",
                      f"PINS {len(pins)} ;", *pins, "END PINS", f"NETS {len(nets)} ;", *nets, "END NETS",
                      "END DESIGN", ""])


def compare(builder, extracted, limit=RC_LIMIT):
    """Relative error of each extracted total against the builder's; KitError past the limit."""
    errors = {}
    for name, expected in builder.items():
        if name not in extracted:
            raise KitError(f"the extraction gives no {name}")
        if not expected > 0:
            raise KitError(f"the builder's {name} is {expected!r}")
        errors[name] = extracted[name] / expected - 1
    worst = max(errors, key=lambda name: abs(errors[name]))
    if abs(errors[worst]) > limit:
        raise KitError(f"{worst}: OpenRCX {extracted[worst]:.6g}, line builder {builder[worst]:.6g}, "
                       f"{100 * errors[worst]:+.2f} % is past {100 * limit:g} %")
    return errors
