import dataclasses
import re
from pathlib import Path

import numpy as np
from scipy import optimize

POINTS = 41
LEAST_VALID = 12
STEP_V = 1e-3
SOLVER_CALLS = 200
NOISE_FLOOR_V = 1e-3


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
        return re.sub(r"^sky130_fd_pr__", "", self.model)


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

class PullNetwork:
    """Devices between the output and one rail, with inner nodes solved by Kirchhoff's current law."""

    def __init__(self, devices, output, rail, rail_volts, models):
        self.devices, self.output, self.rail, self.rail_volts, self.models = devices, output, rail, rail_volts, models
        nets = {net for device in devices for net in (device.drain, device.source)}
        self.inner = sorted(nets - {output, rail})
        self.guess = None

    def _currents(self, volts, gates):
        """Current of each device from drain to source, in amperes, signed; voltages may be arrays."""
        found = []
        for device in self.devices:
            drain, source = np.asarray(volts[device.drain], float), np.asarray(volts[device.source], float)
            gate, bulk = gates[device.gate], volts[device.bulk]
            model = self.models[device.family]
            low, high = np.minimum(drain, source), np.maximum(drain, source)
            if device.kind == "n":
                magnitude = model.current(gate - low, high - low, bulk - low, device.w_um, device.l_um)
                found.append(np.where(drain >= source, magnitude, -magnitude))
            else:
                magnitude = model.current(high - gate, high - low, high - bulk, device.w_um, device.l_um)
                found.append(np.where(drain <= source, -magnitude, magnitude))
        return np.array(found, float)

    def current(self, out_volts, gates, bulks):
        """Current into the network at the output node, with the inner nodes solved."""
        volts = dict(bulks) | {self.output: out_volts, self.rail: self.rail_volts}

        def balance(inner):
            volts.update(zip(self.inner, inner))
            currents = self._currents(volts, gates)
            return [sum(current * ((device.drain == node) - (device.source == node))
                        for current, device in zip(currents, self.devices)) for node in self.inner]

        if self.inner:
            start = self.guess if self.guess is not None else np.full(len(self.inner), (out_volts + self.rail_volts) / 2)
            solved = optimize.root(balance, start, method="hybr", options={"maxfev": SOLVER_CALLS, "xtol": 1e-9})
            if not solved.success:
                raise DriverError(f"inner nodes {self.inner} did not solve: {solved.message}")
            self.guess = solved.x
            volts.update(zip(self.inner, solved.x))
        currents = self._currents(volts, gates)
        return sum(current * ((device.drain == self.output) - (device.source == self.output))
                   for current, device in zip(currents, self.devices))

    def conductance(self, out_volts, gates, bulks):
        """dI/dV at the output node, by a central difference of the solved network."""
        ahead = self.current(out_volts + STEP_V, gates, bulks)
        behind = self.current(out_volts - STEP_V, gates, bulks)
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

    def at(self, times):
        times = np.asarray(times, float)
        inside = np.polyval(self.coefficients, np.clip(times, self.start, self.end) * 1e9)
        found = np.array(self.samples)
        outside = np.interp(times, found[:, 0], found[:, 1])
        return np.where((times >= self.start) & (times <= self.end), inside, outside)


def _stage(cell_devices, models, vdd, switching, levels):
    down, up = conducting(cell_devices, levels, "Y", switching)
    bulks = {"VGND": 0.0, "VNB": 0.0, "VPWR": vdd, "VPB": vdd}
    return PullNetwork(down, "Y", "VGND", 0.0, models), PullNetwork(up, "Y", "VPWR", vdd, models), bulks


def holding_resistance(cell_devices, models, vdd, switching, levels, input_volts, output_volts):
    """Output resistance R_N parallel R_P at one bias of input and output, the holding resistance at the rails."""
    pull_down, pull_up, bulks = _stage(cell_devices, models, vdd, switching, levels)
    gates = {pin: vdd * level for pin, level in levels.items()} | {switching: input_volts}
    conductance = pull_down.conductance(output_volts, gates, bulks) + pull_up.conductance(output_volts, gates, bulks)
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
    pull_down, pull_up, bulks = _stage(cell_devices, models, vdd, switching, levels)
    inside = np.linspace(region[0], region[1], POINTS)
    spread = np.linspace(span[0], span[1], outside)
    before, after = spread[spread < region[0]], spread[spread > region[1]]
    samples = []
    for time in np.concatenate([before, inside, after]):
        gates = {pin: vdd * level for pin, level in levels.items()} | {switching: float(input_wave(time))}
        out = float(output_wave(time))
        try:
            conductance = pull_down.conductance(out, gates, bulks) + pull_up.conductance(out, gates, bulks)
        except DriverError:
            continue
        if np.isfinite(conductance) and conductance > 0:
            samples.append((float(time), 1.0 / conductance))
    found = np.array(samples) if samples else np.zeros((0, 2))
    fitted_points = found[(found[:, 0] >= region[0]) & (found[:, 0] <= region[1])] if samples else found
    if len(fitted_points) < LEAST_VALID:
        raise DriverError(f"only {len(fitted_points)} of {POINTS} points of region B give a finite positive R_D")
    coefficients = np.polyfit(fitted_points[:, 0] * 1e9, fitted_points[:, 1], 2)
    fitted = np.polyval(coefficients, fitted_points[:, 0] * 1e9)
    residual = float(np.sqrt(np.mean((fitted - fitted_points[:, 1]) ** 2)) / np.mean(fitted_points[:, 1]))
    return Resistance(tuple(coefficients), float(region[0]), float(region[1]), residual, len(fitted_points), samples)


