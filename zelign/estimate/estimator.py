import dataclasses
import functools

import numpy as np

from zelign.estimate import alignment, ceff, driver, kernel, reduction, response, steps

SAMPLES = 1200

LEAD_CURRENT = 1e-15
STOP_SHARE = 0.1
SETTLE_V = 1e-3
UPDATE_STRIDE = 4

# Arrays of a batch that the passes read in this order
SOURCES = ("times", "quiet_v", "current_v", "quiet_a", "current_a", "r_victim", "r_aggressor")

# Reduced models of an alignment as the step 6 passes read them
MODELS = ("victim_model", "aggressor_model", "victim_port", "near_aggressor")


# ESTIMATE

def structure(inputs, refine=1):
    context, result, far = _setup(inputs, refine)
    resistance = context.resistance
    nodes = _prepare(context, (("near", context.v), ("far", far)))
    if failure := steps.noise_failure(result, {node.name: node.glitch for node in nodes}, inputs.vdd):
        return failure
    for node, found in zip(nodes, _search(context, nodes)):
        passes = found["passes"]
        figures = {"quiet": node.quiet_delay, "worst": found["extreme"].delay, "alignment": found["extreme"].alignment,
                   "iterations": max(passes), "passes": passes, "glitch": node.glitch,
                   "resistance": {"coefficients": list(resistance.coefficients), "residual": resistance.residual,
                                  "points": resistance.points}}
        for key, value in figures.items():
            result[key][node.name] = value
    return result


def _setup(inputs, refine=1):
    """Steps 1 to 3 of a structure: its context, the result so far and the far end's node index."""
    structure = inputs.structure
    victim_edge, aggressor_edge = structure.victim_edge, structure.aggressor_edge
    vdd = inputs.vdd

    # Step 1: one-stage reduction
    loaded = steps.loaded_network(inputs)
    G, C, v, a, far, one_stage = loaded.G, loaded.C, loaded.v, loaded.a, loaded.far, loaded.one_stage

    # Step 3 at the rails: holding resistances
    victim, aggressor = inputs.victim, inputs.aggressor
    r_aggressor = steps.holding(inputs, aggressor, aggressor_edge, False)
    r_victim = steps.holding(inputs, victim, victim_edge, False)
    r_victim_final = steps.holding(inputs, victim, victim_edge, True)

    # Step 2: noise-free driving-point waveforms, shaped by the output waveform tables
    victim_ramp, aggressor_ramp = structure.victim_ramp_ps * 1e-12, structure.aggressor_ramp_ps * 1e-12
    victim_wave, victim_pi = steps.driving_point(inputs, victim, victim_edge, victim_ramp, G, C, v, a, r_aggressor)
    aggressor_wave, _ = steps.driving_point(inputs, aggressor, aggressor_edge, aggressor_ramp, G, C, a, v, r_victim)

    # Step 3: R_D(T_X) of both drivers along their noise-free waveforms
    resistance, victim_input, victim_outside = steps.resistance_along(inputs, victim, victim_wave, victim_ramp,
                                                                      victim_edge)
    aggressor_resistance, aggressor_input, aggressor_outside = steps.resistance_along(
        inputs, aggressor, aggressor_wave, aggressor_ramp, aggressor_edge)
    region = steps.region_b(victim_wave)
    span = steps.span(victim_wave, victim_ramp)

    threshold = inputs.thresholds[f"output_threshold_pct_{victim_edge}"] / 100 * vdd
    result = {"structure": structure.name, "status": "ok", "reason": None,
              "one_stage": one_stage._asdict(), "r_aggressor_held": r_aggressor,
              "r_victim_held": {"start": r_victim, "end": r_victim_final},
              "extrapolated": (victim_wave.extrapolated or aggressor_wave.extrapolated or victim_outside
                               or aggressor_outside),
              "ceff": {"victim": [victim_wave.ceff1, victim_wave.ceff2],
                       "aggressor": [aggressor_wave.ceff1, aggressor_wave.ceff2]},
              "victim_pi": list(victim_pi),
              "quiet": {}, "worst": {}, "alignment": {}, "iterations": {}, "passes": {}, "glitch": {},
              "resistance": {}}
    context = Context(inputs, G, C, v, a, victim_wave, aggressor_wave, resistance, aggressor_resistance, r_aggressor,
                      r_victim, victim_input, aggressor_input, region, span, threshold,
                      r_victim_final if structure.case == "slow" else r_victim, refine)
    return context, result, far


