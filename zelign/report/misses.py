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


def is_miss(one, reference_result, estimate_result):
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


# SPEED

def _seconds(result, source, name):
    seconds = result.get("seconds")
    if not isinstance(seconds, (int, float)) or not (math.isfinite(seconds) and seconds > 0):
        raise ValueError(f"the {source} result of {name} has no positive time in seconds ({seconds!r})")
    return seconds


def _judged(found, references, estimates):
    return [one for one in found if errors(references[one.name], estimates[one.name]) is not None]


def speed_ratio(found, references, estimates):
    """Median of reference session time over estimate time, over the structures with a figure, or None where
    none has one."""
    ratios = [_seconds(references[one.name], "reference", one.name)
              / _seconds(estimates[one.name], "estimate", one.name) for one in _judged(found, references, estimates)]
    return statistics.median(ratios) if ratios else None


def iterations_p95(found, references, estimates):
    """95th percentile, nearest rank, of the step-6 pass counts of every alignment at both nodes, over the
    structures with a figure, or None where none has one."""
    counts = []
    for one in _judged(found, references, estimates):
        passes = estimates[one.name].get("passes")
        for node in NODES:
            if not isinstance(passes, dict) or not passes.get(node):
                raise ValueError(f"the estimate of {one.name} holds no pass counts at the {node} end")
            counts += passes[node]
    return int(np.percentile(counts, 95, method="inverted_cdf")) if counts else None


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
    if not is_miss(one, reference_result, estimate_result):
        return None
    percent = errors(reference_result, estimate_result)
    if one.case == "slow":
        return f"slow-case error {percent['near']:.1f} % near end, {percent['far']:.1f} % far end"
    picoseconds = error_ps(reference_result, estimate_result)
    return "fast-case error " + ", ".join(f"{percent[node]:.1f} % ({picoseconds[node]:.1f} ps) {node} end"
                                          for node in NODES)