@dataclasses.dataclass
class Sampled:
    """A resistance given at sample times, linear between them and held beyond them."""
    times: np.ndarray
    values: np.ndarray

    def at(self, times):
        return np.interp(times, self.times, self.values)


def secant_resistance(cell_devices, models, vdd, switching, levels, input_wave, quiet_wave, noise, times):
    """Resistance that the driver shows to the noise on its output, sample by sample.

    It is the noise voltage over the current change that it causes, between the noise-free and the
    noisy output at the same input. Where the noise is under NOISE_FLOOR_V it is the device's own
    tangent, a central difference over the floor, which is the output resistance of Section 4.3 of
    "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk". Taking the
    fitted R_D(T_X) there instead made the resistance jump by the fit's residual wherever the noise
    crossed the floor, and step 6 then never settled.
    """
    pull_down, pull_up, bulks = _stage(cell_devices, models, vdd, switching, levels)
    if not pull_down.inner and not pull_up.inner:
        return Sampled(np.asarray(times, float), _secant_at_once(pull_down, pull_up, bulks, vdd, switching, levels,
                                                                 input_wave, quiet_wave, noise, times))
    found = []
    for time, shift in zip(times, noise):
        gates = {pin: vdd * level for pin, level in levels.items()} | {switching: float(input_wave(time))}
        quiet = float(quiet_wave(time))
        low, high = (quiet - NOISE_FLOOR_V, quiet + NOISE_FLOOR_V) if abs(shift) < NOISE_FLOOR_V else (quiet,
                                                                                                      quiet + shift)
        change = sum(network.current(high, gates, bulks) - network.current(low, gates, bulks)
                     for network in (pull_down, pull_up))
        if not (np.isfinite(change) and change / (high - low) > 0):
            raise DriverError(f"the driver gives no positive resistance to {shift:.3f} V of noise at "
                              f"{time * 1e12:.1f} ps")
        found.append((high - low) / change)
    return Sampled(np.asarray(times, float), np.array(found))


def _stage_current(pull_down, pull_up, bulks, gates, out):
    """Current into an output stage without inner nodes, all samples in one array."""
    volts = dict(bulks) | {"Y": out}
    return sum(np.asarray(network._currents(volts | {network.rail: network.rail_volts}, gates)).T @
               np.array([(device.drain == "Y") - (device.source == "Y") for device in network.devices], float)
               for network in (pull_down, pull_up))


def _secant_at_once(pull_down, pull_up, bulks, vdd, switching, levels, input_wave, quiet_wave, noise, times):
    """secant_resistance for an output stage without inner nodes, all samples in one array."""
    times, noise = np.asarray(times, float), np.asarray(noise, float)
    gates = {pin: vdd * level for pin, level in levels.items()} | {switching: np.asarray(input_wave(times), float)}
    quiet = np.asarray(quiet_wave(times), float)
    small = np.abs(noise) < NOISE_FLOOR_V
    low = np.where(small, quiet - NOISE_FLOOR_V, quiet)
    high = np.where(small, quiet + NOISE_FLOOR_V, quiet + noise)
    change = (_stage_current(pull_down, pull_up, bulks, gates, high)
              - _stage_current(pull_down, pull_up, bulks, gates, low))
    shift = high - low
    bad = ~(np.isfinite(change) & (change * shift > 0))
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise DriverError(f"the driver gives no positive resistance to {noise[index]:.3f} V of noise at "
                          f"{times[index] * 1e12:.1f} ps")
    return shift / change



def rail_resistance(cell_devices, models, vdd, switching, levels, input_wave, output, times, final, tangent):
    """Large-signal resistance from the output to the rail it is heading for, sample by sample.

    It is the voltage still to go over the current that the driver gives at that output. Within
    NOISE_FLOOR_V of the rail it is the tangent resistance, which is the same there.
    """
    pull_down, pull_up, bulks = _stage(cell_devices, models, vdd, switching, levels)
    found = []
    for time, volts in zip(times, output):
        to_go = final - volts
        if abs(to_go) < NOISE_FLOOR_V:
            found.append(float(tangent.at(time)))
            continue
        gates = {pin: vdd * level for pin, level in levels.items()} | {switching: float(input_wave(time))}
        given = -sum(network.current(float(volts), gates, bulks) for network in (pull_down, pull_up))
        if not (np.isfinite(given) and to_go / given > 0):
            raise DriverError(f"the driver moves its output away from the rail at {time * 1e12:.1f} ps")
        found.append(to_go / given)
    return np.array(found)