@dataclasses.dataclass(frozen=True)
class Context:
    inputs: steps.Inputs
    G: np.ndarray
    C: np.ndarray
    v: int
    a: int
    victim_wave: ceff.Shaped
    aggressor_wave: ceff.Shaped
    resistance: driver.Resistance
    aggressor_resistance: driver.Resistance
    r_aggressor: float
    r_victim: float
    victim_input: object
    aggressor_input: object
    region: tuple
    span: tuple
    threshold: float
    r_held: float
    refine: int


@dataclasses.dataclass(frozen=True)
class Tail:
    """One noise-free driving point to be given its driver's own tail."""
    model: reduction.ReducedModel
    times: np.ndarray
    wave: ceff.Shaped
    resistance: driver.Resistance
    drive: driver.Drive
    input_wave: object
    ramp: float
    r_other: float


def _port_currents(models, values, r_others, times):
    """Current into the line at each driving point forced to its values, the other line held by r_other, all
    in one joined solve."""
    lengths = [one.size for one in times]
    starts = np.concatenate([[0], np.cumsum(lengths)[:-1]])
    forced = response.joined(response.constants(models, lengths), np.concatenate(values),
                             np.full(sum(lengths), steps.TINY_OHM),
                             np.concatenate([np.full(one.size, r_other) for r_other, one in zip(r_others, times)]),
                             np.concatenate(times), starts)
    current = (forced.driven_port - forced.driven_node) / (np.repeat([model.r_driven for model in models], lengths)
                                                           + steps.TINY_OHM)
    return [current[start:start + length] for start, length in zip(starts, lengths)]


def _with_tails(context, tails, starts=None):
    """Noise-free driving points of the drivers, each with its driver's own tail.

    Up to the 50 % point of the driving point, and while the input still moves, it is the shaped
    waveform of step 2. After that the driver is a resistance to its final rail, at the
    large-signal value of its own output, found by count-limited passes. A straight second piece
    misses the long tail that a resistive line gives the driving point. The tails are solved side
    by side, and each stops at its own pass. starts holds an output to begin the passes from for
    any tail, in place of the shaped waveform.

    The source and the resistance jump at the switch to the tail, so the switch sample is solved
    twice: as the end of the early part, once, and as the start of the late part, in every pass.
    An interval that held the jump inside made the solve first order in the sample spacing.
    """
    inputs = context.inputs
    step_two = [one.wave.at(one.times) for one in tails]
    outputs = [starts[index] if starts and starts[index] is not None else step_two[index]
               for index in range(len(tails))]
    switches = [_switch_index(one) for one in tails]
    live = [index for index in range(len(tails)) if switches[index] is not None]
    currents = _port_currents([tails[index].model for index in live], [step_two[index] for index in live],
                              [tails[index].r_other for index in live], [tails[index].times for index in live])
    fitted = {index: tails[index].resistance.at(tails[index].times) for index in live}
    early = {index: step_two[index] + fitted[index] * current for index, current in zip(live, currents)}

    # Early parts up to and with the switch sample, once
    states = {index: (tails[index].wave.final, 0.0) for index in live}
    early_ports = {}
    begun = [index for index in live if switches[index] > 0]
    if begun:
        lengths = [switches[index] + 1 for index in begun]
        begins = np.concatenate([[0], np.cumsum(lengths)[:-1]])
        solved = response.joined(
            response.constants([tails[index].model for index in begun], lengths),
            np.concatenate([early[index][:length] for index, length in zip(begun, lengths)]),
            np.concatenate([fitted[index][:length] for index, length in zip(begun, lengths)]),
            np.concatenate([np.full(length, tails[index].r_other) for index, length in zip(begun, lengths)]),
            np.concatenate([tails[index].times[:length] for index, length in zip(begun, lengths)]), begins)
        for index, begin, length in zip(begun, begins, lengths):
            last = begin + length - 1
            states[index] = (solved.driven_node[last], solved.held_node[last])
            early_ports[index] = solved.driven_port[begin:last]

    for _ in range(steps.ITERATIONS):
        if not live:
            return outputs

        # One device evaluation for the tails of each driver
        drives = {}
        groups = {}
        for index in live:
            groups.setdefault(id(tails[index].resistance), []).append(index)
        for members in groups.values():
            one = tails[members[0]]
            found = driver.rail_resistance(one.drive.devices, inputs.models, inputs.vdd, one.drive.moving,
                                           one.drive.levels, one.input_wave,
                                           np.concatenate([outputs[index][switches[index]:] for index in members]),
                                           np.concatenate([tails[index].times[switches[index]:] for index in members]),
                                           one.wave.final, one.resistance)
            offset = 0
            for index in members:
                count = tails[index].times.size - switches[index]
                drives[index] = found[offset:offset + count]
                offset += count

        # Late parts from the switch sample
        lengths = [tails[index].times.size - switches[index] for index in live]
        begins = np.concatenate([[0], np.cumsum(lengths)[:-1]])
        solved = response.joined(
            response.constants([tails[index].model for index in live], lengths),
            np.concatenate([np.full(length, tails[index].wave.final) for index, length in zip(live, lengths)]),
            np.concatenate([drives[index] for index in live]),
            np.concatenate([np.full(length, tails[index].r_other) for index, length in zip(live, lengths)]),
            np.concatenate([tails[index].times[switches[index]:] for index in live]), begins,
            [states[index] for index in live])
        still = []
        for index, begin, length in zip(live, begins, lengths):
            moved = np.concatenate([early_ports.get(index, []), solved.driven_port[begin:begin + length]])
            settled = np.max(np.abs(moved - outputs[index])) < driver.NOISE_FLOOR_V
            outputs[index] = moved
            if not settled:
                still.append(index)
        live = still
    if live:
        raise steps.EstimateError(f"the noise-free driving point did not settle within {steps.ITERATIONS} passes")
    return outputs


