import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import lmfit
import numpy as np
from scipy import constants, optimize, special

from zelign import kit, spice

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
USED = ("nfet_01v8", "pfet_01v8_hvt")
PREFIX = "sky130_fd_pr__"
DECK = Path(__file__).resolve().parents[1] / "decks" / "iv_sweep.sp"
BUILD = Path(__file__).resolve().parents[1] / "build"

# SWEEP GRID
WIDTHS_UM = (0.42, 0.65, 1.0, 1.5, 2.0)
LENGTHS_UM = (0.15, 0.18, 0.25, 0.30)
REVERSE_BIAS_V = (0.0, 0.3, 0.6)
POINTS = 37

# FIT
REFERENCE_L_UM = 0.15
REFERENCE_W_UM = 1.0
FLOOR_A = 1e-7
FIT_CALLS = 3000

# Relative error above 1 uA and absolute below it, so that weak inversion does not pull the strong-inversion fit
FIT_FLOOR_A = 1e-6

# Bounds on the relative error of Id, (rms, worst), held by the devices that the cells use
ERROR_BOUNDS = {"above_floor": (0.15, 1.5), "above_threshold": (0.08, 0.6)}

# JOBS
SESSIONS = 2
THREAD_VARIABLES = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")

# STACK SOLVER
SOLVER_STEPS = 100
SOLVER_TOLERANCE_V = 1e-12


class DeviceError(RuntimeError):
    pass


def family(device):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise DeviceError(f"no fit for device {device!r}; the devices are {', '.join(DEVICES)}")
    return name


def polarity(device):
    """+1 for an NMOS, -1 for a PMOS, whose voltages and current the fit takes mirrored."""
    return -1 if family(device).startswith("pfet") else 1


def _corner(corner):
    return kit.corner(corner) if isinstance(corner, str) else corner


def conditions(corner):
    """Nominal supply and temperature of the corner, from the kit's Liberty header (library group attributes)."""
    facts = kit.liberty_facts(_corner(corner))
    return float(facts["nom_voltage"]), float(facts["nom_temperature"])


# SWEEPS

@dataclasses.dataclass(frozen=True)
class Sweep:
    """Source-referenced sweep points, mirrored for a PMOS (vsg, vsd, vsb and the current out of the drain)."""
    device: str
    vdd: float
    temp: float
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    w_um: np.ndarray
    l_um: np.ndarray
    current: np.ndarray


def deck(device, corner, vdd, temp):
    sign = polarity(device)
    return DECK.read_text().format(
        header=kit.header(_corner(corner), vdd, temp),
        model=PREFIX + family(device),
        width=f"{WIDTHS_UM[0]:g}", length=f"{LENGTHS_UM[0]:g}",
        widths=" ".join(f"{w:g}" for w in WIDTHS_UM),
        lengths=" ".join(f"{l:g}" for l in LENGTHS_UM),
        bulks=" ".join(f"{-sign * v:g}" for v in REVERSE_BIAS_V),
        limit=f"{sign * vdd:g}", step=f"{sign * vdd / (POINTS - 1):.10g}", sign=-sign)


def steps():
    return [(w, l, v) for w in WIDTHS_UM for l in LENGTHS_UM for v in REVERSE_BIAS_V]


def read_sweeps(device, log, folder, vdd, temp):
    """Sweep points from the session log and its wrdata files; DeviceError on anything missing or garbled."""
    folder = Path(folder)
    sign = polarity(device)
    planned = steps()
    echoed = re.findall(r"^sweep (\S+) width (\S+) length (\S+) bulk (\S+)\s*$", log, re.M)
    if len(echoed) != len(planned) or not re.search(rf"^sweeps done {len(planned)}\s*$", log, re.M):
        raise DeviceError(f"{folder}: the log shows {len(echoed)} of {len(planned)} sweeps")
    grid = np.arange(POINTS) * vdd / (POINTS - 1)
    drain_grid, gate_grid = np.tile(grid, POINTS), np.repeat(grid, POINTS)
    columns = {key: [] for key in ("vgs", "vds", "vbs", "w_um", "l_um", "current")}
    for number, (line, (w, l, reverse)) in enumerate(zip(echoed, planned), start=1):
        try:
            step, width, length, bulk = int(line[0]), float(line[1]), float(line[2]), float(line[3])
        except ValueError:
            raise DeviceError(f"{folder}: garbled sweep line {' '.join(line)}") from None
        if (step, width, length, -sign * bulk) != (number, w, l, reverse):
            raise DeviceError(f"{folder}: sweep {number} is {' '.join(line)}, expected w={w} l={l} reverse bias {reverse}")
        table = _table(folder / f"sweep{number}")
        drain, gate, current = sign * table[:, 0], sign * table[:, 1], table[:, 3]
        if not (np.allclose(drain, drain_grid, atol=1e-6) and np.allclose(gate, gate_grid, atol=1e-6)
                and np.array_equal(table[:, 0], table[:, 2])):
            raise DeviceError(f"{folder}/sweep{number}: voltages are not the planned grid")
        columns["vgs"].append(gate)
        columns["vds"].append(drain)
        columns["vbs"].append(np.full(len(table), -reverse))
        columns["w_um"].append(np.full(len(table), w))
        columns["l_um"].append(np.full(len(table), l))
        columns["current"].append(current)
    return Sweep(family(device), vdd, temp, **{key: np.concatenate(value) for key, value in columns.items()})


