import re
import time
from pathlib import Path

import numpy as np

from zelign import reference, spice
from zelign.estimate import driver
from zelign.kit import interconnect

TEMPLATE = Path(__file__).resolve().parent.parent / "decks" / "regions.sp"
VICTIM = "inv_2"
NODES = {"near": "vn", "far": "vf"}
LABELS = ("A", "B20", "B50", "B80", "C")
SHARES = {"B20": 0.2, "B50": 0.5, "B80": 0.8}

# Transient settings
# The noise runs take the reference's 5 ps step, since the noise is smooth and its records run to tens
# of nanoseconds behind the largest region B resistance, and the cache holds every sample
STEP = 0.5e-12
MAX_STEP = {"victim": 2e-12, "noise": 5e-12}
LEAD = 100e-12

# Counts of time constants of the whole line behind the largest resistance; the window fails a record
# that has not settled, so these only set the cost
SETTLE_TIME_CONSTANTS = {"victim": 12, "noise": 6}

# Superposed sweep on a uniform grid
GRID = 0.5e-12
EDGE_SHARE = 0.01
MAX_SHIFTS = 400_000
CHUNK = 256
LEAST_ROWS = 10


class RegionError(RuntimeError):
    pass


class NoiseFailure(RegionError):
    """The noise alone takes the settled victim to VDD/2, so its delay has no bound."""


def check(structure):
    """Refuse a structure that the experiment does not cover: it needs a slow case and an inv_2 victim."""
    if structure.case != "slow":
        raise RegionError(f"{structure.name} is a {structure.case} structure; the region experiment needs a slow one")
    if structure.victim != VICTIM:
        raise RegionError(f"{structure.name} has victim {structure.victim}; the region experiment is for {VICTIM}")


# DECKS

def _rail_node(volts, vdd):
    return "vpwr" if volts == vdd else "0"


def _source(name, node, rails, ramp):
    return f"V{name} {node} 0 pulse({rails[0]:g} {rails[1]:g} {LEAD:g} {ramp:.6e} {ramp:.6e} 1 2)"


def stop_time(circuit, ramp, resistance, pair):
    """End of a transient: the input edge, then a count of time constants of the whole line behind `resistance`."""
    constant = (resistance + pair.resistance_ohm) * (pair.ground_capacitance_f + pair.coupling_capacitance_f)
    return LEAD + ramp + SETTLE_TIME_CONSTANTS[circuit] * constant


def deck(structure, pair, header_path, netlist_paths, vdd, circuit, resistances, stop):
    """ngspice deck of one superposed circuit.

    circuit "victim" is the victim driver switching with the aggressor line held by the first of
    `resistances`, and circuit "noise" is the aggressor switching with the victim line held by each of
    `resistances` in turn.
    """
    if circuit not in ("victim", "noise"):
        raise RegionError(f"no superposed circuit {circuit!r}")
    if not resistances or not all(np.isfinite(value) and value > 0 for value in resistances):
        raise RegionError(f"resistances {resistances!r} are not positive numbers")
    if abs(reference.header_vdd(header_path) - vdd) > 1e-9:
        raise RegionError(f"{header_path} sets vdd to {reference.header_vdd(header_path):g}, the deck is for {vdd:g}")
    victim, aggressor, receiver = (structure.cell(role) for role in ("victim", "aggressor", "receiver"))
    included = reference.netlists(dict.fromkeys((victim, aggressor, receiver)), netlist_paths)
    side = {pin: "vpwr" if level else "0" for pin, level in structure.side}

    # Rails
    victim_input = reference.rails(reference.input_edge(structure.victim, structure.victim_pin,
                                                        structure.side, structure.victim_edge), vdd)
    aggressor_input = reference.rails(reference.input_edge(structure.aggressor, structure.aggressor_pin,
                                                           (), structure.aggressor_edge), vdd)
    victim_line = reference.rails(structure.victim_edge, vdd)
    aggressor_line = reference.rails(structure.aggressor_edge, vdd)

    victim_driver = "\n".join([
        _source("victim", "vin", victim_input, structure.victim_ramp_ps * 1e-12),
        reference.instance("victim", victim, included[victim][1], {structure.victim_pin: "vin", **side}, "vn")])
    aggressor_driver = "\n".join([
        _source("aggressor", "ain", aggressor_input, structure.aggressor_ramp_ps * 1e-12),
        reference.instance("aggressor", aggressor, included[aggressor][1], {structure.aggressor_pin: "ain"}, "an")])
    if circuit == "victim":
        resistor, vectors = "raggressor", "v(vin) v(vn) v(vf)"
        aggressor_driver = f"Raggressor an {_rail_node(aggressor_line[0], vdd)} {resistances[0]:.6e}"
    else:
        resistor, vectors = "rvictim", "v(ain) v(vn) v(vf)"
        victim_driver = f"Rvictim vn {_rail_node(victim_line[1], vdd)} {resistances[0]:.6e}"

    fields = {
        "STRUCTURE": structure.name,
        "CIRCUIT": circuit,
        "HEADER": str(Path(header_path).resolve()),
        "NETLISTS": "\n".join(f".include {path}" for path in dict.fromkeys(path for path, _ in included.values())),
        "PAIR": interconnect.spice_subckt(pair, "coupled_pair").rstrip("\n"),
        "VDD": f"{vdd:g}",
        "VICTIM_DRIVER": victim_driver,
        "AGGRESSOR_DRIVER": aggressor_driver,
        "VICTIM_RECEIVER": reference.instance("victim_receiver", receiver, included[receiver][1], {"A": "vf"},
                                               "victim_out"),
        "AGGRESSOR_RECEIVER": reference.instance("aggressor_receiver", receiver, included[receiver][1], {"A": "af"},
                                                  "aggressor_out"),
        "RESISTOR": resistor,
        "RESISTANCES": " ".join(f"{value:.6e}" for value in resistances),
        "VECTORS": vectors,
        "WAVE": circuit,
        "STEP": f"{STEP:g}",
        "STOP": f"{stop:.6e}",
        "MAX_STEP": f"{MAX_STEP[circuit]:g}",
    }
    return spice.fill(TEMPLATE, fields)


