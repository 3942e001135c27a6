import ctypes
import hashlib
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).with_name("libvarying.so")
SOURCE = Path(__file__).with_name("varying.c")

# Element values of a reduced model, in the order of the Model struct of the source
ELEMENTS = ("r_driven", "c_driven", "c_coupling", "c_held", "r_held")

# Terms of a sized law, in the order of the Law struct of the source and of devices.Sized
LAW = ("phi", "root", "knee", "bend", "eta", "threshold", "gamma", "swing", "alpha", "gain", "saturation", "lam", "m")

# Refusals of stage_currents, by their return codes in the source
REFUSALS = {-1: "the fixed volts of the stage are not all finite",
            -2: "a device terminal lies outside the node volts of the stage",
            -3: "the device counts of the networks do not add up to the devices of the stage",
            -4: "an inner node count disagrees with the devices of its network",
            -5: "a network has more inner nodes than the kernel solves together",
            -6: "the rail of a network is not one of the fixed volts"}

_loaded = None


class KernelError(RuntimeError):
    pass


def _library():
    """The compiled time-varying solver, loaded on first use."""
    global _loaded
    if _loaded is not None:
        return _loaded
    if not LIBRARY.exists():
        raise KernelError(f"{LIBRARY} does not exist; make setup compiles it from {SOURCE}")
    library = ctypes.CDLL(str(LIBRARY))
    library.source_digest.restype = ctypes.c_char_p
    if library.source_digest().decode() != hashlib.sha256(SOURCE.read_bytes()).hexdigest():
        raise KernelError(f"{LIBRARY} was compiled from another {SOURCE.name}; make setup compiles it again")
    # Every array goes as an address from pointer(), which checks it, since numpy's own ctypes
    # conversion costs 30 us an array here
    count, level, choice, address = ctypes.c_long, ctypes.c_double, ctypes.c_int, ctypes.c_void_p
    library.varying.restype = ctypes.c_long
    library.varying.argtypes = [count] + [address] * 12
    library.pass_waves.restype = ctypes.c_long
    library.pass_waves.argtypes = [count] + [address] * 12 + [level, choice, level, level, count] + [address] * 8
    library.pass_ports.restype = ctypes.c_long
    library.pass_ports.argtypes = [count] + [address] * 13
    library.pass_update.restype = None
    library.pass_update.argtypes = [count] + [address] * 4 + [count] + [address] * 6
    library.stage_currents.restype = ctypes.c_long
    library.stage_currents.argtypes = ([count, count, address, count, address, count] + [address] * 4
                                       + [count, address, count, level, level, level, count, address, address])
    library.pwl_modes.restype = None
    library.pwl_modes.argtypes = [count, address, count] + [address] * 3 + [count] + [address] * 3
    library.sized_law.restype = None
    library.sized_law.argtypes = [count] + [address] * 5
    _loaded = library
    return library


def pointer(array, dtype):
    """Address of an array for the passes, which must be C-contiguous and of the type the source reads."""
    if type(array) is not np.ndarray or array.dtype != dtype or not array.flags.c_contiguous:
        raise KernelError(f"an array of {getattr(array, 'dtype', type(array))} where the passes read a "
                          f"contiguous {np.dtype(dtype)} array")
    return array.__array_interface__["data"][0]


def varying(count, *arrays):
    """The solver over segments joined end to end (see the source); the arrays in its order, restart as uint8."""
    kinds = [np.float64] * 9 + [np.uint8] + [np.float64] * 2
    if len(arrays) != len(kinds) or any(np.size(array) != count for array in arrays):
        raise KernelError(f"varying takes {len(kinds)} arrays of {count} samples")
    if count == 0 or arrays[9][0] == 0:
        raise KernelError("the first sample of varying must start a segment")
    return _library().varying(count, *(pointer(array, kind) for array, kind in zip(arrays, kinds)))


def pass_waves(*arguments):
    return _library().pass_waves(*arguments)


def pass_ports(*arguments):
    return _library().pass_ports(*arguments)


