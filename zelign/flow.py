import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

from zelign import devices, kit, reference, regions, spef, spice, structures, superposition
from zelign.estimate import driver, methods, steps
from zelign.kit import cells, interconnect
from zelign.library import characterise, internal, liberty, waveforms
from zelign.report import pending
from zelign.report.misses import (NODES, OURS, error_ps, errors, fast_ratios, fast_standing, iterations_p95, miss_reason,
                                  no_figure, refinement_of, refinement_pct, refinement_text, speed_ratio, tally)

LIBRARY = "zelign_hd_{corner}.lib"
PENDING = Path("signoff/pending")
FAST_SUFFIX = "_fast"
PACKAGE = Path(__file__).resolve().parent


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
    names = sorted(set(cells_of(found)) | set(cells.DRIVERS))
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


def characterise_stage(setup, build, jobs):
    lines, misses = characterise.run(setup.corner, build, list(cells.DRIVERS), jobs)
    for line in lines:
        print(f"  {line}")
    for miss in misses:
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


def library_path(setup, build):
    return Path(build) / "lib" / setup.corner.name / LIBRARY.format(corner=setup.corner.name)


def internal_path(setup, build, cell):
    return Path(build) / setup.corner.name / "internal" / f"{cell}.json"


def waveforms_path(setup, build, cell):
    return Path(build) / setup.corner.name / "waveforms" / f"{cell}.json"


def _shaped_cells(loaded):
    return sorted({loaded[role].cell for role in ("victim", "aggressor")})


def drives(one, netlists):
    """Victim and aggressor drives of a structure, by a logic evaluation of each cell's netlist at its arc."""
    found = {}
    for role, pin, side in (("victim", one.victim_pin, one.side), ("aggressor", one.aggressor_pin, ())):
        cell = one.cell(role)
        _, cell_devices = driver.read_netlist(netlists[cell], cell)
        found[role] = driver.drive(Path(netlists[cell]).read_text(), cell, pin, dict(side), cell_devices)
    return found


def _loaded(setup, one, build, netlists):
    """Estimator inputs other than the SPEF network, the library and the internal-node tables, by field of
    steps.Inputs."""
    return {**drives(one, netlists),
            "models": {device: devices.load(setup.corner, device, build) for device in devices.DEVICES},
            "vdd": setup.vdd, "thresholds": {key: float(setup.facts[key]) for key in liberty.THRESHOLDS}}


def _internal_cells(loaded):
    """Cells of a structure's drives that move an internal node."""
    return sorted({drive.cell for drive in (loaded["victim"], loaded["aggressor"])
                   if any(net != drive.pin for net in drive.moving)})


def inputs(setup, one, build, spef_path, netlists):
    """Estimator inputs of a structure; netlists maps each cell to the file that holds it."""
    loaded = _loaded(setup, one, build, netlists)
    tables = {cell: internal.read(internal_path(setup, build, cell), netlists[cell])
              for cell in _internal_cells(loaded)}
    shapes = {cell: waveforms.read(waveforms_path(setup, build, cell)) for cell in _shaped_cells(loaded)}
    return steps.Inputs(one, spef.read(spef_path), liberty.read(library_path(setup, build)), internal=tables,
                        waveforms=shapes, **loaded)


# ESTIMATE CACHE

@functools.cache
def source_digest(package=PACKAGE):
    """Digest of every Python and C source file of a package folder, by path and content."""
    package = Path(package)
    files = {path.relative_to(package).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
             for pattern in ("*.py", "*.c") for path in package.rglob(pattern)}
    return hashlib.sha256(json.dumps(files, sort_keys=True).encode()).hexdigest()


def _plain(value):
    if dataclasses.is_dataclass(value):
        return dataclasses.asdict(value)
    raise TypeError(f"no key form for {type(value).__name__}")


def estimate_key(setup, one, build, spef_path, netlists, method, refine, source=None):
    """Key of an estimate: the package source, the method, its axis settings and every input that the
    estimator reads.

    The cells enter as their parsed devices, not as netlist files, so that a bench given another
    netlist file that holds the same cells finds the estimate of zelign run. The axis settings enter
    as values, since a setting patched at run time leaves the source digest as it is.
    """
    loaded = _loaded(setup, one, build, netlists)
    content = {"source": source or source_digest(), "method": method, "axis": methods.axis(method, refine),
               "structure": one, "spef": hashlib.sha256(Path(spef_path).read_bytes()).hexdigest(),
               "liberty": hashlib.sha256(library_path(setup, build).read_bytes()).hexdigest(),
               "internal": {cell: hashlib.sha256(internal_path(setup, build, cell).read_bytes()).hexdigest()
                            for cell in _internal_cells(loaded)},
               "waveforms": {cell: hashlib.sha256(waveforms_path(setup, build, cell).read_bytes()).hexdigest()
                             for cell in _shaped_cells(loaded)},
               **loaded}
    return hashlib.sha256(json.dumps(content, sort_keys=True, default=_plain).encode()).hexdigest()[:32]


