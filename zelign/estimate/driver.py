import dataclasses
import functools
import re
from pathlib import Path

import numpy as np

from zelign.estimate import kernel
from zelign.kit import cells


POINTS = 41
LEAST_VALID = 12
STEP_V = 1e-3
NOISE_FLOOR_V = 1e-3
STAGES_KEPT = 64
OUTPUTS = ("Y", "X")

# Newton steps of the inner nodes of a stack
NEWTON_STEPS = 100
NEWTON_DIFFERENCE_V = 1e-5
NEWTON_LIMIT_V = 0.2
NEWTON_TOLERANCE_V = 1e-7
NEWTON_LEAK_SHARE = 1e-9


class DriverError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def family(self):
        return self.model.removeprefix("sky130_fd_pr__")


def read_netlist(path, cell):
    """Devices and port order of one cell of an extracted netlist."""
    path = Path(path)
    if not path.exists():
        raise DriverError(f"{path} does not exist")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise DriverError(f"{path} has no subcircuit {cell}")
    ports = found.group(1).split()
    devices = []
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if len(words) < 6 or "w" not in sizes or "l" not in sizes:
            raise DriverError(f"{path}: cannot read device line '{line.strip()}'")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5],
                              float(sizes["w"]), float(sizes["l"])))
    if not devices:
        raise DriverError(f"{path}: {cell} has no devices")
    return ports, devices


# ARC AND SIDE STATE

@dataclasses.dataclass(frozen=True)
class Drive:
    """A driver's output stage at one arc and side state, found by a logic evaluation of its netlist.

    moving holds the gates that move, the switching pin first where it is one of them, with risen
    their levels once the pin has risen. held gives the level of every other gate of the stage,
    side inputs and internal nodes alike. Nets are named as in the netlist.
    """
    cell: str
    pin: str
    arc: str
    sense: str
    when: str | None
    devices: tuple
    moving: tuple
    risen: tuple
    held: tuple

    @property
    def levels(self):
        return dict(self.held)

    def gate_levels(self, pin_level):
        """Level of each moving gate with the pin at pin_level."""
        return tuple(risen if pin_level else 1 - risen for risen in self.risen)


def drive(text, cell, pin, side, devices):
    """The Drive of a cell's arc at a side state given as {pin: level}, from its netlist text and devices.

    DriverError for a pin the cell lacks, a side state that names the wrong pins or holds the output,
    and a moving gate that is no pin and no net of the devices.
    """
    try:
        found = cells.driver(cell)
        arc = cells.arc_of(found, pin, side)
        moving, held = cells.stage_gates(text, found, arc)
        stage = {device.name for device in cells.output_stage(text, found)}
        sense_group = cells.group_of(found, arc)
    except cells.CellError as error:
        raise DriverError(str(error)) from None
    named = {net.lower(): net for device in devices for net in (device.drain, device.gate, device.source)}
    order = sorted(moving, key=lambda net: (net != pin.lower(), net))
    missing = [net for net in [*order, *held] if net not in named]
    if missing:
        raise DriverError(f"{cell} devices have no net {', '.join(missing)}")
    return Drive(found.name, pin, arc.name, arc.sense, sense_group.when,
                 tuple(device for device in devices if device.name in stage),
                 tuple(named[net] for net in order), tuple(moving[net] for net in order),
                 tuple(sorted((named[net], level) for net, level in held.items())))


# PULL NETWORKS

@dataclasses.dataclass(frozen=True)
class Group:
    """Devices of one family in a pull network, evaluated in one call of their model."""
    family: str
    kind: str
    indices: tuple
    devices: tuple
    w_um: np.ndarray
    l_um: np.ndarray


