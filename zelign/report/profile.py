import cProfile
import pstats
import time
from pathlib import Path

# Parts of one estimate, each the cumulative time of the functions named, so that a part that calls another holds it
PARTS = (
    ("whole estimate", (("methods", "estimate"),)),
    ("port admittance moments, steps 1 and 4", (("reduction", "admittance_moments"),)),
    ("step 2, driving-point waveforms", (("steps", "driving_point"),)),
    ("step 3, holding resistances", (("steps", "holding"),)),
    ("step 3, R_D(T_X) fits", (("driver", "output_resistance"),)),
    ("step 4, node-specific models", (("reduction", "victim_model"), ("reduction", "aggressor_model"))),
    ("quiet victim and noise pulse", (("response", "model_response"),)),
    ("noise-free tails", (("estimator", "_with_tails"),)),
    ("steps 5 and 6, alignment search", (("estimator", "_search"),)),
    ("reduced models under varying resistances", (("response", "joined"),)),
    ("device currents of step 6", (("driver", "quiet_secants"), ("driver", "resistances"))),
    ("device currents of the tails", (("driver", "rail_resistance"),)),
)
SEARCH = "steps 5 and 6, alignment search"


class ProfileError(RuntimeError):
    pass


def _matches(key, module, function):
    path, _, name = key
    return name == function and Path(path).stem == module and "zelign" in Path(path).parts


def parts(stats):
    """(label, calls, seconds) of each part from a pstats.Stats of one estimate."""
    rows = []
    for label, functions in PARTS:
        calls, seconds = 0, 0.0
        for module, function in functions:
            found = [value for key, value in stats.stats.items() if _matches(key, module, function)]
            if not found:
                raise ProfileError(f"the profile holds no call of {module}.{function}")
            for _, primitive, _, cumulative, _ in found:
                calls += primitive
                seconds += cumulative
        rows.append((label, calls, seconds))
    return rows


def table(name, rows, result, wall):
    """Text table of the parts, with the time of one alignment and of one step 6 pass, on the time axis
    of the estimate."""
    if result.get("status") != "ok":
        raise ProfileError(f"{name} has no figure: {result.get('reason')}")
    if "passes" not in result:
        raise ProfileError(f"the estimate of {name} does not count its passes of step 6")
    refine = (result.get("axis") or {}).get("refine")
    if not (isinstance(refine, int) and refine >= 1):
        raise ProfileError(f"the estimate of {name} does not name the refinement of its time axis")
    passes = [count for node in ("near", "far") for count in result["passes"][node]]
    alignments = len(passes)
    search = dict((label, seconds) for label, _, seconds in rows)[SEARCH]
    lines = [f"profile of {name} with its time axis refined by {refine}, wall time {wall * 1e3:.1f} ms"
             " without the profiler",
             f"{'part':<42} {'calls':>7} {'ms':>9} {'share %':>8}"]
    whole = rows[0][2]
    for label, calls, seconds in rows:
        lines.append(f"{label:<42} {calls:7d} {seconds * 1e3:9.1f} {100 * seconds / whole:8.1f}")
    lines += [f"{'one alignment of the search':<42} {alignments:7d} {search / alignments * 1e3:9.2f}",
              f"{'one pass of step 6':<42} {sum(passes):7d} {search / sum(passes) * 1e3:9.2f}"]
    return "\n".join(lines)


def run(inputs, estimate):
    """Table of one structure: a timed estimate, then the same estimate under cProfile."""
    began = time.perf_counter()
    estimate(inputs)
    wall = time.perf_counter() - began
    profiler = cProfile.Profile()
    result = profiler.runcall(estimate, inputs)
    return table(inputs.structure.name, parts(pstats.Stats(profiler)), result, wall)