def _table(path):
    if not path.exists():
        raise DeviceError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DeviceError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(row) != 4 or not all(np.isfinite(row)):
            raise DeviceError(f"{path}:{number}: expected four finite numbers, got '{line.strip()}'")
        rows.append(row)
    if len(rows) != POINTS * POINTS:
        raise DeviceError(f"{path}: {len(rows)} rows, expected {POINTS * POINTS}")
    return np.array(rows)


def sweep(device, corner, folder):
    """One ngspice session through every width, length and body bias of a device."""
    vdd, temp = conditions(corner)
    folder = Path(folder)
    for old in folder.glob("sweep*"):
        old.unlink()
    log = spice.run(deck(device, corner, vdd, temp), folder, "iv_sweep")
    return read_sweeps(device, log, folder, vdd, temp)


# ALPHA-POWER LAW

START = {
    "vth0": (0.6, 0.1, 1.5), "vth_l": (0.0, -0.5, 0.5), "vth_l2": (0.0, -0.5, 0.5),
    "vth_w": (0.0, -0.5, 0.5), "vth_wl": (0.0, -0.5, 0.5),
    "gamma": (0.3, 0.0, 2.0), "phi": (0.8, 0.3, 1.5),
    "eta0": (0.02, 0.0, 0.5), "eta_l": (1.0, 0.0, 4.0),
    "k": (3e-4, 1e-6, 1e-2), "dw_um": (0.0, -0.2, 0.3), "beta_l": (1.0, 0.0, 2.0),
    "alpha0": (1.3, 0.8, 2.5), "alpha_l": (0.0, -1.0, 1.0),
    "kv": (0.8, 0.05, 5.0), "v_l": (0.0, -1.0, 2.0),
    "lam0": (0.1, 1e-4, 2.0), "lam_l": (1.0, 0.0, 4.0),
    "m": (2.0, 0.8, 8.0), "n": (1.5, 1.0, 4.0),
}


def _terms(p, vt, vgs, vds, vbs, w_um, l_um, derivatives=True):
    """Current, its derivatives gm, gds and gmb, and the threshold of the law, as arrays that broadcast.

    Without derivatives gm, gds and gmb are None, which saves about a third of the time.
    """
    vgs, vds, vbs, w_um, l_um = (np.asarray(v, float) for v in (vgs, vds, vbs, w_um, l_um))
    if (vds < 0).any():
        raise ValueError("vds must not be negative; take the terminal at the lower voltage as the source")
    scale = l_um / REFERENCE_L_UM

    # Body term, continued on its tangent into forward bias
    reverse = -vbs
    knee = -p["phi"] / 2
    bent = np.maximum(reverse, knee)
    body = np.sqrt(p["phi"] + bent) - np.sqrt(p["phi"]) + (reverse - bent) / (2 * np.sqrt(p["phi"] + knee))

    eta = p["eta0"] * scale ** -p["eta_l"]
    short = 1 / scale - 1
    narrow = REFERENCE_W_UM / w_um - 1
    vth = (p["vth0"] + p["vth_l"] * short + p["vth_l2"] * short ** 2 + p["vth_w"] * narrow
           + p["vth_wl"] * narrow * short + p["gamma"] * body - eta * vds)

    # Overdrive through a softplus so that weak inversion keeps a small positive current
    swing = p["n"] * vt
    u = (vgs - vth) / swing
    overdrive = swing * np.logaddexp(0, u)

    alpha = p["alpha0"] + p["alpha_l"] * (scale - 1)
    saturated = p["k"] * (w_um - p["dw_um"]) * scale ** -p["beta_l"] * overdrive ** alpha
    vdsat = p["kv"] * scale ** p["v_l"] * overdrive ** (alpha / 2)
    lam = p["lam0"] * scale ** -p["lam_l"]

    # Blend of the linear and saturated regions, x / (1 + x^m)^(1/m)
    x = vds / vdsat
    q = 1 + x ** p["m"]
    blend = x * q ** (-1 / p["m"])
    modulation = 1 + lam * vds

    current = saturated * blend * modulation
    if not derivatives:
        return current, None, None, None, vth
    body_slope = 1 / (2 * np.sqrt(p["phi"] + bent))
    opening = special.expit(u)
    blend_slope = q ** (-1 / p["m"] - 1)
    by_overdrive = modulation * saturated * alpha / overdrive * (blend - x * blend_slope / 2)
    gm = by_overdrive * opening
    gds = saturated * (blend_slope * modulation / vdsat + blend * lam) + gm * eta
    gmb = gm * p["gamma"] * body_slope
    return current, gm, gds, gmb, vth


