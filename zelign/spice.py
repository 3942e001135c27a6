import hashlib
import json
import re
import subprocess
from pathlib import Path

# The sign-off command's own session settings, so that both give the same waveforms
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURES = re.compile(r"(^\s*error\b|timestep too small|\baborted\b|singular matrix|"
                      r"measure .* failed|\bfailed\b.*\bmeasure|no such vector|could not find)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(?:\s+(\S+))?", re.I)


class SpiceError(RuntimeError):
    pass


def version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise SpiceError("ngspice does not run")
    return found.group(1)


def run(deck, folder, name):
    """Run one ngspice session in its own folder; the log text, or SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode}; see {log}")
    if bad := FAILURES.search(text):
        raise SpiceError(f"ngspice reported '{bad.group(0).strip()}'; see {log}")
    return text


def printed(log):
    """Whether ngspice printed its failure in a log. Such a failure repeats with the same deck, a crash may not."""
    log = Path(log)
    return log.exists() and bool(FAILURES.search(log.read_text(errors="replace")))


def fill(template, fields):
    """Text of a deck template with each @NAME@ replaced, or SpiceError where a field is left without a value."""
    text = Path(template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if left := re.search(r"@[A-Z_]+@", text):
        raise SpiceError(f"{template} field {left.group(0)} has no value")
    return text


def values(text):
    """{name: [values in order]} of every 'name = number' line."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def value(found, name):
    """The one value printed under a name, or SpiceError."""
    got = found.get(name.lower())
    if not got:
        raise SpiceError(f"ngspice printed no value for {name}")
    return got[-1]


# CACHE

def _digest(path, seen, section=None):
    path = Path(path).resolve()
    if not path.exists():
        raise SpiceError(f"included file {path} does not exist")
    if (path, section) in seen:
        return seen[path, section]
    text = path.read_text(errors="replace")
    if section:
        found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
        if not found:
            raise SpiceError(f"{path} has no section {section}")
        text = found.group(1)
    seen[path, section] = hashlib.sha256(_normal(text, path.parent, seen).encode()).hexdigest()
    return seen[path, section]


def _normal(text, base, seen):
    """Deck text with comments, blanks and paths taken out, each included file standing as its content's digest."""
    lines = []
    for line in text.splitlines():
        line = line.split("$ ")[0].strip() if not line.lstrip().startswith("*") else ""
        if not line:
            continue
        found = INCLUDE.match(line)
        if found:
            path = Path(found.group(2))
            if not path.is_absolute():
                path = base / path
            line = f".include {_digest(path, seen, found.group(3) if found.group(1).lower() == 'lib' else None)}"
        lines.append(" ".join(line.lower().split()))
    return "\n".join(lines)


def cache_key(deck, base, extra=""):
    """Key of a deck: its text with every included file replaced by its content, and the ngspice version."""
    body = _normal(deck, Path(base), {})
    return hashlib.sha256(f"{version()}\n{extra}\n{body}".encode()).hexdigest()[:32]


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def get(self, key):
        """The stored result of a key, None where there is none, or SpiceError for an entry that cannot be read."""
        path = self.folder / f"{key}.json"
        if not path.exists():
            return None
        try:
            found = json.loads(path.read_bytes())
        except ValueError as error:
            raise SpiceError(f"cache entry {path} cannot be read ({error}); delete it to run again") from None
        if not isinstance(found, dict):
            raise SpiceError(f"cache entry {path} holds a {type(found).__name__}, not a result")
        return found

    def put(self, key, result):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{key}.json"
        temporary = path.with_suffix(".part")
        temporary.write_text(json.dumps(result, indent=1, sort_keys=True))
        temporary.replace(path)