def cached_estimate(setup, one, build, spef_path, netlists, method, refine):
    """Estimate of a structure on one axis from build/cache, or from the estimator; a failed estimate is
    kept too, since the estimator is deterministic. A cached result keeps the seconds of the run that made it."""
    cache = spice.Cache(Path(build) / "cache")
    key = estimate_key(setup, one, build, spef_path, netlists, method, refine)
    found = cache.get(key)
    if found is None:
        found = methods.estimate(inputs(setup, one, build, spef_path, netlists), method, refine)
        cache.put(key, found)
    return found


def combined_estimate(setup, one, build, spef_path, netlists, method):
    """Base and refined runs of a structure, each through the cache, as the refined result with the base run
    and the refinement figure."""
    base = cached_estimate(setup, one, build, spef_path, netlists, method, 1)
    refined = cached_estimate(setup, one, build, spef_path, netlists, method, methods.REFINE)
    return methods.combined(base, refined)


def _estimate(setup, one, build, method):
    netlists = {cell: cells.netlist_path(build, cell) for cell in cells_of([one])}
    found = combined_estimate(setup, one, build, Path(build) / setup.corner.name / "spef" / f"{one.name}.spef",
                              netlists, method)
    _write_json(Path(build) / setup.corner.name / "estimate" / method / f"{one.name}.json", found)
    return found


def estimate_stage(setup, found, build, pool):
    futures = {(method, one.name): pool.submit(_estimate, setup, one, build, method)
               for method in methods.METHODS for one in found}
    results = {method: {} for method in methods.METHODS}
    for (method, name), future in futures.items():
        results[method][name] = future.result()
    return results


# SUPERPOSITION

def superposition_results(setup, build, pool):
    """The three checks of the superposition basis, each case through the cache."""
    line = kit.line_data(superposition.LAYER, setup.corner.rc)
    cache = spice.Cache(Path(build) / "cache")
    futures = [pool.submit(superposition.run_case, case, interconnect.build_pair(case.length_um, line), setup.vdd,
                           Path(build) / "runs" / "superposition" / case.name, cache)
               for case in superposition.cases()]
    return [future.result() for future in futures]


def superposition_stage(setup, build, pool):
    results = superposition_results(setup, build, pool)
    text = superposition.report(results)
    _write_json(Path(build) / "superposition" / "results.json", results)
    (Path(build) / "superposition" / "summary.txt").write_text(text + "\n")
    print(text)
    return results


def _region(setup, one, build, reference_result):
    models = {device: devices.load(setup.corner, device, build) for device in devices.DEVICES}
    netlists = [cells.netlist_path(build, cell) for cell in cells_of([one])]
    return regions.run(one, setup.corner, build, setup.header, netlists, reference_result, models,
                       spice.Cache(Path(build) / "cache"))


def region_stage(setup, found, references, build, pool):
    """Region experiment of Section 3.1 on every slow structure with an inv_2 victim."""
    chosen = [one for one in found if one.case == "slow" and one.victim == regions.VICTIM]
    futures = [pool.submit(_region, setup, one, build, references[one.name]) for one in chosen]
    results = [future.result() for future in futures]
    text = regions.table(results)
    folder = Path(build) / setup.corner.name / "regions"
    _write_json(folder / "results.json", results)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return results


# SUMMARY

def _figure(value, width, form):
    return f"{'-':>{width}}" if value is None else f"{value:{width}{form}}"


def _refinement_columns(estimate_result, node):
    """Refinement figure of a structure on the row of its node."""
    change = refinement_of(estimate_result)
    if change["status"] != "ok":
        return f" {'-':>9} {'-':>8}"
    if change["node"] != node:
        return f" {'':>9} {'':>8}"
    return f" {change['figure_s'] * 1e12:9.1f} {change['figure_pct']:8.2f}"


def _estimate_columns(one, reference_result, estimate_result, node):
    percent = errors(reference_result, estimate_result)
    refined = _refinement_columns(estimate_result, node)
    if percent is None:
        return f" {'-':>9} {'-':>7} {'-':>7} {'-':>6}" + refined
    columns = f" {estimate_result['worst'][node] * 1e12:9.1f} {percent[node]:7.1f}"
    if one.case == "slow":
        return columns + f" {'':>7} {'':>6}" + refined
    return (columns + f" {error_ps(reference_result, estimate_result)[node]:7.1f}"
            f" {fast_ratios(reference_result, estimate_result)[node]:6.2f}" + refined)


def _worst_line(group, method, figures):
    return (f"{group:<8} {method:<8} {figures['judged']:11d} {_figure(figures.get('worst_error_pct'), 12, '.1f')}"
            f" {figures['fast_judged']:11d} {_figure(figures.get('fast_error_ratio'), 16, '.2f')}")