def pass_update(*arguments):
    return _library().pass_update(*arguments)


def stage(rows, fixed, laws, polarity, fingers, terminals, networks, newton):
    """Current into the output of a stage and the volts of its inner nodes at every sample, in the compiled
    kernel (see stage_currents in the source).

    rows holds the output volts and then each moving gate's, a row of samples each. laws is a row of LAW
    a device, terminals the node of its drain, source, gate and bulk, and networks the device count,
    inner node count and rail node of each network. newton gives the step count, step limit, tolerance
    and leak share. Returns 0 or 1 + the first sample whose moving gate volts are not finite, the
    currents and the inner node volts. A description that disagrees with itself raises KernelError.
    """
    devices = len(polarity)
    shapes = {"rows": (rows, 2), "fixed": (fixed, 1), "laws": (laws, 2), "polarity": (polarity, 1),
              "fingers": (fingers, 1), "terminals": (terminals, 2), "networks": (networks, 2)}
    for name, (array, dimensions) in shapes.items():
        if np.ndim(array) != dimensions:
            raise KernelError(f"stage takes {name} of {dimensions} dimensions, got shape {np.shape(array)}")
    if rows.shape[0] < 1 or laws.shape != (devices, len(LAW)) or fingers.shape != (devices,) \
            or terminals.shape != (devices, 4) or networks.shape[1:] != (3,):
        raise KernelError(f"stage takes one output row, {len(LAW)} law terms, a finger count and 4 terminals a "
                          "device and 3 numbers a network")
    if np.any(networks < 0):
        raise KernelError("a network has a negative device count, inner node count or rail")
    count = rows.shape[1]
    inner_count = int(networks[:, 1].sum())
    into, inner = np.empty(count), np.empty((inner_count, count))
    steps, limit, tolerance, leak = newton
    failed = _library().stage_currents(
        count, rows.shape[0], pointer(rows, np.float64), fixed.size, pointer(fixed, np.float64), devices,
        pointer(laws, np.float64), pointer(polarity, np.float64), pointer(fingers, np.float64),
        pointer(terminals, np.int64), len(networks), pointer(networks, np.int64), steps, limit, tolerance, leak,
        rows.shape[0] + fixed.size + inner_count, pointer(into, np.float64), pointer(inner, np.float64))
    if failed < 0:
        raise KernelError(REFUSALS[failed])
    return failed, into, inner


def sized_law(laws, vgs, vds, vbs):
    """Current of the compiled law and its derivatives by vgs, vds and vbs, a row of four a sample, with a
    row of LAW a sample."""
    vgs, vds, vbs = (np.ascontiguousarray(values, float) for values in (vgs, vds, vbs))
    if laws.shape != (vgs.size, len(LAW)) or vds.shape != vgs.shape or vbs.shape != vgs.shape:
        raise KernelError(f"sized_law takes {len(LAW)} law terms and one vgs, vds and vbs a sample")
    terms = np.empty((vgs.size, 4))
    _library().sized_law(vgs.size, pointer(laws, np.float64), pointer(vgs, np.float64), pointer(vds, np.float64),
                         pointer(vbs, np.float64), pointer(terms, np.float64))
    return terms


def pwl_modes(times, rates, into, rate_into, breakpoints, values, modes):
    """Adds to modes the response of each mode to one PWL source at times in ascending order (see pwl_modes in
    the source)."""
    size, count = modes.shape
    if times.shape != (count,) or rates.shape != into.shape or into.shape != rate_into.shape or rates.shape != (size,) \
            or breakpoints.shape != values.shape or breakpoints.ndim != 1 or breakpoints.size == 0 or count == 0:
        raise KernelError(f"pwl_modes takes {size} rates and drives, {count} times and a non-empty source")
    _library().pwl_modes(count, pointer(times, np.float64), size, pointer(rates, np.float64),
                         pointer(into, np.float64), pointer(rate_into, np.float64), breakpoints.size,
                         pointer(breakpoints, np.float64), pointer(values, np.float64), pointer(modes, np.float64))