def _signed(kind, model, drain, source, gate, bulk, w_um, l_um):
    """Drain-to-source current of a device, with the terminal at the lower voltage taken as the source."""
    drain, source = np.asarray(drain, float), np.asarray(source, float)
    low, high = np.minimum(drain, source), np.maximum(drain, source)
    if kind == "n":
        magnitude = model.current(gate - low, high - low, bulk - low, w_um, l_um)
        return np.where(drain >= source, magnitude, -magnitude)
    magnitude = model.current(high - gate, high - low, high - bulk, w_um, l_um)
    return np.where(drain <= source, -magnitude, magnitude)


@functools.lru_cache(maxsize=256)
def _layout(devices, output, rail):
    """Inner nodes, family groups and each device's sign at every node, all fixed for one network."""
    nets = {net for device in devices for net in (device.drain, device.source)}
    inner = sorted(nets - {output, rail})
    # Fingers of one device, the same but for the order of drain and source, are evaluated once
    families, first, copies = {}, {}, []
    for index, device in enumerate(devices):
        key = (device.family, device.gate, device.bulk, frozenset((device.drain, device.source)), device.w_um,
               device.l_um)
        if key in first:
            copies.append((index, first[key], 1.0 if device.drain == devices[first[key]].drain else -1.0))
            continue
        first[key] = index
        families.setdefault(device.family, []).append(index)
    groups = tuple(Group(family, devices[indices[0]].kind, tuple(indices), tuple(devices[index] for index in indices),
                         np.array([devices[index].w_um for index in indices]),
                         np.array([devices[index].l_um for index in indices]))
                   for family, indices in families.items())
    signs = {node: tuple((device.drain == node) - (device.source == node) for device in devices)
             for node in [output, *inner]}
    return inner, groups, signs, tuple(copies)


