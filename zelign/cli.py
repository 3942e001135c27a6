import argparse
import concurrent.futures
import os
import resource
import sys
import time
from pathlib import Path

from zelign import structures
from zelign.report import pending

BUILD = Path("build")


def _stage(name, times):
    class Timer:
        def __enter__(self):
            self.start = time.monotonic()
            print(f"--- {name}", flush=True)

        def __exit__(self, *exception):
            times.append((name, time.monotonic() - self.start))

    return Timer()


def _memory_mb():
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) / 1024


def run(args):
    from zelign import flow

    times = []
    found = structures.load(args.config)
    corner = args.corner
    with _stage("kit", times):
        setup = flow.kit_stage(corner, BUILD)
    with _stage("netlists", times):
        flow.netlist_stage(found, BUILD)
    with _stage("devices", times):
        flow.device_stage(setup, BUILD)
    with _stage("characterise", times):
        flow.characterise_stage(setup, BUILD, args.jobs)
    with _stage("structures", times):
        flow.structure_stage(setup, found, BUILD)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        with _stage("reference", times):
            references = flow.reference_stage(setup, found, BUILD, pool)
        with _stage("estimate", times):
            estimates = flow.estimate_stage(setup, found, BUILD, pool)
        with _stage("superposition", times):
            flow.superposition_stage(setup, BUILD, pool)
        with _stage("regions", times):
            flow.region_stage(setup, found, references, BUILD, pool)
    with _stage("summary", times):
        flow.summary(found, references, estimates, BUILD / corner / "summary.txt")
    print("wall time by stage")
    for name, seconds in times:
        print(f"  {name:<14} {seconds:8.1f} s")
    print(f"  peak memory of one process {_memory_mb():.0f} MB")
    return 0


def characterise(args):
    from zelign import flow

    times = []
    with _stage("kit", times):
        setup = flow.kit_stage(args.corner, BUILD)
    with _stage("netlists", times):
        flow.netlist_stage([], BUILD)
    with _stage("characterise", times):
        flow.characterise_stage(setup, BUILD, args.jobs)
    print("wall time by stage")
    for name, seconds in times:
        print(f"  {name:<14} {seconds:8.1f} s")
    return 0


def superposition(args):
    from zelign import flow

    times = []
    found = [one for one in structures.load(args.config) if one.case == "slow" and one.victim == "inv_2"]
    with _stage("kit", times):
        setup = flow.kit_stage(args.corner, BUILD)
    with _stage("netlists", times):
        flow.netlist_stage(found, BUILD)
    with _stage("devices", times):
        flow.device_stage(setup, BUILD)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        with _stage("superposition", times):
            results = flow.superposition_stage(setup, BUILD, pool)
        with _stage("reference", times):
            references = flow.reference_stage(setup, found, BUILD, pool)
        with _stage("regions", times):
            flow.region_stage(setup, found, references, BUILD, pool)
    print("wall time by stage")
    for name, seconds in times:
        print(f"  {name:<14} {seconds:8.1f} s")
    return 1 if any(result["status"] != "ok" for result in results) else 0


def bench(args):
    from zelign import flow

    return flow.bench(args.name, args.config, args.corner, BUILD, args.pending)


def profile(args):
    from zelign import flow
    from zelign.kit import cells
    from zelign.estimate import methods
    from zelign.report import profile as profiler

    chosen = [one for one in structures.load(args.config) if one.name == args.structure]
    if not chosen:
        print(f"{args.config} holds no structure {args.structure}")
        return 1
    one = chosen[0]
    setup = flow.kit_stage(args.corner, BUILD)
    netlists = {cell: cells.netlist_path(BUILD, cell) for cell in flow.cells_of([one])}
    spef_path = BUILD / args.corner / "spef" / f"{one.name}.spef"
    if not spef_path.exists():
        print(f"{spef_path} does not exist; zelign run makes it")
        return 1
    inputs = flow.inputs(setup, one, BUILD, spef_path, netlists)
    try:
        print(profiler.run(inputs, lambda given: methods.estimate(given, args.method, args.refine)))
    except profiler.ProfileError as error:
        print(f"no profile: {error}")
        return 1
    return 0


def _refinement(text):
    if not (text.isdigit() and int(text) >= 1):
        raise argparse.ArgumentTypeError(f"the refinement {text!r} is not a whole number of at least 1")
    return int(text)


