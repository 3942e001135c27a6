import math
import time

from zelign.estimate import estimator, paper, steps

METHODS = ("zelign", "paper")
NODES = ("near", "far")

# Refinement of the time axis, and the bound of the change that it makes, 0.5 % or 0.5 ps, whichever is larger
REFINE = 2
REFINEMENT_SHARE = 5e-3
REFINEMENT_FLOOR_S = 0.5e-12


def axis(method, refine=1):
    """Axis settings of a method's run: its own base setting and the factor that every interval is divided by."""
    if method not in METHODS:
        raise steps.EstimateError(f"no estimator method {method!r}")
    if not (isinstance(refine, int) and refine >= 1):
        raise steps.EstimateError(f"the refinement {refine!r} is not a whole number of at least 1")
    if method == "paper":
        return {"steps_per_edge": paper.STEPS_PER_EDGE, "refine": refine}
    return {"samples": estimator.SAMPLES, "refine": refine}


def estimate(inputs, method="zelign", refine=1):
    """Result of one structure on the method's base axis refined by refine; a step that fails leaves it
    without a figure, with the reason.

    method "zelign" is the estimator with the departures of the design notes, "paper" the method as
    Section 4 of "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk"
    states it.
    """
    settings = axis(method, refine)
    began = time.perf_counter()
    try:
        result = (paper if method == "paper" else estimator).structure(inputs, refine)
    except steps.FAILURES as error:
        result = {"structure": inputs.structure.name, "status": "failed", "reason": str(error)}
    result["method"] = method
    result["axis"] = settings
    result["seconds"] = time.perf_counter() - began
    return result


# REFINEMENT

def refinement_bound(delay):
    """Bound of the change under refinement: 0.5 % of the delay or 0.5 ps, whichever is larger."""
    return max(REFINEMENT_SHARE * abs(delay), REFINEMENT_FLOOR_S)


def refinement(base, refined):
    """Change of the worst delay at each node from the base run to the refined one, and the figure of the
    structure: the node whose change is largest against its bound.

    Where one run gives a figure and the other none, a failure or a noise failure, there is no figure
    and the reason names the run that gave none. Where neither gives one, there is no figure and no
    reason.
    """
    for name, run in (("base", base), ("refined", refined)):
        if run.get("status") not in ("ok", "failed", "noise_failure"):
            raise ValueError(f"the {name} run's status {run.get('status')!r} is not ok, failed or noise_failure")
    if base["status"] != "ok" and refined["status"] != "ok":
        return {"status": "no figure", "reason": None}
    if base["status"] != refined["status"]:
        failed = "base" if base["status"] != "ok" else "refined"
        text = " ".join(str((base if failed == "base" else refined).get("reason") or "no reason given").split())
        return {"status": "failed", "reason": f"the {failed} run gives no figure, {text}"}
    changes, ratios = {}, {}
    for node in NODES:
        before, after = base["worst"][node], refined["worst"][node]
        if not (math.isfinite(before) and math.isfinite(after)):
            raise ValueError(f"a worst delay at the {node} end is not a number ({before!r}, {after!r})")
        changes[node] = abs(after - before)
        ratios[node] = changes[node] / refinement_bound(after)
    node = max(NODES, key=lambda one: ratios[one])
    return {"status": "ok", "reason": None, "node": node, "changes_s": changes, "ratios": ratios,
            "figure_s": changes[node], "figure_pct": 100.0 * changes[node] / abs(refined["worst"][node]),
            "ratio": ratios[node]}


def combined(base, refined):
    """The refined run's result, which is the one judged and written, with the base run and the refinement
    figure. Its time is that of both runs."""
    if base.get("structure") != refined.get("structure") or base.get("method") != refined.get("method"):
        raise ValueError("the base and refined runs are not of one structure and method")
    if base.get("axis", {}).get("refine") != 1 or refined.get("axis", {}).get("refine") != REFINE:
        raise ValueError(f"the runs are not on the base axis and on that axis refined by {REFINE}")
    found = dict(refined)
    found["base"] = base
    found["refinement"] = refinement(base, refined)
    found["seconds"] = base["seconds"] + refined["seconds"]
    found["refined_seconds"] = refined["seconds"]
    return found
