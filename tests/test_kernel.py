import numpy as np
import pytest

from zelign.estimate import kernel


# LOADING

def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kernel, "_loaded", None)
    monkeypatch.setattr(kernel, "LIBRARY", tmp_path / "libvarying.so")
    with pytest.raises(kernel.KernelError):
        kernel._library()


@pytest.mark.parametrize("extra, loads", [(b"", True), (b"\n", False)])
def test_library_of_another_source_fails(monkeypatch, tmp_path, extra, loads):
    source = tmp_path / "varying.c"
    source.write_bytes(kernel.SOURCE.read_bytes() + extra)
    monkeypatch.setattr(kernel, "_loaded", None)
    monkeypatch.setattr(kernel, "SOURCE", source)
    if loads:
        assert kernel._library() is kernel._loaded
    else:
        with pytest.raises(kernel.KernelError):
            kernel._library()


# ADDRESSES

def test_pointer_takes_a_contiguous_array_of_its_type():
    array = np.zeros(4, dtype=np.int64)
    assert kernel.pointer(array, np.int64) == array.ctypes.data


@pytest.mark.parametrize("array, dtype", [(np.zeros(4, dtype=np.float32), np.float64),
                                          (np.zeros(4, dtype=np.int32), np.int64),
                                          (np.zeros(4), np.uint8),
                                          (np.zeros(8)[::2], np.float64),
                                          (np.zeros((3, 2), order="F"), np.float64),
                                          ([0.0, 1.0], np.float64)])
def test_pointer_refuses_other_arrays(array, dtype):
    with pytest.raises(kernel.KernelError):
        kernel.pointer(array, dtype)


# SOLVER ARGUMENTS

def solver_arrays(count):
    elements = [np.full(count, value) for value in (800.0, 40e-15, 60e-15, 50e-15, 600.0)]
    drive, r_source, r_term = np.linspace(0.0, 1.8, count), np.full(count, 1e3), np.full(count, 3e3)
    times = np.arange(count) * 10e-12
    restart = np.zeros(count, dtype=np.uint8)
    restart[0] = 1
    return [*elements, drive, r_source, r_term, times, restart, np.empty(count), np.empty(count)]


def test_solver_takes_its_arrays():
    arrays = solver_arrays(5)
    assert kernel.varying(5, *arrays) == 0
    assert np.all(np.isfinite(arrays[-1])) and arrays[-1][-1] > 0


@pytest.mark.parametrize("change", ["one short", "one more", "shorter", "longer", "restart as float"])
def test_solver_refuses_other_arrays(change):
    arrays = solver_arrays(5)
    if change == "one short":
        arrays.pop()
    elif change == "one more":
        arrays.append(np.empty(5))
    elif change == "shorter":
        arrays[7] = arrays[7][:4].copy()
    elif change == "longer":
        arrays[7] = np.full(6, 3e3)
    else:
        arrays[9] = arrays[9].astype(float)
    with pytest.raises(kernel.KernelError):
        kernel.varying(5, *arrays)


# UPDATE PASS

def expected_update(starts, lengths, chosen, sample_starts, stride, times, secant_v, secant_a, weight, r_v, r_a):
    """The rule of pass_update in numpy, a log-scale move towards secants interpolated between update samples."""
    r_v, r_a = r_v.copy(), r_a.copy()
    for start, length, pick, first, share in zip(starts, lengths, chosen, sample_starts, weight):
        if not pick:
            continue
        span = slice(start, start + length)
        update_times = times[start:start + length:stride]
        for resistances, secants in ((r_v, secant_v), (r_a, secant_a)):
            target = np.interp(times[span], update_times, secants[first:first + update_times.size])
            resistances[span] = np.exp((1 - share) * np.log(resistances[span]) + share * np.log(target))
    return r_v, r_a


@pytest.mark.parametrize("chosen", [[1, 0], [0, 1]])
def test_update_pass_against_numpy(chosen):
    # Update samples 0, 4, 8 and 0, 4 of the two alignments, so only the second holds its last value
    starts, lengths, stride = np.array([0, 9], dtype=np.int64), np.array([9, 6], dtype=np.int64), 4
    sample_starts = np.array([0, 3], dtype=np.int64)
    chosen = np.array(chosen, dtype=np.uint8)
    times = np.cumsum(np.linspace(1.0, 3.0, 15)) * 1e-12
    secant_v = np.array([900.0, 1500.0, 700.0, 2500.0, 400.0])
    secant_a = np.array([3e3, 1.2e3, 5e3, 600.0, 8e3])
    weight = np.array([1.0, 0.5])
    before = np.geomspace(500.0, 5000.0, 15), np.geomspace(9e3, 900.0, 15)
    r_v, r_a = before[0].copy(), before[1].copy()
    expected = expected_update(starts, lengths, chosen, sample_starts, stride, times, secant_v, secant_a, weight,
                               r_v, r_a)

    integers = [kernel.pointer(array, np.int64) for array in (starts, lengths)]
    kernel.pass_update(2, *integers, kernel.pointer(chosen, np.uint8), kernel.pointer(sample_starts, np.int64),
                       stride, *(kernel.pointer(array, np.float64) for array in (times, secant_v, secant_a, weight,
                                                                                  r_v, r_a)))
    assert r_v == pytest.approx(expected[0], rel=1e-13)
    assert r_a == pytest.approx(expected[1], rel=1e-13)
    unchosen = slice(9, 15) if chosen[0] else slice(0, 9)
    assert np.array_equal(r_v[unchosen], before[0][unchosen]) and np.array_equal(r_a[unchosen], before[1][unchosen])