class PullNetwork:
    """Devices between the output and one rail, with inner nodes solved by Kirchhoff's current law."""

    def __init__(self, devices, output, rail, rail_volts, models):
        self.devices, self.output, self.rail, self.rail_volts, self.models = devices, output, rail, rail_volts, models
        inner, self.groups, self.signs, self.copies = _layout(tuple(devices), output, rail)
        self.inner = list(inner)

    def _currents(self, volts, gates):
        """Current of each device from drain to source, in amperes, signed, the devices of one family in one
        call of their model; voltages may be arrays."""
        found = None
        for group in self.groups:
            values = ([volts[device.drain] for device in group.devices]
                      + [volts[device.source] for device in group.devices]
                      + [gates[device.gate] for device in group.devices]
                      + [volts[device.bulk] for device in group.devices])
            shape = np.broadcast_shapes(*(np.shape(value) for value in values))
            terminals = np.empty((len(values), *shape))
            for row, value in enumerate(values):
                terminals[row] = value
            column = (len(group.devices),) + (1,) * len(shape)
            signed = _signed(group.kind, self.models[group.family],
                             *terminals.reshape(4, len(group.devices), *shape),
                             group.w_um.reshape(column), group.l_um.reshape(column))
            if found is None:
                found = np.empty((len(self.devices), *shape))
            found[list(group.indices)] = signed
        for index, same, sign in self.copies:
            found[index] = sign * found[same]
        return found

    def _into(self, node, currents):
        return sum(current * sign for current, sign in zip(currents, self.signs[node]))

    def _balance(self, volts, gates, inner):
        volts = volts | dict(zip(self.inner, inner))
        currents = self._currents(volts, gates)
        return np.array([self._into(node, currents) for node in self.inner])

    def _solve(self, volts, gates):
        """Inner node volts at every sample, by Newton steps on all samples at once.

        Each inner node starts midway between the output and the rail and stays between them, as a node
        of a network of channels must. The Jacobian is a forward difference. A leak of NEWTON_LEAK_SHARE
        of its own diagonal keeps a node between two devices that are fully off from making it singular.
        A fixed leak swamped the subthreshold conductance of a stack held off at its rail end and stalled
        the steps there. A sample whose steps have not shrunk to NEWTON_TOLERANCE_V within NEWTON_STEPS,
        or whose step is not a number, is NaN.
        """
        shape = np.broadcast_shapes(np.shape(volts[self.output]), *(np.shape(value) for value in gates.values()))
        low = np.broadcast_to(np.minimum(volts[self.output], self.rail_volts), shape)
        high = np.broadcast_to(np.maximum(volts[self.output], self.rail_volts), shape)
        count = len(self.inner)
        inner = np.repeat(((low + high) / 2)[None], count, axis=0)
        damping, previous = np.ones_like(inner), np.zeros_like(inner)
        done, broken = np.zeros(shape, bool), np.zeros(shape, bool)
        for _ in range(NEWTON_STEPS):
            balance = self._balance(volts, gates, inner)
            jacobian = np.empty((count, count, *shape))
            for column in range(count):
                moved = inner.copy()
                moved[column] += NEWTON_DIFFERENCE_V
                jacobian[:, column] = (self._balance(volts, gates, moved) - balance) / NEWTON_DIFFERENCE_V
            matrix = np.moveaxis(jacobian, (0, 1), (-2, -1))
            diagonal = np.abs(np.diagonal(matrix, axis1=-2, axis2=-1))
            leak = NEWTON_LEAK_SHARE * diagonal + np.finfo(float).tiny
            matrix = matrix - leak[..., None] * np.eye(count)
            with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
                step = np.moveaxis(np.linalg.solve(matrix, -np.moveaxis(balance, 0, -1)[..., None])[..., 0], -1, 0)

            # A sample whose step is not a number stays unsolved, and the others go on
            broken |= ~np.all(np.isfinite(step), axis=0)
            step = np.clip(np.where(broken, 0.0, step), -NEWTON_LIMIT_V, NEWTON_LIMIT_V)

            # A node that steps back and forth across its root, as where a device's drain and source
            # trade places, takes half the step each time it turns
            damping = np.where(step * previous < 0, damping / 2, damping)
            step = damping * step
            previous = step
            inner = np.clip(inner + step, low, high)
            done = np.all(np.abs(step) < NEWTON_TOLERANCE_V, axis=0) & ~broken
            if (done | broken).all():
                break
        return np.where(done, inner, np.nan)

    def current(self, out_volts, gates, bulks):
        """Current into the network at the output node, with the inner nodes solved at every sample.

        The output and gate volts may be arrays of any shapes that broadcast together.
        """
        volts = dict(bulks) | {self.output: out_volts, self.rail: self.rail_volts}
        if self.inner:
            volts.update(zip(self.inner, self._solve(volts, gates)))
        return self._into(self.output, self._currents(volts, gates))


# OUTPUT STAGE

def _moving(switching):
    """The moving gates: one pin given by name, or a tuple of nets."""
    return (switching,) if isinstance(switching, str) else tuple(switching)


def output_net(devices):
    """The cell's output among the devices' channel nets."""
    nets = {net for device in devices for net in (device.drain, device.source)}
    found = [net for net in OUTPUTS if net in nets]
    if len(found) != 1:
        raise DriverError(f"the devices reach {len(found)} of the outputs {', '.join(OUTPUTS)}, expected one")
    return found[0]


def conducting(devices, levels, output, switching):
    """Split the output stage into its pull-down and pull-up devices, dropping those held off and those
    that no longer lie on a path between the output and a rail.

    levels gives the logic level of each fixed gate, side inputs and internal nodes alike, and the
    moving gates are those of switching. A gate on any other net fails.
    """
    moving = _moving(switching)
    kept = []
    for device in devices:
        if device.gate not in moving and device.gate not in levels:
            raise DriverError(f"gate of {device.name} is on net {device.gate}, which neither moves nor has a level")
        if device.gate in levels and levels[device.gate] == (0 if device.kind == "n" else 1):
            continue
        kept.append(device)

    # A net that only one device touches, other than the output and the rails, carries no current
    ends = {output, "VGND", "VPWR"}
    for _ in range(len(devices) + 1):
        touches = {}
        for device in kept:
            for net in {device.drain, device.source}:
                touches[net] = touches.get(net, 0) + 1
        dangling = [device for device in kept
                    if any(net not in ends and touches[net] == 1 for net in (device.drain, device.source))]
        if not dangling:
            break
        kept = [device for device in kept if device not in dangling]
    down = [device for device in kept if device.kind == "n"]
    up = [device for device in kept if device.kind == "p"]
    if not down or not up:
        raise DriverError("the output stage has no pull-down or no pull-up device that can conduct")
    return down, up


