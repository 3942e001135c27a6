import dataclasses
import re
import typing
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

TIME_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_SCALE = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)
GENERATOR = "zelign characterise"


class LibertyError(ValueError):
    pass


# TABLES

class Lookup(typing.NamedTuple):
    value: float
    extrapolated: bool


@dataclasses.dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.slews = np.asarray(self.slews, float)
        self.loads = np.asarray(self.loads, float)
        self.values = np.asarray(self.values, float)
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise LibertyError(f"table of {self.values.shape} values on a {len(self.slews)} x {len(self.loads)} index")
        for name, index in (("slew", self.slews), ("load", self.loads)):
            if len(index) < 2 or (np.diff(index) <= 0).any():
                raise LibertyError(f"the {name} index {list(index)} is not rising with two points or more")
        if not np.isfinite(self.values).all():
            raise LibertyError("the table holds a value that is not a number")

    def at(self, slew, load):
        """Bilinear inside the grid, linear along the end intervals outside it."""
        weights = []
        for index, point in ((self.slews, slew), (self.loads, load)):
            low = min(max(int(np.searchsorted(index, point)) - 1, 0), len(index) - 2)
            weights.append((low, (point - index[low]) / (index[low + 1] - index[low])))
        (i, u), (j, v) = weights
        corners = self.values[i:i + 2, j:j + 2]
        value = ((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1]
                 + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])
        outside = not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1])
        return Lookup(float(value), outside)


@dataclasses.dataclass
class Timing:
    pin: str
    related_pin: str
    sense: str
    when: str | None
    tables: dict


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    pins: dict
    timings: list

    def timing(self, pin, related_pin, sense=None):
        found = [one for one in self.timings if one.pin == pin and one.related_pin == related_pin
                 and (sense is None or one.sense == sense)]
        if len(found) != 1:
            raise LibertyError(f"{self.name} has {len(found)} timing groups {related_pin} to {pin}"
                               + (f" ({sense})" if sense else ""))
        return found[0]


@dataclasses.dataclass
class Library:
    name: str
    thresholds: dict
    time_unit: float
    capacitance_unit: float
    cells: dict


# READER

def _text(value):
    return None if value is None else str(value).strip().strip('"')


def _scale(text, scales, name):
    found = re.fullmatch(r"\s*([\d.eE+-]+)\s*([A-Za-z]+)\s*", text or "")
    if not found or found.group(2).lower() not in scales:
        raise LibertyError(f"{name} {text!r} is not a number and a known unit")
    return float(found.group(1)) * scales[found.group(2).lower()]


def _number(group, name, required=True):
    value = group.get(name)
    if value is None:
        if required:
            raise LibertyError(f"{group.group_name} {_text(group.args[0]) if group.args else ''} has no {name}")
        return None
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyError(f"{name} = {value!r} is not a number") from None


def _axes(templates, group, time_unit, capacitance_unit):
    template = templates.get(_text(group.args[0]) if group.args else None)
    if template is None:
        raise LibertyError(f"{group.group_name} uses the unknown template {group.args}")
    axes = {}
    for at in (1, 2):
        variable = _text(template.get(f"variable_{at}"))
        source = group if group.get(f"index_{at}") is not None else template
        if source.get(f"index_{at}") is None:
            raise LibertyError(f"{group.group_name} has no index_{at}")
        try:
            index = source.get_array(f"index_{at}").flatten()
        except ValueError as error:
            raise LibertyError(f"{group.group_name} index_{at} does not read: {error}") from None
        if variable in SLEW_AXES:
            axes["slew"] = index * time_unit
        elif variable in LOAD_AXES:
            axes["load"] = index * capacitance_unit
        else:
            raise LibertyError(f"template variable_{at} {variable!r} is not a slew or an output load")
    if set(axes) != {"slew", "load"}:
        raise LibertyError(f"{group.group_name} is not indexed by slew and load")
    return axes


def read(path):
    """The library's thresholds and cells, every value in SI units."""
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path} does not exist")
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise LibertyError(f"{path} does not parse: {error}") from error
    thresholds = {}
    for name in THRESHOLDS:
        value = _number(library, name)
        thresholds[name] = value
    time_unit = _scale(_text(library.get("time_unit")), TIME_SCALE, "time_unit")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"capacitive_load_unit {load_unit!r} is not (value, unit)")
    capacitance_unit = _scale(f"{load_unit[0]}{_text(load_unit[1])}", CAPACITANCE_SCALE, "capacitive_load_unit")
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}

    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        pins, timings = {}, []
        for pin_group in group.get_groups("pin"):
            pin = Pin(_text(pin_group.args[0]), _text(pin_group.get("direction")), _text(pin_group.get("function")))
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = _number(pin_group, key, required=False)
                setattr(pin, key, None if value is None else value * capacitance_unit)
            pins[pin.name] = pin
            for timing in pin_group.get_groups("timing"):
                tables = {}
                for kind in TABLES:
                    for table in timing.get_groups(kind):
                        axes = _axes(templates, table, time_unit, capacitance_unit)
                        try:
                            values = table.get_array("values") * time_unit
                        except ValueError as error:
                            raise LibertyError(f"{name} {pin.name} {kind} values do not read: {error}") from None
                        if values.shape != (len(axes["slew"]), len(axes["load"])):
                            raise LibertyError(f"{name} {pin.name} {kind} has {values.shape} values on a "
                                               f"{len(axes['slew'])} x {len(axes['load'])} index")
                        tables[kind] = Table(axes["slew"], axes["load"], values)
                timings.append(Timing(pin.name, _text(timing.get("related_pin")), _text(timing.get("timing_sense")),
                                      _text(timing.get("when")), tables))
        cells[name] = Cell(name, _number(group, "area"), pins, timings)
    return Library(_text(library.args[0]), thresholds, time_unit, capacitance_unit, cells)