def summary(found, references, estimates, path):
    """Table of every structure and node for each method, worst figures by group, and structures without a figure.

    The refinement figure of a structure stands on the row of the node that it comes from.
    """
    methods = list(estimates)
    lines = [f"{'structure':<52} {'tuning':<6} {'case':<4} {'node':<4} {'quiet ref':>9} {'ref ps':>9}"
             + "".join(f" {method + ' ps':>9} {'err %':>7} {'err ps':>7} {'ratio':>6} {'refine ps':>9} {'refine %':>8}"
                       for method in methods)]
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
    lines += [_worst_line(group, method, tally([one for one in found if one.tuning == tuning], references,
                                               estimates[method]))
              for group, tuning in (("tuning", True), ("other", False)) for method in methods]

    # Worst figures by victim class
    lines += ["", "worst figures by victim class, listed misses included",
              f"{'class':<8} {'method':<8} {'slow judged':>11} {'worst slow %':>12} {'fast judged':>11}"
              f" {'worst fast ratio':>16}"]
    for cell in structures.DRIVERS:
        members = [one for one in found if one.victim == cell]
        lines += [_worst_line(cell, method, tally(members, references, estimates[method]))
                  for method in (methods if members else ())]

    # Fast case on the structures not marked tuning, by which a change to the method is kept
    lines += ["", "fast case by victim class on the structures not marked tuning, listed misses included",
              f"{'class':<8} {'method':<8} {'structures':>10} {'judged':>6} {'within bound':>12}"
              f" {'worst fast ratio':>16}"]
    for cell in structures.DRIVERS:
        members = [one for one in found if one.victim == cell and not one.tuning]
        for method in (methods if members else ()):
            standing = fast_standing(members, references, estimates[method])
            lines.append(f"{cell:<8} {method:<8} {standing['structures']:10d} {standing['judged']:6d}"
                         f" {standing['within']:12d} {_figure(standing['worst'], 16, '.2f')}")

    # Structures without a figure
    lines += ["", "structures without a figure"]
    missing = [f"{one.name:<52} {method:<8} {reason.removeprefix('no figure: ')}"
               for method in methods for one in found
               if (reason := no_figure(references[one.name], estimates[method][one.name]))]
    missing += [f"{one.name:<52} {method:<8} {refinement_text(change)}"
                for method in methods for one in found
                if estimates[method][one.name].get("status") == "ok"
                and (change := refinement_of(estimates[method][one.name]))["status"] != "ok"]
    lines += missing or ["none"]

    # Rows of the pending list
    lines += ["", f"rows of signoff/pending for the {OURS} method"]
    rows = [f"plan:xtalk:{one.name}  {reason}" for one in found
            if (reason := miss_reason(one, references[one.name], estimates[OURS][one.name]))]
    lines += rows or ["none"]

    # Speed of our method
    lines += ["", f"speed of the {OURS} method over the structures judged, both runs of each",
              f"{'group':<8} {'speed_ratio':>11} {'iterations_p95':>14}"]
    groups = [("all", found), ("slow", [one for one in found if one.case == "slow"]),
              ("fast", [one for one in found if one.case == "fast"])]
    groups += [(cell, members) for cell in structures.DRIVERS
               if (members := [one for one in found if one.victim == cell])]
    for group, members in groups:
        lines.append(f"{group:<8} {_figure(speed_ratio(members, references, estimates[OURS]), 11, '.2f')}"
                     f" {_figure(iterations_p95(members, references, estimates[OURS]), 14, 'd')}")
    text = "\n".join(line.rstrip() for line in lines)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n")
    print(text)


# BENCH

def _bench_structure(setup, one, build, header, netlists, spef_path):
    result = reference.run(one, setup.corner, build, header, sorted(set(netlists.values())),
                           spice.Cache(Path(build) / "cache"))
    write_spef(setup, one, spef_path)
    return result, combined_estimate(setup, one, build, spef_path, netlists, OURS)


def superposition_bench(corner_name, build):
    """superposition: the largest error ratio of each check, its judged nodes and those outside its hypothesis.

    A check with a case that could not run prints no ratio, so its row fails, and the bench exits 1.
    """
    setup = kit_stage(corner_name, build)
    with concurrent.futures.ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = superposition_results(setup, build, pool)
    print(superposition.report(results), file=sys.stderr)
    found = superposition.figures(results)
    for check, entry in found.items():
        if "ratio" in entry:
            print(f"{superposition.FIGURES[check]} = {entry['ratio']:.4f}")
        print(f"{check}_judged = {entry['judged']}")
        print(f"{check}_outside = {entry['outside']}")
    failed = sum(entry["failed"] for entry in found.values())
    if failed:
        print(f"{failed} superposition cases could not run", file=sys.stderr)
    return 1 if failed else 0