@dataclasses.dataclass
class Resistance:
    """R_D(T_X): a quadratic over region B, and the instantaneous values before and after it.

    Outside region B the driver leaves its transition for the linear region of one device (regions
    A and C of Figure 4 of "An Efficient Algorithm for Calculating the Worst-case Delay due to
    Crosstalk"), where a quadratic fitted to B would run far off.
    """
    coefficients: tuple
    start: float
    end: float
    residual: float
    points: int
    samples: list

    @functools.cached_property
    def _table(self):
        return np.array(self.samples)

    def at(self, times):
        times = np.asarray(times, float)
        inside = np.polyval(self.coefficients, np.clip(times, self.start, self.end) * 1e9)
        outside = np.interp(times, self._table[:, 0], self._table[:, 1])
        return np.where((times >= self.start) & (times <= self.end), inside, outside)


@functools.lru_cache(maxsize=256)
def _split(cell_devices, switching, levels):
    down, up = conducting(cell_devices, dict(levels), output_net(cell_devices), switching)
    return tuple(down), tuple(up)


@dataclasses.dataclass
class Stage:
    """Output stage of one cell at one arc and side state, with the gate volts of its fixed gates.

    The volts of the moving gates are given as one array where a single pin is named, and otherwise
    as one row for each moving gate, in the order of `moving`.
    """
    pull_down: PullNetwork
    pull_up: PullNetwork
    bulks: dict
    side: dict
    moving: tuple
    single: bool
    output: str
    _sized: object = None

    def rows(self, input_volts):
        """Volts of each moving gate, one row a gate."""
        if self.single:
            return (np.asarray(input_volts, float),)
        input_volts = np.asarray(input_volts, float)
        if input_volts.ndim == 0 or input_volts.shape[0] != len(self.moving):
            raise DriverError(f"the input volts have shape {input_volts.shape}, expected a row for each of "
                              f"{', '.join(self.moving)}")
        return tuple(input_volts)

    def pack(self, rows):
        """Input volts from rows, in the form that rows() reads."""
        return rows[0] if self.single else np.stack(rows)

    def gates(self, input_volts):
        return self.side | dict(zip(self.moving, self.rows(input_volts)))

    def _inputs(self, gates):
        """Input volts of the moving gates taken from a gates dictionary."""
        return self.pack(np.broadcast_arrays(*(np.asarray(gates[net], float) for net in self.moving)))

    def _pair(self, input_volts, first, second):
        """into() at two output volts of the same inputs, in one evaluation."""
        *rows, first, second = np.broadcast_arrays(*self.rows(input_volts), np.asarray(first, float),
                                                   np.asarray(second, float))
        both = self.into(self.pack([np.concatenate([row.ravel(), row.ravel()]) for row in rows]),
                         np.concatenate([first.ravel(), second.ravel()]))
        return both[:first.size].reshape(first.shape), both[first.size:].reshape(first.shape)

    def slope(self, input_volts, out_volts):
        """dI/dV at the output by a central difference of into(), in one evaluation."""
        out_volts = np.asarray(out_volts, float)
        ahead, behind = self._pair(input_volts, out_volts + STEP_V, out_volts - STEP_V)
        return (ahead - behind) / (2 * STEP_V)

    def given(self, gates, out_volts):
        """Current that the stage drives out of the output."""
        return -self.into(self._inputs(gates), out_volts)

    def change(self, gates, low, high):
        """Rise of the current into the output from the low to the high output volts."""
        return np.subtract(*self._pair(self._inputs(gates), high, low))

    def into(self, input_volts, out_volts):
        """Current into the output at each input and output volts.

        With models that size their law, the compiled kernel evaluates every device and solves the inner
        nodes, and otherwise each network goes through PullNetwork.current.
        """
        if not self._compiled():
            gates = self.gates(input_volts)
            return sum(network.current(out_volts, gates, self.bulks) for network in (self.pull_down, self.pull_up))
        return self.solved(input_volts, out_volts)[0]

    def solved(self, input_volts, out_volts):
        """Current into the output and the volts of the inner nodes, a row each in the order of the pull-down's
        inner nodes and then the pull-up's, from the compiled kernel."""
        laws, polarity, fingers, terminals, networks, fixed = self._compiled()
        *rows, out_volts = np.broadcast_arrays(*self.rows(input_volts), np.asarray(out_volts, float))
        shape = out_volts.shape
        picked = np.empty((1 + len(rows), out_volts.size))
        picked[0] = out_volts.ravel()
        for index, row in enumerate(rows):
            picked[1 + index] = row.ravel()
        failed, current, inner = kernel.stage(picked, fixed, laws, polarity, fingers, terminals, networks,
                                              (NEWTON_STEPS, NEWTON_LIMIT_V, NEWTON_TOLERANCE_V, NEWTON_LEAK_SHARE))
        if failed:
            net = next(net for net, row in zip(self.moving, picked[1:]) if not np.isfinite(row[failed - 1]))
            raise DriverError(f"the volts of gate {net} are not finite at sample {failed - 1}")
        return current.reshape(shape), inner.reshape((len(inner), *shape))

    def _compiled(self):
        """The stage as the compiled kernel reads it, prepared once, or False where a model has no sized law."""
        if self._sized is None:
            sizable = all(hasattr(network.models[device.family], "sized")
                          for network in (self.pull_down, self.pull_up) for device in network.devices)
            self._sized = self._size() if sizable else False
        return self._sized

    def _size(self):
        """Sized law, polarity, finger count and terminals of every device, each network's device count,
        inner node count and rail, and the fixed volts.

        Nodes are numbered as the kernel reads them: the output, the moving gates, the fixed volts and the
        inner nodes. Fingers of one device, the same but for the order of drain and source, are taken once
        with their count.
        """
        inner = [*self.pull_down.inner, *self.pull_up.inner]
        found, shape = [], []
        for network in (self.pull_down, self.pull_up):
            first, start = {}, len(found)
            for device in network.devices:
                if not (device.w_um > 0 and device.l_um > 0):
                    raise DriverError(f"device {device.name} is {device.w_um} um wide and {device.l_um} um long")
                key = (device.family, device.gate, device.bulk, frozenset((device.drain, device.source)),
                       device.w_um, device.l_um)
                if key in first:
                    found[first[key]][2] += 1
                    continue
                first[key] = len(found)
                found.append([network.models[device.family].sized(device.w_um, device.l_um),
                              1.0 if device.kind == "n" else -1.0, 1,
                              (device.drain, device.source, device.gate, device.bulk)])
            shape.append((len(found) - start, len(network.inner)))
        rows = {self.output: 0} | {net: 1 + index for index, net in enumerate(self.moving)}
        held = {net: self._volts(net) for row in found for net in row[3] if net not in rows and net not in inner}
        fixed = sorted(set(held.values()) | {network.rail_volts for network in (self.pull_down, self.pull_up)})
        places = (rows | {net: len(rows) + fixed.index(volts) for net, volts in held.items()}
                  | {net: len(rows) + len(fixed) + index for index, net in enumerate(inner)})

        laws = np.array([[getattr(row[0], name) for name in kernel.LAW] for row in found], float)
        polarity = np.array([row[1] for row in found], float)
        fingers = np.array([row[2] for row in found], float)
        terminals = np.array([[places[net] for net in row[3]] for row in found], np.int64)
        networks = np.array([(devices, count, len(rows) + fixed.index(network.rail_volts))
                             for (devices, count), network in zip(shape, (self.pull_down, self.pull_up))], np.int64)
        return laws, polarity, fingers, terminals, networks, np.array(fixed, float)

    def _volts(self, net):
        volts = self.side.get(net, self.bulks.get(net))
        if volts is None:
            raise DriverError(f"net {net} of the output stage is neither the output, a moving gate, a fixed gate "
                              "nor a rail")
        return float(volts)


