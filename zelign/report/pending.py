import json
import re
import tomllib
from pathlib import Path

from zelign import structures
from zelign.report import misses

ACCURACY_ROWS = re.compile(r"^(xtalk_\w+|theorem1|corollary|inverse_form|path_spice|timed_paths)$")
ACCURACY_CHECKS = ("reference", "arcs")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
KEY = re.compile(r"^[\w*.-]+(:[\w*./-]+)+$")
XTALK = "plan:xtalk:"
STRUCTURES = Path("configs/ci.toml")
BUILD = Path("build")
CORNER = "tt"


class PendingError(ValueError):
    pass


def rows(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} does not exist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and its reason: '{line}'")
        found.append((parts[0], parts[1].strip()))
    return found


def listed(path):
    """Structures listed as misses on a pending list, by name, with their reasons."""
    return {key[len(XTALK):]: reason for key, reason in rows(path) if key.startswith(XTALK)}


def benches(config):
    """Bench names of a sign-off configuration and its includes, and the bench of each specification row."""
    names, found = configured(config)
    return names, {spec["name"]: spec["figure"].split(".")[0] for spec in found}


def configured(config):
    """Bench names of a sign-off configuration and its includes, and its specification rows."""
    config = Path(config)
    names, specs, seen = set(), [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        if not path.exists():
            raise PendingError(f"{path} does not exist")
        data = tomllib.loads(path.read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(Path(include))
        names.update(bench["name"] for bench in data.get("bench", []))
        specs.extend(data.get("spec", []))

    read(config)
    return names, specs


def verdict(output):
    lines = [line for line in Path(output).read_text().splitlines() if line.strip()] if Path(output).exists() else []
    if not lines or not (found := VERDICT.match(lines[-1])):
        raise PendingError(f"{output} does not end in a sign-off verdict")
    return found.group(1)


# LISTED MISSES

def _result(path, name):
    """A result file of the run, or the problem that it is missing or garbled."""
    if not path.exists():
        return None, f"no result {path}"
    try:
        result = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        return None, f"{path} is not JSON ({error})"
    if not isinstance(result, dict) or result.get("structure") != name:
        return None, f"{path} is not a result of {name}"
    return result, None


def _combined(estimate_result, path, name):
    """Problem of an estimate whose base run or refinement figure is missing or disagrees with its runs, or None."""
    # Imported here, since the estimator's modules take seconds to load and every command reads this module
    from zelign.estimate import methods

    base = estimate_result.get("base")
    if not isinstance(base, dict) or "refinement" not in estimate_result:
        return f"{path} holds no base run or no refinement figure"
    if base.get("structure") != name or base.get("method") != misses.OURS:
        return f"the base run in {path} is not a run of {name} by the {misses.OURS} method"
    for run, refine in ((base, 1), (estimate_result, methods.REFINE)):
        if run.get("axis") != methods.axis(misses.OURS, refine):
            return f"a run in {path} is not on the axis {methods.axis(misses.OURS, refine)}"
    if methods.refinement(base, estimate_result) != estimate_result["refinement"]:
        return f"the refinement figure in {path} disagrees with its base and refined runs"
    return None


def _measured(one, build, corner):
    """Pending reason that the run's results give a structure (None where every figure meets its bound), and
    a problem."""
    folder = Path(build) / corner
    reference_result, problem = _result(folder / "reference" / f"{one.name}.json", one.name)
    if problem:
        return None, problem
    estimate_path = folder / "estimate" / misses.OURS / f"{one.name}.json"
    estimate_result, problem = _result(estimate_path, one.name)
    if problem:
        return None, problem
    if estimate_result.get("method") != misses.OURS:
        return None, f"{estimate_path} is not an estimate of the {misses.OURS} method"
    try:
        if problem := _combined(estimate_result, estimate_path, one.name):
            return None, problem
        return misses.miss_reason(one, reference_result, estimate_result), None
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        return None, f"the results of {one.name} are garbled ({type(error).__name__} {error})"


def xtalk_problems(found_rows, structure_set, build, corner):
    """Listed misses recomputed from the run's results, and misses of the structure set that are not listed."""
    try:
        found = structures.load(structure_set)
    except structures.StructureError as error:
        raise PendingError(str(error)) from error
    by_name = {one.name: one for one in found}
    problems, seen = [], set()
    for key, reason in found_rows:
        if not key.startswith(XTALK):
            continue
        name = key[len(XTALK):]
        if name in seen:
            problems.append(f"{key}: the structure is listed twice")
            continue
        seen.add(name)
        if name not in by_name:
            problems.append(f"{key}: {name} is not in {structure_set}")
            continue
        if not misses.MISS_REASON.fullmatch(reason):
            problems.append(f"{key}: '{reason}' is not in the form of a listed miss")
            continue
        measured, problem = _measured(by_name[name], build, corner)
        if problem:
            problems.append(f"{key}: {problem}")
        elif measured is None:
            problems.append(f"{key}: the structure now meets every bound, so the row must go")
        elif measured != reason:
            problems.append(f"{key}: the row says '{reason}', the run gives '{measured}'")

    # Misses not listed
    for one in found:
        if one.name in seen:
            continue
        measured, problem = _measured(one, build, corner)
        if problem:
            problems.append(f"{XTALK}{one.name}: {problem}")
        elif measured is not None:
            problems.append(f"{XTALK}{one.name}: a miss that is not listed, {measured}")
    return problems


# FAST BENCHES

# The fast case of a class whose fast bench is not configured is a listed row
# "plan:benches:xtalk_CELL_fast  REASON", REASON in this one form, the error ratios at two decimals or "none":
#   fast rows missed in the run: judged 2 (at least 3), error ratio 0.94 (at most 1), left out 4 as listed
#   misses, worst ratio of those left out 1.39
# on one line.
# zelign pending writes REASON again from the run's results and compares the two texts.
BENCHES = "plan:benches:"


def _limit(specs, figure, bound):
    found = [spec[bound] for spec in specs if spec.get("figure") == figure and bound in spec]
    if len(found) != 1:
        raise PendingError(f"the specification gives {len(found)} {bound} limits of {figure}, expected one")
    return found[0]


def _ratio(value):
    return "none" if value is None else f"{value:.2f}"


def fast_figures(cell, found, listed_names, build, corner):
    """Fast-case figures of a victim class from the run's results, as its fast bench takes them (judged and
    error ratio over the structures not listed), with the count and worst ratio of those left out, and the
    problems of result files that are missing or garbled."""
    folder = Path(build) / corner
    references, estimates, problems = {}, {}, []
    chosen = [one for one in found if one.victim == cell and one.case == "fast"]
    for one in chosen:
        reference_result, problem = _result(folder / "reference" / f"{one.name}.json", one.name)
        estimate_result, other = _result(folder / "estimate" / misses.OURS / f"{one.name}.json", one.name)
        if problem or other:
            problems.append(problem or other)
        references[one.name], estimates[one.name] = reference_result, estimate_result
    if problems:
        return None, problems
    try:
        figures = misses.tally([one for one in chosen if one.name not in listed_names], references, estimates)
        measured = [max(ratios.values()) for one in chosen if one.name in listed_names
                    if (ratios := misses.fast_ratios(references[one.name], estimates[one.name])) is not None]
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        return None, [f"the fast results of {cell} are garbled ({type(error).__name__} {error})"]
    return {"judged": figures["fast_judged"], "error_ratio": figures.get("fast_error_ratio"),
            "left_out": sum(one.name in listed_names for one in chosen),
            "left_out_ratio": max(measured) if measured else None}, []


def fast_reason(figures, least, most):
    return (f"fast rows missed in the run: judged {figures['judged']} (at least {least}), error ratio "
            f"{_ratio(figures['error_ratio'])} (at most {most:g}), left out {figures['left_out']} as listed misses, "
            f"worst ratio of those left out {_ratio(figures['left_out_ratio'])}")


def fast_problems(found_rows, config, structure_set, build, corner):
    """Rows of classes whose fast bench is not configured, recomputed from the run's results (design review
    R24): a missing or changed row, a row of a configured bench, and a class that now meets both fast rows."""
    names, specs = configured(config)
    try:
        found = structures.load(structure_set)
    except structures.StructureError as error:
        raise PendingError(str(error)) from error
    listed_names = {key[len(XTALK):] for key, _ in found_rows if key.startswith(XTALK)}
    given = {}
    problems = []
    for key, reason in found_rows:
        if key.startswith(BENCHES):
            if key in given:
                problems.append(f"{key}: the row stands twice")
            given[key] = reason
    for cell in structures.DRIVERS:
        bench = f"xtalk_{cell}_fast"
        key = BENCHES + bench
        if bench in names:
            if key in given:
                problems.append(f"{key}: the bench is configured, so the row must go")
            continue
        least = _limit(specs, f"{bench}.judged", "min")
        most = _limit(specs, f"{bench}.error_ratio", "max")
        figures, missing = fast_figures(cell, found, listed_names, build, corner)
        problems += [f"{key}: {problem}" for problem in missing]
        if missing:
            continue
        if figures["judged"] >= least and figures["error_ratio"] is not None and figures["error_ratio"] <= most:
            problems.append(f"{key}: the class meets both fast rows (judged {figures['judged']}, error ratio "
                            f"{_ratio(figures['error_ratio'])}), so its bench enters signoff/zelign.toml")
        elif key not in given:
            problems.append(f"{key}: no row for a fast bench that is not configured, "
                            f"{fast_reason(figures, least, most)}")
        elif given[key] != (measured := fast_reason(figures, least, most)):
            problems.append(f"{key}: the row says '{given[key]}', the run gives '{measured}'")
    known = {BENCHES + f"xtalk_{cell}_fast" for cell in structures.DRIVERS}
    problems += [f"{key}: no fast bench of a driver class has this name" for key in given if key not in known]
    return problems


# RULES

def problems(pending, config, output, structure_set=STRUCTURES, build=BUILD, corner=CORNER):
    """Rows that break the rules of the pending list, as sentences."""
    names, specs = benches(config)
    design = Path(config).stem
    found = []
    if verdict(output) in ("FAIL", "ERROR"):
        found.append("the sign-off verdict is FAIL")
    found_rows = rows(pending)
    for key, reason in found_rows:
        if key.startswith(XTALK):
            continue
        parts = key.split(":")
        if parts[0] not in (design, "plan"):
            found.append(f"{key}: a key starts with {design} or plan")
            continue
        if parts[0] == "plan":
            if len(parts) != 3:
                found.append(f"{key}: an own row is plan:AREA:ITEM")
            continue
        if parts[1] in ACCURACY_CHECKS:
            found.append(f"{key}: {parts[1]} is an accuracy check that is built")
        if parts[1] == "spec" and len(parts) > 2 and ACCURACY_ROWS.match(parts[2]):
            row = parts[2]
            if row not in specs:
                found.append(f"{key}: no specification row {row}")
            elif specs[row] in names:
                found.append(f"{key}: the bench {specs[row]} of an accuracy row is built")
            elif reason != "not built yet":
                found.append(f"{key}: an accuracy row whose bench is missing says 'not built yet'")
    return (found + xtalk_problems(found_rows, structure_set, build, corner)
            + fast_problems(found_rows, config, structure_set, build, corner))