def _switch_index(tail):
    """Sample of a tail's axis at which it switches to its tail, or None where the axis ends before. A
    sample within a millionth of the spacing of the switch time counts as on it."""
    times = tail.times
    switch = switch_time(tail.wave, tail.ramp)
    index = int(np.searchsorted(times, switch - 1e-6 * np.min(np.diff(times))))
    return index if index < times.size else None


@dataclasses.dataclass(frozen=True, eq=False)
class Node:
    """What the search at one node X needs: its models, its quiet victim and the noise-free driving points."""
    name: str
    victim_model: reduction.ReducedModel
    aggressor_model: reduction.ReducedModel
    victim_port: reduction.ReducedModel
    near_aggressor: reduction.ReducedModel
    quiet_delay: float
    lower: float
    transition: float
    glitch: float
    times: np.ndarray
    pulse_end: float
    aggressor_start: float
    span: float
    master: np.ndarray
    victim_quiet: np.ndarray
    victim_current: np.ndarray
    aggressor_axis: np.ndarray
    aggressor_quiet: np.ndarray
    aggressor_current: np.ndarray
    edge_end: float
    noise_peak: float
    victim_secants: driver.Secants
    victim_offset: int
    victim_moves: int
    aggressor_flat: float
    cold_victim: np.ndarray

    @property
    def near(self):
        return self.victim_model == self.victim_port

    @functools.cached_property
    def elements(self):
        """Element values of the four models of an alignment, in the order the passes read them."""
        return [getattr(getattr(self, name), element) for name in MODELS for element in kernel.ELEMENTS]

    def window(self, shift):
        """Indices of the master axis that an alignment needs: from a span before the earlier of the victim
        edge and the shifted noise to a span after the later of the victim's 90 % point and the end of
        the noise. Every alignment takes its samples from the one axis, so that the quiet part of the
        curve does not move with the sampling."""
        first = min(self.times[0], shift + self.aggressor_start - self.span)
        last = max(self.edge_end + self.span, shift + self.pulse_end + self.span)
        return int(np.searchsorted(self.master, first, "left")), int(np.searchsorted(self.master, last, "right"))


