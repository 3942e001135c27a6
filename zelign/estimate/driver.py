import dataclasses
import functools
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from zelign.devices import stacked


POINTS = 41
LEAST_VALID = 12
STEP_V = 1e-3
SOLVER_CALLS = 200
NOISE_FLOOR_V = 1e-3
STAGES_KEPT = 64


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
        self.guess = None

    def _currents(self, volts, gates):
        """Current of each device from drain to source, in amperes, signed; voltages may be arrays.

        Without inner nodes the devices of one family go through their model in one call. With inner
        nodes the solver passes scalars, and numpy's scalar arithmetic takes each device alone faster
        than a small array of them all.
        """
        if self.inner:
            return np.array([_signed(device.kind, self.models[device.family], volts[device.drain],
                                     volts[device.source], gates[device.gate], volts[device.bulk], device.w_um,
                                     device.l_um) for device in self.devices], float)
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

    def current(self, out_volts, gates, bulks):
        """Current into the network at the output node, with the inner nodes solved.

        Without inner nodes the output volts may be an array of any shape that broadcasts with the gates.
        """
        volts = dict(bulks) | {self.output: out_volts, self.rail: self.rail_volts}

        def balance(inner):
            volts.update(zip(self.inner, inner))
            currents = self._currents(volts, gates)
            return [self._into(node, currents) for node in self.inner]

        if self.inner:
            start = self.guess if self.guess is not None else np.full(len(self.inner), (out_volts + self.rail_volts) / 2)
            solved = optimize.root(balance, start, method="hybr", options={"maxfev": SOLVER_CALLS, "xtol": 1e-9})
            if not solved.success:
                raise DriverError(f"inner nodes {self.inner} did not solve: {solved.message}")
            self.guess = solved.x
            volts.update(zip(self.inner, solved.x))
        return self._into(self.output, self._currents(volts, gates))

    def pair(self, first, second, gates, bulks):
        """Currents at two output volts, in one evaluation where there are no inner nodes."""
        if self.inner:
            return self.current(first, gates, bulks), self.current(second, gates, bulks)
        shape = np.broadcast_shapes(np.shape(first), np.shape(second), *(np.shape(volts) for volts in gates.values()))
        both = self.current(np.stack([np.broadcast_to(first, shape), np.broadcast_to(second, shape)]), gates, bulks)
        return both[0], both[1]

    def conductance(self, out_volts, gates, bulks):
        """dI/dV at the output node, by a central difference of the solved network."""
        ahead, behind = self.pair(out_volts + STEP_V, out_volts - STEP_V, gates, bulks)
        return (ahead - behind) / (2 * STEP_V)


# OUTPUT STAGE

def conducting(devices, levels, output, switching):
    """Split the output stage into its pull-down and pull-up devices, dropping those held off.

    levels gives the logic level of each side input; the switching pin moves. A gate on any other
    net would be an inner stage, which this single-stage driver model does not cover.
    """
    down, up = [], []
    for device in devices:
        if device.gate != switching and device.gate not in levels:
            raise DriverError(f"gate of {device.name} is on inner node {device.gate}; two-stage drivers need "
                              "internal-node tables")
        if device.gate in levels and levels[device.gate] == (0 if device.kind == "n" else 1):
            continue
        (down if device.kind == "n" else up).append(device)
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
    down, up = conducting(cell_devices, dict(levels), "Y", switching)
    return tuple(down), tuple(up)


