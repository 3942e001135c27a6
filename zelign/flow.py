import concurrent.futures
import dataclasses
import json
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from zelign import (cells, characterise, devices, driver, estimator, interconnect, kit, liberty, pending, reference,
                    spef, spice, structures)

LIBRARY = "zelign_hd_{corner}.lib"
PENDING = Path("signoff/pending")
OURS = "zelign"
NODES = ("near", "far")
SLOW_BOUND_PCT = 10.0
FAST_BOUND_SHARE = 0.1
FAST_BOUND_FLOOR_S = 2e-12


@dataclasses.dataclass(frozen=True)
class Setup:
    corner: kit.Corner
    facts: dict
    vdd: float
    temp: float
    header: Path


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))


def cells_of(found):
    return sorted({one.cell(role) for one in found for role in ("victim", "aggressor", "receiver")})


# STAGES

def kit_stage(corner_name, build):
    corner = kit.corner(corner_name)
    facts = kit.liberty_facts(corner)
    vdd, temp = float(facts["nom_voltage"]), float(facts["nom_temperature"])
    header = Path(build) / corner.name / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(kit.header(corner, vdd, temp))
    _write_json(Path(build) / corner.name / "kit.json", {"facts": {key: value for key, value in facts.items()},
                                                         "vdd": vdd, "temp": temp})
    return Setup(corner, facts, vdd, temp, header)