_stages = {}


def _stage(cell_devices, models, vdd, switching, levels):
    """The output stage, kept for the models dictionary that it was built with, which the entry holds."""
    key = (tuple(cell_devices), id(models), vdd, switching, tuple(sorted(levels.items())))
    if key in _stages and _stages[key][0] is models:
        return _stages[key][1]
    down, up = _split(tuple(cell_devices), switching, tuple(sorted(levels.items())))
    output = output_net(cell_devices)
    bulks = {"VGND": 0.0, "VNB": 0.0, "VPWR": vdd, "VPB": vdd}
    stage = Stage(PullNetwork(down, output, "VGND", 0.0, models), PullNetwork(up, output, "VPWR", vdd, models), bulks,
                  {net: vdd * level for net, level in levels.items()}, _moving(switching),
                  isinstance(switching, str), output)
    if len(_stages) >= STAGES_KEPT:
        _stages.clear()
    _stages[key] = (models, stage)
    return stage


def _along(stage, wave, times):
    """The moving gates' volts at every sample time, broadcast where a wave is a constant."""
    shape = times.shape if stage.single else (len(stage.moving), *times.shape)
    return np.broadcast_to(np.asarray(wave(times), float), shape)


def _samples(*columns):
    """Sample arrays of one nonzero length, as float arrays."""
    columns = [np.atleast_1d(np.asarray(column, float)) for column in columns]
    lengths = {column.shape for column in columns}
    if len(lengths) > 1 or any(column.ndim != 1 for column in columns):
        raise DriverError(f"the sample arrays have shapes {', '.join(str(column.shape) for column in columns)}, "
                          "expected one length")
    if columns[0].size == 0:
        raise DriverError("no samples given")
    return columns


