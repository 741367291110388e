import math
import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

from . import kit


class SpiceError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
VALUE = re.compile(rf"({NUMBER})([afpnumk]?)", re.IGNORECASE)
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}

# logical lines
Line = namedtuple("Line", "number text physical")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|no such vector|failed!|simulation interrupted|Timestep too small", re.IGNORECASE)


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["PDK_ROOT"] = str(kit.pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name="run", spiceinit=True):
    """Without spiceinit the run keeps the start-up file that its environment names, as under signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, env=environment(),
        capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {path}: {detail}")
    return parse(log, path)


def parse(log, source="ngspice output"):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SpiceError(f"{source}: {match.group(1)} is not finite")
            figures[match.group(1).lower()] = value
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{source}: ngspice printed no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def lines(text, source="netlist"):
    groups = []
    element = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if element is None:
                raise SpiceError(f"{source}:{number}: continuation line with nothing to continue")
            element["physical"].append(line)
            element["text"] += " " + stripped[1:].strip()
            continue
        group = {"number": number, "text": None, "physical": [line]}
        if stripped and not stripped.startswith("*"):
            if not (stripped[0].isalpha() or stripped[0] == "."):
                raise SpiceError(f"{source}:{number}: unreadable line {stripped!r}")
            group["text"] = stripped
            element = group
        groups.append(group)
    return [Line(**group) for group in groups]


def logical_lines(text, source="netlist"):
    return [line.text for line in lines(text, source) if line.text]


def value(text, source):
    match = VALUE.fullmatch(text)
    if not match:
        raise SpiceError(f"{source}: unreadable value {text!r}")
    number = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    if not math.isfinite(number):
        raise SpiceError(f"{source}: value {text!r} is not finite")
    return number


def positional(words):
    """The words of an element line before its first parameter."""
    found = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word)
    return found
