import re
import tomllib
from pathlib import Path

ACCURACY_ROWS = re.compile(r"^(xtalk_\w+|theorem1|corollary|inverse_form|path_spice|timed_paths)$")
ACCURACY_CHECKS = ("reference", "arcs")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
KEY = re.compile(r"^[\w*.-]+(:[\w*./-]+)+$")


class PendingError(ValueError):
    pass


def rows(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} does not exist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and its reason: '{line}'")
        found.append((parts[0], parts[1].strip()))
    return found


def benches(config):
    """Bench names of a sign-off configuration and its includes, and its specification rows."""
    config = Path(config)
    names, specs, seen = set(), {}, set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        if not path.exists():
            raise PendingError(f"{path} does not exist")
        data = tomllib.loads(path.read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(Path(include))
        names.update(bench["name"] for bench in data.get("bench", []))
        specs.update({spec["name"]: spec["figure"].split(".")[0] for spec in data.get("spec", [])})

    read(config)
    return names, specs


def verdict(output):
    lines = [line for line in Path(output).read_text().splitlines() if line.strip()] if Path(output).exists() else []
    if not lines or not (found := VERDICT.match(lines[-1])):
        raise PendingError(f"{output} does not end in a sign-off verdict")
    return found.group(1)


def problems(pending, config, output):
    """Rows that break the rules of the pending list, as sentences."""
    names, specs = benches(config)
    design = Path(config).stem
    found = []
    if verdict(output) in ("FAIL", "ERROR"):
        found.append("the sign-off verdict is FAIL")
    for key, reason in rows(pending):
        parts = key.split(":")
        if parts[0] not in (design, "plan"):
            found.append(f"{key}: a key starts with {design} or plan")
            continue
        if parts[0] == "plan":
            if len(parts) != 3:
                found.append(f"{key}: an own row is plan:AREA:ITEM")
            continue
        if parts[1] in ACCURACY_CHECKS:
            found.append(f"{key}: {parts[1]} is an accuracy check that is built")
        if parts[1] == "spec" and len(parts) > 2 and ACCURACY_ROWS.match(parts[2]):
            row = parts[2]
            if row not in specs:
                found.append(f"{key}: no specification row {row}")
            elif specs[row] in names:
                found.append(f"{key}: the bench {specs[row]} of an accuracy row is built")
            elif reason != "not built yet":
                found.append(f"{key}: an accuracy row whose bench is missing says 'not built yet'")
    return found