def _prepare(context, names):
    """The node of each (name, node index), with the noise-free driving points on each node's axes."""
    inputs, structure = context.inputs, context.inputs.structure
    found = [_edges(context, name, node) for name, node in names]
    victim_port = reduction.victim_model(context.G, context.C, context.v, context.a, context.v)
    aggressor_port = reduction.victim_model(context.G, context.C, context.a, context.v, context.a)
    tails = []
    for one in found:
        tails.append(Tail(victim_port, one["master"], context.victim_wave, context.resistance, inputs.victim,
                          context.victim_input, structure.victim_ramp_ps * 1e-12, context.r_aggressor))
        tails.append(Tail(aggressor_port, one["aggressor_axis"], context.aggressor_wave, context.aggressor_resistance,
                          inputs.aggressor, context.aggressor_input, structure.aggressor_ramp_ps * 1e-12,
                          context.r_victim))

    # The first node's driving points, then the others' from them on their own time axes
    quiet = _with_tails(context, tails[:2])
    quiet += _with_tails(context, tails[2:], [np.interp(one.times, tails[index % 2].times, quiet[index % 2])
                                              for index, one in enumerate(tails[2:])])
    currents = _port_currents([one.model for one in tails], quiet, [one.r_other for one in tails],
                              [one.times for one in tails])
    near_aggressor = reduction.aggressor_model(context.G, context.C, context.v, context.a, context.v)

    # One set of victim secants for the samples of every node, each node's after the one before
    offsets = np.concatenate([[0], np.cumsum([one["master"].size for one in found])[:-1]])
    secants = driver.quiet_secants(inputs.victim.devices, inputs.models, inputs.vdd, inputs.victim.moving,
                                   inputs.victim.levels,
                                   context.victim_input(np.concatenate([one["master"] for one in found])),
                                   np.concatenate(quiet[0::2]))
    return [Node(victim_port=victim_port, near_aggressor=near_aggressor, victim_quiet=quiet[2 * index],
                 victim_current=currents[2 * index], aggressor_quiet=quiet[2 * index + 1],
                 aggressor_current=currents[2 * index + 1], victim_secants=secants, victim_offset=int(offset),
                 victim_moves=_moves(quiet[2 * index], currents[2 * index]),
                 cold_victim=context.resistance.at(one["master"]),
                 aggressor_flat=_flat_until(one["aggressor_axis"], quiet[2 * index + 1], currents[2 * index + 1]),
                 **one)
            for index, (one, offset) in enumerate(zip(found, offsets))]


def _moves(quiet, current):
    """Index of the first sample where a noise-free source leaves its first value, or the count of samples."""
    moving = (quiet != quiet[0]) | (np.abs(current) > LEAD_CURRENT)
    return int(np.argmax(moving)) if moving.any() else quiet.size


def _flat_until(times, quiet, current):
    """Time up to which a source, linear between its samples, stays at its first value."""
    moves = _moves(quiet, current)
    if moves == quiet.size:
        return np.inf
    return times[moves - 1] if moves > 0 else -np.inf


def _axis(first, last, count, refine, through=None):
    """count samples from first to last, with every interval divided into refine. Where through lies
    inside, the axis starts up to one interval earlier and holds one sample more, so that a sample
    falls on it."""
    if through is not None and first < through < last:
        step = (last - first) / (count - 1)
        first = through - np.ceil((through - first) / step) * step
        last = first + count * step
        count += 1
    return np.linspace(first, last, refine * (count - 1) + 1)


def switch_time(wave, ramp):
    """Time at which a driver's tail takes over from its shaped waveform (see _with_tails)."""
    return max(wave.middle, ramp / 2)


