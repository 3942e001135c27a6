import dataclasses
from typing import NamedTuple

import numpy as np

from zelign.estimate.response import LinearSystem

OUTPUTS = ("driven_port", "driven_node", "held_node", "held_port")

KEPT = 16
_kept = {}

# Y0 of a port with no DC path to ground or to another port is zero up to rounding
DC_LEAK = 1e-9


class ReductionError(ValueError):
    pass


class OneStage(NamedTuple):
    r1: float
    r2: float
    c1: float
    c2: float
    cc: float


class Network(NamedTuple):
    G: np.ndarray
    C: np.ndarray
    victim: int
    aggressor: int
    x: int


# INPUT CHECKS

def _matrices(G, C):
    G = np.asarray(G, dtype=float)
    C = np.asarray(C, dtype=float)
    if G.ndim != 2 or G.shape[0] != G.shape[1] or G.shape != C.shape or G.shape[0] == 0:
        raise ValueError(f"G {G.shape} and C {C.shape} are not square matrices of one size")
    for name, matrix in (("G", G), ("C", C)):
        if not np.all(np.isfinite(matrix)):
            raise ValueError(f"{name} holds a value that is not finite")
        scale = np.abs(matrix).max()
        if np.abs(matrix - matrix.T).max() > 1e-12 * scale:
            raise ValueError(f"{name} is not symmetric")
    return G, C


def _node(index, size, what):
    if isinstance(index, bool) or not isinstance(index, (int, np.integer)):
        raise ValueError(f"{what} {index!r} is not a node index")
    if not 0 <= index < size:
        raise ValueError(f"{what} {index} is outside nodes 0 to {size - 1}")
    return int(index)


def _ports(ports, size):
    ports = [_node(port, size, "port") for port in ports]
    if not ports or len(set(ports)) != len(ports):
        raise ValueError(f"ports {ports} are empty or repeated")
    return ports


def _order(order):
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"order {order!r} is not a positive integer")
    return int(order)


# MOMENTS

def _moments(G, C, ports, order):
    """Port admittance moments Y_0..Y_order and internal node moments X_0..X_order (internal x port).

    The last few results are kept, read-only, since the models of every node of a structure ask for
    the same ones.
    """
    G, C = _matrices(G, C)
    ports = _ports(ports, len(G))
    order = _order(order)
    key = (G.tobytes(), C.tobytes(), G.shape, tuple(ports), order)
    if key not in _kept:
        if len(_kept) >= KEPT:
            _kept.clear()
        _kept[key] = _solved(G, C, ports, order)
    return _kept[key]


def _solved(G, C, ports, order):
    inner = [node for node in range(len(G)) if node not in ports]
    pp = np.ix_(ports, ports)
    if not inner:
        Y = [G[pp], C[pp]] + [np.zeros((len(ports), len(ports))) for _ in range(order - 1)]
        X = [np.zeros((0, len(ports))) for _ in range(order + 1)]
        for matrix in Y + X:
            matrix.setflags(write=False)
        return Y, X, inner

    ii, ip, pi = np.ix_(inner, inner), np.ix_(inner, ports), np.ix_(ports, inner)
    G_ii = G[ii]
    if np.linalg.cond(G_ii) > 1e12:
        raise ReductionError("an internal node has no DC path to a port or to ground")

    # Internal voltages for unit port voltages, order by order
    X = [np.linalg.solve(G_ii, -G[ip])]
    X.append(np.linalg.solve(G_ii, -C[ii] @ X[0] - C[ip]))
    for _ in range(2, order + 1):
        X.append(np.linalg.solve(G_ii, -C[ii] @ X[-1]))

    Y = [G[pp] + G[pi] @ X[0], C[pp] + G[pi] @ X[1] + C[pi] @ X[0]]
    for k in range(2, order + 1):
        Y.append(G[pi] @ X[k] + C[pi] @ X[k - 1])
    for matrix in Y + X:
        matrix.setflags(write=False)
    return Y, X, inner


def admittance_moments(G, C, ports, order):
    """[Y_1, ..., Y_order] of the port admittance Y(s) = sum Y_k s^k.

    The ports are voltage-driven and every other node is internal.
    """
    Y, _, _ = _moments(G, C, ports, order)
    return Y[1:]


def driving_point_moments(G, C, port, order):
    """[y_1, ..., y_order] of the admittance at a single port, every other node internal."""
    Y, _, _ = _moments(G, C, [port], order)
    return np.array([y[0, 0] for y in Y[1:]])


def transfer_moments(G, C, ports, driven, node, order):
    """[m_0, ..., m_order] of V_node(s) / V_driven(s), the other ports shorted.

    m_1 is minus the Elmore delay at a node that the driven port charges, and positive at a node
    that only couples to it.
    """
    _, X, inner = _moments(G, C, ports, order)
    ports = [int(port) for port in ports]
    driven = _node(driven, len(G), "driven port")
    node = _node(node, len(G), "node")
    if driven not in ports:
        raise ValueError(f"driven node {driven} is not one of the ports {ports}")
    moments = np.zeros(order + 1)
    if node in ports:
        moments[0] = float(node == driven)
        return moments
    row, column = inner.index(node), ports.index(driven)
    return np.array([X[k][row, column] for k in range(order + 1)])


