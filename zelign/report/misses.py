import math
import re
import statistics

import numpy as np

NODES = ("near", "far")
OURS = "zelign"
SLOW_BOUND_PCT = 10.0
FAST_BOUND_SHARE = 0.1
FAST_BOUND_FLOOR_S = 2e-12


# ERRORS AND BOUNDS

def _delays(reference_result, estimate_result):
    """Reference and estimated extreme of each node, or None where either has no figure. A fast-case delay
    may be negative, where the victim's far end crosses before its input does."""
    if reference_result.get("status") != "ok" or estimate_result.get("status") != "ok":
        return None
    found = {}
    for node in NODES:
        measured, estimated = reference_result["worst"][node], estimate_result["worst"][node]
        if not (math.isfinite(measured) and measured != 0):
            raise ValueError(f"reference delay {measured} at the {node} end is zero or not a number")
        if not math.isfinite(estimated):
            raise ValueError(f"estimated delay {estimated} at the {node} end is not a number")
        found[node] = (measured, estimated)
    return found


def errors(reference_result, estimate_result):
    """Percentage error of the estimated extreme at each node, or None where either has no figure."""
    delays = _delays(reference_result, estimate_result)
    if delays is None:
        return None
    return {node: 100.0 * abs(estimated - measured) / abs(measured) for node, (measured, estimated) in delays.items()}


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
    return {node: abs(estimated - measured) / fast_bound(abs(measured)) for node, (measured, estimated) in delays.items()}


def is_miss(one, reference_result, estimate_result):
    """True where a delay error is past its bound at either node, None where the structure has no figure."""
    if one.case == "slow":
        found, bound = errors(reference_result, estimate_result), SLOW_BOUND_PCT
    else:
        found, bound = fast_ratios(reference_result, estimate_result), 1.0
    return None if found is None else max(found.values()) > bound


# REFINEMENT

def refinement_of(estimate_result):
    """Refinement figure that a combined estimate holds, checked against the estimate's own status."""
    change = estimate_result.get("refinement")
    if not isinstance(change, dict):
        raise ValueError("the estimate holds no refinement figure")
    expected = ("ok", "failed") if estimate_result.get("status") == "ok" else ("failed", "no figure")
    if change.get("status") not in expected:
        raise ValueError(f"the refinement status {change.get('status')!r} does not fit an estimate whose status is "
                         f"{estimate_result.get('status')!r}")
    if change["status"] == "failed" and not (isinstance(change.get("reason"), str) and change["reason"].strip()):
        raise ValueError("the refinement figure is missing and gives no reason")
    if change["status"] == "ok":
        if change.get("node") not in NODES:
            raise ValueError(f"the refinement figure's node {change.get('node')!r} is not near or far")
        for name in ("figure_pct", "figure_s", "ratio"):
            if not (isinstance(change.get(name), (int, float)) and math.isfinite(change[name]) and change[name] >= 0):
                raise ValueError(f"the refinement figure's {name} {change.get(name)!r} is not a number of at least 0")
    return change


def is_judged(reference_result, estimate_result):
    """True where a structure has its delay errors and its refinement figure."""
    return (errors(reference_result, estimate_result) is not None
            and refinement_of(estimate_result)["status"] == "ok")


def tally(found, references, estimates):
    """Bench figures of a set of structures: counts judged, worst slow-case error and worst fast-case ratio."""
    figures = {"judged": 0, "fast_judged": 0}
    for one in found:
        reference_result, estimate_result = references[one.name], estimates[one.name]
        if not is_judged(reference_result, estimate_result):
            continue
        if one.case == "slow":
            count, worst, values = "judged", "worst_error_pct", errors(reference_result, estimate_result)
        else:
            count, worst, values = "fast_judged", "fast_error_ratio", fast_ratios(reference_result, estimate_result)
        figures[count] += 1
        figures[worst] = max(figures.get(worst, 0.0), *values.values())
    return figures


def fast_standing(found, references, estimates):
    """Fast-case figures of a set by which a change is kept or dropped: its fast structures, those judged,
    those within bound, and the worst ratio over the judged ones, None where none is judged."""
    fast = [one for one in found if one.case == "fast"]
    figures = tally(fast, references, estimates)
    within = sum(not is_miss(one, references[one.name], estimates[one.name])
                 for one in _judged(fast, references, estimates))
    return {"structures": len(fast), "judged": figures["fast_judged"], "within": within,
            "worst": figures.get("fast_error_ratio")}


def refinement_pct(found, references, estimates):
    """Largest refinement figure in %, over the structures judged, or None where none is judged."""
    figures = [refinement_of(estimates[one.name])["figure_pct"] for one in _judged(found, references, estimates)]
    return max(figures) if figures else None


# SPEED

def _seconds(result, source, name):
    seconds = result.get("seconds")
    if not isinstance(seconds, (int, float)) or not (math.isfinite(seconds) and seconds > 0):
        raise ValueError(f"the {source} result of {name} has no positive time in seconds ({seconds!r})")
    return seconds


def _judged(found, references, estimates):
    return [one for one in found if is_judged(references[one.name], estimates[one.name])]


def speed_ratio(found, references, estimates):
    """Median of reference session time over estimate time, both runs of the estimate, over the structures
    judged, or None where none is judged."""
    ratios = [_seconds(references[one.name], "reference", one.name)
              / _seconds(estimates[one.name], "estimate", one.name) for one in _judged(found, references, estimates)]
    return statistics.median(ratios) if ratios else None


