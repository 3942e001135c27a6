import time

from zelign.estimate import estimator, paper, steps

METHODS = ("zelign", "paper")


def estimate(inputs, method="zelign"):
    """Result of one structure; a step that fails leaves it without a figure, with the reason.

    method "zelign" is the estimator with the departures of the design notes, "paper" the method as
    Section 4 of "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk"
    states it.
    """
    if method not in METHODS:
        raise steps.EstimateError(f"no estimator method {method!r}")
    began = time.perf_counter()
    try:
        result = (paper if method == "paper" else estimator).structure(inputs)
    except steps.FAILURES as error:
        result = {"structure": inputs.structure.name, "status": "failed", "reason": str(error)}
    result["method"] = method
    result["seconds"] = time.perf_counter() - began
    return result