# WAVEFORMS

def read_waves(path, names):
    """Time and the named columns of a wrdata file written with one time column and a header line."""
    path = Path(path)
    if not path.exists():
        raise RegionError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    expected = ["time", *names]
    if not lines or lines[0].split() != expected:
        raise RegionError(f"{path}: header '{lines[0].strip() if lines else ''}', expected '{' '.join(expected)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RegionError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(row) != len(expected) or not all(np.isfinite(row)):
            raise RegionError(f"{path}:{number}: expected {len(expected)} finite numbers, got '{line.strip()}'")
        rows.append(row)
    if len(rows) < LEAST_ROWS:
        raise RegionError(f"{path}: {len(rows)} rows, expected at least {LEAST_ROWS}")
    table = np.array(rows)
    if table[0, 0] != 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise RegionError(f"{path}: the times do not start at zero and increase")
    return {"time": table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)}}


def uniform(times, values):
    """Samples on the GRID from time zero up to the last time."""
    count = int(np.floor(times[-1] / GRID + 1e-6)) + 1
    return np.interp(np.arange(count) * GRID, times, values)


def passing(times, values, start, end, shares):
    """First time at which a waveform going from `start` to `end` passes each share of that swing."""
    progress = (np.asarray(values, float) - start) / (end - start)
    found = []
    for share in shares:
        beyond = np.flatnonzero(progress >= share)
        if beyond.size == 0:
            raise RegionError(f"the waveform never passes {100 * share:g} % of its swing")
        index = beyond[0]
        if index == 0:
            raise RegionError(f"the waveform starts beyond {100 * share:g} % of its swing")
        before, after = progress[index - 1], progress[index]
        found.append(float(times[index - 1] + (times[index] - times[index - 1]) * (share - before) / (after - before)))
    return found


# SUPERPOSED SWEEP