@dataclasses.dataclass
class Stage:
    """Output stage of one cell at one pin and side state, with the gate volts of its side inputs."""
    pull_down: PullNetwork
    pull_up: PullNetwork
    bulks: dict
    side: dict
    switching: str
    _sized: object = None

    @property
    def flat(self):
        """True without inner nodes, where every evaluation takes whole arrays."""
        return not self.pull_down.inner and not self.pull_up.inner

    def gates(self, input_volts):
        return self.side | {self.switching: input_volts}

    def conductance(self, gates, out_volts):
        return (self.pull_down.conductance(out_volts, gates, self.bulks)
                + self.pull_up.conductance(out_volts, gates, self.bulks))

    def slope(self, input_volts, out_volts):
        """dI/dV at the output by the central difference of conductance(), in one evaluation where there
        are no inner nodes."""
        if not self.flat:
            return self.conductance(self.gates(input_volts), out_volts)
        input_volts, out_volts = np.broadcast_arrays(np.asarray(input_volts, float), np.asarray(out_volts, float))
        both = self.into(np.concatenate([input_volts.ravel(), input_volts.ravel()]),
                         np.concatenate([out_volts.ravel() + STEP_V, out_volts.ravel() - STEP_V]))
        return ((both[:out_volts.size] - both[out_volts.size:]) / (2 * STEP_V)).reshape(out_volts.shape)

    def given(self, gates, out_volts):
        """Current that the stage drives out of the output."""
        return -sum(network.current(out_volts, gates, self.bulks) for network in (self.pull_down, self.pull_up))

    def change(self, gates, low, high):
        """Rise of the current into the output from the low to the high output volts."""
        return sum(np.subtract(*network.pair(high, low, gates, self.bulks))
                   for network in (self.pull_down, self.pull_up))

    def into(self, input_volts, out_volts):
        """Current into the output at each input and output volts. Without inner nodes, and with models
        that size their law, every device goes through one evaluation of the law, with its size terms
        found once, and fingers of one device, the same but for the order of drain and source, are
        taken once and counted twice."""
        if self._sized is None:
            sizable = all(hasattr(network.models[device.family], "sized")
                          for network in (self.pull_down, self.pull_up) for device in network.devices)
            self._sized = self._size() if self.flat and sizable else False
        if self._sized is False:
            gates = self.gates(input_volts)
            return sum(network.current(out_volts, gates, self.bulks) for network in (self.pull_down, self.pull_up))
        law, counts, mirrored, table, fixed = self._sized
        input_volts, out_volts = np.broadcast_arrays(np.asarray(input_volts, float), np.asarray(out_volts, float))
        shape = out_volts.shape
        input_volts, out_volts = input_volts.ravel(), out_volts.ravel()

        # Rows of the output, the input and each fixed volts, picked for every terminal in one step
        rows = np.empty((2 + fixed.size, out_volts.size))
        rows[0], rows[1] = out_volts, input_volts
        rows[2:] = fixed[:, None]
        volts = rows[table]
        drain, source, gate, bulk = volts
        low, high = np.minimum(drain, source), np.maximum(drain, source)

        # A PMOS takes its volts from the higher terminal, mirrored
        reference = np.where(mirrored, high, low)
        sign = np.where(mirrored, -1.0, 1.0)
        magnitude = law.current(sign * (gate - reference), high - low, sign * (bulk - reference))
        return np.sum(counts * np.where(drain >= source, magnitude, -magnitude), axis=0).reshape(shape)

    def _size(self):
        """Sized law of every device, as one law with a row each, and each device's count into the output."""
        found, first = [], {}
        for network in (self.pull_down, self.pull_up):
            for device in network.devices:
                into = (device.drain == "Y") - (device.source == "Y")
                key = (device.family, device.gate, device.bulk, frozenset((device.drain, device.source)),
                       device.w_um, device.l_um)
                if key in first:
                    row = found[first[key]]
                    row[2] += into if device.drain == row[3][0][0] else -into
                    continue
                first[key] = len(found)
                terminals = tuple((net, self._volts(net)) for net in (device.drain, device.source, device.gate,
                                                                     device.bulk))
                found.append([device.kind, network.models[device.family].sized(device.w_um, device.l_um), into,
                              terminals])
        column = (len(found),) + (1,)
        law = stacked([row[1] for row in found], column)
        counts = np.array([row[2] for row in found], float).reshape(column)
        mirrored = np.array([row[0] == "p" for row in found]).reshape(column)
        fixed = sorted({volts for row in found for _, volts in row[3] if volts is not None})
        table = np.array([[0 if net == "Y" else 1 if net == self.switching else 2 + fixed.index(volts)
                           for net, volts in row[3]] for row in found]).T
        return law, counts, mirrored, table, np.array(fixed, float)

    def _volts(self, net):
        if net in ("Y", self.switching):
            return None
        volts = self.side.get(net, self.bulks.get(net))
        if volts is None:
            raise DriverError(f"net {net} of the output stage is neither the output, the input, a side input "
                              "nor a rail")
        return float(volts)


