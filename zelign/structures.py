import dataclasses
import tomllib
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"

DRIVERS = ("inv_2", "buf_8", "nand3_2", "a21oi_2", "mux2i_1", "xor2_1")
AGGRESSORS = ("inv_2", "buf_8")
EDGES = ("rise", "fall")
CASES = ("slow", "fast")
REQUIRED = ("victim", "victim_pin", "aggressor", "aggressor_pin", "victim_edge", "case", "length_um",
            "layer", "victim_ramp_ps", "aggressor_ramp_ps", "receiver")


class StructureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Structure:
    victim: str
    victim_pin: str
    aggressor: str
    aggressor_pin: str
    victim_edge: str
    case: str
    length_um: float
    layer: str
    victim_ramp_ps: float
    aggressor_ramp_ps: float
    receiver: str
    side: tuple = ()
    spacing_um: float | None = None
    tuning: bool = False

    @property
    def name(self):
        side = "".join(f"-{pin}{level}" for pin, level in self.side)
        return (f"{self.victim}-{self.victim_pin}{side}-{self.victim_edge}_{self.aggressor}_{self.case}_{self.layer}"
                f"_{self.length_um:g}um_{self.victim_ramp_ps:g}ps_{self.aggressor_ramp_ps:g}ps")

    @property
    def aggressor_edge(self):
        """Edge at the aggressor line: against the victim in the slow case, with it in the fast case."""
        if self.case == "fast":
            return self.victim_edge
        return "rise" if self.victim_edge == "fall" else "fall"

    def cell(self, role):
        return KIT_PREFIX + {"victim": self.victim, "aggressor": self.aggressor, "receiver": self.receiver}[role]


def liberty_slew(ramp, lower_pct, upper_pct, derate):
    """Liberty slew of a straight ramp whose full swing takes `ramp`."""
    return ramp * (upper_pct - lower_pct) / 100.0 / derate


def full_ramp(slew, lower_pct, upper_pct, derate):
    return slew * derate * 100.0 / (upper_pct - lower_pct)


def structure(entry):
    missing = [key for key in REQUIRED if key not in entry]
    if missing:
        raise StructureError(f"structure {entry!r} has no {', '.join(missing)}")
    unknown = set(entry) - set(REQUIRED) - {"side", "spacing_um", "tuning"}
    if unknown:
        raise StructureError(f"structure {entry!r} has unknown fields {', '.join(sorted(unknown))}")
    for key, allowed in (("victim", DRIVERS), ("aggressor", AGGRESSORS), ("receiver", ("inv_2",)),
                         ("victim_edge", EDGES), ("case", CASES)):
        if entry[key] not in allowed:
            raise StructureError(f"{key} = {entry[key]!r} is not one of {', '.join(allowed)}")
    for key in ("length_um", "victim_ramp_ps", "aggressor_ramp_ps"):
        if not isinstance(entry[key], (int, float)) or entry[key] <= 0:
            raise StructureError(f"{key} = {entry[key]!r} is not a positive number")
    if not isinstance(entry.get("tuning", False), bool):
        raise StructureError(f"tuning = {entry['tuning']!r} is not true or false")
    side = entry.get("side", {})
    if not isinstance(side, dict) or any(level not in (0, 1) for level in side.values()):
        raise StructureError(f"side = {side!r} is not a table of pins at 0 or 1")

    # Imported here, since the cells module takes the kit prefix from this one
    from zelign.kit import cells

    for role, pin, state in (("victim", entry["victim_pin"], side), ("aggressor", entry["aggressor_pin"], {})):
        try:
            cells.arc_of(cells.driver(entry[role]), pin, state)
        except cells.CellError as error:
            raise StructureError(f"the {role} arc of {entry!r} does not exist: {error}") from None
    return Structure(**{**entry, "side": tuple(sorted(side.items()))})


def load(path):
    path = Path(path)
    if not path.exists():
        raise StructureError(f"{path} does not exist")
    data = tomllib.loads(path.read_text())
    entries = data.get("structure")
    if not entries:
        raise StructureError(f"{path} holds no [[structure]]")
    found = [structure(entry) for entry in entries]
    names = [one.name for one in found]
    if len(set(names)) != len(names):
        raise StructureError(f"{path} names a structure twice")
    return found