def last_crossings(victim, noise, half, rising, shifts):
    """Last crossing of `half` by victim[i] + noise[i - shift] for each shift, in samples.

    victim and noise are on the same uniform grid and noise is zero outside its record. Only the
    samples where the sum can still be on either side of `half` are summed, which keeps each shift's
    row to the victim edge however long the noise is.
    """
    sign = 1.0 if rising else -1.0
    level = sign * (np.asarray(victim, float) - half)
    pulse = sign * np.asarray(noise, float)
    shifts = np.asarray(shifts, int)
    aiding, opposing = max(float(pulse.max()), 0.0), max(float(-pulse.min()), 0.0)
    if level[-1] - opposing <= 0:
        raise NoiseFailure(f"the noise ({opposing:.3f} V against the edge) reaches VDD/2 from the settled victim, "
                          "so the last crossing has no bound")
    reached = np.flatnonzero(level + aiding >= 0)
    if reached[0] == 0:
        raise RegionError("the victim is within the noise of VDD/2 at the first sample")
    free = np.flatnonzero(level - opposing < 0)
    low, high = reached[0] - 1, free[-1] + 1
    width = high - low + 1

    # Rows of the zero-padded noise, one a shift, each a view of the same array
    before = max(0, int(shifts.max()) - low)
    after = max(0, high - int(shifts.min()) - (pulse.size - 1))
    padded = np.concatenate([np.zeros(before), pulse, np.zeros(after)])
    rows = np.lib.stride_tricks.sliding_window_view(padded, width)

    # Below the span the sum stays short of half, above it beyond, so every row crosses inside
    found = np.empty(shifts.size)
    for first in range(0, shifts.size, CHUNK):
        chunk = shifts[first:first + CHUNK]
        total = rows[low - chunk + before] + level[low:high + 1]
        last = width - 1 - np.argmax(total[:, ::-1] < 0, axis=1)
        picked = np.arange(chunk.size)
        below, above = total[picked, last], total[picked, last + 1]
        found[first:first + CHUNK] = low + last + below / (below - above)
    return found


def worst(victim, noise, half, rising, shifts):
    """Index into `shifts` of the greatest last crossing, first of equals, and that crossing in samples.

    A greatest value at either end of the shifts is no result, since a wider window could hold a
    greater one.
    """
    found = last_crossings(victim, noise, half, rising, shifts)
    best = int(np.argmax(found))
    if best in (0, len(found) - 1):
        raise RegionError(f"the greatest delay sits at the window's {'first' if best == 0 else 'last'} shift "
                          f"({shifts[best]} samples), undecided")
    return best, float(found[best])


def window(victim, noise, start, final, half):
    """Shifts, in samples, from the noise pulse ending where the victim edge starts to it starting where the
    edge ends, one sample beyond each, the ends taken at EDGE_SHARE of the swing and of the peak.

    Where the noise against the edge is within EDGE_SHARE of the swing of taking the settled victim
    to `half`, the last crossing can lie in the victim's tail, so the window runs on to the last
    sample at which the victim is still within that noise of `half`.
    """
    swing = abs(final - start)
    moving = np.flatnonzero(np.abs(victim - start) > EDGE_SHARE * swing)
    unsettled = np.flatnonzero(np.abs(victim - final) > EDGE_SHARE * swing)
    if moving.size == 0 or moving[0] == 0:
        raise RegionError("the victim does not start at its rail")
    if unsettled[-1] == victim.size - 1:
        raise RegionError("the victim has not settled by the end of its transient")
    peak = float(np.max(np.abs(noise)))
    if not peak > 0:
        raise RegionError("the aggressor gives no noise")
    loud = np.flatnonzero(np.abs(noise) > EDGE_SHARE * peak)
    if loud[0] == 0:
        raise RegionError("the noise does not start from zero")
    if loud[-1] == noise.size - 1:
        raise RegionError(f"the noise has not settled within {100 * EDGE_SHARE:g} % of its peak by the end of "
                          "its transient")
    sign = 1.0 if final > start else -1.0
    opposing = max(0.0, float(np.max(-sign * noise)))
    reachable = np.flatnonzero(sign * (victim - half) <= opposing)
    latest = max(int(unsettled[-1]), int(reachable[-1]) if reachable.size else 0)
    if latest == victim.size - 1:
        raise NoiseFailure(f"the noise ({opposing:.3f} V against the edge) reaches VDD/2 from the settled victim, "
                           "so the last crossing has no bound")
    low, high = moving[0] - loud[-1] - 1, latest - loud[0] + 1
    if high - low + 1 > MAX_SHIFTS:
        raise RegionError(f"the window holds {high - low + 1} shifts, more than {MAX_SHIFTS}")
    return np.arange(low, high + 1)


# SESSIONS