_stages = {}


def _stage(cell_devices, models, vdd, switching, levels):
    """The output stage. One without inner nodes is kept for the models dictionary that it was built
    with, which the entry holds; one with inner nodes is built afresh, since its solver starts from
    the inner volts of its last call."""
    key = (tuple(cell_devices), id(models), vdd, switching, tuple(sorted(levels.items())))
    if key in _stages and _stages[key][0] is models:
        return _stages[key][1]
    down, up = _split(tuple(cell_devices), switching, tuple(sorted(levels.items())))
    bulks = {"VGND": 0.0, "VNB": 0.0, "VPWR": vdd, "VPB": vdd}
    stage = Stage(PullNetwork(down, "Y", "VGND", 0.0, models), PullNetwork(up, "Y", "VPWR", vdd, models), bulks,
                  {pin: vdd * level for pin, level in levels.items()}, switching)
    if stage.flat:
        if len(_stages) >= STAGES_KEPT:
            _stages.clear()
        _stages[key] = (models, stage)
    return stage


def _along(wave, times):
    """A wave at every sample time, broadcast where the wave is a constant."""
    return np.broadcast_to(np.asarray(wave(times), float), times.shape)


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
    times, values = _output_samples(stage, input_wave, output_wave, np.concatenate([before, inside, after]))
    kept = (times >= region[0]) & (times <= region[1])
    if kept.sum() < LEAST_VALID:
        raise DriverError(f"only {kept.sum()} of {POINTS} points of region B give a finite positive R_D")
    coefficients = np.polyfit(times[kept] * 1e9, values[kept], 2)
    fitted = np.polyval(coefficients, times[kept] * 1e9)
    residual = float(np.sqrt(np.mean((fitted - values[kept]) ** 2)) / np.mean(values[kept]))
    return Resistance(tuple(coefficients), float(region[0]), float(region[1]), residual, int(kept.sum()),
                      list(zip(times.tolist(), values.tolist())))


def _output_samples(stage, input_wave, output_wave, times):
    """Times and R_D of the samples that give a finite positive conductance."""
    if stage.flat:
        conductance = stage.slope(_along(input_wave, times), _along(output_wave, times))
        good = np.isfinite(conductance) & (conductance > 0)
        return times[good], 1.0 / conductance[good]
    kept, values = [], []
    for time in times:
        gates = stage.gates(float(input_wave(time)))
        try:
            conductance = stage.conductance(gates, float(output_wave(time)))
        except DriverError:
            continue
        if np.isfinite(conductance) and conductance > 0:
            kept.append(float(time))
            values.append(1.0 / conductance)
    return np.array(kept), np.array(values)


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
    input_volts, quiet_volts, noise = _samples(input_volts, quiet_volts, noise)
    stage = _stage(cell_devices, models, vdd, switching, levels)
    return _secant(stage, input_volts, quiet_volts, noise, lambda index: f"sample {index}")


def _secant(stage, input_volts, quiet_volts, noise, place):
    if stage.flat:
        small = np.abs(noise) < NOISE_FLOOR_V
        low = np.where(small, quiet_volts - NOISE_FLOOR_V, quiet_volts)
        high = np.where(small, quiet_volts + NOISE_FLOOR_V, quiet_volts + noise)
        change = stage.change(stage.gates(input_volts), low, high)
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            bad = ~(np.isfinite(change) & (change / (high - low) > 0))
        if bad.any():
            index = int(np.flatnonzero(bad)[0])
            raise DriverError(f"the driver gives no positive resistance to {noise[index]:.3f} V of noise at "
                              f"{place(index)}")
        return (high - low) / change
    found = []
    for index, (volts, quiet, shift) in enumerate(zip(input_volts, quiet_volts, noise)):
        low, high = (quiet - NOISE_FLOOR_V, quiet + NOISE_FLOOR_V) if abs(shift) < NOISE_FLOOR_V else (quiet,
                                                                                                      quiet + shift)
        change = stage.change(stage.gates(float(volts)), low, high)
        if not (np.isfinite(change) and change / (high - low) > 0):
            raise DriverError(f"the driver gives no positive resistance to {shift:.3f} V of noise at {place(index)}")
        found.append((high - low) / change)
    return np.array(found)


