import dataclasses
import math

import numpy as np

from zelign.estimate import kernel

class ResponseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class LinearSystem:
    """C dv/dt + G v = B u(t) + D du/dt, observed as output v + feedthrough u."""
    G: np.ndarray
    C: np.ndarray
    B: np.ndarray
    output: np.ndarray
    feedthrough: np.ndarray
    D: np.ndarray | None = None


# SOURCES

def _pwl(source):
    """Breakpoint times, values and slope changes of a PWL that is flat before and after its breakpoints."""
    try:
        times, values = (np.asarray(part, dtype=float) for part in source)
    except (TypeError, ValueError) as error:
        raise ResponseError(f"source {source!r} is not a pair of breakpoint times and values") from error
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise ResponseError("a source needs equal, non-empty lists of breakpoint times and values")
    steps = times[1:] - times[:-1]
    if not (steps > 0).all():
        raise ResponseError("source breakpoint times are not strictly increasing")
    slopes = np.zeros(times.size + 1)
    slopes[1:-1] = (values[1:] - values[:-1]) / steps
    kinks = slopes[1:] - slopes[:-1]
    if not (np.isfinite(kinks).all() and np.isfinite(values[0]) and np.isfinite(times).all()):
        raise ResponseError("a source breakpoint is not finite")
    return times, values, kinks