def netlist_stage(found, build):
    names = cells_of(found)
    done = subprocess.run(["signoff", "extract", "signoff/zelign.toml", *names, "--to",
                           str(Path(build) / "extracted")], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed: {done.stdout}{done.stderr}")
    missing = [cell for cell in names if not cells.netlist_path(build, cell).exists()]
    if missing:
        raise RuntimeError(f"signoff extract wrote no netlist for {', '.join(missing)}")


def device_stage(setup, build):
    reports = devices.run(setup.corner, build)
    for device, report in reports.items():
        print(f"  {device}: fit error {json.dumps(report, sort_keys=True)}")


def characterise_stage(setup, found, build, jobs):
    misses = characterise.run(setup.corner, build, cells_of(found), jobs)
    for miss in misses or []:
        print(f"  left out of the library: {miss}")


def structure_stage(setup, found, build):
    for one in found:
        write_spef(setup, one, Path(build) / setup.corner.name / "spef" / f"{one.name}.spef")


def write_spef(setup, one, path):
    pair = interconnect.structure_pair(one, setup.corner.rc)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(interconnect.spef_text(pair, one.name, victim_cell=one.cell("victim"),
                                           aggressor_cell=one.cell("aggressor")))
    return path


def reference_stage(setup, found, build, pool):
    cache = spice.Cache(Path(build) / "cache")
    futures = {one.name: pool.submit(reference.run, one, setup.corner, build, setup.header,
                                     [cells.netlist_path(build, cell) for cell in cells_of([one])], cache)
               for one in found}
    results = {name: future.result() for name, future in futures.items()}
    for name, result in results.items():
        print(f"  {name}: {result['status']}" + (f" ({result['reason']})" if result.get("reason") else ""))
    return results


def inputs(setup, one, build, spef_path, netlists):
    """Estimator inputs of a structure; netlists maps each cell to the file that holds it."""
    network = spef.read(spef_path)
    library = liberty.read(Path(build) / "lib" / setup.corner.name / LIBRARY.format(corner=setup.corner.name))
    _, victim_devices = driver.read_netlist(netlists[one.cell("victim")], one.cell("victim"))
    _, aggressor_devices = driver.read_netlist(netlists[one.cell("aggressor")], one.cell("aggressor"))
    models = {device: devices.load(setup.corner, device, build) for device in devices.DEVICES}
    thresholds = {key: float(setup.facts[key]) for key in liberty.THRESHOLDS}
    inverting = {cell: reference.inverting(cell) for cell in (one.victim, one.aggressor)}
    return estimator.Inputs(one, network, library, victim_devices, aggressor_devices, models, setup.vdd,
                            thresholds, inverting)


def _estimate(setup, one, build, method):
    netlists = {cell: cells.netlist_path(build, cell) for cell in cells_of([one])}
    found = estimator.estimate(inputs(setup, one, build, Path(build) / setup.corner.name / "spef" /
                                      f"{one.name}.spef", netlists), method)
    _write_json(Path(build) / setup.corner.name / "estimate" / method / f"{one.name}.json", found)
    return found


def estimate_stage(setup, found, build, pool):
    futures = {(method, one.name): pool.submit(_estimate, setup, one, build, method)
               for method in estimator.METHODS for one in found}
    results = {method: {} for method in estimator.METHODS}
    for (method, name), future in futures.items():
        results[method][name] = future.result()
    return results


# ERRORS AND BOUNDS

def _delays(reference_result, estimate_result):
    """Reference and estimated extreme of each node, or None where either has no figure."""
    if reference_result.get("status") != "ok" or estimate_result.get("status") != "ok":
        return None
    found = {}
    for node in NODES:
        measured, estimated = reference_result["worst"][node], estimate_result["worst"][node]
        if not (math.isfinite(measured) and measured > 0):
            raise ValueError(f"reference delay {measured} at the {node} end is not positive")
        if not math.isfinite(estimated):
            raise ValueError(f"estimated delay {estimated} at the {node} end is not a number")
        found[node] = (measured, estimated)
    return found


def errors(reference_result, estimate_result):
    """Percentage error of the estimated extreme at each node, or None where either has no figure."""
    delays = _delays(reference_result, estimate_result)
    if delays is None:
        return None
    return {node: 100.0 * abs(estimated - measured) / measured for node, (measured, estimated) in delays.items()}


def error_ps(reference_result, estimate_result):
    delays = _delays(reference_result, estimate_result)
    if delays is None:
        return None
    return {node: abs(estimated - measured) * 1e12 for node, (measured, estimated) in delays.items()}


def fast_bound(delay):
    """Bound of a fast-case error: 10 % of the reference delay or 2 ps, whichever is larger."""
    return max(FAST_BOUND_SHARE * delay, FAST_BOUND_FLOOR_S)


def fast_ratios(reference_result, estimate_result):
    """Fast-case error of each node over its bound, or None where either has no figure."""
    delays = _delays(reference_result, estimate_result)
    if delays is None:
        return None
    return {node: abs(estimated - measured) / fast_bound(measured) for node, (measured, estimated) in delays.items()}


def misses(one, reference_result, estimate_result):
    """True where a figure is past its bound at either node, None where the structure has no figure."""
    if one.case == "slow":
        found, bound = errors(reference_result, estimate_result), SLOW_BOUND_PCT
    else:
        found, bound = fast_ratios(reference_result, estimate_result), 1.0
    return None if found is None else max(found.values()) > bound


def tally(found, references, estimates):
    """Bench figures of a set of structures: counts judged, worst slow-case error and worst fast-case ratio."""
    figures = {"judged": 0, "fast_judged": 0}
    for one in found:
        reference_result, estimate_result = references[one.name], estimates[one.name]
        if one.case == "slow":
            count, worst, values = "judged", "worst_error_pct", errors(reference_result, estimate_result)
        else:
            count, worst, values = "fast_judged", "fast_error_ratio", fast_ratios(reference_result, estimate_result)
        if values is None:
            continue
        figures[count] += 1
        figures[worst] = max(figures.get(worst, 0.0), *values.values())
    return figures


# PENDING ROWS

# A listed miss is the row "plan:xtalk:STRUCTURE  REASON". REASON takes one of these forms, with every
# error at one decimal, and TEXT the failure's own reason on one line:
#   slow-case error 61.8 % near end, 4.6 % far end
#   fast-case error 85.1 % (18.7 ps) near end, 23.4 % (6.4 ps) far end
#   no figure: reference failed, TEXT
#   no figure: reference noise failure, TEXT
#   no figure: estimate failed, TEXT
# zelign pending writes REASON again from the run's results with miss_reason and compares the two texts.
_ERROR = r"\d+\.\d"
MISS_REASON = re.compile(rf"slow-case error {_ERROR} % near end, {_ERROR} % far end"
                         rf"|fast-case error {_ERROR} % \({_ERROR} ps\) near end, {_ERROR} % \({_ERROR} ps\) far end"
                         r"|no figure: (reference failed|reference noise failure|estimate failed), \S.*")
FAILED_REFERENCE = {"failed": "reference failed", "noise_failure": "reference noise failure"}


def no_figure(reference_result, estimate_result):
    """Why a structure has no figure, as a pending reason, or None where it has one."""
    if reference_result.get("status") != "ok":
        if reference_result.get("status") not in FAILED_REFERENCE:
            raise ValueError(f"reference status {reference_result.get('status')!r} is not ok, failed or noise_failure")
        source, result = FAILED_REFERENCE[reference_result["status"]], reference_result
    elif estimate_result.get("status") != "ok":
        if estimate_result.get("status") != "failed":
            raise ValueError(f"estimate status {estimate_result.get('status')!r} is not ok or failed")
        source, result = "estimate failed", estimate_result
    else:
        return None
    text = " ".join(str(result.get("reason") or "no reason given").split())
    return f"no figure: {source}, {text}"


def miss_reason(one, reference_result, estimate_result):
    """Pending reason of a structure that misses its bound or has no figure, None where it meets its bound."""
    if reason := no_figure(reference_result, estimate_result):
        return reason
    if not misses(one, reference_result, estimate_result):
        return None
    percent = errors(reference_result, estimate_result)
    if one.case == "slow":
        return f"slow-case error {percent['near']:.1f} % near end, {percent['far']:.1f} % far end"
    picoseconds = error_ps(reference_result, estimate_result)
    return "fast-case error " + ", ".join(f"{percent[node]:.1f} % ({picoseconds[node]:.1f} ps) {node} end"
                                          for node in NODES)


# SUMMARY

def _figure(value, width, form):
    return f"{'-':>{width}}" if value is None else f"{value:{width}{form}}"


def _estimate_columns(one, reference_result, estimate_result, node):
    percent = errors(reference_result, estimate_result)
    if percent is None:
        return f" {'-':>9} {'-':>7} {'-':>7} {'-':>6}"
    columns = f" {estimate_result['worst'][node] * 1e12:9.1f} {percent[node]:7.1f}"
    if one.case == "slow":
        return columns + f" {'':>7} {'':>6}"
    return (columns + f" {error_ps(reference_result, estimate_result)[node]:7.1f}"
            f" {fast_ratios(reference_result, estimate_result)[node]:6.2f}")


def summary(found, references, estimates, path):
    """Table of every structure and node for each method, worst figures by group, and structures without a figure."""
    methods = list(estimates)
    lines = [f"{'structure':<52} {'tuning':<6} {'case':<4} {'node':<4} {'quiet ref':>9} {'ref ps':>9}"
             + "".join(f" {method + ' ps':>9} {'err %':>7} {'err ps':>7} {'ratio':>6}" for method in methods)]
    for one in found:
        reference_result = references[one.name]
        for node in NODES:
            line = f"{one.name:<52} {'yes' if one.tuning else 'no':<6} {one.case:<4} {node:<4}"
            if reference_result.get("status") == "ok":
                line += f" {reference_result['quiet'][node] * 1e12:9.1f} {reference_result['worst'][node] * 1e12:9.1f}"
            else:
                line += f" {'-':>9} {'-':>9}"
            for method in methods:
                line += _estimate_columns(one, reference_result, estimates[method][one.name], node)
            lines.append(line)

    # Worst figures by group
    lines += ["", "worst figures, slow-case error in % and fast-case error over its bound",
              f"{'group':<8} {'method':<8} {'slow judged':>11} {'worst slow %':>12} {'fast judged':>11}"
              f" {'worst fast ratio':>16}"]
    for group, tuning in (("tuning", True), ("other", False)):
        members = [one for one in found if one.tuning == tuning]
        for method in methods:
            figures = tally(members, references, estimates[method])
            lines.append(f"{group:<8} {method:<8} {figures['judged']:11d}"
                         f" {_figure(figures.get('worst_error_pct'), 12, '.1f')} {figures['fast_judged']:11d}"
                         f" {_figure(figures.get('fast_error_ratio'), 16, '.2f')}")

    # Structures without a figure
    lines += ["", "structures without a figure"]
    missing = [f"{one.name:<52} {method:<8} {reason.removeprefix('no figure: ')}"
               for method in methods for one in found
               if (reason := no_figure(references[one.name], estimates[method][one.name]))]
    lines += missing or ["none"]

    # Rows of the pending list
    lines += ["", f"rows of signoff/pending for the {OURS} method"]
    rows = [f"plan:xtalk:{one.name}  {reason}" for one in found
            if (reason := miss_reason(one, references[one.name], estimates[OURS][one.name]))]
    lines += rows or ["none"]

    ours = estimates[OURS]
    ratios = [references[one.name]["seconds"] / ours[one.name]["seconds"] for one in found
              if errors(references[one.name], ours[one.name]) is not None and ours[one.name].get("seconds")]
    if ratios:
        lines += ["", f"median ratio of reference session time to {OURS} estimator time: "
                      f"{statistics.median(ratios):.2f}"]
    text = "\n".join(line.rstrip() for line in lines)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n")
    print(text)


# BENCH

def _bench_structure(setup, one, build, header, netlists, spef_path):
    result = reference.run(one, setup.corner, build, header, sorted(set(netlists.values())),
                           spice.Cache(Path(build) / "cache"))
    write_spef(setup, one, spef_path)
    return result, estimator.estimate(inputs(setup, one, build, spef_path, netlists), OURS)


def bench(name, config, corner_name, build, pending_path=PENDING):
    """xtalk_CELL: worst slow-case error and fast-case ratio over the config's structures with that victim,
    structures listed as misses on the pending list left out."""
    if not name.startswith("xtalk_"):
        print(f"no bench {name}", file=sys.stderr)
        return 2
    cell = name[len("xtalk_"):]
    setup = kit_stage(corner_name, build)
    header = Path(os.environ.get("SIGNOFF_HEADER", setup.header))
    work = Path(os.environ.get("SIGNOFF_DIR", Path(build) / "bench" / name))
    chosen = [one for one in structures.load(config) if one.victim == cell]
    if not chosen:
        print(f"{config} holds no structure with victim {cell}", file=sys.stderr)
        return 1
    try:
        listed = pending.listed(pending_path)
    except pending.PendingError as error:
        print(f"the listed misses cannot be read: {error}", file=sys.stderr)
        return 1
    kept = [one for one in chosen if one.name not in listed]
    left_out = [one for one in chosen if one.name in listed]
    shared = os.environ.get("SIGNOFF_NETLIST")

    with concurrent.futures.ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        futures = {}
        for one in kept:
            netlists = {role: Path(shared) if shared else cells.netlist_path(build, role) for role in cells_of([one])}
            futures[one.name] = pool.submit(_bench_structure, setup, one, build, header, netlists,
                                            work / f"{one.name}.spef")
        results = {name: future.result() for name, future in futures.items()}
    references = {name: result[0] for name, result in results.items()}
    estimates = {name: result[1] for name, result in results.items()}
    for one in kept:
        reference_result, estimate_result = references[one.name], estimates[one.name]
        verdict = miss_reason(one, reference_result, estimate_result) or "within its bound"
        print(f"{one.name}: reference {reference_result['status']}, estimate {estimate_result['status']}, {verdict}",
              file=sys.stderr)

    figures = tally(kept, references, estimates)
    print(f"judged = {figures['judged']}")
    if "worst_error_pct" in figures:
        print(f"worst_error_pct = {figures['worst_error_pct']:.4f}")
    print(f"fast_judged = {figures['fast_judged']}")
    if "fast_error_ratio" in figures:
        print(f"fast_error_ratio = {figures['fast_error_ratio']:.4f}")
    print(f"left_out = {sum(one.case == 'slow' for one in left_out)}")
    print(f"fast_left_out = {sum(one.case == 'fast' for one in left_out)}")
    # A bench that judged none prints its zero counts and no worst figure, so that its rows fail
    # and a fault that leaves every structure without a figure counts as caught
    if figures["judged"] + figures["fast_judged"] == 0:
        print(f"{name} judged no structure", file=sys.stderr)
    return 0