# WRITER

def _unit(pair):
    value, unit = pair
    return f"{value:g}{unit}"


def _row(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def _table(kind, template, table, time_unit, capacitance_unit, indent):
    pad = " " * indent
    rows = f", \\\n{pad}    ".join(f'"{_row(row, time_unit)}"' for row in table.values)
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}  index_1 (\"{_row(table.slews, time_unit)}\");",
            f"{pad}  index_2 (\"{_row(table.loads, capacitance_unit)}\");",
            f"{pad}  values ({rows});",
            f"{pad}}}"]


def write(path, name, facts, cells):
    """One NLDM library: the kit's header facts and the cells as dicts of area, pins, timing groups and tables.

    Each cell dict holds name, area, template (name, slews, loads), inputs {pin: {rise, fall}} in farads,
    output, function, and timings [{related_pin, sense, when, sdf_cond, tables {kind: Table}}].
    """
    time_unit = TIME_SCALE[facts["time_unit"][1].lower()] * facts["time_unit"][0]
    capacitance_unit = CAPACITANCE_SCALE[facts["capacitive_load_unit"][1].lower()] * facts["capacitive_load_unit"][0]
    vdd = facts["nom_voltage"]
    lines = [f"/* Generated by {GENERATOR}. Do not edit: rebuild it. */",
             f"library (\"{name}\") {{",
             "  technology (\"cmos\");",
             "  delay_model : \"table_lookup\";",
             f"  time_unit : \"{_unit(facts['time_unit'])}\";",
             f"  voltage_unit : \"{_unit(facts['voltage_unit'])}\";",
             f"  current_unit : \"{_unit(facts['current_unit'])}\";",
             f"  leakage_power_unit : \"{_unit(facts['leakage_power_unit'])}\";",
             f"  pulling_resistance_unit : \"{_unit(facts['pulling_resistance_unit'])}\";",
             f"  capacitive_load_unit ({facts['capacitive_load_unit'][0]:g}, \"{facts['capacitive_load_unit'][1]}\");"]
    for key in ("nom_process", "nom_temperature", "nom_voltage") + THRESHOLDS:
        lines.append(f"  {key} : {facts[key]:g};")
    conditions = facts["operating_conditions"]
    lines += [f"  default_operating_conditions : \"{conditions}\";",
              f"  operating_conditions (\"{conditions}\") {{",
              f"    process : {facts['nom_process']:g};",
              f"    temperature : {facts['nom_temperature']:g};",
              f"    voltage : {vdd:g};",
              "    tree_type : \"balanced_tree\";",
              "  }"]
    for supply, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)):
        lines.append(f"  voltage_map (\"{supply}\", {volts:g});")

    # TEMPLATES
    for cell in cells:
        template, slews, loads = cell["template"]
        lines += [f"  lu_table_template (\"{template}\") {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 (\"{_row(slews, time_unit)}\");",
                  f"    index_2 (\"{_row(loads, capacitance_unit)}\");",
                  "  }"]

    # CELLS
    for cell in cells:
        template = cell["template"][0]
        lines += [f"  cell (\"{cell['name']}\") {{",
                  f"    area : {cell['area']:.6g};",
                  "    pg_pin (\"VGND\") { pg_type : primary_ground; voltage_name : \"VGND\"; related_bias_pin : \"VNB\"; }",
                  "    pg_pin (\"VNB\") { pg_type : pwell; voltage_name : \"VNB\"; physical_connection : device_layer; }",
                  "    pg_pin (\"VPB\") { pg_type : nwell; voltage_name : \"VPB\"; physical_connection : device_layer; }",
                  "    pg_pin (\"VPWR\") { pg_type : primary_power; voltage_name : \"VPWR\"; related_bias_pin : \"VPB\"; }"]
        for pin, capacitance in cell["inputs"].items():
            lines += [f"    pin (\"{pin}\") {{",
                      "      direction : input;",
                      f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2 / capacitance_unit:.6g};",
                      f"      rise_capacitance : {capacitance['rise'] / capacitance_unit:.6g};",
                      f"      fall_capacitance : {capacitance['fall'] / capacitance_unit:.6g};",
                      "      related_power_pin : \"VPWR\";",
                      "      related_ground_pin : \"VGND\";",
                      "    }"]
        lines += [f"    pin (\"{cell['output']}\") {{",
                  "      direction : output;",
                  f"      function : \"{cell['function']}\";",
                  "      related_power_pin : \"VPWR\";",
                  "      related_ground_pin : \"VGND\";"]
        for timing in cell["timings"]:
            lines += ["      timing () {",
                      f"        related_pin : \"{timing['related_pin']}\";",
                      f"        timing_sense : {timing['sense']};",
                      "        timing_type : combinational;"]
            if timing.get("when"):
                lines += [f"        when : \"{timing['when']}\";", f"        sdf_cond : \"{timing['sdf_cond']}\";"]
            for kind in TABLES:
                lines += _table(kind, template, timing["tables"][kind], time_unit, capacitance_unit, 8)
            lines.append("      }")
        lines += ["    }", "  }"]
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
