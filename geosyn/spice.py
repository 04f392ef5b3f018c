"""ngspice runs for command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

INCLUDE = re.compile(r"^\s*\.include\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S*)"
                    r"(?P<rest>(\s+(from|to|at|targ|trig)\s*=\s*\S+)*)\s*$")

# Lines of an ngspice log that void a run
# A warning that gmin stepping failed is left out, because source stepping
# may still find the operating point; a run that ends without one says so.
ERRORS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\berror on line\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
]

# Kit settings for a run started outside signoff, which gives its own
KIT_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set num_threads=1"]


class SpiceError(RuntimeError):
    """A deck that cannot be composed, an ngspice run that failed or a log without its figures"""


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case"""
    return {match.group(1).lower() for match in map(SUBCIRCUIT.match, text.splitlines()) if match}


def _include_path(line):
    match = INCLUDE.match(line)
    if not match:
        return None
    return match.group("path").strip("\"'")


def _inline(path, root, held, seen):
    """Lines of a project file with its own includes inlined"""
    resolved = path.resolve()
    if resolved in seen:
        raise SpiceError(f"{path}: included within itself")
    if not path.is_file():
        raise SpiceError(f"{path}: no such file to include")
    text = path.read_text().replace("$ROOT", str(root))
    lines = []
    for line in text.splitlines():
        target = _include_path(line)
        if target is None:
            lines.append(line)
            continue
        lines += _include(target, root, held, seen | {resolved})
    return lines


def _include(target, root, held, seen):
    """Lines that stand for one .include of a deck"""
    path = Path(target)
    if not path.is_absolute():
        path = root / path
    # Keep includes from outside the project, such as the kit's files
    try:
        path.resolve().relative_to(root.resolve())
    except ValueError:
        return [f".include {path}"]
    if not path.is_file():
        raise SpiceError(f"{target}: no such file to include")

    # Drop a file whose subcircuits the netlist already holds
    defined = subcircuits(path.read_text())
    if defined and defined <= held:
        return [f"* {target}: taken from the netlist"]
    if defined & held:
        raise SpiceError(f"{target}: defines {', '.join(sorted(defined & held))}, which the netlist "
                         f"holds, beside {', '.join(sorted(defined - held))}, which it does not")
    return [f"* {target}"] + _inline(path, root, held, seen)


def _parameter_lines(params):
    lines = []
    for name, value in (params or {}).items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise SpiceError(f"{name!r} is not a parameter name")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"parameter {name} = {value!r} is not a finite number")
        lines.append(f".param {name}={value!r}")
    return lines


def compose(deck, header, netlist, work, params=None, name=None, root=ROOT):
    """Write one runnable deck in work and return its path"""
    deck, header, netlist, work, root = map(Path, (deck, header, netlist, work, root))
    if not deck.is_absolute():
        deck = root / deck
    for path in (deck, header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: no such file")
    work.mkdir(parents=True, exist_ok=True)

    lines = deck.read_text().replace("$ROOT", str(root)).splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError(f"{deck}: the first line must be the deck's title")
    held = subcircuits(netlist.read_text())

    body = []
    for line in lines[1:]:
        target = _include_path(line)
        body += [line] if target is None else _include(target, root, held, {deck.resolve()})

    # Restate the corner's and the caller's parameters after the body
    # A deck may set its own defaults for hand runs (.param vdd=1.8), and the
    # last .param of a name is the one that ngspice keeps.
    restated = [line for line in header.read_text().splitlines() if PARAMETER.match(line)]
    restated += _parameter_lines(params)
    ends = [index for index, line in enumerate(body) if END.match(line)]
    tail = body[ends[-1]:] if ends else [".end"]
    body = body[:ends[-1]] if ends else body

    text = [lines[0], f".include {header.resolve()}", f".include {netlist.resolve()}"]
    text += _parameter_lines(params) + body + restated + tail
    path = work / f"{name or deck.stem}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def parse_log(text, figures=(), source="log"):
    """Figures printed as 'name = value' in an ngspice log, checked"""
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in ERRORS):
            raise SpiceError(f"{source}:{number}: {line.strip()}")

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.group("name").lower(), match.group("value")
        try:
            value = float(field)
        except ValueError:
            raise SpiceError(f"{source}:{number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}:{number}: {name} = {field} is not finite")
        if name in values and values[name] != value:
            raise SpiceError(f"{source}:{number}: {name} printed twice, {values[name]!r} and {value!r}")
        values[name] = value

    missing = [name for name in figures if name.lower() not in values]
    if missing:
        raise SpiceError(f"{source}: no line 'name = value' for {', '.join(missing)}")
    return values


def run(deck, work, figures=()):
    """Run a composed deck with ngspice in work and return its figures"""
    deck, work = Path(deck), Path(work)
    log = work / f"{deck.stem}.log"
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (work / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(work)
    environment["OMP_NUM_THREADS"] = "1"

    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=work, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on the path") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise SpiceError(f"{log}: ngspice exited with {result.returncode}: {' | '.join(last)}")
    return parse_log(text, figures, str(log))


def simulate(deck, header, netlist, work, params=None, figures=(), name=None, root=ROOT):
    """Compose a deck, run it and return its figures"""
    path = compose(deck, header, netlist, work, params, name, root)
    return run(path, work, figures)