def check_pending(args):
    try:
        found = pending.problems(args.pending, args.config, args.output, args.structures, args.build, args.corner)
    except pending.PendingError as error:
        print(f"pending rules cannot be checked: {error}")
        return 1
    for problem in found:
        print(f"pending rule broken: {problem}")
    print(f"pending rules: {len(found)} broken")
    return 1 if found else 0


def compare(args):
    from zelign.estimate import methods
    from zelign.report import compare as comparison

    folders = [Path(build) / args.corner / "estimate" for build in (args.first, args.second)]
    try:
        text, agree = comparison.report(*folders, methods.METHODS, args.tolerance_ps)
    except comparison.CompareError as error:
        print(f"the estimates cannot be compared: {error}")
        return 1
    print(text)
    print(f"the two builds {'agree' if agree else 'differ'} within {args.tolerance_ps} ps")
    return 0 if agree else 1


def budget(args):
    from zelign import budget as chain
    from zelign import flow, reference, spice

    found = {one.name: one for one in structures.load(args.config)}
    unknown = [name for name in args.structures if name not in found]
    if unknown:
        print(f"{args.config} holds no structure {', '.join(unknown)}")
        return 1
    chosen = [found[name] for name in args.structures]
    chosen += [one for one in found.values() if args.tuning and one.tuning and one.name not in args.structures]
    if not chosen:
        print("no structure chosen: name one or give --tuning")
        return 1
    setup = flow.kit_stage(args.corner, BUILD)
    try:
        print(chain.run(setup, chosen, BUILD, args.jobs))
    except (chain.BudgetError, spice.SpiceError, reference.SweepError) as error:
        print(f"the budget cannot be made: {error}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zelign")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("run", help="every stage on a structure set")
    one.add_argument("config")
    one.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    one.add_argument("--corner", default="tt")
    one.set_defaults(action=run)

    one = commands.add_parser("characterise", help="the base library, the internal-node and the output waveform tables of the six drivers")
    one.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    one.add_argument("--corner", default="tt")
    one.set_defaults(action=characterise)

    one = commands.add_parser("superposition", help="the superposition checks and the region experiment")
    one.add_argument("config", nargs="?", default="configs/ci.toml",
                     help="structure set whose slow inv_2 structures the region experiment runs on")
    one.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    one.add_argument("--corner", default="tt")
    one.set_defaults(action=superposition)

    one = commands.add_parser("bench", help="a sign-off bench; prints name = value lines")
    one.add_argument("name")
    one.add_argument("--config", default="configs/ci.toml")
    one.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    one.add_argument("--pending", default="signoff/pending", help="pending list whose plan:xtalk rows are left out")
    one.set_defaults(action=bench)

    one = commands.add_parser("profile", help="where the estimate of one structure spends its time, after zelign run")
    one.add_argument("structure")
    one.add_argument("--config", default="configs/ci.toml")
    one.add_argument("--corner", default="tt")
    one.add_argument("--method", default="zelign", choices=("zelign",))
    one.add_argument("--refine", type=_refinement, default=1, metavar="N",
                     help="divide every interval of the method's time axis into N")
    one.set_defaults(action=profile)

    one = commands.add_parser("pending", help="rules of the pending list after a sign-off run")
    one.add_argument("pending")
    one.add_argument("config")
    one.add_argument("output")
    one.add_argument("--structures", default=str(pending.STRUCTURES), help="structure set of the run")
    one.add_argument("--build", default=str(BUILD), help="build folder of the run")
    one.add_argument("--corner", default=pending.CORNER)
    one.set_defaults(action=check_pending)

    one = commands.add_parser("compare", help="every estimate delay of two builds of the same structure set")
    one.add_argument("first", help="build folder of the first run")
    one.add_argument("second", help="build folder of the second run")
    one.add_argument("--corner", default="tt")
    one.add_argument("--tolerance-ps", type=float, default=0.05)
    one.set_defaults(action=compare)

    one = commands.add_parser("budget", help="the error budget by substitution of structures, after zelign run")
    one.add_argument("structures", nargs="*", metavar="STRUCTURE")
    one.add_argument("--tuning", action="store_true", help="every structure of the config marked tuning as well")
    one.add_argument("--config", default="configs/ci.toml")
    one.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    one.add_argument("--corner", default="tt")
    one.set_defaults(action=budget)

    args = parser.parse_args(argv)
    sys.exit(args.action(args))
