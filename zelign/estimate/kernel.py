import ctypes
import hashlib
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).with_name("libvarying.so")
SOURCE = Path(__file__).with_name("varying.c")

# Element values of a reduced model, in the order of the Model struct of the source
ELEMENTS = ("r_driven", "c_driven", "c_coupling", "c_held", "r_held")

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
