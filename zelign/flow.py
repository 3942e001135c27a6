import dataclasses
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

from zelign import (cells, characterise, devices, driver, estimator, interconnect, kit, liberty, reference, spef, spice,
                    structures)

LIBRARY = "zelign_hd_{corner}.lib"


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


def _estimate(setup, one, build):
    netlists = {cell: cells.netlist_path(build, cell) for cell in cells_of([one])}
    found = estimator.estimate(inputs(setup, one, build, Path(build) / setup.corner.name / "spef" /
                                      f"{one.name}.spef", netlists))
    _write_json(Path(build) / setup.corner.name / "estimate" / f"{one.name}.json", found)
    return found


def estimate_stage(setup, found, build, pool):
    futures = {one.name: pool.submit(_estimate, setup, one, build) for one in found}
    return {name: future.result() for name, future in futures.items()}


# ERRORS

def errors(reference_result, estimate_result):
    """Percentage error of the estimated extreme at each node, or None where either has no figure."""
    if reference_result.get("status") != "ok" or estimate_result.get("status") != "ok":
        return None
    found = {}
    for node in ("near", "far"):
        measured, estimated = reference_result["worst"][node], estimate_result["worst"][node]
        if not measured > 0:
            raise ValueError(f"reference delay {measured} at the {node} end is not positive")
        found[node] = 100.0 * abs(estimated - measured) / measured
    return found


def summary(found, references, estimates, path):
    lines = [f"{'structure':<52} {'node':<5} {'quiet ref':>9} {'quiet est':>9} {'ref ps':>9} {'est ps':>9} {'error %':>8}"]
    ratios = []
    for one in found:
        ref, est = references[one.name], estimates[one.name]
        err = errors(ref, est)
        if err is None:
            lines.append(f"{one.name:<52} no figure: reference {ref.get('status')} {ref.get('reason') or ''}"
                         f" estimate {est.get('status')} {est.get('reason') or ''}")
            continue
        for node in ("near", "far"):
            lines.append(f"{one.name:<52} {node:<5} {ref['quiet'][node] * 1e12:9.1f} {est['quiet'][node] * 1e12:9.1f}"
                         f" {ref['worst'][node] * 1e12:9.1f} {est['worst'][node] * 1e12:9.1f} {err[node]:8.2f}")
        if est.get("seconds"):
            ratios.append(ref["seconds"] / est["seconds"])
    if ratios:
        lines.append(f"median ratio of reference session time to estimator time: {statistics.median(ratios):.2f}")
    text = "\n".join(lines)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n")
    print(text)


# BENCH

def bench(name, config, corner_name, build):
    """xtalk_CELL: largest slow-case error at either node over the config's structures with that victim."""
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
    shared = os.environ.get("SIGNOFF_NETLIST")
    cache = spice.Cache(Path(build) / "cache")
    worst, judged = None, 0
    for one in chosen:
        netlists = {role: Path(shared) if shared else cells.netlist_path(build, role) for role in cells_of([one])}
        result = reference.run(one, setup.corner, build, header, sorted(set(netlists.values())), cache)
        spef_path = write_spef(setup, one, work / f"{one.name}.spef")
        found = estimator.estimate(inputs(setup, one, build, spef_path, netlists))
        err = errors(result, found)
        print(f"{one.name}: reference {result['status']}, estimate {found['status']}"
              + (f", errors {err}" if err else ""), file=sys.stderr)
        if err is None or one.case != "slow":
            continue
        judged += 1
        worst = max(err.values()) if worst is None else max(worst, *err.values())
    print(f"judged = {judged}")
    if worst is not None:
        print(f"worst_error_pct = {worst:.4f}")
    return 0