def _input_rows(stage, input_volts, count):
    """The moving gates' volts at count samples, one row a gate."""
    rows = np.array([np.atleast_1d(row) for row in stage.rows(input_volts)], float)
    if rows.ndim != 2 or rows.shape[1] != count:
        raise DriverError(f"the input volts have shape {np.shape(input_volts)}, expected {count} samples for each "
                          f"of {', '.join(stage.moving)}")
    return rows


def holding_resistance(cell_devices, models, vdd, switching, levels, input_volts, output_volts):
    """Output resistance R_N parallel R_P at one bias of input and output, the holding resistance at the rails."""
    stage = _stage(cell_devices, models, vdd, switching, levels)
    conductance = float(stage.slope(input_volts, output_volts))
    if not (np.isfinite(conductance) and conductance > 0):
        raise DriverError(f"the held output has conductance {conductance}")
    return 1.0 / conductance


def output_resistance(cell_devices, models, vdd, switching, levels, input_wave, output_wave, region, span,
                      outside=POINTS):
    """R_N parallel R_P at the instantaneous bias over `span`, with a quadratic fitted over region B.

    `outside` samples are spread over the span before and after region B.

    R_N and R_P are dV_DS/dI_DS at the gate voltage of each moment, which is Equation 4 of "An
    Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk" (Section 4.3) once
    the input has settled, and stays finite and positive while it moves.
    """
    stage = _stage(cell_devices, models, vdd, switching, levels)
    inside = np.linspace(region[0], region[1], POINTS)
    spread = np.linspace(span[0], span[1], outside)
    before, after = spread[spread < region[0]], spread[spread > region[1]]
    times = np.concatenate([before, inside, after])
    conductance = stage.slope(_along(stage, input_wave, times), np.broadcast_to(np.asarray(output_wave(times), float),
                                                                               times.shape))
    good = np.isfinite(conductance) & (conductance > 0)
    times, values = times[good], 1.0 / conductance[good]
    kept = (times >= region[0]) & (times <= region[1])
    if kept.sum() < LEAST_VALID:
        raise DriverError(f"only {kept.sum()} of {POINTS} points of region B give a finite positive R_D")
    coefficients = np.polyfit(times[kept] * 1e9, values[kept], 2)
    fitted = np.polyval(coefficients, times[kept] * 1e9)
    residual = float(np.sqrt(np.mean((fitted - values[kept]) ** 2)) / np.mean(values[kept]))
    return Resistance(tuple(coefficients), float(region[0]), float(region[1]), residual, int(kept.sum()),
                      list(zip(times.tolist(), values.tolist())))