def _edges(context, name, node):
    """The quiet victim, the noise pulse and the time axes of one node."""
    G, C, v, a = context.G, context.C, context.v, context.a
    victim_wave, aggressor_wave = context.victim_wave, context.aggressor_wave
    victim_model = reduction.victim_model(G, C, v, a, node)
    aggressor_model = reduction.aggressor_model(G, C, v, a, node)

    # Time axis over the victim transition at X
    span = victim_wave.end - victim_wave.start
    horizon = np.linspace(victim_wave.start - span, victim_wave.end + 40 * span, 4 * SAMPLES)
    quiet = response.model_response(victim_model, context.r_aggressor, [victim_wave.breakpoints()], horizon)
    swing = victim_wave.final - victim_wave.initial
    shares = (quiet - victim_wave.initial) / swing
    settled = horizon[np.flatnonzero(np.abs(1 - shares) > steps.SETTLE_SHARE)[-1]]
    times = _axis(victim_wave.start - span, settled + span, SAMPLES, context.refine)
    quiet = response.model_response(victim_model, context.r_aggressor, [victim_wave.breakpoints()], times)
    shares = (quiet - victim_wave.initial) / swing
    quiet_delay = response.crossing(times, quiet, context.threshold, "first")
    start = response.crossing(times, shares, steps.EDGE_SHARE, "first")
    end = response.crossing(times, shares, 1 - steps.EDGE_SHARE, "first")
    transition = (end - start) / (1 - 2 * steps.EDGE_SHARE)

    # Noise pulse of alignment zero with the victim held at its starting rail
    aggressor_times, aggressor_values = aggressor_wave.breakpoints()
    wide = np.linspace(aggressor_times[0] - span, aggressor_times[-1] + 40 * span, 4 * SAMPLES)
    pulse = response.model_response(aggressor_model, context.r_victim, [(aggressor_times, aggressor_values)], wide)
    peak = int(np.argmax(np.abs(pulse)))
    if abs(pulse[peak]) <= 0:
        raise steps.EstimateError("the aggressor gives no noise at X")
    after = np.flatnonzero(np.abs(pulse[peak:]) < steps.NOISE_SHARE * abs(pulse[peak]))
    if after.size == 0:
        raise steps.EstimateError("the noise pulse does not end within the time axis")
    pulse_end = wide[peak + after[0]]
    lower = start - pulse_end

    # Held victim: the quiet-victim glitch at the rail the case holds
    glitch = float(np.max(np.abs(response.model_response(aggressor_model, context.r_held,
                                                         [(aggressor_times, aggressor_values)], wide))))

    # Time axes of both drivers as sources behind their time-varying resistances
    latest = lower + (2 + alignment.WIDENINGS + 1) * transition + pulse_end + span
    structure = context.inputs.structure
    master = _axis(min(times[0], lower + aggressor_times[0] - span), max(times[-1], latest), 6 * SAMPLES,
                   context.refine, switch_time(victim_wave, structure.victim_ramp_ps * 1e-12))
    aggressor_axis = _axis(aggressor_times[0] - span - (master[-1] - master[0]), aggressor_times[-1] + 40 * span,
                           8 * SAMPLES, context.refine,
                           switch_time(aggressor_wave, structure.aggressor_ramp_ps * 1e-12))
    return {"name": name, "victim_model": victim_model, "aggressor_model": aggressor_model,
            "quiet_delay": quiet_delay, "lower": lower, "transition": transition, "glitch": glitch, "times": times,
            "pulse_end": pulse_end, "aggressor_start": aggressor_times[0], "span": span, "edge_end": end,
            "noise_peak": wide[peak],
            "master": master, "aggressor_axis": aggressor_axis}


# SEARCH

def _search(context, nodes):
    """Steps 5 and 6 at every node at once: the searches run side by side, and the alignments that they
    ask for in one round are evaluated together.

    The first bracket starts cold. Warm starts there took the 2000 um rising structures of the CI
    sample onto another settled delay on the far side of their cliff, and the bracket end.
    """
    case = context.inputs.structure.case
    agreement = (steps.AGREEMENT_S, steps.AGREEMENT_SHARE)
    walks = [alignment.steps(node.lower, node.transition, case, agreement, widening(node)) for node in nodes]
    asked = [next(walk) for walk in walks]
    done = [None] * len(nodes)
    passes = [[] for _ in nodes]
    settled = [{} for _ in nodes]
    while any(found is None for found in done):
        requests = [(index, shift) for index, found in enumerate(done) if found is None for shift in asked[index]]
        batch = Batch(context, [(nodes[index], shift, _neighbours(settled[index], shift)) for index, shift in requests])
        delays, counts = batch.settle()
        for (index, shift), delay, count, state in zip(requests, delays, counts, batch.states()):
            passes[index].append(int(count))
            settled[index][float(shift)] = state
        for index in {index for index, _ in requests}:
            mine = [delay for (owner, _), delay in zip(requests, delays) if owner == index]
            try:
                asked[index] = walks[index].send(mine)
            except StopIteration as stop:
                done[index] = stop.value
    return [{"extreme": found, "passes": count} for found, count in zip(done, passes)]