def quiet_secants(cell_devices, models, vdd, switching, levels, input_volts, quiet_volts):
    """Secants of one driver at a fixed set of samples, for noise that changes from call to call."""
    return Secants(cell_devices, models, vdd, switching, levels, input_volts, quiet_volts)


class Secants:
    """secant_values of one driver at a fixed set of samples, for noise that changes from call to call.

    For an output stage without inner nodes, the current at a sample's noise-free output and its
    tangent resistance below the noise floor are found the first time a call needs them and kept,
    so that later calls evaluate the devices only at the noisy output of the samples whose noise
    reaches the floor.
    """

    def __init__(self, cell_devices, models, vdd, switching, levels, input_volts, quiet_volts):
        self.arguments = (cell_devices, models, vdd, switching, levels)
        self.input_volts, self.quiet_volts = _samples(input_volts, quiet_volts)
        if not (np.all(np.isfinite(self.input_volts)) and np.all(np.isfinite(self.quiet_volts))):
            raise DriverError("an input or noise-free output volts of the secants is not finite")
        self.stage = _stage(cell_devices, models, vdd, switching, levels)
        self.quiet_current = np.full(self.quiet_volts.size, np.nan)
        self.floor = np.full(self.quiet_volts.size, np.nan)


    def resistances(self, chosen, noise):
        """Secant resistances at the samples chosen (indices) for their noise."""
        return resistances([(self, chosen, noise)])[0]

    def _asked(self, chosen, noise):
        """Input and output volts that a call needs the current at: the noisy outputs, and the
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
        where = np.concatenate([picked, quiet, floor, floor])
        volts = np.concatenate([self.quiet_volts[picked] + shift, self.quiet_volts[quiet],
                                self.quiet_volts[floor] - NOISE_FLOOR_V, self.quiet_volts[floor] + NOISE_FLOOR_V])
        return self.input_volts[where], volts, (chosen, noise, large, picked, quiet, small, floor)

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
    for index, (secants, chosen, noise) in enumerate(requests):
        if not secants.stage.flat:
            found[index] = secant_values(*secants.arguments, secants.input_volts[chosen], secants.quiet_volts[chosen],
                                         np.asarray(noise, float))
            continue
        groups.setdefault(id(secants.stage), []).append(index)
    for members in groups.values():
        asked = [requests[index][0]._asked(*requests[index][1:]) for index in members]
        current = requests[members[0]][0].stage.into(np.concatenate([one[0] for one in asked]),
                                                     np.concatenate([one[1] for one in asked]))
        offset = 0
        for index, (inputs, _, bookkeeping) in zip(members, asked):
            found[index] = requests[index][0]._found(current[offset:offset + inputs.size], bookkeeping)
            offset += inputs.size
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
    if stage.flat:
        found = np.empty(times.size)
        away = ~near
        given = -stage.into(_along(input_wave, times[away]), output[away])
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            found[away] = to_go[away] / given
            bad = ~(np.isfinite(given) & (found[away] > 0))
        if bad.any():
            index = int(np.flatnonzero(away)[np.flatnonzero(bad)[0]])
            raise DriverError(f"the driver moves its output away from the rail at {times[index] * 1e12:.1f} ps")
        if near.any():
            found[near] = tangent.at(times[near])
        return found
    found = []
    for time, volts, going, close in zip(times, output, to_go, near):
        if close:
            found.append(float(tangent.at(time)))
            continue
        given = stage.given(stage.gates(float(input_wave(time))), float(volts))
        if not (np.isfinite(given) and going / given > 0):
            raise DriverError(f"the driver moves its output away from the rail at {time * 1e12:.1f} ps")
        found.append(going / given)
    return np.array(found)