def _session(text, folder, circuit, resistances, names, cache):
    """Waveforms of one ngspice session, from the cache or from ngspice, as lists by column and run."""
    key = spice.cache_key(text, folder)
    found = cache.get(key)
    if found is not None:
        return found, 0.0
    began = time.monotonic()
    for old in Path(folder).glob(f"{circuit}[0-9]*"):
        old.unlink()
    log = spice.run(text, folder, circuit)
    count = len(resistances)
    echoed = re.findall(r"^wave (\d+) resistance (\S+)\s*$", log, re.M)
    if len(echoed) != count or not re.search(rf"^waves done {count}\s*$", log, re.M):
        raise RegionError(f"{folder}/{circuit}.log shows {len(echoed)} of {count} transients")
    for run, ((number, value), planned) in enumerate(zip(echoed, resistances), start=1):
        if int(number) != run or not np.isclose(float(value), planned, rtol=1e-6):
            raise RegionError(f"{folder}/{circuit}.log shows transient {number} at {value} ohm, expected {run} at "
                              f"{planned:.6e} ohm")
    waves = []
    for run in range(1, count + 1):
        columns = read_waves(Path(folder) / f"{circuit}{run}", names)
        waves.append({name: values.tolist() for name, values in columns.items()})
    found = {"circuit": circuit, "waves": waves, "seconds": time.monotonic() - began}
    cache.put(key, found)
    return found, found["seconds"]


def _arrays(wave):
    return {name: np.asarray(values, float) for name, values in wave.items()}


# EXPERIMENT

def _resistance(devices, models, vdd, pin, levels, input_volts, output_volts):
    """Conductance sum of the output stage at one bias, as the deck prints it."""
    return float(f"{driver.holding_resistance(devices, models, vdd, pin, levels, input_volts, output_volts):.6e}")


def run(structure, corner, build, header_path, netlist_paths, reference_result, models, cache):
    """Worst delay at each node by superposition with the victim driver as a resistance from each region."""
    check(structure)
    began = time.monotonic()
    folder = Path(build) / "runs" / "regions" / corner.name / structure.name
    result = {"structure": structure.name, "status": "ok", "reason": None, "folder": str(folder)}
    try:
        result |= _experiment(structure, corner, header_path, netlist_paths, reference_result, models, cache, folder)
    except (RegionError, spice.SpiceError, reference.SweepError, driver.DriverError) as error:
        result |= {"status": "failed", "reason": str(error)}
    result["seconds"] = time.monotonic() - began
    return result