def secant_values(cell_devices, models, vdd, switching, levels, input_volts, quiet_volts, noise):
    """Resistance that the driver shows to the noise on its output, at samples given by their input
    volts, noise-free output volts and noise.

    It is the noise voltage over the current change that it causes, between the noise-free and the
    noisy output at the same input. Where the noise is under NOISE_FLOOR_V it is the device's own
    tangent, a central difference over the floor, which is the output resistance of Section 4.3 of
    "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk". Taking the
    fitted R_D(T_X) there instead made the resistance jump by the fit's residual wherever the noise
    crossed the floor, and step 6 then never settled. The samples need no time order, so those of
    several alignments may be joined end to end. A bad sample is named by its index.
    """
    quiet_volts, noise = _samples(quiet_volts, noise)
    stage = _stage(cell_devices, models, vdd, switching, levels)
    rows = _input_rows(stage, input_volts, quiet_volts.size)
    small = np.abs(noise) < NOISE_FLOOR_V
    low = np.where(small, quiet_volts - NOISE_FLOOR_V, quiet_volts)
    high = np.where(small, quiet_volts + NOISE_FLOOR_V, quiet_volts + noise)
    change = stage.change(stage.gates(stage.pack(rows)), low, high)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        bad = ~(np.isfinite(change) & (change / (high - low) > 0))
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise DriverError(f"the driver gives no positive resistance to {noise[index]:.3f} V of noise at sample {index}")
    return (high - low) / change


def quiet_secants(cell_devices, models, vdd, switching, levels, input_volts, quiet_volts):
    """Secants of one driver at a fixed set of samples, for noise that changes from call to call."""
    return Secants(cell_devices, models, vdd, switching, levels, input_volts, quiet_volts)