def _bench_case(name):
    """Victim cell and case of a bench xtalk_CELL (slow) or xtalk_CELL_fast, or None for another name."""
    cell, fast = (name[:-len(FAST_SUFFIX)], True) if name.endswith(FAST_SUFFIX) else (name, False)
    cell = cell.removeprefix("xtalk_")
    if not name.startswith("xtalk_") or cell not in structures.DRIVERS:
        return None
    return cell, "fast" if fast else "slow"


def _unjudged(kept, references, estimates):
    """Why each structure that is not listed has no judged figure, by name."""
    found = {}
    for one in kept:
        reference_result, estimate_result = references[one.name], estimates[one.name]
        if reason := no_figure(reference_result, estimate_result):
            found[one.name] = reason
        elif (change := refinement_of(estimate_result))["status"] != "ok":
            found[one.name] = refinement_text(change)
    return found


def bench(name, config, corner_name, build, pending_path=PENDING):
    """xtalk_CELL, the slow case, and xtalk_CELL_fast, the fast case, of the config's structures with that
    victim, structures listed as misses on the pending list left out.

    Its judged row fails where a structure that is not listed has no figure or no refinement figure, which
    it names (design review R26), and both rows fail where it judged none. It exits 1 where a result
    cannot be read.
    """
    if name == "superposition":
        return superposition_bench(corner_name, build)
    if (found := _bench_case(name)) is None:
        print(f"no bench {name}", file=sys.stderr)
        return 2
    cell, case = found
    setup = kit_stage(corner_name, build)
    header = Path(os.environ.get("SIGNOFF_HEADER", setup.header))
    work = Path(os.environ.get("SIGNOFF_DIR", Path(build) / "bench" / name))
    chosen = [one for one in structures.load(config) if one.victim == cell and one.case == case]
    if not chosen:
        print(f"{config} holds no {case} structure with victim {cell}", file=sys.stderr)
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
            netlists = {role: Path(shared) if shared and role == one.cell("victim") else cells.netlist_path(build, role)
                        for role in cells_of([one])}
            futures[one.name] = pool.submit(_bench_structure, setup, one, build, header, netlists,
                                            work / f"{one.name}.spef")
        try:
            results = {name: future.result() for name, future in futures.items()}
        except (spice.SpiceError, reference.SweepError, OSError) as error:
            print(f"{name} could not run a structure: {error}", file=sys.stderr)
            return 1
    references = {name: result[0] for name, result in results.items()}
    estimates = {name: result[1] for name, result in results.items()}
    try:
        return _bench_figures(name, case, kept, left_out, references, estimates)
    except (KeyError, TypeError, ValueError) as error:
        print(f"{name} found a garbled result: {type(error).__name__} {error}", file=sys.stderr)
        return 1


def _bench_figures(name, case, kept, left_out, references, estimates):
    """Print the figures of a bench's case.

    Where a structure that is not listed has no figure, the bench names it and prints no judged count,
    so that its judged row gives no value and fails, while the worst figure of the others still stands.
    A bench that judged none prints no worst figure, so that both rows fail.
    """
    for one in kept:
        reference_result, estimate_result = references[one.name], estimates[one.name]
        verdict = miss_reason(one, reference_result, estimate_result) or "within its bound"
        print(f"{one.name}: reference {reference_result['status']}, estimate {estimate_result['status']}, {verdict}",
              file=sys.stderr)
    unjudged = _unjudged(kept, references, estimates)
    for structure_name, reason in unjudged.items():
        print(f"{structure_name} is not listed and has no figure: {reason}", file=sys.stderr)
    if unjudged:
        print(f"{name} prints no judged count, since {len(unjudged)} structures that are not listed have no figure",
              file=sys.stderr)

    # Figures of the case
    figures = tally(kept, references, estimates)
    judged = figures["judged" if case == "slow" else "fast_judged"]
    if not unjudged:
        print(f"judged = {judged}")
    if case == "slow":
        if "worst_error_pct" in figures:
            print(f"worst_error_pct = {figures['worst_error_pct']:.4f}")
        print(f"left_out = {len(left_out)}")
        change = refinement_pct(kept, references, estimates)
        ratio, passes = speed_ratio(kept, references, estimates), iterations_p95(kept, references, estimates)
        if change is not None:
            print(f"refinement_pct = {change:.4f}")
        if ratio is not None:
            print(f"speed_ratio = {ratio:.4f}")
        if passes is not None:
            print(f"iterations_p95 = {passes}")
    else:
        if "fast_error_ratio" in figures:
            print(f"error_ratio = {figures['fast_error_ratio']:.4f}")
        print(f"left_out = {len(left_out)}")
    if judged == 0:
        print(f"{name} judged no structure", file=sys.stderr)
    return 0