def _experiment(structure, corner, header_path, netlist_paths, reference_result, models, cache, folder):
    if reference_result.get("structure") != structure.name:
        raise RegionError(f"the reference result is for {reference_result.get('structure')}, not {structure.name}")
    if reference_result.get("status") != "ok" or "worst" not in reference_result:
        raise RegionError(f"the reference of {structure.name} has no worst delay ({reference_result.get('reason')})")
    vdd = reference.header_vdd(header_path)
    half = vdd / 2
    pair = interconnect.structure_pair(structure, corner.rc)
    victim, aggressor = structure.cell("victim"), structure.cell("aggressor")
    included = reference.netlists(dict.fromkeys((victim, aggressor)), netlist_paths)
    _, victim_devices = driver.read_netlist(included[victim][0], victim)
    _, aggressor_devices = driver.read_netlist(included[aggressor][0], aggressor)
    levels = dict(structure.side)
    victim_input = reference.rails(reference.input_edge(structure.victim, structure.victim_pin,
                                                        structure.side, structure.victim_edge), vdd)
    aggressor_input = reference.rails(reference.input_edge(structure.aggressor, structure.aggressor_pin,
                                                           (), structure.aggressor_edge), vdd)
    victim_line = reference.rails(structure.victim_edge, vdd)
    aggressor_line = reference.rails(structure.aggressor_edge, vdd)

    # Holding resistances, regions A and C
    r_aggressor = _resistance(aggressor_devices, models, vdd, structure.aggressor_pin, {}, aggressor_input[0],
                              aggressor_line[0])
    r_victim = {"A": _resistance(victim_devices, models, vdd, structure.victim_pin, levels, victim_input[0],
                                 victim_line[0]),
                "C": _resistance(victim_devices, models, vdd, structure.victim_pin, levels, victim_input[1],
                                 victim_line[1])}

    # Superposed circuit 1
    stop = stop_time("victim", structure.victim_ramp_ps * 1e-12, max(r_aggressor, *r_victim.values()), pair)
    text = deck(structure, pair, header_path, netlist_paths, vdd, "victim", [r_aggressor], stop)
    found, victim_seconds = _session(text, folder, "victim", [r_aggressor], ["v(vin)", "v(vn)", "v(vf)"], cache)
    quiet = _arrays(found["waves"][0])
    victim_half = passing(quiet["time"], quiet["v(vin)"], *victim_input, [0.5])[0]

    # Region B
    moments = dict(zip(SHARES, passing(quiet["time"], quiet["v(vn)"], *victim_line, SHARES.values())))
    bias = {"A": (victim_input[0], victim_line[0]), "C": (victim_input[1], victim_line[1])}
    for label, moment in moments.items():
        bias[label] = (float(np.interp(moment, quiet["time"], quiet["v(vin)"])),
                       float(np.interp(moment, quiet["time"], quiet["v(vn)"])))
        r_victim[label] = _resistance(victim_devices, models, vdd, structure.victim_pin, levels, *bias[label])

    # Superposed circuit 2
    resistances = [r_victim[label] for label in LABELS]
    stop = stop_time("noise", structure.aggressor_ramp_ps * 1e-12, max(resistances), pair)
    text = deck(structure, pair, header_path, netlist_paths, vdd, "noise", resistances, stop)
    found, noise_seconds = _session(text, folder, "noise", resistances, ["v(ain)", "v(vn)", "v(vf)"], cache)
    noises = [_arrays(wave) for wave in found["waves"]]

    # Worst delay of each region at each node
    rising = structure.victim_edge == "rise"
    victims = {node: uniform(quiet["time"], quiet[f"v({net})"]) for node, net in NODES.items()}
    quiet_delay = {node: last_crossings(wave, np.zeros(1), half, rising, [0])[0] * GRID - victim_half
                   for node, wave in victims.items()}
    regions, failures = {}, []
    for label, noise in zip(LABELS, noises):
        aggressor_half = passing(noise["time"], noise["v(ain)"], *aggressor_input, [0.5])[0]
        region = {"r_victim": r_victim[label], "bias": list(bias[label]),
                  "moment": moments[label] - victim_half if label in moments else None,
                  "glitch": {}, "worst": {}, "alignment": {}, "error_pct": {}, "reason": {}}
        for node, net in NODES.items():
            pulse = uniform(noise["time"], noise[f"v({net})"] - victim_line[1])
            region["glitch"][node] = float(np.max(np.abs(pulse)))
            try:
                shifts = window(victims[node], pulse, *victim_line, half)
                best, crossing = worst(victims[node], pulse, half, rising, shifts)
            except NoiseFailure as error:
                region["worst"][node] = region["alignment"][node] = region["error_pct"][node] = None
                region["reason"][node] = str(error)
                failures.append(f"{label} {node}: {error}")
                continue
            delay = crossing * GRID - victim_half
            measured = reference_result["worst"][node]
            region["worst"][node] = delay
            region["alignment"][node] = float(aggressor_half + shifts[best] * GRID - victim_half)
            region["error_pct"][node] = 100.0 * (delay - measured) / measured
            region["reason"][node] = None
        regions[label] = region

    # A region whose noise reaches VDD/2 from the settled victim has no figure, which is a finding of
    # the experiment and not a failed run
    return {"r_aggressor": r_aggressor, "victim_half": victim_half, "quiet": quiet_delay,
            "reference": {node: reference_result["worst"][node] for node in NODES},
            "regions": regions, "no_figure": failures, "ngspice_seconds": victim_seconds + noise_seconds}


# TABLE

def table(results):
    """Error of each region against the reference, in %, one column pair (near, far) a structure.

    A sweep without a result shows as "no figure", a structure that got no sweep at all as "-".
    """
    width = 10
    lines = ["region" + "".join(f"{f'S{k} {node}':>{width}}" for k in range(1, len(results) + 1) for node in NODES)]
    for label in LABELS:
        line = f"{label:<6}"
        for result in results:
            region = result.get("regions", {}).get(label)
            for node in NODES:
                if region is None:
                    line += f"{'-':>{width}}"
                elif region["error_pct"][node] is None:
                    line += f"{'no figure':>{width}}"
                else:
                    line += f"{region['error_pct'][node]:{width}.1f}"
        lines.append(line)
    lines.append("")
    for k, result in enumerate(results, start=1):
        line = f"S{k} {result['structure']}"
        if "r_aggressor" in result:
            line += f", R_A {result['r_aggressor']:.0f} ohm"
        if "regions" not in result:
            line += f", {result['status']}: {result['reason']}"
        lines.append(line)
    return "\n".join(lines) + "\n"
