import dataclasses
import hashlib
from pathlib import Path

import numpy as np

from zelign import reference, spice
from zelign.kit import interconnect

DECKS = Path(__file__).resolve().parent.parent / "decks"
PROBE = DECKS / "superposition_probe.sp"
SWEEP = DECKS / "superposition_sweep.sp"

CHECKS = ("theorem1", "corollary", "inverse_form")
FIGURES = {"theorem1": "theorem1_error_ratio", "corollary": "corollary_error_ratio",
           "inverse_form": "inverse_error_ratio"}
NODES = ("near", "far")
LAYER = "met2"

# Bound of all three checks: 1 % or 1 ps, whichever is larger
BOUND_SHARE = 0.01
BOUND_S = 1e-12

# Sweep counts: POINTS alignments a round, each round spanning two steps of the round before
POINTS = 21
ROUNDS = 3

# Transient settings
STEP = 1e-12
LEAD = 200e-12
TAIL = 200e-12
SETTLE_TIME_CONSTANTS = 12

# Waveform reading
LEAST_SAMPLES = 20
SETTLED_SHARE = 0.01
EXTENT_SHARE = 0.01
WINDOW_SHARE = 0.1
RAMP_SHARES = (0.1, 0.9)
STRAIGHT_SHARE = 0.01

# Linear drivers, near the inv_2 holding resistances of our runs
HOLD_OHM = 2100.0
DRIVE_OHM = 700.0

SOURCES = ("va", "vb")


class SuperpositionError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """One linear network of a check, with a rising victim.

    rising: the aggressors rise, so their noise pushes the victim towards vdd and the 50 % point
    comes early (the fast case); falling aggressors give the slow case.
    """
    check: str
    length_um: float
    victim_ramp_ps: float
    aggressor_ramps_ps: tuple
    rising: bool
    victim_ohm: float = HOLD_OHM
    aggressor_ohms: tuple = (DRIVE_OHM,)
    nodes: tuple = NODES

    def __post_init__(self):
        if self.check not in CHECKS:
            raise SuperpositionError(f"no check {self.check!r}")
        count = 2 if self.check == "corollary" else 1
        if len(self.aggressor_ramps_ps) != count or len(self.aggressor_ohms) != count:
            raise SuperpositionError(f"{self.check} takes {count} aggressor ramps and resistances")
        values = (self.length_um, self.victim_ramp_ps, self.victim_ohm, *self.aggressor_ramps_ps,
                  *self.aggressor_ohms)
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise SuperpositionError(f"{self.check}: lengths, ramps and resistances must be positive")
        if not self.nodes or set(self.nodes) - set(NODES):
            raise SuperpositionError(f"nodes {self.nodes!r} are not among {NODES}")

    @property
    def case(self):
        return "fast" if self.rising else "slow"

    @property
    def name(self):
        ramps = "_".join(f"{ramp:g}" for ramp in self.aggressor_ramps_ps)
        return (f"{self.check}_{self.length_um:g}um_{self.victim_ramp_ps:g}ps_{ramps}ps_"
                f"{'rise' if self.rising else 'fall'}_{self.victim_ohm:g}ohm_{'_'.join(self.nodes)}")


def cases():
    """The cases of the three checks, all on ten-segment met2 lines."""
    found = []
    for length in (400, 2000):
        for victim_ramp in (100, 300):
            for aggressor_ramp in (100, 300):
                for rising in (False, True):
                    found.append(Case("theorem1", length, victim_ramp, (aggressor_ramp,), rising))
            for rising in (False, True):
                for node in NODES:
                    found.append(Case("corollary", length, victim_ramp, (100, 300), rising,
                                      aggressor_ohms=(DRIVE_OHM, HOLD_OHM), nodes=(node,)))
    for length in (400, 1200, 2000):
        for victim_ramp, aggressor_ramp in ((100, 300), (300, 100)):
            for rising in (False, True):
                found.append(Case("inverse_form", length, victim_ramp, (aggressor_ramp,), rising))
    return found


