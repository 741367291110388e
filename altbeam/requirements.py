import argparse
import importlib
import importlib.metadata
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

PYPROJECT = Path(__file__).resolve().parent.parent / "pyproject.toml"

# Environment markers and URL requirements are refused rather than guessed at.
REQUIREMENT = re.compile(r"\s*([A-Za-z0-9](?:[A-Za-z0-9._-]*[A-Za-z0-9])?)\s*(?:\[[\w\s,.-]*\])?\s*(?:[~=!<>][^;@]*)?")


class RequirementsError(Exception):
    pass


def name(requirement):
    match = REQUIREMENT.fullmatch(requirement)
    if match is None:
        raise RequirementsError(
            f"cannot read requirement {requirement!r} (only a name, extras and version specifiers are understood)"
        )
    return match.group(1)


def listed(path, key, value):
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise RequirementsError(f"{path}: project.{key} must be a list of requirement strings")
    for requirement in value:
        try:
            name(requirement)
        except RequirementsError as error:
            raise RequirementsError(f"{path}: project.{key}: {error}") from None
    return list(value)


def read(path, extras=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RequirementsError(f"{path}: cannot read ({error.strerror})") from None
    try:
        pyproject = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RequirementsError(f"{path}: not valid TOML ({error})") from None

    project = pyproject.get("project")
    if not isinstance(project, dict):
        raise RequirementsError(f"{path}: no [project] table")
    requirements = listed(path, "dependencies", project.get("dependencies", []))

    optional = project.get("optional-dependencies", {})
    if not isinstance(optional, dict):
        raise RequirementsError(f"{path}: project.optional-dependencies must be a table")
    for extra in extras:
        if extra not in optional:
            known = ", ".join(sorted(optional)) or "none"
            raise RequirementsError(f"{path}: unknown extra {extra!r} (known extras: {known})")
        requirements += listed(path, f"optional-dependencies.{extra}", optional[extra])
    return requirements


def missing(requirements):
    absent = []
    seen = set()
    for requirement in requirements:
        distribution = name(requirement)
        key = re.sub(r"[-_.]+", "-", distribution).lower()
        if key in seen:
            continue
        seen.add(key)
        try:
            importlib.metadata.distribution(distribution)
        except importlib.metadata.PackageNotFoundError:
            absent.append(requirement)
    return absent


def install(requirements):
    if importlib.util.find_spec("pip") is None:
        raise RequirementsError(f"{sys.executable} has no pip; add it with {sys.executable} -m ensurepip")
    print("installing " + " ".join(requirements), flush=True)
    command = [sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check", *requirements]
    result = subprocess.run(command)
    if result.returncode != 0:
        raise RequirementsError(f"pip install {' '.join(requirements)} failed with exit status {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m altbeam.requirements",
        description="install the Python packages named in pyproject.toml that are missing",
    )
    parser.add_argument("--extra", action="append", default=[], help="an optional-dependencies group to add")
    parser.add_argument("--pyproject", type=Path, default=PYPROJECT)
    arguments = parser.parse_args(argv)

    try:
        absent = missing(read(arguments.pyproject, arguments.extra))
        if not absent:
            return 0
        install(absent)

        # importlib.metadata caches what it found on sys.path before pip ran
        importlib.invalidate_caches()
        still = missing(absent)
        if still:
            raise RequirementsError("still missing after pip install: " + ", ".join(still))
        for requirement in absent:
            distribution = name(requirement)
            print(f"installed {distribution} {importlib.metadata.version(distribution)}")
    except RequirementsError as error:
        print(f"altbeam: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