# ONE-STAGE AND PI MODELS

def one_stage(Y1, Y2):
    """R1, R2, C1, C2, Cc of the one-stage network from its 2 x 2 first and second admittance moments.

    An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk, Section 4.1,
    Equations 2 and 3. Index 0 of the moments is side 1.
    """
    Y1 = np.asarray(Y1, dtype=float)
    Y2 = np.asarray(Y2, dtype=float)
    if Y1.shape != (2, 2) or Y2.shape != (2, 2):
        raise ValueError(f"moments {Y1.shape} and {Y2.shape} are not 2 x 2")
    if not (np.all(np.isfinite(Y1)) and np.all(np.isfinite(Y2))):
        raise ValueError("a moment is not finite")
    if abs(Y1[0, 1] - Y1[1, 0]) > 1e-9 * abs(Y1).max():
        raise ValueError("Y1 is not symmetric")

    cc = -Y1[0, 1]
    total1, total2 = Y1[0, 0], Y1[1, 1]
    spread1, spread2 = -Y2[0, 0], -Y2[1, 1]

    # R1 total1^2 + R2 cc^2 = spread1, R1 cc^2 + R2 total2^2 = spread2
    determinant = total1**2 * total2**2 - cc**4
    if cc <= 0 or determinant <= 0:
        raise ReductionError(f"no one-stage network for Y1 = {Y1.tolist()}")
    r1 = (spread1 * total2**2 - spread2 * cc**2) / determinant
    r2 = (spread2 * total1**2 - spread1 * cc**2) / determinant
    found = OneStage(r1=r1, r2=r2, c1=total1 - cc, c2=total2 - cc, cc=cc)
    _positive(found._asdict(), "one-stage network")
    return found


def pi_model(y1, y2, y3):
    """(c_near, r, c_far) of the pi load with the first three driving-point admittance moments."""
    y1, y2, y3 = (float(y) for y in (y1, y2, y3))
    if not all(np.isfinite((y1, y2, y3))):
        raise ValueError("a moment is not finite")
    if y2 >= 0 or y3 <= 0:
        raise ReductionError(f"no pi model for y2 = {y2:g}, y3 = {y3:g}")
    c_far = y2**2 / y3
    found = {"c_near": y1 - c_far, "r": -y3**2 / y2**3, "c_far": c_far}
    _positive(found, "pi model")
    return found["c_near"], found["r"], found["c_far"]


def _positive(values, what):
    bad = {name: value for name, value in values.items() if not value > 0}
    if bad:
        listed = ", ".join(f"{name} = {value:.4g}" for name, value in bad.items())
        raise ReductionError(f"{what} is not realisable: {listed}")


# NODE-SPECIFIC MODELS

@dataclasses.dataclass(frozen=True)
class ReducedModel:
    """driven port -r_driven- driven node [c_driven] -c_coupling- held node [c_held] -r_held- held port.

    The driven port takes the source and the held port is terminated to ground by R_term.
    The aggressor model drives the aggressor port, the victim model the victim port.
    """
    role: str
    output: str
    r_driven: float
    c_driven: float
    c_coupling: float
    c_held: float
    r_held: float
    matched: tuple

    def network(self):
        """MNA matrices with nodes driven port 0, driven node 1, held node 2, held port 3."""
        G = np.zeros((4, 4))
        for first, second, resistance in ((0, 1, self.r_driven), (2, 3, self.r_held)):
            G[first, first] += 1 / resistance
            G[second, second] += 1 / resistance
            G[first, second] -= 1 / resistance
            G[second, first] -= 1 / resistance
        C = np.zeros((4, 4))
        C[1, 1] = self.c_driven + self.c_coupling
        C[2, 2] = self.c_held + self.c_coupling
        C[1, 2] = C[2, 1] = -self.c_coupling
        victim, aggressor = (3, 0) if self.role == "aggressor" else (0, 3)
        return Network(G, C, victim, aggressor, OUTPUTS.index(self.output))

    def system(self, r_term, r_source=0.0):
        """State (driven node, held node) for one source behind r_source, the held port held by r_term."""
        if not (np.isfinite(r_term) and r_term > 0 and np.isfinite(r_source) and r_source >= 0):
            raise ValueError(f"r_term = {r_term!r}, r_source = {r_source!r} are not usable resistances")
        drive = 1.0 / (self.r_driven + r_source)
        hold = 1.0 / (self.r_held + r_term)
        G = np.array([[drive, 0.0], [0.0, hold]])
        C = np.array([[self.c_driven + self.c_coupling, -self.c_coupling],
                      [-self.c_coupling, self.c_held + self.c_coupling]])
        B = np.array([[drive], [0.0]])

        # Port voltages are resistive dividers of a node and its far terminal
        output, feedthrough = {
            "driven_port": ([drive * r_source, 0.0], [drive * self.r_driven]),
            "driven_node": ([1.0, 0.0], [0.0]),
            "held_node": ([0.0, 1.0], [0.0]),
            "held_port": ([0.0, hold * r_term], [0.0]),
        }[self.output]
        return LinearSystem(G=G, C=C, B=B, output=np.array([output]), feedthrough=np.array([feedthrough]))


