import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit


class SpiceError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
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