class Secants:
    """secant_values of one driver at a fixed set of samples, for noise that changes from call to call.

    The current at a sample's noise-free output and its tangent resistance below the noise floor are
    found the first time a call needs them and kept, so that later calls evaluate the devices only at
    the noisy output of the samples whose noise reaches the floor.
    """

    def __init__(self, cell_devices, models, vdd, switching, levels, input_volts, quiet_volts):
        self.arguments = (cell_devices, models, vdd, switching, levels)
        (self.quiet_volts,) = _samples(quiet_volts)
        self.stage = _stage(cell_devices, models, vdd, switching, levels)
        self.input_rows = _input_rows(self.stage, input_volts, self.quiet_volts.size)
        if not (np.all(np.isfinite(self.input_rows)) and np.all(np.isfinite(self.quiet_volts))):
            raise DriverError("an input or noise-free output volts of the secants is not finite")
        self.quiet_current = np.full(self.quiet_volts.size, np.nan)
        self.floor = np.full(self.quiet_volts.size, np.nan)

    def resistances(self, chosen, noise):
        """Secant resistances at the samples chosen (indices) for their noise."""
        return resistances([(self, chosen, noise)])[0]

    def _asked(self, chosen, noise):
        """Input rows and output volts that a call needs the current at: the noisy outputs, and the
        noise-free ones and the floor of samples not found before."""
        chosen, noise = np.asarray(chosen), np.asarray(noise, float)
        if noise.shape != chosen.shape or chosen.ndim != 1 or not np.all(np.isfinite(noise)):
            raise DriverError("one finite noise value is needed at each chosen sample")
        if chosen.size and (chosen.dtype.kind not in "iu" or chosen.min() < 0 or chosen.max() >= self.quiet_volts.size):
            raise DriverError(f"chosen samples are not indices of the {self.quiet_volts.size} samples")
        large = np.abs(noise) >= NOISE_FLOOR_V
        picked, shift = chosen[large], noise[large]
        quiet = picked[np.isnan(self.quiet_current[picked])]
        small = chosen[~large]
        floor = small[np.isnan(self.floor[small])]
        where = np.concatenate([picked, quiet, floor, floor]).astype(int)
        volts = np.concatenate([self.quiet_volts[picked] + shift, self.quiet_volts[quiet],
                                self.quiet_volts[floor] - NOISE_FLOOR_V, self.quiet_volts[floor] + NOISE_FLOOR_V])
        return self.input_rows[:, where], volts, (chosen, noise, large, picked, quiet, small, floor)

    def _found(self, current, asked):
        chosen, noise, large, picked, quiet, small, floor = asked
        noisy, current = current[:picked.size], current[picked.size:]
        self.quiet_current[quiet], current = current[:quiet.size], current[quiet.size:]
        self.floor[floor] = 2 * NOISE_FLOOR_V / (current[floor.size:] - current[:floor.size])
        found = np.empty(chosen.size)
        found[~large] = self.floor[small]
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            found[large] = noise[large] / (noisy - self.quiet_current[picked])
        bad = ~(np.isfinite(found) & (found > 0))
        if bad.any():
            index = int(np.flatnonzero(bad)[0])
            raise DriverError(f"the driver gives no positive resistance to {noise[index]:.3f} V of noise at "
                              f"sample {int(chosen[index])}")
        return found


def resistances(requests):
    """Secant resistances of several (Secants, chosen, noise) at once, with one evaluation of the devices
    for all the requests whose output stage is the same."""
    found = [None] * len(requests)
    groups = {}
    for index, (secants, _, _) in enumerate(requests):
        groups.setdefault(id(secants.stage), []).append(index)
    for members in groups.values():
        asked = [requests[index][0]._asked(*requests[index][1:]) for index in members]
        stage = requests[members[0]][0].stage
        current = stage.into(stage.pack(np.concatenate([one[0] for one in asked], axis=1)),
                             np.concatenate([one[1] for one in asked]))
        offset = 0
        for index, (_, volts, bookkeeping) in zip(members, asked):
            found[index] = requests[index][0]._found(current[offset:offset + volts.size], bookkeeping)
            offset += volts.size
    return found


def rail_resistance(cell_devices, models, vdd, switching, levels, input_wave, output, times, final, tangent):
    """Large-signal resistance from the output to the rail it is heading for, sample by sample.

    It is the voltage still to go over the current that the driver gives at that output. Within
    NOISE_FLOOR_V of the rail it is the tangent resistance, which is the same there.
    """
    times, output = _samples(times, output)
    stage = _stage(cell_devices, models, vdd, switching, levels)
    to_go = final - output
    near = np.abs(to_go) < NOISE_FLOOR_V
    found = np.empty(times.size)
    away = ~near
    given = -stage.into(_along(stage, input_wave, times[away]), output[away])
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        found[away] = to_go[away] / given
        bad = ~(np.isfinite(given) & (found[away] > 0))
    if bad.any():
        index = int(np.flatnonzero(away)[np.flatnonzero(bad)[0]])
        raise DriverError(f"the driver moves its output away from the rail at {times[index] * 1e12:.1f} ps")
    if near.any():
        found[near] = tangent.at(times[near])
    return found