def _times(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ResponseError("times are not a non-empty list of finite values")
    return times


# CLOSED FORMS

def _modes(G, C):
    """Rates and C-orthonormal mode shapes of C dv/dt + G v = 0."""
    if len(G) == 2:
        found = _modes_of_two(G, C)
        if found is not None:
            return found
    if np.abs(C - C.T).max() > 1e-12 * np.abs(C).max() or np.abs(G - G.T).max() > 1e-12 * np.abs(G).max():
        raise ResponseError("G or C is not symmetric, so the system is not an RC network")
    try:
        lower = np.linalg.cholesky(C)
    except np.linalg.LinAlgError as error:
        raise ResponseError("C is singular or not positive definite") from error
    inverse = np.linalg.inv(lower)
    rates, rotation = np.linalg.eigh(inverse @ G @ inverse.T)
    if not rates[0] > 1e-12 * rates[-1]:
        raise ResponseError("G is singular, so the initial DC state is not defined")
    return rates, inverse.T @ rotation


def _modes_of_two(G, C):
    """Closed form of _modes for the reduced models, which the estimator solves many times.

    None for a pair of nearly equal rates, whose shapes the closed form cannot separate.
    """
    (g11, g12), (g21, g22) = G.tolist()
    (c11, c12), (c21, c22) = C.tolist()
    if g12 != g21 or c12 != c21:
        raise ResponseError("G or C is not symmetric, so the system is not an RC network")
    if not (c11 > 0 and c11 * c22 - c12**2 > 1e-12 * c11 * c22):
        raise ResponseError("C is singular or not positive definite")

    # det(G - rate C) = a rate^2 + b rate + c, with the slow root taken without cancellation
    a = c11 * c22 - c12**2
    b = 2 * g12 * c12 - g11 * c22 - g22 * c11
    c = g11 * g22 - g12**2
    root = math.sqrt(max(b * b - 4 * a * c, 0.0))
    if not root > 1e-6 * abs(b):
        return None
    fast = (-b + root) / (2 * a)
    if not (fast > 0 and c > 1e-12 * fast**2 * a):
        raise ResponseError("G is singular, so the initial DC state is not defined")
    rates = (c / (a * fast), fast)

    shapes = []
    for rate in rates:
        first = (rate * c12 - g12, g11 - rate * c11)
        second = (g22 - rate * c22, rate * c12 - g12)
        x, y = first if abs(first[0]) + abs(first[1]) >= abs(second[0]) + abs(second[1]) else second
        norm = math.sqrt(c11 * x * x + 2 * c12 * x * y + c22 * y * y)
        shapes.append((x / norm, y / norm))
    return np.array(rates), np.array(shapes).T


def _solve(system, sources, times):
    G, C, B = (np.asarray(matrix, dtype=float) for matrix in (system.G, system.C, system.B))
    size = G.shape[0]
    if G.shape != (size, size) or C.shape != (size, size) or B.ndim != 2 or B.shape[0] != size:
        raise ResponseError(f"G {G.shape}, C {C.shape} and B {B.shape} do not fit together")
    output = np.asarray(system.output, dtype=float)
    feedthrough = np.asarray(system.feedthrough, dtype=float)
    count = B.shape[1]
    if output.ndim != 2 or output.shape[1] != size or feedthrough.shape != (output.shape[0], count):
        raise ResponseError("output or feedthrough do not fit the system")
    if system.D is not None and np.shape(system.D) != B.shape:
        raise ResponseError("D does not fit the system")
    if len(sources) != count:
        raise ResponseError(f"{len(sources)} sources given for a system of {count}")
    times = _times(times)

    rates, shapes = _modes(G, C)
    into_modes = shapes.T @ B
    observed = output @ shapes
    rate = rates[:, None, None]

    # Each mode is solved from point to point of each source and its times, in ascending time
    order = None if np.all(times[1:] >= times[:-1]) else np.argsort(times, kind="stable")
    ascending = times if order is None else np.ascontiguousarray(times[order])
    modes = np.zeros((size, times.size))
    direct = np.zeros((output.shape[0], times.size))
    for index, source in enumerate(sources):
        breakpoints, values, _ = _pwl(source)
        rate_into = (np.zeros(size) if system.D is None
                     else shapes.T @ np.asarray(system.D, dtype=float)[:, index])
        kernel.pwl_modes(ascending, np.ascontiguousarray(rates, float), np.ascontiguousarray(into_modes[:, index]),
                         np.ascontiguousarray(rate_into, float), np.ascontiguousarray(breakpoints),
                         np.ascontiguousarray(values), modes)
        if feedthrough[:, index].any():
            direct += feedthrough[:, index, None] * np.interp(ascending, breakpoints, values)[None, :]

    # Restore the caller's order after the product, since OpenBLAS on AVX-512 rounds a column by its place
    found = observed @ modes + direct
    if order is not None:
        found[:, order] = found.copy()
    if not np.all(np.isfinite(found)):
        raise ResponseError("the response is not finite, so a system matrix or source is not")
    return found


def response(system, sources, times):
    """Outputs of a LinearSystem (rows of system.output) at `times`, one PWL source per column of B.

    A source is (breakpoint times, values), constant outside them, and the state starts at the DC
    solution of the first values.
    """
    return _solve(system, sources, times)


def model_response(model, r_term, sources, times, r_source=0.0):
    """V_X of a reduced model with its held port terminated by r_term; one source at the driven port."""
    return _solve(model.system(r_term, r_source), sources, times)[0]


# FULL NETWORKS

def network_system(G, C, sources, terminations):
    """LinearSystem of an MNA network whose outputs are all of its node voltages.

    sources: (node, r_source) for each source, in source order; r_source 0 makes an ideal source.
    terminations: {node: resistance to ground}.
    """
    G = np.array(G, dtype=float)
    C = np.array(C, dtype=float)
    size = G.shape[0]
    if G.shape != (size, size) or C.shape != (size, size):
        raise ResponseError(f"G {G.shape} and C {C.shape} are not square matrices of one size")
    nodes = [node for node, _ in sources] + list(terminations)
    if any(not isinstance(node, (int, np.integer)) or not 0 <= node < size for node in nodes):
        raise ResponseError(f"a source or termination node is outside nodes 0 to {size - 1}")
    if len(set(node for node, _ in sources)) != len(sources):
        raise ResponseError("two sources drive one node")
    for resistance in [r for _, r in sources] + list(terminations.values()):
        if not (np.isfinite(resistance) and resistance >= 0):
            raise ResponseError(f"resistance {resistance!r} is not usable")
    if any(resistance == 0 for resistance in terminations.values()):
        raise ResponseError("a termination of 0 Ohm")

    for node, resistance in terminations.items():
        G[node, node] += 1.0 / resistance
    B = np.zeros((size, len(sources)))
    for index, (node, resistance) in enumerate(sources):
        if resistance > 0:
            G[node, node] += 1.0 / resistance
            B[node, index] = 1.0 / resistance

    # Ideal sources leave the state, their couplings move to B and D
    ideal = {node: index for index, (node, resistance) in enumerate(sources) if resistance == 0}
    state = [node for node in range(size) if node not in ideal]
    D = np.zeros((len(state), len(sources)))
    for node, index in ideal.items():
        B[state, index] = -G[state, node]
        D[:, index] = -C[state, node]
    output = np.zeros((size, len(state)))
    output[state, np.arange(len(state))] = 1.0
    feedthrough = np.zeros((size, len(sources)))
    for node, index in ideal.items():
        feedthrough[node, index] = 1.0
    return LinearSystem(G=G[np.ix_(state, state)], C=C[np.ix_(state, state)], B=B[state], output=output,
                        feedthrough=feedthrough, D=D if ideal else None)


# CROSSINGS

def crossing(times, values, level, which="first"):
    """Time at which `values` crosses `level`, by linear interpolation between samples.

    A crossing is a step from one side of the level to it or past it. which is "first" or "last".
    """
    if which not in ("first", "last"):
        raise ValueError(f"which = {which!r} is not 'first' or 'last'")
    times = _times(times)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or times.size < 2:
        raise ResponseError("times and values need equal lengths of at least two samples")
    if not np.all(np.isfinite(values)) or not np.isfinite(level):
        raise ResponseError("a value or the level is not finite")
    if np.any(np.diff(times) <= 0):
        raise ResponseError("times are not strictly increasing")

    offset = values - level
    before, after = offset[:-1], offset[1:]
    found = np.flatnonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))
    if found.size == 0:
        raise ResponseError(f"no crossing of {level:g} between {times[0]:g} and {times[-1]:g}")
    index = found[0] if which == "first" else found[-1]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def crossings(times, values, level, starts, which="first"):
    """crossing() of each segment of samples joined end to end, segments beginning at `starts`."""
    if which not in ("first", "last"):
        raise ValueError(f"which = {which!r} is not 'first' or 'last'")
    times = _times(times)
    values = np.asarray(values, dtype=float)
    starts = np.asarray(starts, dtype=int)
    if values.shape != times.shape or not np.all(np.isfinite(values)) or not np.isfinite(level):
        raise ResponseError("times and values need equal lengths, and every value and the level must be finite")
    ends = np.append(starts[1:], times.size)
    if starts.size == 0 or starts[0] != 0 or np.any(ends - starts < 2):
        raise ResponseError("each segment needs at least two samples, the first starting at 0")
    inside = np.ones(times.size - 1, dtype=bool)
    inside[ends[:-1] - 1] = False
    if np.any(np.diff(times)[inside] <= 0):
        raise ResponseError("times are not strictly increasing within a segment")

    offset = values - level
    before, after = offset[:-1], offset[1:]
    step = ((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0))
    step[ends[:-1] - 1] = False
    found = np.flatnonzero(step)
    owner = np.searchsorted(starts, found, "right") - 1
    index = np.full(starts.size, -1)
    if found.size:
        change = owner[1:] != owner[:-1]
        chosen = np.concatenate([[True], change]) if which == "first" else np.concatenate([change, [True]])
        index[owner[chosen]] = found[chosen]
    if np.any(index < 0):
        missing = int(np.flatnonzero(index < 0)[0])
        raise ResponseError(f"no crossing of {level:g} between {times[starts[missing]]:g} and "
                            f"{times[ends[missing] - 1]:g}")
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