# WAVEFORMS

def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise SuperpositionError(f"waveform file {path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise SuperpositionError(f"{path} has no header line starting with time")
    header = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SuperpositionError(f"{path} line {number} has {len(words)} values, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SuperpositionError(f"{path} line {number} is not numeric") from error
    data = np.array(rows, float)
    if len(rows) < LEAST_SAMPLES:
        raise SuperpositionError(f"{path} holds {len(rows)} samples, fewer than {LEAST_SAMPLES}")
    if not np.all(np.isfinite(data)):
        raise SuperpositionError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SuperpositionError(f"time does not increase in {path}")
    return {name: data[:, index] for index, name in enumerate(header)}


def noise_peak(times, values):
    """Signed height and time of the largest excursion of a pulse that starts and ends at zero.

    The peak is the vertex of the parabola through the largest sample and its neighbours.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < LEAST_SAMPLES or times.size != values.size:
        raise SuperpositionError(f"a noise waveform of {values.size} values on {times.size} times")
    index = int(np.argmax(np.abs(values)))
    height = float(values[index])
    if not height:
        raise SuperpositionError("the noise waveform is zero throughout")
    for end, value in (("starts", values[0]), ("ends", values[-1])):
        if abs(value) > SETTLED_SHARE * abs(height):
            raise SuperpositionError(f"the noise {end} at {value:.4g} V, not within {SETTLED_SHARE:.0%} of its "
                                     f"height {height:.4g} V of zero")
    if index in (0, times.size - 1):
        raise SuperpositionError("the noise peaks at the end of its waveform")
    around = slice(index - 1, index + 2)
    curve = np.polyfit(times[around] - times[index], values[around], 2)
    if curve[0] * height >= 0:
        return height, float(times[index])
    offset = -curve[1] / (2 * curve[0])
    if not times[index - 1] - times[index] <= offset <= times[index + 1] - times[index]:
        return height, float(times[index])
    return float(np.polyval(curve, offset)), float(times[index] + offset)


def extent(times, values, height):
    """First and last time at which a noise pulse is at WINDOW_SHARE of its height or more.

    The sweep window ends where only the tails beyond these times overlap the victim's edge. Those
    tails move the 50 % point too little to hold the extreme, and a window up to the 1 % tails made
    the 2000 um sweeps twice as long.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = np.flatnonzero(np.abs(values) >= WINDOW_SHARE * abs(height))
    if not above.size:
        raise SuperpositionError("the noise never reaches its own height")
    return float(times[above[0]]), float(times[above[-1]])


def level_time(times, values, level, which):
    """First or last time, linearly interpolated, at which a waveform crosses a level."""
    if which not in ("first", "last"):
        raise SuperpositionError(f"crossing {which!r} is neither first nor last")
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = values >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not changes.size:
        raise SuperpositionError(f"the waveform does not cross {level:.4g} V")
    index = int(changes[0] if which == "first" else changes[-1])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def ramp_slope(times, values, vdd):
    """Slope and start of a rising saturated ramp, from its 10 % and 90 % points."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < LEAST_SAMPLES or times.size != values.size:
        raise SuperpositionError(f"a ramp of {values.size} values on {times.size} times")
    if abs(values[0]) > SETTLED_SHARE * vdd or abs(values[-1] - vdd) > SETTLED_SHARE * vdd:
        raise SuperpositionError(f"the ramp runs from {values[0]:.4g} V to {values[-1]:.4g} V, not 0 to {vdd:g} V")
    low, high = (level_time(times, values, share * vdd, "first") for share in RAMP_SHARES)
    if not high > low:
        raise SuperpositionError("the ramp does not rise")
    slope = (RAMP_SHARES[1] - RAMP_SHARES[0]) * vdd / (high - low)
    middle = level_time(times, values, vdd / 2, "first")
    if abs(middle - (low + high) / 2) > STRAIGHT_SHARE * (high - low):
        raise SuperpositionError("the ramp is not straight between its 10 % and 90 % points")
    return slope, low - RAMP_SHARES[0] * vdd / slope


# THEOREM AND BOUND

def theorem_delay(vdd, height, slope):
    """Worst 50 % delay by Theorem 1, from the start of the ramp: (vdd/2 - H_MAX)/S_V, H_MAX signed."""
    if not slope > 0:
        raise SuperpositionError(f"ramp slope {slope} is not positive")
    return (vdd / 2 - height) / slope


def inside(vdd, height, top=None):
    """Whether vdd/2 - H_MAX lies within the victim's swing, as Theorem 1 needs."""
    level = vdd / 2 - height
    return 0 < level < (vdd if top is None else top)


def error_ratio(predicted, swept):
    """Error over its bound of 1 % or 1 ps, whichever is larger."""
    values = (predicted, swept)
    if not all(np.isfinite(value) for value in values):
        raise SuperpositionError(f"cannot compare {predicted} with {swept}")
    return abs(predicted - swept) / max(BOUND_SHARE * abs(swept), BOUND_S)


# NETWORKS

def triple_subckt(pair, name):
    """Subcircuit NAME vn vf an af bn bf: a victim line between two aggressor lines, each coupled to it alone.

    Every line has the pair's ground capacitance, which is that of a wire beside one neighbour.
    """
    last = pair.segments
    ends = {(line, 0): f"{line}n" for line in "vab"} | {(line, last): f"{line}f" for line in "vab"}

    def node(line, k):
        return ends.get((line, k), f"{line}{k}")

    ground, coupling = pair.node_capacitances()
    lines = [f"* {pair.line.layer} triple, {pair.length_um:g} um, {pair.segments} segments",
             f".subckt {name} vn vf an af bn bf"]
    for line in "vab":
        for k in range(1, last + 1):
            lines.append(f"R{line}{k} {node(line, k - 1)} {node(line, k)} {pair.r_segment_ohm:.6e}")
        for k in range(last + 1):
            lines.append(f"C{line}{k} {node(line, k)} 0 {ground[k]:.6e}")
    for other in "ab":
        for k in range(last + 1):
            lines.append(f"CC{other}{k} {node('v', k)} {node(other, k)} {coupling[k]:.6e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _aggressor_levels(case, vdd):
    return (0.0, vdd) if case.rising else (vdd, 0.0)


def network(case, pair, vdd):
    """Lines, held victim or victim driver, and aggressor sources behind their resistances, all sources held."""
    corollary = case.check == "corollary"
    lines = [(triple_subckt if corollary else interconnect.spice_subckt)(pair, "lines").rstrip("\n"),
             "Xlines vn vf an af bn bf lines" if corollary else "Xlines vn vf an af lines"]
    if case.check == "inverse_form":
        lines += ["Vvictim vin 0 pulse(0 0 0 1e-12 1e-12 1 2)", f"Rvictim vin vn {case.victim_ohm:g}"]
    else:
        lines += ["Vramp ramp 0 pulse(0 0 0 1e-12 1e-12 1 2)", f"Rhold vn 0 {case.victim_ohm:g}",
                  "Bnear sum_near 0 v=v(ramp)+v(vn)", "Bfar sum_far 0 v=v(ramp)+v(vf)"]
    start, _ = _aggressor_levels(case, vdd)
    for source, ohm in zip(SOURCES, case.aggressor_ohms):
        line = source[1]
        lines += [f"V{line} s{line} 0 pulse({start:g} {start:g} 0 1e-12 1e-12 1 2)",
                  f"R{line} s{line} {line}n {ohm:g}"]
    return "\n".join(lines)


def _pulse(source, levels, start, ramp):
    return f"alter @{source}[pulse] = [ {levels[0]:g} {levels[1]:g} {start} {ramp:.6e} {ramp:.6e} 1 2 ]"


def _seconds(value):
    return f"{value:.9e}"


def _victim_source(case):
    return "vvictim" if case.check == "inverse_form" else "vramp"


def _time_constant(case, pair):
    """Upper bound of the network's slowest time constant, for how long the probe runs."""
    resistance = case.victim_ohm + max(case.aggressor_ohms) + pair.resistance_ohm
    return resistance * (pair.ground_capacitance_f + 2 * pair.coupling_capacitance_f)


# PROBE

def probe_deck(case, pair, vdd):
    """Deck of the runs that measure the noise, the ramp and the noise-free victim, each alone."""
    victim = _victim_source(case)
    aggressor_levels = _aggressor_levels(case, vdd)
    held = (aggressor_levels[0], aggressor_levels[0])
    ramp = case.victim_ramp_ps * 1e-12
    stop = LEAD + max(case.victim_ramp_ps, *case.aggressor_ramps_ps) * 1e-12 + \
        SETTLE_TIME_CONSTANTS * _time_constant(case, pair)
    tran = f"tran {STEP:g} {_seconds(stop)} 0 {STEP:g}"
    runs = []
    for source in SOURCES[:len(case.aggressor_ramps_ps)]:
        runs.append(f"* NOISE OF AGGRESSOR {source[1].upper()}")
        for other, other_ramp in zip(SOURCES, case.aggressor_ramps_ps):
            levels = aggressor_levels if other == source else held
            runs.append(_pulse(other, levels, _seconds(LEAD), other_ramp * 1e-12))
        victim_levels = (0.0, 0.0) if case.check == "inverse_form" else (0.0, vdd)
        runs.append(_pulse(victim, victim_levels, _seconds(LEAD), ramp))
        runs += [tran, f"wrdata noise_{source[1]}.txt v(vn) v(vf)" + ("" if case.check == "inverse_form"
                                                                      else " v(ramp)"), "destroy all"]
    if case.check == "inverse_form":
        runs.append("* NOISE-FREE VICTIM")
        runs.append(_pulse(SOURCES[0], held, _seconds(LEAD), case.aggressor_ramps_ps[0] * 1e-12))
        runs.append(_pulse(victim, (0.0, vdd), _seconds(LEAD), ramp))
        runs += [tran, "wrdata victim.txt v(vn) v(vf) v(vin)", "destroy all"]
    return spice.fill(PROBE, {"CASE": case.name, "NETWORK": network(case, pair, vdd), "RUNS": "\n".join(runs)})


def measure(case, folder, vdd):
    """Heights, peaks and extents of the noise, and the victim's slope, span and prediction, from the probe files.

    Times are from the start of the source that moves: the aggressor for the noise, the victim
    source or ramp for the rest.
    """
    folder = Path(folder)
    expected = 1.0 if case.rising else -1.0
    noises = {}
    for source in SOURCES[:len(case.aggressor_ramps_ps)]:
        waves = read_waveforms(folder / f"noise_{source[1]}.txt")
        noises[source] = {}
        for node, vector in (("near", "v(vn)"), ("far", "v(vf)")):
            if vector not in waves:
                raise SuperpositionError(f"noise_{source[1]}.txt has no {vector}")
            height, peak = noise_peak(waves["time"], waves[vector])
            if height * expected <= 0:
                raise SuperpositionError(f"aggressor {source[1]} gives {height:.4g} V of noise at the {node} end, "
                                         f"of the wrong sign for {'rising' if case.rising else 'falling'} aggressors")
            first, last = extent(waves["time"], waves[vector], height)
            noises[source][node] = {"height": height, "peak": peak - LEAD, "extent": [first - LEAD, last - LEAD]}

    found = {"vdd": vdd, "nodes": {}}
    if case.check == "inverse_form":
        victim = read_waveforms(folder / "victim.txt")
        for vector in ("v(vn)", "v(vf)", "v(vin)"):
            if vector not in victim:
                raise SuperpositionError(f"victim.txt has no {vector}")
        found["origin"] = level_time(victim["time"], victim["v(vin)"], vdd / 2, "first") - LEAD
    else:
        ramp = read_waveforms(folder / "noise_a.txt")
        if "v(ramp)" not in ramp:
            raise SuperpositionError("noise_a.txt has no v(ramp)")
        slope, start = ramp_slope(ramp["time"], ramp["v(ramp)"], vdd)
        found["slope"], found["origin"] = slope, start - LEAD

    which = "last" if case.case == "slow" else "first"
    for node in NODES:
        parts = [noises[source][node] for source in noises]
        offsets = [parts[0]["peak"] - part["peak"] for part in parts]
        height = sum(part["height"] for part in parts)
        first = min(part["extent"][0] + offset for part, offset in zip(parts, offsets))
        last = max(part["extent"][1] + offset for part, offset in zip(parts, offsets))
        entry = {"height": height, "heights": [part["height"] for part in parts], "offsets": offsets,
                 "extent": [first, last]}
        if case.check == "inverse_form":
            vector = victim["v(vn)" if node == "near" else "v(vf)"]
            times = victim["time"] - LEAD
            entry["span"] = [level_time(times, vector, share * vdd, "first")
                             for share in (EXTENT_SHARE, 1 - EXTENT_SHARE)]
            entry["inside"] = inside(vdd, height, (1 - EXTENT_SHARE) * vdd)
            if entry["inside"]:
                entry["predicted"] = level_time(times, vector, vdd / 2 - height, which) - found["origin"]
            else:
                entry["reason"] = (f"vdd/2 - H_MAX = {vdd / 2 - height:.3f} V lies outside the victim's swing "
                                   f"up to {1 - EXTENT_SHARE:.0%} of vdd")
        else:
            ramp_time = vdd / found["slope"]
            entry["span"] = [found["origin"], found["origin"] + ramp_time]
            entry["inside"] = inside(vdd, height)
            if entry["inside"]:
                entry["predicted"] = theorem_delay(vdd, height, found["slope"])
            else:
                entry["reason"] = (f"vdd/2 - H_MAX = {vdd / 2 - height:.3f} V lies beyond the ramp, outside the "
                                   "hypothesis of Theorem 1")
        found["nodes"][node] = entry
    return found


# SWEEP

def victim_start(probe, nodes):
    """Start of the victim ramp or source in the sweeps, late enough that every aggressor edge starts after LEAD."""
    offsets = [offset for node in nodes for offset in probe["nodes"][node]["offsets"]]
    return LEAD + max(probe["nodes"][node]["extent"][1] for node in nodes) + max(0.0, -min(offsets))


def sweep_deck(case, pair, vdd, probe, nodes, start, starts, measured):
    """Deck of one sweep round: the aggressors move together to each start, their noise peaks aligned."""
    stop = start + max(probe["nodes"][node]["span"][1] for node in nodes) + TAIL
    offsets = probe["nodes"][measured[0]]["offsets"]
    levels = _aggressor_levels(case, vdd)
    moves, lets = [], []
    for source, offset, ramp in zip(SOURCES, offsets, case.aggressor_ramps_ps):
        lets.append(f"let start_{source[1]} = 0")
        moves += [f"  let start_{source[1]} = shift + {_seconds(offset)}",
                  "  " + _pulse(source, levels, f"$&start_{source[1]}", ramp * 1e-12)]
    cross = "LAST" if case.case == "slow" else "1"
    measures, prints = ["  let sweep_shift = shift"], []
    for node in measured:
        target = ("vn" if node == "near" else "vf") if case.check == "inverse_form" else f"sum_{node}"
        measures += [f"  meas tran m_{node} when v({target})=$&half cross={cross}", f"  let sweep_{node} = m_{node}"]
        prints.append(f"  print sweep_{node}")
    fields = {"CASE": case.name, "NETWORK": network(case, pair, vdd), "HALF": f"{vdd / 2:g}",
              "STARTS": "\n".join(lets), "SHIFTS": " ".join(_seconds(value) for value in starts),
              "ACTIVE": _pulse(_victim_source(case), (0.0, vdd), _seconds(start), case.victim_ramp_ps * 1e-12),
              "MOVES": "\n".join(moves), "STEP": f"{STEP:g}", "STOP": _seconds(stop),
              "MEASURES": "\n".join(measures), "PRINTS": "\n".join(prints)}
    return spice.fill(SWEEP, fields)


def parse_sweep(text, shifts, nodes):
    """Crossing times of each node at each shift, from a sweep log."""
    if bad := spice.FAILURES.search(text):
        raise SuperpositionError(f"ngspice reported '{bad.group(0).strip()}'")
    found = spice.values(text)
    got = found.get("sweep_shift", [])
    if len(got) != len(shifts) or not np.allclose(got, shifts, rtol=1e-6, atol=1e-15):
        raise SuperpositionError(f"the log holds {len(got)} shifts, the deck {len(shifts)}")
    if found.get("transients") != [float(len(shifts))]:
        raise SuperpositionError(f"the log reports {found.get('transients')} transients, expected {len(shifts)}")
    result = {}
    for node in nodes:
        values = found.get(f"sweep_{node}", [])
        if len(values) != len(shifts):
            raise SuperpositionError(f"the log holds {len(values)} {node} crossings for {len(shifts)} shifts")
        result[node] = values
    return result


# CASE

def _source_digest():
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]


def _session(deck, folder, name, cache, read):
    key = spice.cache_key(deck, folder, _source_digest())
    found = cache.get(key)
    if found is None:
        output = spice.run(deck, folder, name)
        found = read(output)
        cache.put(key, found)
    return found


def _worst(case, pair, vdd, probe, folder, cache, counts):
    """Swept extreme of each node, counted from the victim's origin, by rounds of POINTS alignments.

    An alignment is the start of aggressor a less the start of the victim. The coarse round spans
    every alignment at which the noise overlaps the victim's edge, and each later round the two
    steps of the round before around its extreme.
    """
    nodes = tuple(node for node in case.nodes if probe["nodes"][node]["inside"])
    if not nodes:
        return {}
    start = victim_start(probe, nodes)

    def run(alignments, measured, label):
        starts = [start + alignment for alignment in alignments]
        deck = sweep_deck(case, pair, vdd, probe, nodes, start, starts, measured)
        found = _session(deck, Path(folder) / label, "sweep", cache,
                         lambda text: parse_sweep(text, starts, measured))
        counts.append(len(alignments))
        return {node: [value - start - probe["origin"] for value in found[node]] for node in measured}

    windows = [(probe["nodes"][node]["span"][0] - probe["nodes"][node]["extent"][1],
                probe["nodes"][node]["span"][1] - probe["nodes"][node]["extent"][0]) for node in nodes]
    coarse = np.linspace(min(low for low, _ in windows), max(high for _, high in windows), POINTS)
    found = run(coarse, nodes, "coarse")
    worst = {}
    for node in nodes:
        best = reference.extreme(found[node], case.case)
        if best in (0, POINTS - 1):
            raise SuperpositionError(f"the {node}-end sweep has its extreme at the window's edge, so it is "
                                     "undecided")
        samples = [(coarse[best], found[node][best])]
        bracket = (coarse[best - 1], coarse[best + 1])
        for count in range(1, ROUNDS):
            alignments = np.linspace(*bracket, POINTS)
            got = run(alignments, (node,), f"{node}_{count}")[node]
            best = reference.extreme(got, case.case)
            samples.append((alignments[best], got[best]))
            bracket = (alignments[max(best - 1, 0)], alignments[min(best + 1, POINTS - 1)])
        chosen = samples[reference.extreme([value for _, value in samples], case.case)]
        worst[node] = {"delay": chosen[1], "alignment": float(chosen[0])}
    return worst


def run_case(case, pair, vdd, folder, cache):
    """Predicted and swept worst delay of each node of a case; a case that cannot run is failed, with the reason."""
    folder = Path(folder)
    result = {"case": case.name, "check": case.check, "status": "ok", "reason": None, "nodes": {}}
    counts = []
    try:
        deck = probe_deck(case, pair, vdd)
        probe_folder = folder / "probe"

        probe = _session(deck, probe_folder, "probe", cache, lambda output: measure(case, probe_folder, vdd))
        worst = _worst(case, pair, vdd, probe, folder, cache, counts)
    except (SuperpositionError, reference.SweepError, spice.SpiceError) as error:
        return {**result, "status": "failed", "reason": str(error), "transients": sum(counts)}

    for node in case.nodes:
        entry = probe["nodes"][node]
        line = {"height": entry["height"], "heights": entry["heights"]}
        if not entry["inside"]:
            result["nodes"][node] = {**line, "status": "outside", "reason": entry["reason"]}
            continue
        predicted, swept = entry["predicted"], worst[node]["delay"]
        result["nodes"][node] = {**line, "status": "ok", "predicted": predicted, "swept": swept,
                                 "alignment": worst[node]["alignment"], "error_s": predicted - swept,
                                 "ratio": error_ratio(predicted, swept)}
    return {**result, "transients": sum(counts)}


# FIGURES

def figures(results):
    """Largest error ratio, judged and outside counts of each check; a check with a failed case gets no ratio."""
    found = {}
    for check in CHECKS:
        mine = [result for result in results if result["check"] == check]
        nodes = [node for result in mine if result["status"] == "ok" for node in result["nodes"].values()]
        judged = [node["ratio"] for node in nodes if node["status"] == "ok"]
        found[check] = {"cases": len(mine), "failed": sum(result["status"] != "ok" for result in mine),
                        "judged": len(judged), "outside": sum(node["status"] == "outside" for node in nodes)}
        if judged and not found[check]["failed"]:
            found[check]["ratio"] = max(judged)
    return found


def report(results):
    lines = [f"{'case':<62} {'node':<4} {'H_MAX mV':>9} {'formula ps':>10} {'swept ps':>9} {'error ps':>8} "
             f"{'ratio':>6}  status"]
    for result in results:
        if result["status"] != "ok":
            lines.append(f"{result['case']:<62} {'':<4} {'':>9} {'':>10} {'':>9} {'':>8} {'':>6}  failed: "
                         f"{result['reason']}")
            continue
        for node, entry in result["nodes"].items():
            line = f"{result['case']:<62} {node:<4} {entry['height'] * 1e3:9.1f}"
            if entry["status"] == "ok":
                line += (f" {entry['predicted'] * 1e12:10.2f} {entry['swept'] * 1e12:9.2f}"
                         f" {entry['error_s'] * 1e12:8.3f} {entry['ratio']:6.3f}  ok")
            else:
                line += f" {'':>10} {'':>9} {'':>8} {'':>6}  outside: {entry['reason']}"
            lines.append(line)
    lines += ["", f"{'check':<14} {'cases':>5} {'failed':>6} {'judged':>6} {'outside':>7} {'worst ratio':>11}"]
    for check, entry in figures(results).items():
        ratio = f"{entry['ratio']:11.3f}" if "ratio" in entry else f"{'-':>11}"
        lines.append(f"{check:<14} {entry['cases']:5d} {entry['failed']:6d} {entry['judged']:6d} "
                     f"{entry['outside']:7d} {ratio}")
    return "\n".join(lines)
