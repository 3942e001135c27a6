import ctypes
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
    if LIBRARY.stat().st_mtime < SOURCE.stat().st_mtime:
        raise KernelError(f"{LIBRARY} is older than {SOURCE}; make setup compiles it again")
    library = ctypes.CDLL(str(LIBRARY))
    numbers = np.ctypeslib.ndpointer(dtype=np.float64, flags="C_CONTIGUOUS")
    indices = np.ctypeslib.ndpointer(dtype=np.int64, flags="C_CONTIGUOUS")
    flags = np.ctypeslib.ndpointer(dtype=np.uint8, flags="C_CONTIGUOUS")
    count, level, choice = ctypes.c_long, ctypes.c_double, ctypes.c_int
    library.varying.restype = ctypes.c_long
    library.varying.argtypes = [count] + [numbers] * 9 + [flags] + [numbers] * 2
    library.pass_waves.restype = ctypes.c_long
    library.pass_waves.argtypes = ([count, indices, indices, flags, flags] + [numbers] * 8 + [level, choice]
                                   + [numbers] * 6)
    library.pass_ports.restype = ctypes.c_long
    library.pass_ports.argtypes = [count, indices, indices, flags] + [numbers] * 10
    library.pass_update.restype = None
    library.pass_update.argtypes = [count, indices, indices, flags, indices, count] + [numbers] * 6
    _loaded = library
    return library


def varying(*arguments):
    return _library().varying(*arguments)


def pass_waves(*arguments):
    return _library().pass_waves(*arguments)


def pass_ports(*arguments):
    return _library().pass_ports(*arguments)


def pass_update(*arguments):
    return _library().pass_update(*arguments)