def matched_moments(G, C, victim, aggressor, node):
    """The moments that the reduced models match, by name.

    y_vv1, y_va1, y_aa1, y_vv2, y_aa2: port admittance moments, ports victim and aggressor.
    m1_x_v, m1_x_a: m_1 of V_X for a step at the victim or the aggressor port, the other shorted.
    """
    Y, X, inner = _moments(G, C, [victim, aggressor], 2)
    if np.abs(Y[0]).max() > DC_LEAK * np.abs(np.asarray(G, dtype=float)).max():
        raise ReductionError("a port has a DC path to ground or to the other port")
    node = _node(node, len(G), "node")
    if node in (victim, aggressor):
        from_victim, from_aggressor = np.array([float(node == victim), 0.0]), np.array([float(node == aggressor), 0.0])
    else:
        row = inner.index(node)
        from_victim, from_aggressor = (np.array([X[k][row, column] for k in range(2)]) for column in (0, 1))
    if node == aggressor or from_victim[0] < 0.5 or from_aggressor[0] > 0.5:
        raise ReductionError(f"node {node} is not on the victim side")
    Y1, Y2 = Y[1], Y[2]
    return {"y_vv1": Y1[0, 0], "y_va1": Y1[0, 1], "y_aa1": Y1[1, 1],
            "y_vv2": Y2[0, 0], "y_aa2": Y2[1, 1],
            "m1_x_v": from_victim[1], "m1_x_a": from_aggressor[1]}


def aggressor_model(G, C, victim, aggressor, node):
    """Aggressor model for X = node: aggressor port driven, victim port held.

    At the far end R_v comes from m_1 of V_X and R_a from y_aa2. At the near end (node is the
    victim port) it is the one-stage network and X is the held port.
    """
    moments = matched_moments(G, C, victim, aggressor, node)
    cc = -moments["y_va1"]
    c_a = moments["y_aa1"] - cc
    c_x = moments["y_vv1"] - cc

    if node == victim:
        Y1 = [[moments["y_aa1"], moments["y_va1"]], [moments["y_va1"], moments["y_vv1"]]]
        Y2 = [[moments["y_aa2"], 0.0], [0.0, moments["y_vv2"]]]
        found = one_stage(Y1, Y2)
        return ReducedModel(role="aggressor", output="held_port", r_driven=found.r1, c_driven=found.c1,
                            c_coupling=found.cc, c_held=found.c2, r_held=found.r2,
                            matched=("y_aa1", "y_va1", "y_vv1", "y_aa2", "y_vv2"))

    r_v = moments["m1_x_a"] / cc
    r_a = (-moments["y_aa2"] - r_v * cc**2) / (c_a + cc) ** 2
    _positive({"R_a": r_a, "R_v": r_v, "C_a": c_a, "C_c": cc, "C_x": c_x}, f"aggressor model at node {node}")
    return ReducedModel(role="aggressor", output="held_node", r_driven=r_a, c_driven=c_a, c_coupling=cc,
                        c_held=c_x, r_held=r_v, matched=("y_aa1", "y_va1", "y_vv1", "y_aa2", "m1_x_a"))


def victim_model(G, C, victim, aggressor, node):
    """Victim model for X = node: victim port driven, aggressor port held.

    At the far end R_1 comes from m_1 of V_X and R_2 from y_aa2, because y_vv2 would need a
    negative R_2 on a distributed line and does not reach V_X while the victim port is driven.
    At the near end X is the driven port, so V_X is the driving-point waveform.
    """
    moments = matched_moments(G, C, victim, aggressor, node)
    cc = -moments["y_va1"]
    c_x = moments["y_vv1"] - cc
    c_n = moments["y_aa1"] - cc

    if node == victim:
        Y1 = [[moments["y_vv1"], moments["y_va1"]], [moments["y_va1"], moments["y_aa1"]]]
        Y2 = [[moments["y_vv2"], 0.0], [0.0, moments["y_aa2"]]]
        found = one_stage(Y1, Y2)
        return ReducedModel(role="victim", output="driven_port", r_driven=found.r1, c_driven=found.c1,
                            c_coupling=found.cc, c_held=found.c2, r_held=found.r2,
                            matched=("y_vv1", "y_va1", "y_aa1", "y_vv2", "y_aa2"))

    r_1 = -moments["m1_x_v"] / (c_x + cc)
    r_2 = (-moments["y_aa2"] - r_1 * cc**2) / (c_n + cc) ** 2
    _positive({"R_1": r_1, "R_2": r_2, "C_x": c_x, "C_c": cc, "C_n": c_n}, f"victim model at node {node}")
    return ReducedModel(role="victim", output="driven_node", r_driven=r_1, c_driven=c_x, c_coupling=cc,
                        c_held=c_n, r_held=r_2, matched=("y_vv1", "y_va1", "y_aa1", "y_aa2", "m1_x_v"))