@dataclasses.dataclass(frozen=True)
class Sized:
    """The law of one device size with its size terms found once, for evaluations on many samples."""
    phi: float
    root: float
    knee: float
    bend: float
    eta: float
    threshold: float
    gamma: float
    swing: float
    alpha: float
    gain: float
    saturation: float
    lam: float
    m: float

    def current(self, vgs, vds, vbs):
        """_terms' current for vgs, vds (not negative) and vbs arrays.

        Each power of a sample is taken as exp(b log a), since numpy's power takes one scalar call an
        element and costs four times the vector exp and log here. It agrees with _terms to 1e-13.
        """
        vbs = np.asarray(vbs, float)
        threshold = self.threshold - self.eta * vds

        # Body term, zero without body bias, which most samples of a stage tied to its rails have
        if vbs.any():
            reverse = -vbs
            bent = np.maximum(reverse, self.knee)
            threshold = threshold + self.gamma * (np.sqrt(self.phi + bent) - self.root + (reverse - bent) / self.bend)

        u = (vgs - threshold) / self.swing
        logarithm = np.log(self.swing * (np.maximum(u, 0.0) + np.log1p(np.exp(-np.abs(u)))))
        with np.errstate(divide="ignore"):
            x = np.log(vds) - np.log(self.saturation) - self.alpha / 2 * logarithm
        blended = self.alpha * logarithm + x - np.log1p(np.exp(self.m * x)) / self.m
        return self.gain * np.exp(blended) * (1 + self.lam * vds)


def sized(p, vt, w_um, l_um):
    """Sized law of one device from the parameters of its type."""
    scale = l_um / REFERENCE_L_UM
    short = 1 / scale - 1
    narrow = REFERENCE_W_UM / w_um - 1
    return Sized(phi=p["phi"], root=np.sqrt(p["phi"]), knee=-p["phi"] / 2, bend=2 * np.sqrt(p["phi"] - p["phi"] / 2),
                 eta=p["eta0"] * scale ** -p["eta_l"],
                 threshold=(p["vth0"] + p["vth_l"] * short + p["vth_l2"] * short ** 2 + p["vth_w"] * narrow
                            + p["vth_wl"] * narrow * short),
                 gamma=p["gamma"], swing=p["n"] * vt, alpha=p["alpha0"] + p["alpha_l"] * (scale - 1),
                 gain=p["k"] * (w_um - p["dw_um"]) * scale ** -p["beta_l"], saturation=p["kv"] * scale ** p["v_l"],
                 lam=p["lam0"] * scale ** -p["lam_l"], m=p["m"])


def thermal_voltage(temp):
    return constants.k * (temp + constants.zero_Celsius) / constants.e


@dataclasses.dataclass(frozen=True)
class Model:
    """Fitted alpha-power law of one device type.

    Voltages are taken from the source and mirrored for a PMOS: pass vsg, vsd and vsb where an NMOS
    takes vgs, vds and vbs, and get the magnitude of the drain current. Reverse body bias is a
    negative vbs (vsb) for both types. Widths and lengths are in um, as in the netlists.
    """
    device: str
    parameters: dict
    temp: float
    vdd: float

    @property
    def vt(self):
        return thermal_voltage(self.temp)

    def current(self, vgs, vds, vbs, w_um, l_um):
        return _terms(self.parameters, self.vt, vgs, vds, vbs, w_um, l_um, derivatives=False)[0]

    def output_conductance(self, vgs, vds, vbs, w_um, l_um):
        """dI/dVds at the instantaneous bias, analytic."""
        return _terms(self.parameters, self.vt, vgs, vds, vbs, w_um, l_um)[2]

    def derivatives(self, vgs, vds, vbs, w_um, l_um):
        """(current, gm, gds, gmb) at the bias."""
        return _terms(self.parameters, self.vt, vgs, vds, vbs, w_um, l_um)[:4]

    def sized(self, w_um, l_um):
        return sized(self.parameters, self.vt, w_um, l_um)

    def threshold(self, vds, vbs, w_um, l_um):
        return _terms(self.parameters, self.vt, 0.0, vds, vbs, w_um, l_um, derivatives=False)[4]