def iterations_p95(found, references, estimates):
    """95th percentile, nearest rank, of the step-6 pass counts of every alignment of the refined run at both
    nodes, over the structures judged, or None where none is judged."""
    counts = []
    for one in _judged(found, references, estimates):
        passes = estimates[one.name].get("passes")
        for node in NODES:
            if not isinstance(passes, dict) or not passes.get(node):
                raise ValueError(f"the estimate of {one.name} holds no pass counts at the {node} end")
            counts += passes[node]
    return int(np.percentile(counts, 95, method="inverted_cdf")) if counts else None


# PENDING ROWS

# A listed miss is the row "plan:xtalk:STRUCTURE  REASON". It lists a structure where the delay error at
# either node or the refinement figure misses its bound, or one of them is missing. REASON gives all three
# in one of these forms, with every figure at one decimal and TEXT the failure's own reason on one line:
#   slow-case error 8.3 % near end, 9.4 % far end, refinement 2.5 % (68.0 ps) far end
#   fast-case error 18.7 % (9.5 ps) near end, 5.7 % (4.9 ps) far end, refinement 0.4 % (0.2 ps) near end
#   slow-case error 8.3 % near end, 9.4 % far end, refinement none, the base run gives no figure, TEXT
#   no figure: reference failed, TEXT
#   no figure: reference noise failure, TEXT, GLITCH
#   no figure: estimate noise failure, TEXT
#   no figure: estimate failed, TEXT
#   no figure: refined run failed, TEXT
# The fast-case form also takes "refinement none". "estimate failed" is a structure whose base and refined
# runs both fail, "refined run failed" one whose base run alone gives a figure. GLITCH is the estimator's
# own quiet-victim glitch at the same rail, "estimator glitch near 0.890 V, far 1.012 V", or "estimator
# glitch none" where its run stopped before the glitch.
# zelign pending writes REASON again from the run's results with miss_reason and compares the two texts.
_ERROR = r"\d+\.\d"
_DELAYS = (rf"slow-case error {_ERROR} % near end, {_ERROR} % far end"
           rf"|fast-case error {_ERROR} % \({_ERROR} ps\) near end, {_ERROR} % \({_ERROR} ps\) far end")
_REFINEMENT = rf"refinement ({_ERROR} % \({_ERROR} ps\) (near|far) end|none, the base run gives no figure, \S.*)"
_FAILED = r"reference failed|reference noise failure|estimate noise failure|estimate failed|refined run failed"
MISS_REASON = re.compile(rf"({_DELAYS}), {_REFINEMENT}|no figure: ({_FAILED}), \S.*")
FAILED_REFERENCE = {"failed": "reference failed", "noise_failure": "reference noise failure"}
FAILED_ESTIMATE = {"no figure": "estimate failed", "failed": "refined run failed"}


def _one_line(result):
    return " ".join(str(result.get("reason") or "no reason given").split())


def glitch_text(estimate_result):
    """The estimator's quiet-victim glitch at both nodes, as a pending reason prints it."""
    glitch = estimate_result.get("glitch")
    if not glitch:
        return "estimator glitch none"
    if not (isinstance(glitch, dict) and set(glitch) >= set(NODES)):
        raise ValueError(f"the estimator's glitch {glitch!r} is not a height at both ends")
    for node in NODES:
        if not (isinstance(glitch[node], (int, float)) and math.isfinite(glitch[node]) and glitch[node] >= 0):
            raise ValueError(f"the estimator's glitch {glitch[node]!r} at the {node} end is not a height")
    return f"estimator glitch near {glitch['near']:.3f} V, far {glitch['far']:.3f} V"


def no_figure(reference_result, estimate_result):
    """Why a structure has no delay errors, as a pending reason, or None where it has them. A reference
    noise failure carries the estimator's own glitch beside the reference's."""
    if reference_result.get("status") == "noise_failure":
        return (f"no figure: {FAILED_REFERENCE['noise_failure']}, {_one_line(reference_result)}, "
                f"{glitch_text(estimate_result)}")
    if reference_result.get("status") != "ok":
        if reference_result.get("status") not in FAILED_REFERENCE:
            raise ValueError(f"reference status {reference_result.get('status')!r} is not ok, failed or noise_failure")
        return f"no figure: {FAILED_REFERENCE[reference_result['status']]}, {_one_line(reference_result)}"
    if estimate_result.get("status") == "ok":
        return None
    if estimate_result.get("status") == "noise_failure":
        return f"no figure: estimate noise failure, {_one_line(estimate_result)}"
    if estimate_result.get("status") != "failed":
        raise ValueError(f"estimate status {estimate_result.get('status')!r} is not ok, failed or noise_failure")
    return f"no figure: {FAILED_ESTIMATE[refinement_of(estimate_result)['status']]}, {_one_line(estimate_result)}"


def _delay_text(one, reference_result, estimate_result):
    percent = errors(reference_result, estimate_result)
    if one.case == "slow":
        return f"slow-case error {percent['near']:.1f} % near end, {percent['far']:.1f} % far end"
    picoseconds = error_ps(reference_result, estimate_result)
    return "fast-case error " + ", ".join(f"{percent[node]:.1f} % ({picoseconds[node]:.1f} ps) {node} end"
                                          for node in NODES)


def refinement_text(change):
    """The refinement part of a pending reason."""
    if change["status"] != "ok":
        return f"refinement none, {change['reason']}"
    return f"refinement {change['figure_pct']:.1f} % ({change['figure_s'] * 1e12:.1f} ps) {change['node']} end"


def miss_reason(one, reference_result, estimate_result):
    """Pending reason of a structure with a figure past its bound or missing, None where every figure meets
    its bound."""
    if reason := no_figure(reference_result, estimate_result):
        return reason
    change = refinement_of(estimate_result)
    past = change["status"] != "ok" or change["ratio"] > 1.0
    if not (is_miss(one, reference_result, estimate_result) or past):
        return None
    return f"{_delay_text(one, reference_result, estimate_result)}, {refinement_text(change)}"
