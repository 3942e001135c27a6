import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from zelign.library import liberty

# Shares of the swing from the starting rail
LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
EDGES = ("rise", "fall")


class WaveformError(ValueError):
    pass


@dataclasses.dataclass
class WaveformTables:
    path: Path
    cell: str
    corner: str
    arcs: dict

    @property
    def levels(self):
        return LEVELS

    def shape(self, arc, edge, slew, load):
        """Time of each level after the output's delay threshold crossing, and whether the point is outside the
        grid.

        edge is the cell output's edge, as in the arc tables.
        """
        if arc not in self.arcs:
            raise WaveformError(f"{self.path} has no tables for arc {arc} of {self.cell}")
        if edge not in self.arcs[arc]:
            raise WaveformError(f"{self.path} arc {arc} has no {edge} tables")
        found = [table.at(slew, load) for table in self.arcs[arc][edge]]
        times = np.array([one.value for one in found])
        if (np.diff(times) <= 0).any():
            raise WaveformError(f"{self.path} arc {arc} {edge} at slew {slew:.4g} s, load {load:.4g} F: the "
                                f"interpolated times {list(times)} do not rise with the level")
        return times, found[0].extrapolated


def _field(data, name, where):
    if not isinstance(data, dict) or name not in data:
        raise WaveformError(f"{where} has no field {name}")
    return data[name]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _grid(rows, slews, loads, where):
    """The times of one edge as a [slew, load, level] array, or WaveformError for a table that is not whole."""
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise WaveformError(f"{where} does not have one row for each of the {len(slews)} slews")
    for slew, row in zip(slews, rows):
        if not isinstance(row, list) or len(row) != len(loads):
            raise WaveformError(f"{where} at slew {slew:.4g} s does not have one point for each of the "
                                f"{len(loads)} loads")
        for load, times in zip(loads, row):
            point = f"{where} at slew {slew:.4g} s, load {load:.4g} F"
            if not isinstance(times, list) or len(times) != len(LEVELS):
                raise WaveformError(f"{point} does not have one time for each of the {len(LEVELS)} levels")
            if bad := [time for time in times if not _number(time)]:
                raise WaveformError(f"{point} holds {bad[0]!r}, which is not a finite number")
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise WaveformError(f"{point}: the times {times} do not rise with the level")
    return np.array(rows, float)


def read(path):
    """Output waveform tables of one cell, every time in seconds after the output's delay threshold crossing."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise WaveformError(f"{path} does not read: {error}") from None
    cell, corner = _field(data, "cell", path), _field(data, "corner", path)
    levels = _field(data, "levels", path)
    if not isinstance(levels, list) or tuple(levels) != LEVELS:
        raise WaveformError(f"{path} has the levels {levels}, not {list(LEVELS)}")
    slews, loads = _field(data, "index_1_slew", path), _field(data, "index_2_load", path)
    try:
        liberty.Table(slews, loads, np.zeros((len(slews), len(loads))))
    except (ValueError, TypeError) as error:
        raise WaveformError(f"{path} has a grid that does not read: {error}") from None
    slews, loads = list(map(float, slews)), list(map(float, loads))

    arcs = {}
    arcs_data = _field(data, "arcs", path)
    if not isinstance(arcs_data, list):
        raise WaveformError(f"{path} field arcs is not a list")
    for arc in arcs_data:
        name = _field(arc, "name", f"{path} arc")
        where = f"{path} arc {name}"
        tables = _field(arc, "tables", where)
        arcs[name] = {}
        for edge in EDGES:
            times = _grid(_field(tables, edge, where), slews, loads, f"{where} {edge}")
            arcs[name][edge] = [liberty.Table(slews, loads, times[:, :, level]) for level in range(len(LEVELS))]
    return WaveformTables(path, cell, corner, arcs)