# FIT

def fit(device, data):
    """Fit the law to a Sweep with lmfit; (Model, report) where the report holds the fit errors."""
    vt = thermal_voltage(data.temp)
    values = np.asarray(data.current, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DeviceError(f"{device}: sweep data are empty or not finite")
    weight = 1 / np.maximum(np.abs(values), FIT_FLOOR_A)
    bias = (data.vgs, data.vds, data.vbs, data.w_um, data.l_um)

    params = lmfit.Parameters()
    for name, (start, low, high) in START.items():
        params.add(name, value=start, min=low, max=high)

    def residual(trial):
        found = _terms(trial.valuesdict(), vt, *bias, derivatives=False)[0]
        return (found - values) * weight

    result = lmfit.minimize(residual, params, method="least_squares", max_nfev=FIT_CALLS)
    parameters = {name: float(result.params[name].value) for name in START}
    if not all(np.isfinite(list(parameters.values()))):
        raise DeviceError(f"{device}: the fit gave parameters that are not finite")
    model = Model(family(device), parameters, data.temp, data.vdd)
    report = {"calls": int(result.nfev), "calls_allowed": FIT_CALLS, "converged": bool(result.success),
              "message": str(result.message), **errors(model, data)}
    return model, report


def errors(model, data):
    """Relative error of Id over the points above FLOOR_A, and over those of them with vgs above Vth."""
    found, *_, vth = _terms(model.parameters, model.vt, data.vgs, data.vds, data.vbs, data.w_um, data.l_um,
                            derivatives=False)
    above = data.current > FLOOR_A
    if not np.any(above):
        raise DeviceError(f"{model.device}: no sweep point carries more than {FLOOR_A:g} A")
    relative = (found - data.current) / np.where(above, data.current, 1.0)
    report = {"floor_a": FLOOR_A}
    for name, mask in (("above_floor", above), ("above_threshold", above & (data.vgs > vth))):
        picked = np.abs(relative[mask])
        worst = int(np.flatnonzero(mask)[np.argmax(picked)])
        report[name] = {"points": int(mask.sum()), "rms": float(np.sqrt(np.mean(picked ** 2))),
                        "worst": float(picked.max()),
                        "worst_at": {"vgs": float(data.vgs[worst]), "vds": float(data.vds[worst]),
                                     "vbs": float(data.vbs[worst]), "w_um": float(data.w_um[worst]),
                                     "l_um": float(data.l_um[worst])}}
    return report


def check(device, report):
    """DeviceError when a fit error of a used device is past its bound."""
    if family(device) not in USED:
        return
    past = []
    for region, (rms, worst) in ERROR_BOUNDS.items():
        found = report[region]
        if not (found["rms"] <= rms and found["worst"] <= worst):
            past.append(f"{region} rms {found['rms']:.4f} (bound {rms}), worst {found['worst']:.4f} (bound {worst})")
    if past:
        raise DeviceError(f"{device}: fit error past its bound: {'; '.join(past)}")


def store(model, report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = {"device": model.device, "vdd": model.vdd, "temp": model.temp, "parameters": model.parameters,
               "range": {"w_um": [min(WIDTHS_UM), max(WIDTHS_UM)], "l_um": [min(LENGTHS_UM), max(LENGTHS_UM)],
                         "reverse_bias_v": [min(REVERSE_BIAS_V), max(REVERSE_BIAS_V)]},
               "fit": report}
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(content, indent=1))
    temporary.replace(path)


def load(corner, device, build=BUILD):
    name = _corner(corner).name
    path = Path(build) / name / "devices" / f"{family(device)}.json"
    if not path.exists():
        raise DeviceError(f"{path} does not exist; run the devices stage for {name}")
    try:
        content = json.loads(path.read_text())
        parameters = {key: float(content["parameters"][key]) for key in START}
        return Model(content["device"], parameters, float(content["temp"]), float(content["vdd"]))
    except (ValueError, KeyError, TypeError) as error:
        raise DeviceError(f"{path}: cannot read the fit ({error})") from None


# STACKS

@dataclasses.dataclass(frozen=True)
class Stack:
    current: float
    conductance: float
    nodes: tuple


def stack(model, sizes, gates, drain, bulk=0.0):
    """Series stack from the rail (bottom source) to a drain voltage, inner nodes solved.

    sizes are (w_um, l_um) from the rail up, with one gate voltage each. Voltages are measured from
    the rail and mirrored for a PMOS (VPWR - v). bulk is the bulk voltage on the same scale.
    Returns the current, dI/dV at the drain and the voltages of the inner nodes from the rail up.
    """
    if len(sizes) != len(gates) or not sizes:
        raise DeviceError("a stack needs one gate voltage for each of its devices")
    if drain < 0:
        raise DeviceError("the stack's drain must not be below its rail")
    top = model.current(gates[0], drain, bulk, *sizes[0])

    def climb(current):
        """Node voltages that carry `current`, and the voltage still missing at the top (0 when solved)."""
        nodes, source = [], 0.0
        for (w_um, l_um), gate in zip(sizes, gates):
            room = drain - source
            at_room = model.current(gate - source, room, bulk - source, w_um, l_um)
            if at_room < current:
                conductance = model.output_conductance(gate - source, room, bulk - source, w_um, l_um)
                return nodes, (current - at_room) / conductance
            vds = optimize.brentq(lambda v: model.current(gate - source, v, bulk - source, w_um, l_um) - current,
                                  0.0, room, xtol=SOLVER_TOLERANCE_V, maxiter=SOLVER_STEPS)
            source += vds
            nodes.append(source)
        return nodes, nodes[-1] - drain

    if len(sizes) == 1 or top <= 0:
        current, nodes = float(top), [0.0] * (len(sizes) - 1) + [drain]
    else:
        try:
            current = optimize.brentq(lambda i: climb(i)[1], 0.0, float(top), xtol=1e-18, rtol=1e-13,
                                      maxiter=SOLVER_STEPS)
        except (RuntimeError, ValueError) as error:
            raise DeviceError(f"the stack did not solve: {error}") from None
        # The root may lie a hair past the top device's reach, so the top node is the drain itself
        nodes = climb(current)[0][:len(sizes) - 1]
        if len(nodes) != len(sizes) - 1:
            raise DeviceError("the stack did not solve to its drain voltage")
        nodes.append(drain)

    # dV at each node for a unit current step, from the rail up
    rise, source = 0.0, 0.0
    for (w_um, l_um), gate, node in zip(sizes, gates, nodes):
        _, gm, gds, gmb = model.derivatives(gate - source, node - source, bulk - source, w_um, l_um)
        rise = rise + (1.0 + (gm + gmb) * rise) / gds
        source = node
    return Stack(float(current), float(1.0 / rise), tuple(float(v) for v in nodes[:-1]))


def parallel(model, branches, drain, bulk=0.0):
    """Stacks between the same rail and drain; currents and conductances add. branches: [(sizes, gates)]."""
    solved = [stack(model, sizes, gates, drain, bulk) for sizes, gates in branches]
    return Stack(sum(s.current for s in solved), sum(s.conductance for s in solved), ())


# STAGE

def make(device, corner, folder):
    """Sweep and fit one device into folder/DEVICE.json; the fit report."""
    folder = Path(folder)
    target = folder / f"{family(device)}.json"
    target.unlink(missing_ok=True)
    model, report = fit(device, sweep(device, corner, folder / family(device)))
    check(device, report)
    store(model, report, target)
    return report


def _make_apart(device, corner, folder):
    """make() in a fresh Python with one BLAS thread; the fit's least-squares steps would take every core."""
    environment = os.environ | {name: "1" for name in THREAD_VARIABLES}
    done = subprocess.run([sys.executable, "-m", "zelign.devices", device, corner, str(folder)], env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or ["no message"]
        raise DeviceError(f"{device}: sweep and fit failed: {lines[-1]}")
    return json.loads((Path(folder) / f"{family(device)}.json").read_text())["fit"]


def run(corner, build=BUILD, sessions=SESSIONS, names=DEVICES):
    """The devices stage: {device: fit report}, at most `sessions` ngspice sessions at once."""
    corner = _corner(corner)
    folder = Path(build) / corner.name / "devices"
    with concurrent.futures.ThreadPoolExecutor(max_workers=sessions) as pool:
        futures = {device: pool.submit(_make_apart, device, corner.name, folder) for device in names}
        return {device: future.result() for device, future in futures.items()}


if __name__ == "__main__":
    make(*sys.argv[1:4])