def widening(node):
    """Step by which the bracket of step 5 widens: the victim transition at X, or the noise pulse's fall
    from its peak to its end where that is longer.

    A strong victim against a slow aggressor has a short transition and a long pulse, and its peak
    lies about one pulse fall above T_lower. Widening by the transition alone, four times, stopped
    short of it on the buf_8 victims of the CI sample.
    """
    return max(node.transition, node.pulse_end - node.noise_peak)


def _neighbours(settled, shift):
    """Settled alignments to start `shift` from, with their weights: the nearest on each side, weighted
    by nearness, or the nearest alone where only one side has one. Empty before any has settled."""
    known = np.array(sorted(settled))
    if known.size == 0:
        return []
    below, above = known[known <= shift], known[known >= shift]
    if below.size and above.size and above[0] > below[-1]:
        share = (shift - below[-1]) / (above[0] - below[-1])
        return [(below[-1], settled[below[-1]], 1 - share), (above[0], settled[above[0]], share)]
    closest = min(known, key=lambda one: (abs(one - shift), one))
    return [(closest, settled[closest], 1.0)]


class Batch:
    """Steps 3 to 5 at a set of alignments, repeated with each driver's resistance taken along its noisy
    driving point (step 6), with the alignments' samples joined end to end.

    Each pass moves the resistances towards the new ones on a log scale, by half as much again every
    time the delay turns back, because a full step swings between two values where the victim is
    still moving when the noise arrives. An alignment starts from the settled resistances of the
    neighbouring alignments already evaluated at its node, where there are any. The passes run in
    zelign/varying.c, which solves an alignment only until its crossing is decided (see Stop there).
    """

    def __init__(self, context, members):
        self.context = context
        self.members = members
        self.count = len(members)
        windows = [self._window(node, shift) for node, shift, _ in members]
        self.lengths = np.array([high - low for low, high in windows], dtype=np.int64)
        self.starts = np.concatenate([[0], np.cumsum(self.lengths)[:-1]]).astype(np.int64)

        def gather(name):
            return np.concatenate([getattr(node, name)[low:high] for (node, _, _), (low, high) in zip(members, windows)])

        self.times = gather("master")
        self.master_index = np.concatenate([node.victim_offset + np.arange(low, high)
                                            for (node, _, _), (low, high) in zip(members, windows)])
        self.quiet_v, self.current_v = gather("victim_quiet"), gather("victim_current")
        self.shifts = np.repeat([shift for _, shift, _ in members], self.lengths)
        late = self.times - self.shifts

        # The aggressor's sources at the shifted times, a node at a time
        self.quiet_a, self.current_a = np.empty(self.times.size), np.empty(self.times.size)
        owner = np.repeat(np.arange(self.count), self.lengths)
        for node in {id(node): node for node, _, _ in members}.values():
            mine = np.array([member is node for member, _, _ in members])[owner]
            self.quiet_a[mine] = np.interp(late[mine], node.aggressor_axis, node.aggressor_quiet)
            self.current_a[mine] = np.interp(late[mine], node.aggressor_axis, node.aggressor_current)
        self.r_victim = gather("cold_victim")
        self.r_aggressor = context.aggressor_resistance.at(late)
        self.windows = windows
        for index, (_, shift, neighbours) in enumerate(members):
            if neighbours:
                self._warm(index, shift, neighbours)

        # Four reduced models an alignment, and the update samples, every UPDATE_STRIDE-th from its first
        nodes = [node for node, _, _ in members]
        self.near = np.array([node.near for node in nodes], dtype=np.uint8)
        self.models = np.ascontiguousarray([node.elements for node in nodes], dtype=float)
        self.sample_counts = (self.lengths + UPDATE_STRIDE - 1) // UPDATE_STRIDE
        self.sample_starts = np.concatenate([[0], np.cumsum(self.sample_counts)[:-1]]).astype(np.int64)
        self.sample_local = np.arange(self.sample_counts.sum()) - np.repeat(self.sample_starts, self.sample_counts)
        self.sampled = np.repeat(self.starts, self.sample_counts) + UPDATE_STRIDE * self.sample_local
        self.after = np.array([shift + node.noise_peak for node, shift, _ in members])
        at = self.times[self.sampled]
        inputs = context.inputs
        self.aggressor_secants = driver.quiet_secants(inputs.aggressor.devices, inputs.models, inputs.vdd,
                                                      inputs.aggressor.moving, inputs.aggressor.levels,
                                                      context.aggressor_input(at - self.shifts[self.sampled]),
                                                      self.quiet_a[self.sampled])

    @staticmethod
    def _window(node, shift):
        """The alignment's window of the master axis, without the lead-in before any source moves.

        Both sources are flat there, so the state is the DC state whatever the resistances, and the
        window starts on the same update sample as before so that the resistances interpolate alike.
        """
        low, high = node.window(shift)
        first = min(max(node.victim_moves - low, 0),
                    int(np.searchsorted(node.master[low:high], shift + node.aggressor_flat, "right")))
        lead = max(0, (first - 1) // UPDATE_STRIDE * UPDATE_STRIDE)
        return low + min(lead, max(0, high - low - 2 * UPDATE_STRIDE)), high

    def _part(self, index):
        return slice(self.starts[index], self.starts[index] + self.lengths[index])

    def _warm(self, index, shift, neighbours):
        """Start from the settled resistances of the neighbouring alignments, where their samples reach,
        each taken by its weight on a log scale. A state holds its window of the master axis and its
        resistances as logarithms, so that the victim's, which share the axis, are taken by index."""
        part = self._part(index)
        here = self.times[part]
        low, high = self.windows[index]
        cold = (np.log(self.r_victim[part]), np.log(self.r_aggressor[part]))
        victim, aggressor = np.zeros(here.size), np.zeros(here.size)
        for known, ((first, last), times, log_victim, log_aggressor), weight in neighbours:
            found = cold[0].copy()
            begin, end = max(low, first), min(high, last)
            if end > begin:
                found[begin - low:end - low] = log_victim[begin - first:end - first]
            victim += weight * found
            moved = here - shift + known
            aggressor += weight * np.where((moved >= times[0]) & (moved <= times[-1]),
                                           np.interp(moved, times, log_aggressor), cold[1])
        self.r_victim[part], self.r_aggressor[part] = np.exp(victim), np.exp(aggressor)

    def states(self):
        log_victim, log_aggressor = np.log(self.r_victim), np.log(self.r_aggressor)
        return [(self.windows[index], self.times[self._part(index)], log_victim[self._part(index)],
                 log_aggressor[self._part(index)]) for index in range(self.count)]

    def settle(self):
        """Delay at X and the count of passes of every alignment."""
        structure = self.context.inputs.structure
        last = structure.case == "slow"
        previous = np.full(self.count, np.nan)
        change = np.zeros(self.count)
        weight = np.ones(self.count)
        delays = np.full(self.count, np.nan)
        passes = np.zeros(self.count, dtype=int)
        size = self.times.size
        self.wave, previous_wave, self.off_victim, self.off_aggressor = (np.zeros(size) for _ in range(4))
        found, moved = np.zeros(self.count), np.zeros(self.count)
        self.solved = np.zeros(self.count, dtype=np.int64)
        live = np.ones(self.count, dtype=np.uint8)
        self.weight = weight
        address = self._addresses(found, moved, previous_wave)
        wave_at_x = self.context.victim_wave
        direction = 1.0 if wave_at_x.final > wave_at_x.initial else -1.0
        margin = STOP_SHARE * abs(wave_at_x.final - wave_at_x.initial)
        for number in range(1, steps.ITERATIONS + 1):
            self._check(kernel.pass_waves(
                self.count, address["starts"], address["lengths"], kernel.pointer(live, np.uint8), address["near"],
                address["models"], *(address[name] for name in SOURCES), self.context.threshold, int(last),
                direction, margin, UPDATE_STRIDE, address["after"], address["wave"], address["previous_wave"],
                address["found"], address["moved"], address["off_victim"], address["off_aggressor"],
                address["solved"]))
            known = (live == 1) & ~np.isnan(previous)
            bound = np.maximum(steps.AGREEMENT_S, steps.AGREEMENT_SHARE * np.abs(previous))
            agree = known & ((np.abs(found - previous) <= bound) | (moved < SETTLE_V))
            delays[agree], passes[agree] = found[agree], number
            moving = known & ~agree
            weight[moving & ((found - previous) * change < 0)] *= 0.5
            change[moving] = (found - previous)[moving]
            still = (live == 1) & ~agree
            previous[still] = found[still]
            if not still.any():
                return delays, passes
            self._update(still, address)
            live = still.astype(np.uint8)
        shift = self.members[int(np.flatnonzero(live)[0])][1]
        raise steps.EstimateError(f"the delay at alignment {shift * 1e12:.1f} ps did not settle within "
                                  f"{steps.ITERATIONS} passes")

    def _check(self, failed):
        if failed > 0:
            raise response.ResponseError(f"a reduced model has no two distinct decaying modes at "
                                         f"{self.times[failed - 1]:g} s")
        if failed < 0:
            index = -1 - failed
            start, length = self.starts[index], self.lengths[index]
            raise response.ResponseError(f"no crossing of {self.context.threshold:g} between "
                                         f"{self.times[start]:g} and {self.times[start + length - 1]:g}")

    def _addresses(self, found, moved, previous_wave):
        arrays = {"starts": self.starts, "lengths": self.lengths, "near": self.near, "models": self.models,
                  "after": self.after, "wave": self.wave, "previous_wave": previous_wave, "found": found,
                  "moved": moved, "off_victim": self.off_victim, "off_aggressor": self.off_aggressor,
                  "solved": self.solved, "sample_starts": self.sample_starts, "weight": self.weight,
                  **{name: getattr(self, name) for name in SOURCES}}
        kinds = {"starts": np.int64, "lengths": np.int64, "solved": np.int64, "sample_starts": np.int64,
                 "near": np.uint8}
        return {name: kernel.pointer(array, kinds.get(name, np.float64)) for name, array in arrays.items()}

    def _update(self, still, address):
        """Step 6: each driver's secant resistance along its noisy driving point, on the alignments not
        yet settled and over the samples that their pass solved. At the near end the driving points
        were solved with X, so only the far end is solved again."""
        far = (still & (self.near == 0)).astype(np.uint8)
        if far.any():
            self._check(kernel.pass_ports(self.count, address["starts"], address["solved"],
                                          kernel.pointer(far, np.uint8), address["models"],
                                          *(address[name] for name in SOURCES), address["off_victim"],
                                          address["off_aggressor"]))
        chosen = np.flatnonzero(np.repeat(still, self.sample_counts)
                                & (self.sample_local * UPDATE_STRIDE < np.repeat(self.solved, self.sample_counts)))
        sampled = self.sampled[chosen]
        victim, aggressor = np.ones(self.sampled.size), np.ones(self.sampled.size)
        victim[chosen], aggressor[chosen] = driver.resistances(
            [(self.members[0][0].victim_secants, self.master_index[sampled], self.off_victim[sampled]),
             (self.aggressor_secants, chosen, self.off_aggressor[sampled])])
        # The flags are held in a name, so that they outlive the call that reads their address
        chosen_flags = still.astype(np.uint8)
        kernel.pass_update(self.count, address["starts"], address["solved"],
                           kernel.pointer(chosen_flags, np.uint8), address["sample_starts"], UPDATE_STRIDE,
                           address["times"], kernel.pointer(victim, np.float64), kernel.pointer(aggressor, np.float64),
                           address["weight"], address["r_victim"], address["r_aggressor"])