# TIME-VARYING DRIVERS

@dataclasses.dataclass(frozen=True)
class Trajectory:
    """States of a reduced model under time-varying resistances, and its port voltages."""
    times: np.ndarray
    driven_node: np.ndarray
    held_node: np.ndarray
    driven_port: np.ndarray
    held_port: np.ndarray

    def at(self, output):
        return getattr(self, output)


def varying(model, source, r_sources, r_terms, times):
    """A reduced model driven by `source` behind r_sources[k], its held port by r_terms[k].

    Each interval is solved in closed form from the eigenvalues of its own system, with each port
    conductance at the mean of its values at the interval's two samples and the source linear
    between them, and hands its state to the next. The state starts at the DC solution of the first
    source value.
    """
    times = _times(times)
    breakpoints, values, _ = _pwl(source)
    return joined(constants([model], [times.size]), np.interp(times, breakpoints, values), r_sources, r_terms, times,
                  [0])


def constants(models, counts):
    """Element values of reduced models at each sample, for models whose samples are joined end to end."""
    return {name: np.repeat([getattr(model, name) for model in models], counts) for name in kernel.ELEMENTS}


def joined(elements, drive, r_sources, r_terms, times, starts, states=None):
    """Trajectories of reduced models over segments of samples joined end to end.

    elements holds r_driven, c_driven, c_coupling, c_held and r_held at each sample, so that the
    segments may belong to different models. A segment begins at each index of `starts` in its DC
    state for its first drive value, or in the state (driven node, held node) that `states` gives it.
    Each interval is solved in closed form from the eigenvalues of its own system, with each port
    conductance at the mean of its values at the interval's two samples and the source linear
    between them, and hands its state to the next. The loop over the intervals runs in zelign/varying.c, because in numpy each of the 60 operations of
    an interval costs about 3 ns a sample on 10,000 samples, ten times the compiled loop.
    """
    times = _times(times)
    drive, r_sources, r_terms = (np.ascontiguousarray(values, dtype=float) for values in (drive, r_sources, r_terms))
    for name, values in (("source", r_sources), ("terminating", r_terms)):
        if values.shape != times.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ResponseError(f"one positive finite {name} resistance is needed at each time")
    if drive.shape != times.shape or not np.all(np.isfinite(drive)):
        raise ResponseError("one finite source value is needed at each time")
    starts = np.asarray(starts, dtype=int)
    if starts.ndim != 1 or starts.size == 0 or starts[0] != 0 or np.any(np.diff(starts) <= 0) or \
            starts[-1] >= times.size:
        raise ResponseError("segment starts are not increasing indices from 0 within the times")
    restart = np.zeros(times.size, dtype=np.uint8)
    restart[starts] = 1
    driven_node, held_node = np.empty(times.size), np.empty(times.size)
    if states is not None:
        given = np.asarray(states, dtype=float)
        if given.shape != (starts.size, 2) or not np.all(np.isfinite(given)):
            raise ResponseError("states need a finite driven and held node value for each segment")
        restart[starts] = 2
        driven_node[starts], held_node[starts] = given[:, 0], given[:, 1]
    if np.any(np.diff(times)[restart[1:] == 0] <= 0):
        raise ResponseError("times are not strictly increasing within a segment")
    values = {name: np.ascontiguousarray(np.broadcast_to(np.asarray(elements[name], dtype=float), times.shape))
              for name in kernel.ELEMENTS}
    if not all(np.all(np.isfinite(value)) for value in values.values()):
        raise ResponseError("a reduced model's element value is not finite")

    failed = kernel.varying(times.size, values["r_driven"], values["c_driven"], values["c_coupling"], values["c_held"],
                        values["r_held"], drive, r_sources, r_terms, np.ascontiguousarray(times), restart,
                        driven_node, held_node)
    if failed:
        raise ResponseError(f"a reduced model has no two distinct decaying modes at {times[failed - 1]:g} s")
    if not (np.all(np.isfinite(driven_node)) and np.all(np.isfinite(held_node))):
        raise ResponseError("the time-varying response is not finite")
    driven = 1.0 / (values["r_driven"] + r_sources)
    held = 1.0 / (values["r_held"] + r_terms)
    return Trajectory(times, driven_node, held_node, drive - (drive - driven_node) * r_sources * driven,
                      held_node * r_terms * held)
