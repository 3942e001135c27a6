import numpy as np
import pytest

from zelign import flow

REFERENCE = {"status": "ok", "worst": {"near": 200e-12, "far": 400e-12}}


@pytest.mark.parametrize("near, far, expected", [(210e-12, 400e-12, {"near": 5.0, "far": 0.0}),
                                                 (200e-12, 360e-12, {"near": 0.0, "far": 10.0})])
def test_error_of_each_node_in_either_order(near, far, expected):
    found = flow.errors(REFERENCE, {"status": "ok", "worst": {"near": near, "far": far}})
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("reference, estimate", [({"status": "failed"}, {"status": "ok"}),
                                                 (REFERENCE, {"status": "failed"}),
                                                 ({"status": "noise_failure"}, {"status": "ok"})])
def test_no_error_without_both_figures(reference, estimate):
    assert flow.errors(reference, estimate) is None


def test_reference_without_a_positive_delay_fails():
    with pytest.raises(ValueError):
        flow.errors({"status": "ok", "worst": {"near": 0.0, "far": 1e-10}},
                    {"status": "ok", "worst": {"near": 1e-10, "far": 1e-10}})


def test_structure_whose_spef_lacks_the_aggressor_gets_no_figure():
    import types

    from zelign import estimator, structures
    from tests.test_structures import ENTRY

    network = types.SimpleNamespace(conductance=np.zeros((2, 2)), capacitance=np.zeros((2, 2)),
                                    nets={"victim": [0, 1]}, drivers={"victim": 0}, loads={"victim": [1]})
    inputs = estimator.Inputs(structures.structure(ENTRY), network, None, [], [], {}, 1.8, {}, {})
    found = estimator.estimate(inputs)
    assert found["status"] == "failed" and "aggressor" in found["reason"]
