import json
import math
from pathlib import Path

from zelign.report.misses import NODES

TOLERANCE_PS = 0.05
DELAYS = ("quiet", "worst")
RUNS = ("base", "refined")


class CompareError(ValueError):
    pass


def _read(path):
    if not path.exists():
        raise CompareError(f"{path} does not exist")
    try:
        found = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path} is not JSON ({error})") from None
    if not isinstance(found, dict) or found.get("structure") != path.stem:
        raise CompareError(f"{path} is not an estimate of {path.stem}")
    return found


def _runs(result, path):
    """The base and refined runs of a combined estimate."""
    if not isinstance(result.get("base"), dict):
        raise CompareError(f"{path} holds no base run")
    return {"base": result["base"], "refined": result}


def _delay(run, kind, node, path):
    value = run.get(kind, {}).get(node) if isinstance(run.get(kind), dict) else None
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise CompareError(f"{path} has no {kind} delay at the {node} end")
    return value


def differences(old, new, method):
    """Every delay of both runs of one method's estimates in two builds, as (run, structure, kind, node, old
    seconds, new seconds), and the runs whose status differs, as (run, structure, old status, new status).

    The two builds must hold estimates of the same structures.
    """
    old_folder, new_folder = Path(old) / method, Path(new) / method
    names = {path.stem for folder in (old_folder, new_folder) for path in folder.glob("*.json")}
    if not names:
        raise CompareError(f"neither {old_folder} nor {new_folder} holds an estimate")
    delays, statuses = [], []
    for name in sorted(names):
        paths = (old_folder / f"{name}.json", new_folder / f"{name}.json")
        pair = [_runs(_read(path), path) for path in paths]
        for run in RUNS:
            first, second = pair[0][run], pair[1][run]
            if first.get("status") != second.get("status"):
                statuses.append((run, name, first.get("status"), second.get("status")))
                continue
            if first.get("status") != "ok":
                continue
            for kind in DELAYS:
                for node in NODES:
                    delays.append((run, name, kind, node, _delay(first, kind, node, paths[0]),
                                   _delay(second, kind, node, paths[1])))
    return delays, statuses


def report(old, new, methods, tolerance_ps=TOLERANCE_PS):
    """Text of the largest delay difference of each method and run, the delays past the tolerance and the
    runs whose status differs, and whether the two builds agree."""
    lines = [f"{'method':<8} {'run':<8} {'delays':>6} {'largest ps':>10} {'past':>4}  structure"]
    agree = True
    for method in methods:
        delays, statuses = differences(old, new, method)
        for run in RUNS:
            found = [(abs(second - first) * 1e12, name, kind, node)
                     for one_run, name, kind, node, first, second in delays if one_run == run]
            if not found:
                lines.append(f"{method:<8} {run:<8} {0:6d} {'-':>10} {0:4d}  -")
                continue
            largest = max(found)
            past = [one for one in found if one[0] > tolerance_ps]
            agree &= not past
            lines.append(f"{method:<8} {run:<8} {len(found):6d} {largest[0]:10.4f} {len(past):4d}  "
                         f"{largest[1]} {largest[2]} {largest[3]}")
            lines += [f"  past {tolerance_ps} ps: {name} {kind} {node} {difference:.4f} ps"
                      for difference, name, kind, node in sorted(past, reverse=True)]
        for run, name, first, second in statuses:
            agree = False
            lines.append(f"  {method} {run} {name}: status {first} in the first build, {second} in the second")
    return "\n".join(lines), agree
